// cmp4 against a reference model: random operands, results checked one cycle after the
// falling edge that launched them. Prints "PASS n" or "FAIL ...".
`timescale 1ns / 1ps
module tb;
  reg clk = 0, rst_n = 0;
  reg [3:0] a = 0, b = 0;
  wire eq, gt, lt, a_nz, b_nz, a_lo_nz, b_lo_nz, o21a, o21b, o22a, o22b, a_lo_ones, a_ones;
  wire a211a, a211b, o211a, o211b;
  cmp4 dut (.clk(clk), .rst_n(rst_n), .a(a), .b(b), .eq(eq), .gt(gt), .lt(lt), .a_nz(a_nz),
            .b_nz(b_nz), .a_lo_nz(a_lo_nz), .b_lo_nz(b_lo_nz), .o21a(o21a), .o21b(o21b),
            .o22a(o22a), .o22b(o22b), .a_lo_ones(a_lo_ones), .a_ones(a_ones), .a211a(a211a),
            .a211b(a211b), .o211a(o211a), .o211b(o211b));
  always #5 clk = ~clk;
  `define RESULTS {o211b, o211a, a211b, a211a, a_ones, a_lo_ones, o22b, o22a, o21b, o21a, b_lo_nz, a_lo_nz, \
                   b_nz, a_nz, lt, gt, eq}

  function [16:0] ref_model(input [3:0] x, input [3:0] y);
    ref_model = {(x[2] | y[2]) & !x[3] & !y[3], (x[0] | y[0]) & x[1] & y[1],
                 !x[3] & !y[3] | x[1] | y[1], x[3] & y[3] | x[2] | y[2],
                 &x, &x[2:0], |x[3:2] & |y[3:2], |x[1:0] & |y[1:0], |y[1:0] & x[0],
                 |x[1:0] & y[0], |y[2:0], |x[2:0], |y, |x, x < y, x > y, x == y};
  endfunction

  reg [3:0] la, lb;
  integer k, errors = 0, checks = 0;
  initial begin
    #12 rst_n = 1;
    for (k = 0; k < 400; k = k + 1) begin
      @(posedge clk) #1 begin a = $random; b = $random; end
      @(negedge clk) begin la = a; lb = b; end                 // launched on this edge
      @(negedge clk) #1 begin                                   // captured on the next
        checks = checks + 1;
        if (`RESULTS !== ref_model(la, lb)) begin
          errors = errors + 1;
          if (errors < 5) $display("FAIL a=%h b=%h got %b want %b", la, lb,
            `RESULTS, ref_model(la, lb));
        end
      end
    end
    if (errors == 0) $display("PASS %0d", checks);
    $finish;
  end
endmodule
