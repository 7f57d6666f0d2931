magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 31 17 97 47
rect 31 47 47 81
rect 81 47 97 81
rect 139 51 155 85
rect 189 51 247 85
rect 213 85 247 278
rect 213 427 247 459
rect 139 459 155 493
rect 189 459 247 493
rect 31 463 47 497
rect 81 463 97 497
rect 31 497 97 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
<< metal1 >>
rect 0 -49 276 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 17 276 49
rect 0 495 276 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 0 561 276 593
<< nwell >>
rect -38 261 314 582
<< poly >>
rect 31 37 97 47
rect 139 41 205 51
rect 31 47 47 81
rect 81 47 97 81
rect 139 51 155 85
rect 189 51 205 85
rect 31 81 97 91
rect 139 85 205 95
rect 139 449 205 459
rect 31 453 97 463
rect 139 459 155 493
rect 189 459 205 493
rect 31 463 47 497
rect 81 463 97 497
rect 139 493 205 503
rect 31 497 97 507
<< polycont >>
rect 47 47 81 81
rect 155 51 189 85
rect 155 459 189 493
rect 47 463 81 497
<< pwell >>
rect 0 -17 276 203
<< rmp >>
rect 97 51 139 81
rect 97 463 139 493
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
<< labels >>
flabel locali s 213 427 247 461 0 FreeSans 340 0 0 0 HI
port 1 nsew signal output
flabel locali s 213 83 247 278 0 FreeSans 340 0 0 0 LO
port 2 nsew signal output
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string LEFclass CORE
string LEFsite dorow_hd272_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 276 544
string MASKHINTS_NSDM 0 -38 276 261
string MASKHINTS_PSDM 0 261 276 582
string MASKHINTS_STDCELL 0 0 276 544
<< end >>
