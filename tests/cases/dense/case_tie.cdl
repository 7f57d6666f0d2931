* case_tie: constant cell (test cell of the retargeter, SPEC R2). HI is tied to VPWR and LO to
* VGND, each through one short poly resistor (Magic type rmp, extracted as the kit device
* sky130_fd_pr__res_generic_po: two terminals, w and l in um, compared by netgen within 1 %).
* No transistors; VNB and VPB connect to nothing inside the cell.
* Hand-written; not derived from the layout. Units: um.
.subckt case_tie HI LO VGND VNB VPB VPWR
* HI = VPWR through a 0.15 um wide, 0.21 um long poly resistor
X0 HI VPWR sky130_fd_pr__res_generic_po w=0.15 l=0.21
* LO = VGND through a 0.15 um wide, 0.21 um long poly resistor
X1 LO VGND sky130_fd_pr__res_generic_po w=0.15 l=0.21
.ends case_tie
