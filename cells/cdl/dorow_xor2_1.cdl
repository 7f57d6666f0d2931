* dorow_xor2_1: differential pass-transistor XOR2/XNOR2 with cross-coupled pull-ups
* (the multiple-input PTL XOR thesis, section 2-4-5, Figure 2.14, and section III-3, Figure 3.6a).  X = A ^ B, X_N = !(A ^ B).
* Inputs come in complementary pairs: A and A_N drive the gates of the pass devices,
* B and B_N their diffusions (asymmetric inputs, the thesis's Fig. 3.6a). Four nfet_01v8 pass
* devices form the XOR and the XNOR network; each output's "poor 1" (VDD - Vtn) is restored
* by a small pfet_01v8_hvt pull-up whose gate is the other output (cross-coupled, Fig. 2.14).
* No device touches VGND: the cell's only supply current is the pull-ups'.
* Hand-written; not derived from the layout. Units: um.
.subckt dorow_xor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
* X = A ? B_N : B
X0 X A B_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 X A_N B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* X_N = A ? B : B_N
X2 X_N A B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 X_N A_N B_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* cross-coupled level restoring pull-ups
X4 X X_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 X_N X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends dorow_xor2_1
