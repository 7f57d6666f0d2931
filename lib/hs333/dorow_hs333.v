// dorow_hs333__tt_025C_1v80: dorow cell models; specify delays from dorow_hs333__tt_025C_1v80.lib
// (cell_rise, cell_fall interpolated at the characterization plan's nominal slew and load)
`timescale 1ns/1ps

`celldefine
module dorow_inv_1 (
    A,
    Y
`ifdef USE_POWER_PINS
   ,VPWR, VGND, VPB, VNB
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  assign Y = !A;
  specify
    (A => Y) = (0.059, 0.043);
  endspecify
endmodule
`endcelldefine

`celldefine
module dorow_xor2_1 (
    A,
    A_N,
    B,
    B_N,
    X,
    X_N
`ifdef USE_POWER_PINS
   ,VPWR, VGND, VPB, VNB
`endif
);
  input A;
  input A_N;
  input B;
  input B_N;
  output X;
  output X_N;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
  // complementary pairs: an output is x while a pair is not complementary
  assign X = ((A ^ A_N) & (B ^ B_N)) ? ((((A & !A_N) & B_N) & !B) | (((!A & A_N) & B) & !B_N)) : 1'bx;
  assign X_N = ((A ^ A_N) & (B ^ B_N)) ? ((((A & !A_N) & B) & !B_N) | (((!A & A_N) & B_N) & !B)) : 1'bx;
  specify
    if (B==1'b0 && B_N==1'b1) (A => X) = (0.125, 0.065);
    if (B==1'b1 && B_N==1'b0) (A => X) = (0.124, 0.064);
    if (B==1'b0 && B_N==1'b1) (A => X_N) = (0.124, 0.062);
    if (B==1'b1 && B_N==1'b0) (A => X_N) = (0.123, 0.061);
    if (B==1'b0 && B_N==1'b1) (A_N => X) = (0.125, 0.065);
    if (B==1'b1 && B_N==1'b0) (A_N => X) = (0.124, 0.064);
    if (B==1'b0 && B_N==1'b1) (A_N => X_N) = (0.124, 0.062);
    if (B==1'b1 && B_N==1'b0) (A_N => X_N) = (0.123, 0.061);
    if (A==1'b0 && A_N==1'b1) (B => X) = (0.114, 0.066);
    if (A==1'b1 && A_N==1'b0) (B => X) = (0.114, 0.065);
    if (A==1'b0 && A_N==1'b1) (B => X_N) = (0.114, 0.063);
    if (A==1'b1 && A_N==1'b0) (B => X_N) = (0.114, 0.063);
    if (A==1'b0 && A_N==1'b1) (B_N => X) = (0.114, 0.066);
    if (A==1'b1 && A_N==1'b0) (B_N => X) = (0.114, 0.065);
    if (A==1'b0 && A_N==1'b1) (B_N => X_N) = (0.114, 0.063);
    if (A==1'b1 && A_N==1'b0) (B_N => X_N) = (0.114, 0.063);
  endspecify
endmodule
`endcelldefine

`celldefine
module dorow_tap_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`else
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
`endif
endmodule
`endcelldefine
