// entwine_sabl: blackbox stubs for synthesis (ports only)
// Written by entwine.views.verilog from the catalogue; do not edit.
`timescale 1ns / 1ps
`default_nettype none
// one file holds the whole library, so no module name matches the file name
/* verilator lint_off DECLFILENAME */

// stubs have no body: their outputs are undriven by design
/* verilator lint_off UNDRIVEN */
// and their inputs unread by design
/* verilator lint_off UNUSEDSIGNAL */

(* blackbox *)
module entwine_sabl__buf_1 (
      A
    , A_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__buf_2 (
      A
    , A_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__buf_4 (
      A
    , A_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__and2_1 (
      A
    , A_b
    , B
    , B_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__and2_2 (
      A
    , A_b
    , B
    , B_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__and2_4 (
      A
    , A_b
    , B
    , B_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__and3_1 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__and3_2 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__and3_4 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__or2_1 (
      A
    , A_b
    , B
    , B_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__or2_2 (
      A
    , A_b
    , B
    , B_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__or2_4 (
      A
    , A_b
    , B
    , B_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__or3_1 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__or3_2 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__or3_4 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__xor2_1 (
      A
    , A_b
    , B
    , B_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__xor2_2 (
      A
    , A_b
    , B
    , B_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__xor2_4 (
      A
    , A_b
    , B
    , B_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__xor3_1 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__xor3_2 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__xor3_4 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__mux2_1 (
      A0
    , A0_b
    , A1
    , A1_b
    , S
    , S_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A0;
    input  A0_b;
    input  A1;
    input  A1_b;
    input  S;
    input  S_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__mux2_2 (
      A0
    , A0_b
    , A1
    , A1_b
    , S
    , S_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A0;
    input  A0_b;
    input  A1;
    input  A1_b;
    input  S;
    input  S_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__mux2_4 (
      A0
    , A0_b
    , A1
    , A1_b
    , S
    , S_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A0;
    input  A0_b;
    input  A1;
    input  A1_b;
    input  S;
    input  S_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__ao21_1 (
      A1
    , A1_b
    , A2
    , A2_b
    , B1
    , B1_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A1;
    input  A1_b;
    input  A2;
    input  A2_b;
    input  B1;
    input  B1_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__ao21_2 (
      A1
    , A1_b
    , A2
    , A2_b
    , B1
    , B1_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A1;
    input  A1_b;
    input  A2;
    input  A2_b;
    input  B1;
    input  B1_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__ao21_4 (
      A1
    , A1_b
    , A2
    , A2_b
    , B1
    , B1_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A1;
    input  A1_b;
    input  A2;
    input  A2_b;
    input  B1;
    input  B1_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__oa21_1 (
      A1
    , A1_b
    , A2
    , A2_b
    , B1
    , B1_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A1;
    input  A1_b;
    input  A2;
    input  A2_b;
    input  B1;
    input  B1_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__oa21_2 (
      A1
    , A1_b
    , A2
    , A2_b
    , B1
    , B1_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A1;
    input  A1_b;
    input  A2;
    input  A2_b;
    input  B1;
    input  B1_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__oa21_4 (
      A1
    , A1_b
    , A2
    , A2_b
    , B1
    , B1_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A1;
    input  A1_b;
    input  A2;
    input  A2_b;
    input  B1;
    input  B1_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__maj3_1 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__maj3_2 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__maj3_4 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__entry_1 (
      D
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  D;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__exit_1 (
      A
    , A_b
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
);
    input  A;
    input  A_b;
    output Q;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__clkbuf_4 (
      A
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , X
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

(* blackbox *)
module entwine_sabl__clkbuf_8 (
      A
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , X
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule

`default_nettype wire
