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

`celldefine
module dorow_dffsr_1 (
    CLK,
    D,
    RESET_B,
    SET_B,
    Q,
    Q_N
`ifdef USE_POWER_PINS
   ,VPWR, VGND, VPB, VNB
`endif
);
  input CLK;
  input D;
  input RESET_B;
  input SET_B;
  output Q;
  output Q_N;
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
  reg IQ, IQ_N;
  reg notifier;
  always @(posedge CLK)
    if (!(!RESET_B) && !(!SET_B)) begin IQ <= D; IQ_N <= !(D); end
  always @(RESET_B or SET_B)
    if ((!RESET_B) && (!SET_B)) begin IQ <= 1'b0; IQ_N <= 1'b1; end
    else if (!RESET_B) begin IQ <= 1'b0; IQ_N <= 1'b1; end
    else if (!SET_B) begin IQ <= 1'b1; IQ_N <= 1'b0; end
  always @(notifier) begin IQ <= 1'bx; IQ_N <= 1'bx; end
  assign Q = IQ;
  assign Q_N = IQ_N;
  // specify, ns, rounded to 1 ps: paths = Liberty cell_rise, cell_fall (one figure where the
  // group has one edge) at input transition 0.05 ns, load 0.005 pF; timing checks = the
  // constraint tables at transition 0.05 ns on the related and the constrained pin:
  // $setuphold setup_rising / hold_rising, $recrem recovery_rising / removal_rising, $width
  // min_pulse_width (posedge: high pulse, negedge: low pulse). Icarus parses the timing checks
  // and ignores them (warning "Timing checks are not supported"); notifier then never moves.
  specify
    (posedge CLK => (Q +: D)) = (0.156, 0.337);
    (posedge CLK => (Q_N -: D)) = (0.476, 0.425);
    (RESET_B +=> Q) = (0.516, 0.567);
    (RESET_B -=> Q_N) = (0.273, 0.358);
    (SET_B -=> Q) = 0.439;
    (SET_B +=> Q_N) = 0.282;
    $recrem(posedge RESET_B, posedge CLK, 0.451, -0.127, notifier);
    $recrem(posedge SET_B, posedge CLK, 0.038, -0.011, notifier);
    $setuphold(posedge CLK, negedge D, 0.221, -0.153, notifier);
    $setuphold(posedge CLK, posedge D, 0.429, -0.046, notifier);
    $width(negedge CLK, 0.521, 0, notifier);
    $width(negedge RESET_B, 0.279, 0, notifier);
    $width(negedge SET_B, 0.355, 0, notifier);
    $width(posedge CLK, 0.341, 0, notifier);
  endspecify
endmodule
`endcelldefine
