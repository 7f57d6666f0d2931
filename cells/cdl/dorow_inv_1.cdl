* dorow_inv_1: inverter, drive strength 1.  Y = !A
* Static CMOS: one nfet_01v8 (W 0.65 L 0.15) pulls Y to VGND, one pfet_01v8 (W 1.00 L 0.15)
* pulls Y to VPWR. Hand-written; not derived from the layout. Units: um.
.subckt dorow_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends dorow_inv_1
