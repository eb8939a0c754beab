`timescale 1ns / 1ps
`celldefine
module dmn_nand2_kj (
    A, B, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = (A & B);  // Z while CLK is 1 (network of nand2)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_nand3_kj (
    A, B, C, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  C;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = (A & B & C);  // Z while CLK is 1 (network of nand3)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_nand4_kj (
    A, B, C, D, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  C;
    input  D;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = (A & B & C & D);  // Z while CLK is 1 (network of nand4)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_nor2_kj (
    A, B, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = (A | B);  // Z while CLK is 1 (network of nor2)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_nor3_kj (
    A, B, C, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  C;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = (A | B | C);  // Z while CLK is 1 (network of nor3)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_nor4_kj (
    A, B, C, D, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  C;
    input  D;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = (A | B | C | D);  // Z while CLK is 1 (network of nor4)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_aoi21_kj (
    A1, A2, B1, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A1;
    input  A2;
    input  B1;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = ((A1 & A2) | B1);  // Z while CLK is 1 (network of aoi21)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_aoi22_kj (
    A1, A2, B1, B2, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A1;
    input  A2;
    input  B1;
    input  B2;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = ((A1 & A2) | (B1 & B2));  // Z while CLK is 1 (network of aoi22)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_oai21_kj (
    A1, A2, B1, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A1;
    input  A2;
    input  B1;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = ((A1 | A2) & B1);  // Z while CLK is 1 (network of oai21)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_oai22_kj (
    A1, A2, B1, B2, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A1;
    input  A2;
    input  B1;
    input  B2;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = ((A1 | A2) & (B1 | B2));  // Z while CLK is 1 (network of oai22)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_aoi211_kj (
    A1, A2, B1, C1, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A1;
    input  A2;
    input  B1;
    input  C1;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = ((A1 & A2) | B1 | C1);  // Z while CLK is 1 (network of aoi211)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_oai211_kj (
    A1, A2, B1, C1, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A1;
    input  A2;
    input  B1;
    input  C1;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = ((A1 | A2) & B1 & C1);  // Z while CLK is 1 (network of oai211)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_nand2_kc (
    A, B, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = (A & B);  // Z while CLK is 1 (network of nand2)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_nand3_kc (
    A, B, C, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  C;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = (A & B & C);  // Z while CLK is 1 (network of nand3)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_nand4_kc (
    A, B, C, D, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  C;
    input  D;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = (A & B & C & D);  // Z while CLK is 1 (network of nand4)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_nor2_kc (
    A, B, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = (A | B);  // Z while CLK is 1 (network of nor2)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_nor3_kc (
    A, B, C, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  C;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = (A | B | C);  // Z while CLK is 1 (network of nor3)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_nor4_kc (
    A, B, C, D, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  C;
    input  D;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = (A | B | C | D);  // Z while CLK is 1 (network of nor4)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_aoi21_kc (
    A1, A2, B1, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A1;
    input  A2;
    input  B1;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = ((A1 & A2) | B1);  // Z while CLK is 1 (network of aoi21)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_aoi22_kc (
    A1, A2, B1, B2, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A1;
    input  A2;
    input  B1;
    input  B2;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = ((A1 & A2) | (B1 & B2));  // Z while CLK is 1 (network of aoi22)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_oai21_kc (
    A1, A2, B1, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A1;
    input  A2;
    input  B1;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = ((A1 | A2) & B1);  // Z while CLK is 1 (network of oai21)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_oai22_kc (
    A1, A2, B1, B2, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A1;
    input  A2;
    input  B1;
    input  B2;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = ((A1 | A2) & (B1 | B2));  // Z while CLK is 1 (network of oai22)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_aoi211_kc (
    A1, A2, B1, C1, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A1;
    input  A2;
    input  B1;
    input  C1;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = ((A1 & A2) | B1 | C1);  // Z while CLK is 1 (network of aoi211)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
`timescale 1ns / 1ps
`celldefine
module dmn_oai211_kc (
    A1, A2, B1, C1, CLK, Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A1;
    input  A2;
    input  B1;
    input  C1;
    input  CLK;
    output Z;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Z;
    wire f = ((A1 | A2) & B1 & C1);  // Z while CLK is 1 (network of oai211)
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
