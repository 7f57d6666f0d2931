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
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 119 17 153 72
rect 541 17 575 72
rect 21 56 69 72
rect 663 56 697 72
rect 21 72 35 106
rect 187 83 221 169
rect 221 83 345 117
rect 379 83 395 117
rect 21 106 69 237
rect 119 106 153 122
rect 541 106 575 122
rect 663 106 697 305
rect 489 152 523 169
rect 103 169 119 203
rect 153 169 221 203
rect 287 169 303 187
rect 337 169 629 187
rect 287 187 303 203
rect 337 187 595 203
rect 595 187 629 203
rect 21 237 399 271
rect 433 237 449 271
rect 595 237 629 253
rect 21 271 69 381
rect 483 271 499 305
rect 533 271 549 305
rect 187 305 203 339
rect 237 305 253 339
rect 287 305 303 339
rect 337 305 697 339
rect 187 339 253 372
rect 663 339 697 438
rect 119 365 153 381
rect 19 381 35 415
rect 69 381 85 415
rect 19 415 85 449
rect 119 415 153 449
rect 541 422 575 438
rect 329 427 345 461
rect 379 427 395 461
rect 19 449 35 483
rect 69 449 85 483
rect 541 472 575 527
rect 663 472 697 488
rect 119 483 153 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
<< metal1 >>
rect 0 -49 736 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 17 736 49
rect 333 77 391 83
rect 333 83 345 117
rect 379 83 391 117
rect 333 117 391 427
rect 333 427 345 461
rect 379 427 391 461
rect 333 461 391 467
rect 0 495 736 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 0 561 736 593
<< ndiff >>
rect 27 47 79 72
rect 109 47 205 72
rect 235 47 305 131
rect 335 47 401 83
rect 431 47 501 131
rect 531 47 585 72
rect 615 47 705 72
rect 27 72 35 106
rect 69 72 79 106
rect 109 72 119 106
rect 153 72 205 106
rect 531 72 541 106
rect 575 72 585 106
rect 615 72 663 106
rect 697 72 705 106
rect 335 83 345 117
rect 379 83 401 117
rect 27 106 79 131
rect 109 106 205 131
rect 531 106 585 131
rect 615 106 705 131
rect 335 117 401 131
<< ndiffc >>
rect 35 72 69 106
rect 119 72 153 106
rect 541 72 575 106
rect 663 72 697 106
rect 345 83 379 117
<< nwell >>
rect -38 261 774 582
<< pdiff >>
rect 27 369 79 381
rect 109 369 161 381
rect 27 381 35 415
rect 69 381 79 415
rect 109 381 119 415
rect 153 381 161 415
rect 161 413 205 497
rect 235 413 305 497
rect 335 413 401 427
rect 431 413 501 497
rect 531 413 585 438
rect 615 413 705 438
rect 27 415 79 449
rect 109 415 161 449
rect 335 427 345 461
rect 379 427 401 461
rect 531 438 541 472
rect 575 438 585 472
rect 615 438 663 472
rect 697 438 705 472
rect 27 449 35 483
rect 69 449 79 483
rect 109 449 119 483
rect 153 449 161 483
rect 335 461 401 497
rect 531 472 585 497
rect 615 472 705 497
rect 27 483 79 497
rect 109 483 161 497
<< pdiffc >>
rect 35 381 69 415
rect 119 381 153 415
rect 345 427 379 461
rect 541 438 575 472
rect 663 438 697 472
rect 35 449 69 483
rect 119 449 153 483
<< poly >>
rect 79 21 109 47
rect 205 21 235 47
rect 305 21 335 47
rect 401 21 431 47
rect 501 21 531 47
rect 585 21 615 47
rect 79 131 109 369
rect 205 131 235 289
rect 305 131 335 153
rect 401 131 431 221
rect 501 131 531 255
rect 585 131 615 187
rect 109 153 163 169
rect 293 153 347 169
rect 109 169 119 203
rect 153 169 163 203
rect 293 169 303 203
rect 337 169 347 203
rect 585 187 639 203
rect 109 203 163 219
rect 293 203 347 219
rect 585 203 595 237
rect 629 203 639 237
rect 389 221 443 237
rect 389 237 399 271
rect 433 237 443 271
rect 585 237 639 253
rect 585 253 615 413
rect 489 255 543 271
rect 389 271 443 287
rect 489 271 499 305
rect 533 271 543 305
rect 401 287 431 413
rect 193 289 247 305
rect 293 289 347 305
rect 193 305 203 339
rect 237 305 247 339
rect 293 305 303 339
rect 337 305 347 339
rect 489 305 543 321
rect 193 339 247 355
rect 293 339 347 355
rect 205 355 235 413
rect 305 355 335 413
rect 501 363 585 393
rect 501 393 531 413
rect 79 497 109 523
rect 205 497 235 523
rect 305 497 335 523
rect 401 497 431 523
rect 501 497 531 523
rect 585 497 615 523
<< polycont >>
rect 119 169 153 203
rect 303 169 337 203
rect 595 203 629 237
rect 399 237 433 271
rect 499 271 533 305
rect 203 305 237 339
rect 303 305 337 339
<< pwell >>
rect 0 -17 736 203
<< scnmos >>
rect 79 47 109 131
rect 205 47 235 131
rect 305 47 335 131
rect 401 47 431 131
rect 501 47 531 131
rect 585 47 615 131
<< scpmos >>
rect 79 369 109 497
rect 205 413 235 497
rect 305 413 335 497
rect 401 413 431 497
rect 501 413 531 497
rect 585 413 615 497
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 345 83 379 117
rect 345 427 379 461
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
<< labels >>
flabel locali s 213 338 247 372 0 FreeSans 340 0 0 0 D
port 1 nsew signal input
flabel locali s 489 152 523 186 0 FreeSans 340 0 0 0 GATE
port 2 nsew signal input
flabel locali s 29 131 63 165 0 FreeSans 340 0 0 0 Q
port 3 nsew signal output
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
<< properties >>
string LEFclass CORE
string LEFsite dorow_hd272_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 736 544
string MASKHINTS_NSDM 0 -38 736 261
string MASKHINTS_PSDM 0 261 736 582
string MASKHINTS_STDCELL 0 0 736 544
<< end >>
