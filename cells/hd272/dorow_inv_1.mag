magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 21 17 87 60
rect 21 60 37 94
rect 71 60 87 94
rect 21 94 87 132
rect 121 116 155 132
rect 21 132 37 166
rect 71 132 87 166
rect 121 166 155 309
rect 29 200 85 216
rect 29 216 51 250
rect 29 250 85 266
rect 21 309 37 343
rect 71 309 87 343
rect 21 343 87 377
rect 121 343 155 377
rect 21 377 37 411
rect 71 377 87 411
rect 21 411 87 445
rect 121 411 155 427
rect 21 445 37 479
rect 71 445 87 479
rect 21 479 87 527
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
<< ndiff >>
rect 29 48 81 60
rect 111 48 163 132
rect 29 60 37 94
rect 71 60 81 94
rect 29 94 81 132
rect 29 132 37 166
rect 71 132 81 166
rect 111 132 121 166
rect 155 132 163 166
rect 29 166 81 178
rect 111 166 163 178
<< ndiffc >>
rect 37 60 71 94
rect 37 132 71 166
rect 121 132 155 166
<< nwell >>
rect -38 261 314 582
<< pdiff >>
rect 29 297 81 309
rect 111 297 163 309
rect 29 309 37 343
rect 71 309 81 343
rect 111 309 121 343
rect 155 309 163 343
rect 29 343 81 377
rect 111 343 163 377
rect 29 377 37 411
rect 71 377 81 411
rect 111 377 121 411
rect 155 377 163 411
rect 29 411 81 445
rect 111 411 163 497
rect 29 445 37 479
rect 71 445 81 479
rect 29 479 81 497
<< pdiffc >>
rect 37 309 71 343
rect 121 309 155 343
rect 37 377 71 411
rect 121 377 155 411
rect 37 445 71 479
<< poly >>
rect 81 22 111 48
rect 81 178 111 200
rect 41 200 111 216
rect 41 216 51 250
rect 85 216 111 250
rect 41 250 111 266
rect 81 266 111 297
rect 81 497 111 523
<< polycont >>
rect 51 216 85 250
<< pwell >>
rect 0 -17 276 203
<< scnmos >>
rect 81 48 111 178
<< scpmos >>
rect 81 297 111 497
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
<< labels >>
flabel locali s 29 216 63 250 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 121 216 155 250 0 FreeSans 340 0 0 0 Y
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
