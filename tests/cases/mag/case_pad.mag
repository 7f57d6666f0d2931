magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
rect 29 200 114 216
rect 29 216 80 250
rect 29 250 114 266
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 184 561
<< metal1 >>
rect 0 -49 184 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
rect 0 17 184 49
rect 0 495 184 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 184 561
rect 0 561 184 593
<< nwell >>
rect -38 261 222 582
<< poly >>
rect 60 200 124 216
rect 60 216 80 250
rect 114 216 124 250
rect 60 250 124 266
<< polycont >>
rect 80 216 114 250
<< pwell >>
rect 0 -17 184 203
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 29 527 63 561
rect 121 527 155 561
<< labels >>
flabel locali s 29 216 63 250 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string LEFclass CORE
string LEFsite dorow_hd272_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 184 544
string MASKHINTS_NSDM 0 -38 184 261
string MASKHINTS_PSDM 0 261 184 582
string MASKHINTS_STDCELL 0 0 184 544
<< end >>
