* case_dffr: positive-edge D flip-flop with asynchronous active-low reset, static CMOS (dense
* test cell of the retargeter, SPEC R2). Q takes D at the rising edge of CLK. RESET_B = 0 forces
* Q = 0 at once, whatever CLK does; Q stays 0 after RESET_B rises until the next rising CLK edge.
*   reset inverter              RESET_B -> R (R = 1 while RESET_B = 0)
*   CLK inverter, two fingers   CLK -> CLK_N (both fingers drive the one CLK_N node)
*   master input clocked inverter  D -> m1, on while CLK = 0 (nfet clock CLK_N, pfet clock CLK)
*   master NOR2                 m2 = NOR2(m1, R)
*   master feedback clocked inverter  m2 -> m1, on while CLK = 1 (nfet CLK, pfet CLK_N)
*   slave input clocked inverter      m2 -> s1, on while CLK = 1 (nfet CLK, pfet CLK_N)
*   slave NOR2                  Q = NOR2(s1, R); Q is the slave's storage node and the output
*   slave feedback clocked inverter   Q -> s1, on while CLK = 0 (nfet CLK_N, pfet CLK)
* Normal operation: m1 = !D while CLK = 0, m2 = D; at the rising edge the master holds
* (m1 = !m2) and the slave takes s1 = !m2 = !D, Q = !s1 = D; while CLK = 0 the slave holds
* (s1 = !Q). The slave reads m2 (= D), so D -> m1 -> s1 -> Q is three inversions and one
* more (m1 -> m2): Q = D.
* Reset devices (R = 1): X4 (master NOR pull-down, forces m2 = 0) and X3 (master NOR
* pull-up, cut); X28 (slave NOR pull-down, forces Q = 0) and X26 (slave NOR pull-up, cut).
* With m2 = 0 the master feedback holds m1 = 1 (CLK = 1) and the slave input gives s1 = 1
* (CLK = 1); with Q = 0 the slave feedback holds s1 = 1 (CLK = 0). Both NORs then keep their
* 0 when R falls (m1 = 1, s1 = 1), so Q stays 0 until a rising CLK edge loads s1 = !m2 from a
* master that has taken D while CLK was 0. No dynamic node: m1 and s1 are always driven by
* one of their two clocked gates.
* Series stacks are listed as drawn. Every device W 0.42 L 0.15. Hand-written; not derived from
* the layout. Units: um.
.subckt case_dffr CLK D Q RESET_B VGND VNB VPB VPWR
* reset inverter: R = !RESET_B
X0 R RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 R RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master NOR2: m2 = !(m1 | R); pull-up m2 - m1 - pm - R - VPWR, pull-downs in parallel
X2 pm m1 m2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 VPWR R pm VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 m2 R VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master feedback clocked inverter m2 -> m1 (on while CLK = 1): m1 - clock - m2 - supply
X6 m1 CLK nc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 nc m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 m1 CLK_N pc VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X9 pc m2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master input clocked inverter D -> m1 (on while CLK = 0): m1 - D - clock - supply
X10 m1 D na VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X11 na CLK_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X12 m1 D pa VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X13 pa CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* CLK inverter, two fingers sharing the CLK_N drain
X14 CLK_N CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X15 CLK_N CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X16 CLK_N CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X17 CLK_N CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave input clocked inverter m2 -> s1 (on while CLK = 1): s1 - m2 - clock - supply
X18 s1 m2 nd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X19 nd CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X20 s1 m2 pd VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X21 pd CLK_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave feedback clocked inverter Q -> s1 (on while CLK = 0): s1 - clock - Q - supply
X22 s1 CLK_N nf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X23 nf Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X24 s1 CLK pf VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X25 pf Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave NOR2: Q = !(s1 | R); pull-up Q - R - ps - s1 - VPWR, pull-downs in parallel
X26 Q R ps VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X27 ps s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X28 Q R VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X29 Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends case_dffr
