* dorow_dffsr_1: positive-edge D flip-flop with asynchronous active-low set and reset, outputs
* Q and Q_N, drive 1 (SPEC R3.3). Static CMOS, nfet_01v8 and pfet_01v8.
* Q takes D at the rising edge of CLK, Q_N = !Q.
* RESET_B = 0 forces Q = 0, Q_N = 1 at once; SET_B = 0 (with RESET_B = 1) forces Q = 1, Q_N = 0
* at once, whatever CLK does. Both low: reset wins, Q = 0, Q_N = 1 (Liberty clear_preset_var1 L,
* clear_preset_var2 H), in either clock phase. After a set or reset is released, Q holds until
* the next rising CLK edge.
*   reset inverter              RESET_B -> R (R = 1 while RESET_B = 0)
*   CLK inverter, two fingers   CLK -> CLK_N (both fingers drive the one CLK_N node)
*   master input clocked inverter     D -> m1, on while CLK = 0 (nfet clock CLK_N, pfet clock CLK)
*   master AOI21                m2 = !(R | (SET_B & m1))
*   master feedback clocked inverter  m2 -> m1, on while CLK = 1 (nfet CLK, pfet CLK_N)
*   slave input clocked inverter      m2 -> s1, on while CLK = 1 (nfet CLK, pfet CLK_N)
*   slave AOI21                 qs = !(R | (SET_B & s1)), the slave's storage node
*   slave feedback clocked inverter   qs -> s1, on while CLK = 0 (nfet CLK_N, pfet CLK)
*   output inverters            Q = !s1, Q_N = !qs: the storage nodes never see the output load
* Normal operation (R = 0, SET_B = 1) both AOIs are inverters: m2 = !m1, qs = !s1, and the cell is
* a master-slave flip-flop: m1 = !D while CLK = 0, m2 = D; at the rising edge the master holds
* (m1 = !m2) and the slave takes s1 = !m2, qs = m2 = D, Q = !s1 = D; while CLK = 0 the slave holds
* (s1 = !qs).
* Reset (R = 1): X2 forces m2 = 0 (X5 cuts the AOI's pull-up) and X30 forces qs = 0 (X33 cuts), so
* SET_B has no say: reset wins when both are low. With m2 = 0 the master feedback holds m1 = 1
* (CLK = 1) and the slave input gives s1 = 1 (CLK = 1); with qs = 0 the slave feedback holds s1 = 1
* (CLK = 0): Q = 0, Q_N = 1. When R falls both AOIs see m1 = 1 or s1 = 1 with SET_B = 1 and keep
* their 0.
* Set (SET_B = 0, R = 0): X3 and X29 cut the series pull-downs, X6 and X32 pull m2 and qs to 1.
* Then the master feedback holds m1 = 0 (CLK = 1), the slave input gives s1 = 0 (CLK = 1) and the
* slave feedback holds s1 = 0 (CLK = 0): Q = 1, Q_N = 0; when SET_B rises the AOIs see m1 = 0 or
* s1 = 0 and keep their 1. So Q stays as set or reset until a rising CLK edge loads s1 = !m2 from
* a master that has taken D while CLK was 0. No dynamic node: m1 and s1 are always driven by one
* of their two clocked gates, m2 and qs by static AOIs. No two gates ever drive one node against
* each other. The master-to-slave node is m2 (the slave input's gates, X20 and X22).
* Series stacks are listed as drawn. Storage devices W 0.42 L 0.15; output inverters nfet W 0.65,
* pfet W 1.00 (as dorow_inv_1). Hand-written; not derived from the layout. Units: um.
.subckt dorow_dffsr_1 CLK D Q Q_N RESET_B SET_B VGND VNB VPB VPWR
* reset inverter: R = !RESET_B
X0 R RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 R RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master AOI21: m2 = !(R | SET_B & m1); pull-down R parallel to SET_B - xm - m1, pull-up
* VPWR - R - ym, then SET_B and m1 in parallel from ym to m2
X2 m2 R VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 m2 SET_B xm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 xm m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 ym R VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X6 ym SET_B m2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X7 m2 m1 ym VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master feedback clocked inverter m2 -> m1 (on while CLK = 1): m1 - clock - m2 - supply
X8 m1 CLK nc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 nc m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 m1 CLK_N pc VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X11 pc m2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master input clocked inverter D -> m1 (on while CLK = 0): m1 - D - clock - supply
X12 m1 D na VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X13 na CLK_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X14 m1 D pa VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X15 pa CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* CLK inverter, two fingers sharing the CLK_N drain
X16 CLK_N CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X17 CLK_N CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X18 CLK_N CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X19 CLK_N CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave input clocked inverter m2 -> s1 (on while CLK = 1): s1 - m2 - clock - supply
X20 s1 m2 nd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X21 nd CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X22 s1 m2 pd VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X23 pd CLK_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave feedback clocked inverter qs -> s1 (on while CLK = 0): s1 - clock - qs - supply
X24 s1 CLK_N nf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X25 nf qs VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X26 s1 CLK pf VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X27 pf qs VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave AOI21: qs = !(R | SET_B & s1); pull-down R parallel to s1 - xs - SET_B, pull-up
* VPWR - R - ys, then s1 and SET_B in parallel from ys to qs
X28 xs s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X29 qs SET_B xs VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X30 qs R VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X31 ys s1 qs VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X32 qs SET_B ys VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X33 ys R VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverters, drive 1 (the sizes of dorow_inv_1): Q_N = !qs, Q = !s1
X34 Q_N qs VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X35 Q_N qs VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X36 Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X37 Q s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends dorow_dffsr_1
