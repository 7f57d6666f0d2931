* case_dff: positive-edge master-slave D flip-flop, static CMOS (dense test cell, SPEC R2).
* Q takes D at each rising edge of CLK. Clocked-inverter (C2MOS) latches, no transmission
* gate and no dynamic node: every internal node is driven at all times.
* CLK_N = !CLK. Master: D -> m1 clocked inverter on while CLK = 0, m2 = !m1, m2 -> m1
* clocked feedback on while CLK = 1. Slave: m2 -> s1 clocked inverter on while CLK = 1,
* Q = !s1, Q -> s1 clocked feedback on while CLK = 0. The slave reads m2 (= D), not m1:
* with three inversions from D (m1 -> s1 -> Q) Q would be !D.
* Series stacks are listed supply side first, as drawn. All devices W 0.42, L 0.15.
* Hand-written; not derived from the layout. Units: um.
.subckt case_dff CLK D Q VGND VNB VPB VPWR
* clock inverter
X0 CLK_N CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 CLK_N CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master input clocked inverter D -> m1, on while CLK = 0 (n gate CLK_N, p gate CLK)
X2 mn1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 m1 CLK_N mn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 mp1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X5 m1 CLK mp1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master inverter m1 -> m2
X6 m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master feedback clocked inverter m2 -> m1, on while CLK = 1 (n gate CLK, p gate CLK_N)
X8 mn2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 m1 m2 mn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 mp2 CLK_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X11 m1 m2 mp2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave input clocked inverter m2 -> s1, on while CLK = 1 (n gate CLK, p gate CLK_N)
X12 mn3 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X13 s1 m2 mn3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X14 mp3 CLK_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X15 s1 m2 mp3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave feedback clocked inverter Q -> s1, on while CLK = 0 (n gate CLK_N, p gate CLK)
X16 mn4 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X17 s1 CLK_N mn4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X18 mp4 Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X19 s1 CLK mp4 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverter s1 -> Q
X20 Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X21 Q s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends case_dff
