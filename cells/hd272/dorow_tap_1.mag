magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 -17 29 17
rect 63 -17 92 17
rect 29 17 63 95
rect 29 129 63 145
rect 29 308 63 324
rect 29 358 63 420
rect 29 454 63 527
rect 0 527 29 561
rect 63 527 92 561
<< metal1 >>
rect 0 -49 92 -17
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 17 92 49
rect 0 495 92 527
rect 0 527 29 561
rect 63 527 92 561
rect 0 561 92 593
<< nsubdiff >>
rect 27 300 65 324
rect 27 324 29 358
rect 63 324 65 358
rect 27 358 65 420
rect 27 420 29 454
rect 63 420 65 454
rect 27 454 65 478
<< nsubdiffcont >>
rect 29 324 63 358
rect 29 420 63 454
<< nwell >>
rect -38 261 130 582
<< psubdiff >>
rect 27 66 65 95
rect 27 95 29 129
rect 63 95 65 129
rect 27 129 65 158
<< psubdiffcont >>
rect 29 95 63 129
<< pwell >>
rect 0 -17 92 203
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string LEFclass CORE WELLTAP
string LEFsite dorow_hd272_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 92 544
string MASKHINTS_NSDM 0 -38 92 38 0 185 92 506
string MASKHINTS_PSDM 0 38 92 185 0 506 92 582
string MASKHINTS_STDCELL 0 0 92 544
<< end >>
