* case_sdff: positive-edge scan D flip-flop, static CMOS (dense test cell of the retargeter,
* SPEC R2). Q takes SCE ? SCD : D at the rising edge of CLK and holds it until the next rising
* edge: SCE = 0 loads D, SCE = 1 loads the scan input SCD. Q_N = !Q.
*   SCE inverters, two copies   SCE -> SCE_N1 (the D branch's n gate), SCE -> SCE_N2 (the SCD
*                               branch's p gate); each drives one gate
*   scan mux                    M = !(SCE ? SCD : D): two clocked inverters sharing the output M,
*                               D enabled by SCE = 0 (n gate SCE_N1, p gate SCE), SCD enabled by
*                               SCE = 1 (n gate SCE, p gate SCE_N2); exactly one drives M
*   CLK inverter, two fingers   CLK -> CLK_N (both fingers drive the one CLK_N node)
*   master input clocked inverter     M -> m1, on while CLK = 0 (nfet clock CLK_N, pfet clock CLK)
*   master inverter             m1 -> m2
*   master feedback clocked inverter  m2 -> m1, on while CLK = 1 (nfet CLK, pfet CLK_N)
*   slave input clocked inverter      m1 -> s1, on while CLK = 1 (nfet CLK, pfet CLK_N)
*   slave inverter              s1 -> Q; Q is the slave's storage node and the output
*   slave feedback clocked inverter   Q -> s1, on while CLK = 0 (nfet CLK_N, pfet CLK)
*   output inverter             Q -> Q_N
* While CLK = 0 the master is transparent: m1 = !M = SCE ? SCD : D, m2 = !m1. At the rising
* edge the master holds (m1 = !m2) and the slave takes s1 = !m1, Q = !s1 = m1: Q = SCE ? SCD : D
* as it was at the edge. While CLK = 0 the slave holds (s1 = !Q). The slave reads m1, not m2:
* the mux inverts once, so D -> M -> m1 -> s1 -> Q is four inversions. No dynamic node: M is
* always driven by one mux branch, m1 and s1 by one of their two clocked gates; no two gates
* ever drive one node against each other.
* Series stacks are listed as drawn. Every device W 0.42 L 0.15. Hand-written; not derived from
* the layout. Units: um.
.subckt case_sdff CLK D Q Q_N SCD SCE VGND VNB VPB VPWR
* SCE inverter for the D branch: SCE_N1 = !SCE
X0 SCE_N1 SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 SCE_N1 SCE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* mux, D branch (on while SCE = 0): supply - select - da/dp - D - M
X2 VGND SCE_N1 da VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 da D M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 VPWR SCE dp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X5 dp D M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* mux, SCD branch (on while SCE = 1): M - SCD - sa/sp - select - supply
X6 M SCD sa VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 sa SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 M SCD sp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X9 sp SCE_N2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* SCE inverter for the SCD branch: SCE_N2 = !SCE
X10 SCE_N2 SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X11 SCE_N2 SCE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master inverter: m2 = !m1
X12 m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X13 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master feedback clocked inverter m2 -> m1 (on while CLK = 1): supply - m2 - clock - m1
X14 VGND m2 nc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X15 nc CLK m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X16 VPWR m2 pc VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X17 pc CLK_N m1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master input clocked inverter M -> m1 (on while CLK = 0): m1 - M - clock - supply
X18 m1 M na VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X19 na CLK_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X20 m1 M pa VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X21 pa CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* CLK inverter, two fingers sharing the CLK_N drain
X22 VGND CLK CLK_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X23 CLK_N CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X24 VPWR CLK CLK_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X25 CLK_N CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave input clocked inverter m1 -> s1 (on while CLK = 1): supply - clock - m1 - s1
X26 VGND CLK nd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X27 nd m1 s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X28 VPWR CLK_N pd VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X29 pd m1 s1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave feedback clocked inverter Q -> s1 (on while CLK = 0): s1 - clock - Q - supply
X30 s1 CLK_N nf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X31 nf Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X32 s1 CLK pf VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X33 pf Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave inverter: Q = !s1
X34 VGND s1 Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X35 VPWR s1 Q VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverter: Q_N = !Q
X36 VGND Q Q_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X37 VPWR Q Q_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends case_sdff
