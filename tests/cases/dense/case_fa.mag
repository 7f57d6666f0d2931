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
rect 1443 -17 1472 17
rect 127 17 161 55
rect 487 17 521 55
rect 675 17 709 59
rect 855 17 889 55
rect 1287 17 1321 55
rect 295 55 329 71
rect 391 55 425 71
rect 471 55 487 89
rect 521 55 537 89
rect 571 55 605 71
rect 759 55 793 71
rect 839 55 855 89
rect 889 55 905 89
rect 939 55 973 71
rect 1023 55 1057 71
rect 1271 55 1287 89
rect 1321 55 1337 89
rect 1379 55 1395 89
rect 1429 55 1455 89
rect 17 59 35 93
rect 69 59 92 93
rect 211 71 245 123
rect 245 71 295 105
rect 1057 71 1107 105
rect 1107 71 1141 123
rect 127 89 161 105
rect 1409 89 1455 455
rect 17 93 92 277
rect 675 93 709 109
rect 295 105 329 121
rect 391 105 425 123
rect 571 105 605 123
rect 759 105 793 123
rect 939 105 973 123
rect 1023 105 1057 121
rect 391 123 605 157
rect 759 123 973 157
rect 1107 123 1341 157
rect 1341 123 1375 327
rect 153 191 169 225
rect 203 191 445 225
rect 479 191 813 225
rect 847 191 863 225
rect 965 191 981 225
rect 1015 191 1031 225
rect 1133 191 1149 225
rect 1183 191 1199 225
rect 333 259 349 293
rect 383 259 717 293
rect 751 259 1245 293
rect 1279 259 1295 293
rect 17 277 51 449
rect 85 311 119 327
rect 237 327 253 361
rect 287 327 529 361
rect 563 327 897 361
rect 931 327 1065 361
rect 1099 327 1115 361
rect 85 361 119 377
rect 1341 361 1375 421
rect 1137 387 1341 421
rect 391 411 425 427
rect 571 411 605 427
rect 759 411 793 427
rect 939 411 973 427
rect 1137 421 1171 461
rect 245 427 295 461
rect 329 427 345 461
rect 1007 427 1023 461
rect 1057 427 1137 461
rect 675 433 709 449
rect 127 439 161 455
rect 487 439 521 455
rect 855 439 889 455
rect 17 449 35 483
rect 69 449 85 483
rect 1271 455 1287 489
rect 1321 455 1337 489
rect 1379 455 1395 489
rect 1429 455 1455 489
rect 391 461 425 477
rect 571 461 605 477
rect 759 461 793 477
rect 939 461 973 477
rect 675 483 709 527
rect 127 489 161 527
rect 487 489 521 527
rect 855 489 889 527
rect 1287 489 1321 527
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
rect 1443 527 1472 561
<< metal1 >>
rect 0 -49 1472 -17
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
rect 1443 -17 1472 17
rect 0 17 1472 49
rect 205 77 975 123
rect 975 77 1021 191
rect 205 123 211 157
rect 245 123 251 157
rect 205 157 251 321
rect 807 179 853 191
rect 1143 179 1189 191
rect 807 191 813 225
rect 847 191 853 225
rect 975 191 981 225
rect 1015 191 1021 225
rect 1143 191 1149 225
rect 1183 191 1189 225
rect 807 225 853 265
rect 975 225 1021 237
rect 1143 225 1189 265
rect 807 265 1189 293
rect 73 321 251 327
rect 73 327 85 361
rect 119 327 251 361
rect 73 361 251 367
rect 205 367 251 421
rect 199 421 257 427
rect 379 421 617 427
rect 747 421 985 427
rect 199 427 211 461
rect 245 427 257 461
rect 379 427 391 461
rect 425 427 571 461
rect 605 427 617 461
rect 747 427 759 461
rect 793 427 939 461
rect 973 427 985 461
rect 199 461 257 467
rect 379 461 617 467
rect 747 461 985 467
rect 0 495 1472 527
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
rect 1443 527 1472 561
rect 0 561 1472 593
<< ndiff >>
rect 27 47 87 59
rect 117 47 171 55
rect 201 47 255 131
rect 285 47 351 71
rect 381 47 447 71
rect 477 47 531 55
rect 561 47 613 71
rect 667 47 719 59
rect 749 47 815 71
rect 845 47 899 55
rect 929 47 983 71
rect 1013 47 1067 71
rect 1097 47 1151 131
rect 1181 47 1247 131
rect 1277 47 1343 55
rect 1373 47 1445 55
rect 117 55 127 89
rect 161 55 171 89
rect 477 55 487 89
rect 521 55 531 89
rect 845 55 855 89
rect 889 55 899 89
rect 1277 55 1287 89
rect 1321 55 1343 89
rect 1373 55 1395 89
rect 1429 55 1445 89
rect 27 59 35 93
rect 69 59 87 93
rect 667 59 675 93
rect 709 59 719 93
rect 285 71 295 105
rect 329 71 351 105
rect 381 71 391 105
rect 425 71 447 105
rect 561 71 571 105
rect 605 71 613 105
rect 749 71 759 105
rect 793 71 815 105
rect 929 71 939 105
rect 973 71 983 105
rect 1013 71 1023 105
rect 1057 71 1067 105
rect 117 89 171 131
rect 477 89 531 131
rect 845 89 899 131
rect 1277 89 1343 131
rect 1373 89 1445 131
rect 27 93 87 131
rect 667 93 719 131
rect 285 105 351 131
rect 381 105 447 131
rect 561 105 613 131
rect 749 105 815 131
rect 929 105 983 131
rect 1013 105 1067 131
<< ndiffc >>
rect 127 55 161 89
rect 487 55 521 89
rect 855 55 889 89
rect 1287 55 1321 89
rect 1395 55 1429 89
rect 35 59 69 93
rect 675 59 709 93
rect 295 71 329 105
rect 391 71 425 105
rect 571 71 605 105
rect 759 71 793 105
rect 939 71 973 105
rect 1023 71 1057 105
<< nwell >>
rect -38 261 1510 582
<< pdiff >>
rect 27 413 87 449
rect 117 413 171 455
rect 201 413 255 497
rect 285 413 351 427
rect 381 413 447 427
rect 477 413 531 455
rect 561 413 613 427
rect 667 413 719 449
rect 749 413 815 427
rect 845 413 899 455
rect 929 413 983 427
rect 1013 413 1067 427
rect 1097 413 1151 497
rect 1181 413 1247 497
rect 1277 413 1343 455
rect 1373 413 1445 455
rect 285 427 295 461
rect 329 427 351 461
rect 381 427 391 461
rect 425 427 447 461
rect 561 427 571 461
rect 605 427 613 461
rect 749 427 759 461
rect 793 427 815 461
rect 929 427 939 461
rect 973 427 983 461
rect 1013 427 1023 461
rect 1057 427 1067 461
rect 27 449 35 483
rect 69 449 87 483
rect 667 449 675 483
rect 709 449 719 483
rect 117 455 127 489
rect 161 455 171 489
rect 477 455 487 489
rect 521 455 531 489
rect 845 455 855 489
rect 889 455 899 489
rect 1277 455 1287 489
rect 1321 455 1343 489
rect 1373 455 1395 489
rect 1429 455 1445 489
rect 285 461 351 497
rect 381 461 447 497
rect 561 461 613 497
rect 749 461 815 497
rect 929 461 983 497
rect 1013 461 1067 497
rect 27 483 87 497
rect 667 483 719 497
rect 117 489 171 497
rect 477 489 531 497
rect 845 489 899 497
rect 1277 489 1343 497
rect 1373 489 1445 497
<< pdiffc >>
rect 295 427 329 461
rect 391 427 425 461
rect 571 427 605 461
rect 759 427 793 461
rect 939 427 973 461
rect 1023 427 1057 461
rect 35 449 69 483
rect 675 449 709 483
rect 127 455 161 489
rect 487 455 521 489
rect 855 455 889 489
rect 1287 455 1321 489
rect 1395 455 1429 489
<< poly >>
rect 87 21 117 47
rect 171 21 201 47
rect 255 21 285 47
rect 351 21 381 47
rect 447 21 477 47
rect 531 21 561 47
rect 719 21 749 47
rect 815 21 845 47
rect 899 21 929 47
rect 983 21 1013 47
rect 1067 21 1097 47
rect 1151 21 1181 47
rect 1247 21 1277 47
rect 1343 21 1373 47
rect 87 131 117 311
rect 171 131 201 175
rect 255 131 285 311
rect 351 131 381 243
rect 447 131 477 175
rect 531 131 561 311
rect 719 131 749 243
rect 815 131 845 175
rect 899 131 929 311
rect 983 131 1013 175
rect 1067 131 1097 311
rect 1151 131 1181 175
rect 1247 131 1277 243
rect 1343 131 1373 311
rect 159 175 213 191
rect 435 175 489 191
rect 803 175 857 191
rect 971 175 1025 191
rect 1139 175 1193 191
rect 159 191 169 225
rect 203 191 213 225
rect 435 191 445 225
rect 479 191 489 225
rect 803 191 813 225
rect 847 191 857 225
rect 971 191 981 225
rect 1015 191 1025 225
rect 1139 191 1149 225
rect 1183 191 1193 225
rect 159 225 213 241
rect 435 225 489 241
rect 803 225 857 241
rect 971 225 1025 241
rect 1139 225 1193 241
rect 171 241 201 413
rect 447 241 477 413
rect 815 241 845 413
rect 983 241 1013 413
rect 1151 241 1181 413
rect 339 243 393 259
rect 707 243 761 259
rect 1235 243 1289 259
rect 339 259 349 293
rect 383 259 393 293
rect 707 259 717 293
rect 751 259 761 293
rect 1235 259 1245 293
rect 1279 259 1289 293
rect 339 293 393 309
rect 707 293 761 309
rect 1235 293 1289 309
rect 351 309 381 413
rect 719 309 749 413
rect 1247 309 1277 413
rect 75 311 129 327
rect 243 311 297 327
rect 519 311 573 327
rect 887 311 941 327
rect 1055 311 1109 327
rect 1331 311 1385 327
rect 75 327 85 361
rect 119 327 129 361
rect 243 327 253 361
rect 287 327 297 361
rect 519 327 529 361
rect 563 327 573 361
rect 887 327 897 361
rect 931 327 941 361
rect 1055 327 1065 361
rect 1099 327 1109 361
rect 1331 327 1341 361
rect 1375 327 1385 361
rect 75 361 129 377
rect 243 361 297 377
rect 519 361 573 377
rect 887 361 941 377
rect 1055 361 1109 377
rect 1331 361 1385 377
rect 87 377 117 413
rect 255 377 285 413
rect 531 377 561 413
rect 899 377 929 413
rect 1067 377 1097 413
rect 1343 377 1373 413
rect 87 497 117 523
rect 171 497 201 523
rect 255 497 285 523
rect 351 497 381 523
rect 447 497 477 523
rect 531 497 561 523
rect 719 497 749 523
rect 815 497 845 523
rect 899 497 929 523
rect 983 497 1013 523
rect 1067 497 1097 523
rect 1151 497 1181 523
rect 1247 497 1277 523
rect 1343 497 1373 523
<< polycont >>
rect 169 191 203 225
rect 445 191 479 225
rect 813 191 847 225
rect 981 191 1015 225
rect 1149 191 1183 225
rect 349 259 383 293
rect 717 259 751 293
rect 1245 259 1279 293
rect 85 327 119 361
rect 253 327 287 361
rect 529 327 563 361
rect 897 327 931 361
rect 1065 327 1099 361
rect 1341 327 1375 361
<< pwell >>
rect 0 -17 1472 203
<< scnmos >>
rect 87 47 117 131
rect 171 47 201 131
rect 255 47 285 131
rect 351 47 381 131
rect 447 47 477 131
rect 531 47 561 131
rect 719 47 749 131
rect 815 47 845 131
rect 899 47 929 131
rect 983 47 1013 131
rect 1067 47 1097 131
rect 1151 47 1181 131
rect 1247 47 1277 131
rect 1343 47 1373 131
<< scpmos >>
rect 87 413 117 497
rect 171 413 201 497
rect 255 413 285 497
rect 351 413 381 497
rect 447 413 477 497
rect 531 413 561 497
rect 719 413 749 497
rect 815 413 845 497
rect 899 413 929 497
rect 983 413 1013 497
rect 1067 413 1097 497
rect 1151 413 1181 497
rect 1247 413 1277 497
rect 1343 413 1373 497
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
rect 211 123 245 157
rect 813 191 847 225
rect 981 191 1015 225
rect 1149 191 1183 225
rect 85 327 119 361
rect 211 427 245 461
rect 391 427 425 461
rect 571 427 605 461
rect 759 427 793 461
rect 939 427 973 461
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
<< labels >>
flabel locali s 483 191 529 225 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 575 327 621 361 0 FreeSans 340 0 0 0 B
port 2 nsew signal input
flabel locali s 391 259 437 293 0 FreeSans 340 0 0 0 CIN
port 3 nsew signal input
flabel locali s 17 157 92 191 0 FreeSans 340 0 0 0 COUT
port 4 nsew signal output
flabel locali s 1409 225 1455 259 0 FreeSans 340 0 0 0 SUM
port 5 nsew signal output
flabel locali s 1409 360 1455 394 0 FreeSans 340 0 0 0 SUM
port 5 nsew signal output
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 9 nsew power bidirectional abutment
<< properties >>
string LEFclass CORE
string LEFsite dorow_hd272_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 1472 544
string MASKHINTS_NSDM 0 -38 1472 261
string MASKHINTS_PSDM 0 261 1472 582
string MASKHINTS_STDCELL 0 0 1472 544
<< end >>
