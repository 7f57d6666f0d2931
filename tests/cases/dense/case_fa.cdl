* case_fa: one-bit full adder, static CMOS (dense test cell of the retargeter, SPEC R2).
* SUM = A xor B xor CIN, COUT = MAJ(A, B, CIN) (1 when at least two inputs are 1).
* The 28-transistor mirror adder:
*   carry stage   con = !MAJ(A, B, CIN): n pull-down A.B in series, and CIN in series with
*                 A || B; the p pull-up is the same graph (MAJ is self-dual, so the same
*                 graph on inverted inputs gives the complement)
*   COUT inverter COUT = !con
*   sum stage     sn = !SUM: n pull-down con in series with A || B || CIN (one input 1 and
*                 no carry gives SUM = 1 through con = 1), and A.B.CIN in series; the p
*                 pull-up is the same graph (with con = !MAJ it gives the complement)
*   SUM inverter  SUM = !sn
* Internal nodes: x1 (n series A-B), x2 (n CIN / A || B), py1, py2 (their p mirrors); z3
* (n con / A || B || CIN), z2, z1 (n series B-A-CIN), pw3, pw2, pw1 (their p mirrors).
* Series stacks are listed as drawn. Every device W 0.42 L 0.15: the stacks (two in the
* carry, three in the sum) only drive the gates of the next stage; the inverters drive the
* pins. Hand-written; not derived from the layout. Units: um.
.subckt case_fa A B CIN COUT SUM VGND VNB VPB VPWR
* carry stage, n: VGND - A - x1 - B - con; con - CIN - x2; x2 - A || B - VGND
X0 x1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 con B x1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 con CIN x2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 x2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 VGND B x2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* carry stage, p: VPWR - A - py1 - B - con; con - CIN - py2; py2 - A || B - VPWR
X5 py1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X6 con B py1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X7 con CIN py2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X8 py2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X9 VPWR B py2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* COUT inverter
X10 COUT con VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X11 COUT con VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* sum stage, n: z3 - CIN || A || B - VGND; sn - con - z3; sn - B - z2 - A - z1 - CIN - VGND
X12 z3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X13 z3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X14 VGND B z3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X15 z3 con sn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X16 sn B z2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X17 z2 A z1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X18 z1 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* sum stage, p: pw3 - CIN || A || B - VPWR; sn - con - pw3; sn - B - pw2 - A - pw1 - CIN - VPWR
X19 pw3 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X20 pw3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X21 VPWR B pw3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X22 pw3 con sn VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X23 sn B pw2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X24 pw2 A pw1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X25 pw1 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* SUM inverter
X26 SUM sn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X27 SUM sn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends case_fa
