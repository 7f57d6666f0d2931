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
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1656 17
rect 119 17 153 55
rect 405 17 439 55
rect 811 17 845 55
rect 1007 17 1041 55
rect 1397 17 1431 55
rect 1587 17 1621 59
rect 35 55 69 71
rect 203 55 237 71
rect 473 55 507 169
rect 507 55 583 89
rect 617 55 633 89
rect 905 55 939 71
rect 1179 55 1195 89
rect 1229 55 1317 89
rect 1317 55 1351 169
rect 1503 55 1537 71
rect 119 89 153 105
rect 405 89 439 105
rect 811 89 845 105
rect 1007 89 1041 105
rect 1397 89 1431 105
rect 1587 93 1621 109
rect 35 105 69 120
rect 203 105 237 237
rect 905 105 939 157
rect 1503 105 1537 253
rect 765 145 799 161
rect 541 153 575 157
rect 837 153 871 157
rect 1249 153 1283 157
rect 1435 153 1469 169
rect 1571 153 1605 169
rect 541 157 765 161
rect 799 157 871 161
rect 905 157 1283 169
rect 541 161 871 169
rect 271 169 287 203
rect 321 169 507 203
rect 575 169 837 191
rect 905 169 1249 191
rect 1317 169 1435 203
rect 905 191 939 234
rect 61 203 77 237
rect 111 203 155 237
rect 473 203 507 489
rect 541 203 575 219
rect 837 203 871 219
rect 1249 203 1283 219
rect 1435 203 1469 219
rect 1571 203 1605 219
rect 1153 225 1187 241
rect 905 234 1055 268
rect 1089 234 1105 268
rect 203 237 389 271
rect 423 237 439 271
rect 753 251 787 267
rect 641 253 657 287
rect 691 253 707 287
rect 1327 253 1343 287
rect 1377 253 1621 287
rect 787 267 905 268
rect 787 268 939 301
rect 1153 275 1187 291
rect 1587 287 1621 449
rect 753 301 787 317
rect 905 301 939 353
rect 161 316 195 332
rect 541 316 575 332
rect 973 316 1007 332
rect 1249 316 1283 332
rect 35 332 161 366
rect 1317 332 1439 366
rect 1473 332 1489 366
rect 575 353 939 366
rect 1007 353 1249 366
rect 35 366 69 427
rect 161 366 195 382
rect 541 366 939 387
rect 973 366 1283 387
rect 1317 366 1351 489
rect 905 387 939 438
rect 285 425 301 459
rect 335 425 351 459
rect 405 433 439 449
rect 119 439 153 455
rect 811 439 845 455
rect 1007 439 1041 455
rect 1397 439 1431 455
rect 1571 449 1587 483
rect 1621 449 1637 483
rect 507 455 583 489
rect 617 455 633 489
rect 1179 455 1195 489
rect 1229 455 1317 489
rect 35 461 69 477
rect 905 472 939 488
rect 405 483 439 527
rect 119 489 153 527
rect 811 489 845 527
rect 1007 489 1041 527
rect 1397 489 1431 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1656 561
<< metal1 >>
rect 0 -49 1656 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1656 17
rect 0 17 1656 49
rect 29 80 1565 108
rect 1565 80 1611 169
rect 29 108 75 120
rect 29 120 35 154
rect 69 120 75 154
rect 29 154 75 427
rect 1565 169 1571 203
rect 1605 169 1611 203
rect 1565 203 1611 215
rect 383 225 429 237
rect 1147 229 1193 241
rect 383 237 389 271
rect 423 237 429 271
rect 1147 241 1153 275
rect 1187 241 1193 275
rect 383 271 429 433
rect 1147 275 1193 461
rect 289 419 347 425
rect 23 421 29 461
rect 75 421 81 461
rect 289 425 301 433
rect 335 425 347 433
rect 29 427 35 461
rect 69 427 75 461
rect 289 433 295 461
rect 295 433 301 459
rect 335 433 1147 459
rect 295 459 1147 461
rect 23 461 81 467
rect 289 461 347 465
rect 0 495 1656 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1656 561
rect 0 561 1656 593
<< ndiff >>
rect 27 47 79 71
rect 109 47 163 55
rect 193 47 261 71
rect 291 47 449 55
rect 479 47 543 131
rect 573 47 659 55
rect 689 47 755 131
rect 785 47 855 55
rect 885 47 967 71
rect 997 47 1059 55
rect 1089 47 1155 131
rect 1185 47 1251 55
rect 1281 47 1345 131
rect 1375 47 1441 55
rect 1471 47 1547 71
rect 1577 47 1629 59
rect 109 55 119 89
rect 153 55 163 89
rect 291 55 405 89
rect 439 55 449 89
rect 573 55 583 89
rect 617 55 659 89
rect 785 55 811 89
rect 845 55 855 89
rect 997 55 1007 89
rect 1041 55 1059 89
rect 1185 55 1195 89
rect 1229 55 1251 89
rect 1375 55 1397 89
rect 1431 55 1441 89
rect 1577 59 1587 93
rect 1621 59 1629 93
rect 27 71 35 105
rect 69 71 79 105
rect 193 71 203 105
rect 237 71 261 105
rect 885 71 905 105
rect 939 71 967 105
rect 1471 71 1503 105
rect 1537 71 1547 105
rect 109 89 163 131
rect 291 89 449 131
rect 573 89 659 131
rect 785 89 855 131
rect 997 89 1059 131
rect 1185 89 1251 131
rect 1375 89 1441 131
rect 1577 93 1629 131
rect 27 105 79 131
rect 193 105 261 131
rect 885 105 967 131
rect 1471 105 1547 131
<< ndiffc >>
rect 119 55 153 89
rect 405 55 439 89
rect 583 55 617 89
rect 811 55 845 89
rect 1007 55 1041 89
rect 1195 55 1229 89
rect 1397 55 1431 89
rect 1587 59 1621 93
rect 35 71 69 105
rect 203 71 237 105
rect 905 71 939 105
rect 1503 71 1537 105
<< nwell >>
rect -38 261 1694 582
<< pdiff >>
rect 27 413 79 427
rect 109 413 163 455
rect 193 413 261 497
rect 291 413 343 425
rect 397 413 449 449
rect 479 413 543 497
rect 573 413 659 455
rect 689 413 755 497
rect 785 413 855 455
rect 885 413 967 438
rect 997 413 1059 455
rect 1089 413 1155 497
rect 1185 413 1251 455
rect 1281 413 1345 497
rect 1375 413 1441 455
rect 1471 413 1547 497
rect 1577 413 1629 449
rect 291 425 301 459
rect 335 425 343 459
rect 27 427 35 461
rect 69 427 79 461
rect 885 438 905 472
rect 939 438 967 472
rect 397 449 405 483
rect 439 449 449 483
rect 1577 449 1587 483
rect 1621 449 1629 483
rect 109 455 119 489
rect 153 455 163 489
rect 573 455 583 489
rect 617 455 659 489
rect 785 455 811 489
rect 845 455 855 489
rect 997 455 1007 489
rect 1041 455 1059 489
rect 1185 455 1195 489
rect 1229 455 1251 489
rect 1375 455 1397 489
rect 1431 455 1441 489
rect 291 459 343 497
rect 27 461 79 497
rect 885 472 967 497
rect 397 483 449 497
rect 1577 483 1629 497
rect 109 489 163 497
rect 573 489 659 497
rect 785 489 855 497
rect 997 489 1059 497
rect 1185 489 1251 497
rect 1375 489 1441 497
<< pdiffc >>
rect 301 425 335 459
rect 35 427 69 461
rect 905 438 939 472
rect 405 449 439 483
rect 1587 449 1621 483
rect 119 455 153 489
rect 583 455 617 489
rect 811 455 845 489
rect 1007 455 1041 489
rect 1195 455 1229 489
rect 1397 455 1431 489
<< poly >>
rect 79 21 109 47
rect 163 21 193 47
rect 261 21 291 47
rect 449 21 479 47
rect 543 21 573 47
rect 659 21 689 47
rect 755 21 785 47
rect 855 21 885 47
rect 967 21 997 47
rect 1059 21 1089 47
rect 1155 21 1185 47
rect 1251 21 1281 47
rect 1345 21 1375 47
rect 1441 21 1471 47
rect 1547 21 1577 47
rect 79 131 109 187
rect 163 131 193 316
rect 261 131 291 153
rect 449 131 479 221
rect 543 131 573 153
rect 659 131 689 237
rect 755 131 785 251
rect 855 131 885 146
rect 967 131 997 146
rect 1059 131 1089 146
rect 1155 131 1185 225
rect 1251 131 1281 153
rect 1345 131 1375 237
rect 1441 131 1471 153
rect 1547 131 1577 153
rect 855 146 1089 153
rect 261 153 331 169
rect 531 153 585 169
rect 827 153 885 169
rect 885 153 1089 176
rect 1239 153 1293 169
rect 1425 153 1479 169
rect 1547 153 1615 169
rect 261 169 287 203
rect 321 169 331 203
rect 531 169 541 203
rect 575 169 585 203
rect 827 169 837 203
rect 871 169 885 203
rect 1239 169 1249 203
rect 1283 169 1293 203
rect 1425 169 1435 203
rect 1469 169 1479 203
rect 1547 169 1571 203
rect 1605 169 1615 203
rect 967 176 997 316
rect 67 187 121 203
rect 67 203 77 237
rect 111 203 121 237
rect 261 203 331 219
rect 531 203 585 219
rect 827 203 885 219
rect 1239 203 1293 219
rect 1425 203 1479 219
rect 1547 203 1615 219
rect 1045 218 1099 234
rect 261 219 291 413
rect 855 219 885 368
rect 1441 219 1471 316
rect 1547 219 1577 413
rect 379 221 479 237
rect 1143 225 1197 241
rect 1045 234 1055 268
rect 1089 234 1099 268
rect 67 237 121 253
rect 379 237 389 271
rect 423 237 479 271
rect 647 237 701 253
rect 1333 237 1387 253
rect 1143 241 1153 275
rect 1187 241 1197 275
rect 743 251 797 267
rect 79 253 109 413
rect 647 253 657 287
rect 691 253 701 287
rect 1333 253 1343 287
rect 1377 253 1387 287
rect 743 267 753 301
rect 787 267 797 301
rect 1045 268 1099 284
rect 379 271 479 287
rect 1143 275 1197 291
rect 1059 284 1089 413
rect 449 287 479 413
rect 647 287 701 303
rect 1333 287 1387 303
rect 1155 291 1185 413
rect 743 301 797 317
rect 659 303 689 413
rect 1345 303 1375 413
rect 151 316 205 332
rect 531 316 585 332
rect 963 316 1017 332
rect 1239 316 1293 332
rect 1429 316 1483 332
rect 151 332 161 366
rect 195 332 205 366
rect 531 332 541 366
rect 575 332 585 366
rect 963 332 973 366
rect 1007 332 1017 366
rect 1239 332 1249 366
rect 1283 332 1293 366
rect 1429 332 1439 366
rect 1473 332 1483 366
rect 151 366 205 382
rect 531 366 585 382
rect 963 366 1017 382
rect 1239 366 1293 382
rect 1429 366 1483 382
rect 755 368 885 398
rect 163 382 193 413
rect 543 382 573 413
rect 967 382 997 413
rect 1251 382 1281 413
rect 1441 382 1471 413
rect 755 398 785 413
rect 855 398 885 413
rect 79 497 109 523
rect 163 497 193 523
rect 261 497 291 523
rect 449 497 479 523
rect 543 497 573 523
rect 659 497 689 523
rect 755 497 785 523
rect 855 497 885 523
rect 967 497 997 523
rect 1059 497 1089 523
rect 1155 497 1185 523
rect 1251 497 1281 523
rect 1345 497 1375 523
rect 1441 497 1471 523
rect 1547 497 1577 523
<< polycont >>
rect 287 169 321 203
rect 541 169 575 203
rect 837 169 871 203
rect 1249 169 1283 203
rect 1435 169 1469 203
rect 1571 169 1605 203
rect 77 203 111 237
rect 1055 234 1089 268
rect 389 237 423 271
rect 1153 241 1187 275
rect 657 253 691 287
rect 1343 253 1377 287
rect 753 267 787 301
rect 161 332 195 366
rect 541 332 575 366
rect 973 332 1007 366
rect 1249 332 1283 366
rect 1439 332 1473 366
<< pwell >>
rect 0 -17 1656 203
<< scnmos >>
rect 79 47 109 131
rect 163 47 193 131
rect 261 47 291 131
rect 449 47 479 131
rect 543 47 573 131
rect 659 47 689 131
rect 755 47 785 131
rect 855 47 885 131
rect 967 47 997 131
rect 1059 47 1089 131
rect 1155 47 1185 131
rect 1251 47 1281 131
rect 1345 47 1375 131
rect 1441 47 1471 131
rect 1547 47 1577 131
<< scpmos >>
rect 79 413 109 497
rect 163 413 193 497
rect 261 413 291 497
rect 449 413 479 497
rect 543 413 573 497
rect 659 413 689 497
rect 755 413 785 497
rect 855 413 885 497
rect 967 413 997 497
rect 1059 413 1089 497
rect 1155 413 1185 497
rect 1251 413 1281 497
rect 1345 413 1375 497
rect 1441 413 1471 497
rect 1547 413 1577 497
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 35 120 69 154
rect 1571 169 1605 203
rect 389 237 423 271
rect 1153 241 1187 275
rect 301 425 335 459
rect 35 427 69 461
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
<< labels >>
flabel locali s 765 145 799 179 0 FreeSans 340 0 0 0 CLK
port 1 nsew signal input
flabel locali s 673 253 707 287 0 FreeSans 340 0 0 0 D
port 2 nsew signal input
flabel locali s 1409 253 1443 287 0 FreeSans 340 0 0 0 Q
port 3 nsew signal output
flabel locali s 121 203 155 237 0 FreeSans 340 0 0 0 RESET_B
port 4 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
<< properties >>
string LEFclass CORE
string LEFsite dorow_hd272_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 1656 544
string MASKHINTS_NSDM 0 -38 1656 261
string MASKHINTS_PSDM 0 261 1656 582
string MASKHINTS_STDCELL 0 0 1656 544
<< end >>
