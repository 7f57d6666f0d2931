* case_dffr: positive-edge D flip-flop with asynchronous active-low reset, static CMOS (dense
* test cell of the retargeter, issue 7). Q takes D at the rising edge of CLK. RESET_B = 0 forces
* Q = 0 at once, whatever CLK does; Q stays 0 after RESET_B rises until the next rising CLK edge.
*   CLK inverter                  CLK -> CLK_N
*   master input clocked inverter D -> m1, enabled while CLK = 0 (nfet clock CLK_N, pfet clock CLK)
*   master storage inverter       m1 -> m2
*   master feedback clocked NAND2 (m2, RESET_B) -> m1, enabled while CLK = 1 (nfet clock CLK,
*                                 pfet clock CLK_N): with RESET_B = 0 its pull-up pb-VPWR
*                                 forces m1 = 1 while CLK = 1, its pull-down is cut
*   slave input clocked inverter  m1 -> s1, enabled while CLK = 1 (nfet clock CLK, pfet clock CLK_N)
*   slave NAND2                   s2 = NAND2(s1, RESET_B): RESET_B = 0 forces s2 = 1 (so Q = 0)
*                                 in either CLK phase
*   slave feedback clocked inverter s2 -> s1, enabled while CLK = 0 (nfet clock CLK_N, pfet clock CLK)
*   output inverter               s2 -> Q
* Normal operation: m1 = !D while CLK = 0, s1 = !m1 = D after the rising edge, s2 = !D, Q = D.
* Reset: s2 = 1, Q = 0 at once; the slave loop then holds s1 = !s2 = 0 (CLK = 0) or loads
* s1 = !m1 = 0 from the master, whose feedback holds m1 = 1 (CLK = 1). So after RESET_B rises
* Q stays 0: with CLK = 0 the slave keeps s1 = 0 until the next rising edge loads D; with
* CLK = 1 the master keeps m1 = 1 (feedback NAND with RESET_B = 1 is an inverter of m2 = 0),
* so the slave keeps s1 = 0 until the master takes D (CLK = 0) and the next rising edge.
* Reset devices: X10 (master feedback pull-down, cut), X13 (master feedback pull-up, forces m1
* = 1 while CLK = 1), X19 (slave NAND pull-down, cut), X21 (slave NAND pull-up, forces s2 = 1).
* No dynamic node: m1 and s1 are always driven by one of their two clocked gates.
* Every device W 0.42 L 0.15. Hand-written; not derived from the layout. Units: um.
.subckt case_dffr CLK D Q RESET_B VGND VNB VPB VPWR
* CLK inverter: CLK_N = !CLK
X0 CLK_N CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 CLK_N CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master input clocked inverter: m1 = !D while CLK = 0 (stacks m1 - clock - D - supply)
X2 m1 CLK_N na VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 na D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 m1 CLK pa VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X5 pa D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master storage inverter: m2 = !m1
X6 m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master feedback clocked NAND2: m1 = !(m2 & RESET_B) while CLK = 1
*   pull-down m1 - CLK - nb - m2 - nc - RESET_B - VGND
X8 m1 CLK nb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 nb m2 nc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 nc RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
*   pull-up m1 - CLK_N - pb - (m2 | RESET_B) - VPWR; X13 is the reset device that forces m1 = 1
X11 m1 CLK_N pb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X12 pb m2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X13 pb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave input clocked inverter: s1 = !m1 while CLK = 1 (stacks s1 - clock - m1 - supply)
X14 s1 CLK nd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X15 nd m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X16 s1 CLK_N pd VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X17 pd m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave NAND2: s2 = !(s1 & RESET_B); X21 is the reset device that forces s2 = 1
X18 s2 s1 ne VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X19 ne RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X20 s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X21 s2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave feedback clocked inverter: s1 = !s2 while CLK = 0 (stacks s1 - clock - s2 - supply)
X22 s1 CLK_N nf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X23 nf s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X24 s1 CLK pf VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X25 pf s2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverter: Q = !s2
X26 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X27 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends case_dffr
