// cmp4: registered 4-bit magnitude comparator with operand flags, in footed domino.
// Launch and capture registers are negative-edge kit flops: operands change while CLK is
// low (precharge) and are stable through evaluate; results are captured as CLK falls.
// Dual-rail operands (q and qn) keep every domino input monotonic.
module cmp4 (clk, rst_n, a, b, eq, gt, lt, a_nz, b_nz, a_lo_nz, b_lo_nz,
             o21a, o21b, o22a, o22b, a_lo_ones, a_ones, a211a, a211b, o211a, o211b);
  input clk, rst_n;
  input [3:0] a, b;
  output eq, gt, lt, a_nz, b_nz, a_lo_nz, b_lo_nz, o21a, o21b, o22a, o22b, a_lo_ones, a_ones;
  output a211a, a211b, o211a, o211b;

  wire [3:0] qa, qan, qb, qbn, na, nb;
  wire [3:0] e, g, l;
  wire eq32, eq321, xg, yg, xl, yl;
  wire [16:0] r;          // domino results, captured below

  // launch registers: a, ~a, b, ~b
  genvar i;
  generate for (i = 0; i < 4; i = i + 1) begin : launch
    sky130_fd_sc_hs__inv_1   ia  (.A(a[i]), .Y(na[i]));
    sky130_fd_sc_hs__inv_1   ib  (.A(b[i]), .Y(nb[i]));
    sky130_fd_sc_hs__dfrtn_1 ra  (.CLK_N(clk), .D(a[i]),  .RESET_B(rst_n), .Q(qa[i]));
    sky130_fd_sc_hs__dfrtn_1 ran (.CLK_N(clk), .D(na[i]), .RESET_B(rst_n), .Q(qan[i]));
    sky130_fd_sc_hs__dfrtn_1 rb  (.CLK_N(clk), .D(b[i]),  .RESET_B(rst_n), .Q(qb[i]));
    sky130_fd_sc_hs__dfrtn_1 rbn (.CLK_N(clk), .D(nb[i]), .RESET_B(rst_n), .Q(qbn[i]));
  end endgenerate

  // bit equality e = a&b | ~a&~b, greater g = a&~b, less l = ~a&b
  dmn_aoi22_kj e0 (.A1(qa[0]), .A2(qb[0]), .B1(qan[0]), .B2(qbn[0]), .CLK(clk), .Z(e[0]));
  dmn_aoi22_kj e1 (.A1(qa[1]), .A2(qb[1]), .B1(qan[1]), .B2(qbn[1]), .CLK(clk), .Z(e[1]));
  dmn_aoi22_kc e2 (.A1(qa[2]), .A2(qb[2]), .B1(qan[2]), .B2(qbn[2]), .CLK(clk), .Z(e[2]));
  dmn_aoi22_kc e3 (.A1(qa[3]), .A2(qb[3]), .B1(qan[3]), .B2(qbn[3]), .CLK(clk), .Z(e[3]));
  dmn_nand2_kj g0 (.A(qa[0]), .B(qbn[0]), .CLK(clk), .Z(g[0]));
  dmn_nand2_kj g1 (.A(qa[1]), .B(qbn[1]), .CLK(clk), .Z(g[1]));
  dmn_nand2_kj g2 (.A(qa[2]), .B(qbn[2]), .CLK(clk), .Z(g[2]));
  dmn_nand2_kc g3 (.A(qa[3]), .B(qbn[3]), .CLK(clk), .Z(g[3]));
  dmn_nand2_kj l0 (.A(qan[0]), .B(qb[0]), .CLK(clk), .Z(l[0]));
  dmn_nand2_kj l1 (.A(qan[1]), .B(qb[1]), .CLK(clk), .Z(l[1]));
  dmn_nand2_kc l2 (.A(qan[2]), .B(qb[2]), .CLK(clk), .Z(l[2]));
  dmn_nand2_kc l3 (.A(qan[3]), .B(qb[3]), .CLK(clk), .Z(l[3]));

  // magnitude: gt = g3 | e3&g2 | e3&e2&g1 | e3&e2&e1&g0 (lt likewise)
  dmn_nand4_kj eq4  (.A(e[3]), .B(e[2]), .C(e[1]), .D(e[0]), .CLK(clk), .Z(r[0]));
  dmn_nand2_kc eq2  (.A(e[3]), .B(e[2]), .CLK(clk), .Z(eq32));
  dmn_nand3_kj eq3  (.A(e[3]), .B(e[2]), .C(e[1]), .CLK(clk), .Z(eq321));
  dmn_aoi21_kj gx   (.A1(e[3]), .A2(g[2]), .B1(g[3]), .CLK(clk), .Z(xg));
  dmn_aoi22_kj gy   (.A1(eq32), .A2(g[1]), .B1(eq321), .B2(g[0]), .CLK(clk), .Z(yg));
  dmn_nor2_kj  gt2  (.A(xg), .B(yg), .CLK(clk), .Z(r[1]));
  dmn_aoi21_kc lx   (.A1(e[3]), .A2(l[2]), .B1(l[3]), .CLK(clk), .Z(xl));
  dmn_aoi22_kc ly   (.A1(eq32), .A2(l[1]), .B1(eq321), .B2(l[0]), .CLK(clk), .Z(yl));
  dmn_nor2_kc  lt2  (.A(xl), .B(yl), .CLK(clk), .Z(r[2]));

  // operand flags
  dmn_nor4_kj  fa   (.A(qa[0]), .B(qa[1]), .C(qa[2]), .D(qa[3]), .CLK(clk), .Z(r[3]));
  dmn_nor4_kc  fb   (.A(qb[0]), .B(qb[1]), .C(qb[2]), .D(qb[3]), .CLK(clk), .Z(r[4]));
  dmn_nor3_kj  fla  (.A(qa[0]), .B(qa[1]), .C(qa[2]), .CLK(clk), .Z(r[5]));
  dmn_nor3_kc  flb  (.A(qb[0]), .B(qb[1]), .C(qb[2]), .CLK(clk), .Z(r[6]));
  dmn_oai21_kj o21a_(.A1(qa[0]), .A2(qa[1]), .B1(qb[0]), .CLK(clk), .Z(r[7]));
  dmn_oai21_kc o21b_(.A1(qb[0]), .A2(qb[1]), .B1(qa[0]), .CLK(clk), .Z(r[8]));
  dmn_oai22_kj o22a_(.A1(qa[0]), .A2(qa[1]), .B1(qb[0]), .B2(qb[1]), .CLK(clk), .Z(r[9]));
  dmn_oai22_kc o22b_(.A1(qa[2]), .A2(qa[3]), .B1(qb[2]), .B2(qb[3]), .CLK(clk), .Z(r[10]));
  dmn_nand3_kc lo1  (.A(qa[0]), .B(qa[1]), .C(qa[2]), .CLK(clk), .Z(r[11]));
  dmn_nand4_kc all1 (.A(qa[0]), .B(qa[1]), .C(qa[2]), .D(qa[3]), .CLK(clk), .Z(r[12]));
  dmn_aoi211_kj a211a_(.A1(qa[3]), .A2(qb[3]), .B1(qa[2]), .C1(qb[2]), .CLK(clk), .Z(r[13]));
  dmn_aoi211_kc a211b_(.A1(qan[3]), .A2(qbn[3]), .B1(qa[1]), .C1(qb[1]), .CLK(clk), .Z(r[14]));
  dmn_oai211_kj o211a_(.A1(qa[0]), .A2(qb[0]), .B1(qa[1]), .C1(qb[1]), .CLK(clk), .Z(r[15]));
  dmn_oai211_kc o211b_(.A1(qa[2]), .A2(qb[2]), .B1(qan[3]), .C1(qbn[3]), .CLK(clk), .Z(r[16]));

  // capture registers
  wire [16:0] q;
  generate for (i = 0; i < 17; i = i + 1) begin : capture
    sky130_fd_sc_hs__dfrtn_1 rr (.CLK_N(clk), .D(r[i]), .RESET_B(rst_n), .Q(q[i]));
  end endgenerate
  assign {o211b, o211a, a211b, a211a, a_ones, a_lo_ones, o22b, o22a, o21b, o21a, b_lo_nz, a_lo_nz, b_nz, a_nz,
          lt, gt, eq} = q;
endmodule
