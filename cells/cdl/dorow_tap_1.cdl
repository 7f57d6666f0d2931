* dorow_tap_1: well tap, no logic, no devices.
* An n+ tap ties the n-well (VPB) to VPWR; a p+ tap ties the p-substrate (VNB) to VGND.
* Those two ties are the cell's whole function, so they are written here as zero-ohm
* shorts between the port pairs; the layout is extracted with `ext2spice short resistor`,
* which writes each pair of shorted ports the same way. Any other short or a missing tie
* fails LVS. Hand-written; not derived from the layout.
.subckt dorow_tap_1 VGND VNB VPB VPWR
R0 VPB VPWR 0
R1 VNB VGND 0
.ends dorow_tap_1
