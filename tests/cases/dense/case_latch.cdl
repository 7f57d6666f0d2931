* case_latch: positive-level D latch, static CMOS (dense test cell of the retargeter, SPEC R2).
* Transparent while GATE = 1 (Q follows D), holds while GATE = 0. No output buffer: the storage
* inverter drives Q and the feedback clocked inverter closes the loop from Q.
*   GATE inverter            GATE -> GATE_N
*   input clocked inverter   D -> n1, enabled while GATE = 1 (nfet clock GATE, pfet clock GATE_N)
*   storage inverter         n1 -> Q
*   feedback clocked inverter Q -> n1, enabled while GATE = 0 (nfet clock GATE_N, pfet clock GATE)
* Stacks: input  supply - D - clock - n1;  feedback  n1 - Q - clock - supply. No dynamic node:
* n1 is always driven by one of the two clocked inverters.
* Hand-written; not derived from the layout. Units: um.
.subckt case_latch D GATE Q VGND VNB VPB VPWR
* GATE inverter
X0 GATE_N GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 GATE_N GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* input clocked inverter: n1 = !D while GATE = 1
X2 nb D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 n1 GATE nb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 pa D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X5 n1 GATE_N pa VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* storage inverter: Q = !n1 (drives the output; wider pull-up)
X6 Q n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 Q n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* feedback clocked inverter: n1 = !Q while GATE = 0
X8 n1 Q nd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 nd GATE_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 n1 Q pc VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X11 pc GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends case_latch
