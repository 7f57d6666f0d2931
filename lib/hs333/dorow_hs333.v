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
    (A => Y) = (0.060, 0.043);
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
