magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 17 56 69 72
rect 121 56 161 72
rect 319 56 431 72
rect 467 56 501 72
rect 229 67 263 83
rect 17 72 35 106
rect 121 72 127 106
rect 353 72 431 106
rect 17 106 69 122
rect 121 106 161 122
rect 319 106 431 122
rect 467 106 501 262
rect 229 117 263 133
rect 17 122 51 398
rect 85 156 119 172
rect 119 172 277 206
rect 311 172 327 206
rect 85 206 119 222
rect 165 240 181 274
rect 215 240 373 274
rect 407 240 423 274
rect 85 292 119 308
rect 501 292 503 296
rect 467 296 469 358
rect 469 296 503 308
rect 119 308 229 342
rect 263 308 399 342
rect 399 308 433 414
rect 85 342 119 358
rect 469 342 503 358
rect 17 398 69 414
rect 119 398 153 414
rect 483 398 517 414
rect 17 414 35 448
rect 17 448 69 464
rect 119 448 153 527
rect 399 448 433 464
rect 483 448 517 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
<< metal1 >>
rect 0 -49 552 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 17 552 49
rect 217 77 275 83
rect 217 83 229 117
rect 263 83 275 117
rect 217 117 275 123
rect 232 123 260 302
rect 455 256 513 262
rect 455 262 467 296
rect 501 262 513 296
rect 455 296 513 302
rect 217 302 275 308
rect 470 302 498 426
rect 217 308 229 342
rect 263 308 275 342
rect 217 342 275 348
rect 23 408 81 414
rect 23 414 35 448
rect 69 414 81 448
rect 81 426 498 454
rect 23 448 81 454
rect 0 495 552 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 0 561 552 593
<< ndiff >>
rect 27 47 87 72
rect 117 47 183 72
rect 213 47 279 83
rect 309 47 375 72
rect 405 47 509 72
rect 27 72 35 106
rect 69 72 87 106
rect 117 72 127 106
rect 161 72 183 106
rect 309 72 319 106
rect 353 72 375 106
rect 405 72 467 106
rect 501 72 509 106
rect 213 83 229 117
rect 263 83 279 117
rect 27 106 87 131
rect 117 106 183 131
rect 309 106 375 131
rect 405 106 509 131
rect 213 117 279 131
<< ndiffc >>
rect 35 72 69 106
rect 127 72 161 106
rect 319 72 353 106
rect 467 72 501 106
rect 229 83 263 117
<< nwell >>
rect -38 261 590 582
<< pdiff >>
rect 27 389 79 414
rect 109 389 161 414
rect 391 389 443 414
rect 473 389 525 414
rect 27 414 35 448
rect 69 414 79 448
rect 109 414 119 448
rect 153 414 161 448
rect 391 414 399 448
rect 433 414 443 448
rect 473 414 483 448
rect 517 414 525 448
rect 27 448 79 473
rect 109 448 161 473
rect 391 448 443 473
rect 473 448 525 473
<< pdiffc >>
rect 35 414 69 448
rect 119 414 153 448
rect 399 414 433 448
rect 483 414 517 448
<< poly >>
rect 87 21 117 47
rect 183 21 213 47
rect 279 21 309 47
rect 375 21 405 47
rect 87 131 117 156
rect 183 131 213 224
rect 279 131 309 156
rect 375 131 405 224
rect 75 156 129 172
rect 267 156 321 172
rect 75 172 85 206
rect 119 172 129 206
rect 267 172 277 206
rect 311 172 321 206
rect 75 206 129 222
rect 267 206 321 222
rect 171 224 225 240
rect 363 224 417 240
rect 171 240 181 274
rect 215 240 225 274
rect 363 240 373 274
rect 407 240 417 274
rect 171 274 225 290
rect 363 274 417 290
rect 75 292 129 308
rect 459 292 513 308
rect 75 308 85 342
rect 119 308 129 342
rect 459 308 469 324
rect 503 308 513 324
rect 443 324 469 342
rect 503 324 513 342
rect 75 342 129 358
rect 443 342 473 389
rect 473 342 513 358
rect 79 358 109 389
rect 79 473 109 499
rect 443 473 473 499
<< polycont >>
rect 85 172 119 206
rect 277 172 311 206
rect 181 240 215 274
rect 373 240 407 274
rect 85 308 119 342
rect 469 308 503 342
<< pwell >>
rect 0 -17 552 203
<< scnmos >>
rect 87 47 117 131
rect 183 47 213 131
rect 279 47 309 131
rect 375 47 405 131
<< scpmoshvt >>
rect 79 389 109 473
rect 443 389 473 473
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 229 83 263 117
rect 467 262 501 296
rect 229 308 263 342
rect 35 414 69 448
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
<< labels >>
flabel locali s 305 240 339 274 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 121 172 155 206 0 FreeSans 340 0 0 0 A_N
port 2 nsew signal input
flabel locali s 121 83 155 117 0 FreeSans 340 0 0 0 B
port 3 nsew signal input
flabel locali s 397 83 431 117 0 FreeSans 340 0 0 0 B_N
port 4 nsew signal input
flabel locali s 29 83 63 117 0 FreeSans 340 0 0 0 X
port 5 nsew signal output
flabel locali s 121 308 155 342 0 FreeSans 340 0 0 0 X_N
port 6 nsew signal output
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 9 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 10 nsew power bidirectional abutment
<< properties >>
string LEFclass CORE
string LEFsite dorow_hd272_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 552 544
string MASKHINTS_NSDM 0 -38 552 261
string MASKHINTS_PSDM 0 261 552 582
string MASKHINTS_HVTP 0 261 552 544
string MASKHINTS_STDCELL 0 0 552 544
<< end >>
