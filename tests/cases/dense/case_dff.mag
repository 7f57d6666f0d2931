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
rect 1259 -17 1288 17
rect 123 17 157 55
rect 503 17 537 55
rect 723 17 757 55
rect 1125 17 1159 55
rect 17 55 39 89
rect 73 55 89 89
rect 583 55 599 89
rect 633 55 647 89
rect 647 55 649 89
rect 1193 55 1209 89
rect 1243 55 1269 89
rect 17 89 51 237
rect 123 89 157 105
rect 283 89 299 123
rect 333 89 349 123
rect 503 89 537 105
rect 613 89 647 161
rect 723 89 757 105
rect 919 89 935 123
rect 969 89 985 123
rect 1125 89 1159 105
rect 1225 89 1269 161
rect 121 140 155 169
rect 1083 153 1117 161
rect 269 161 1021 169
rect 1021 161 1037 195
rect 1083 161 1269 169
rect 121 169 169 203
rect 203 169 219 203
rect 253 169 269 195
rect 303 169 1021 195
rect 1117 169 1269 195
rect 253 195 269 203
rect 303 195 319 203
rect 461 195 495 234
rect 613 195 647 455
rect 765 195 799 234
rect 971 195 1037 196
rect 1235 195 1269 455
rect 971 196 987 230
rect 1021 196 1037 230
rect 1083 203 1117 219
rect 845 229 861 263
rect 895 229 911 263
rect 17 237 382 253
rect 17 253 365 271
rect 399 253 415 271
rect 1167 261 1201 264
rect 1009 264 1201 277
rect 461 268 495 284
rect 765 268 799 284
rect 17 271 51 455
rect 349 271 365 287
rect 399 271 415 287
rect 1009 277 1167 298
rect 85 305 119 321
rect 1167 311 1201 327
rect 545 316 579 332
rect 681 316 715 332
rect 253 332 269 353
rect 303 332 319 353
rect 971 332 987 353
rect 1021 332 1037 353
rect 253 353 269 366
rect 303 353 545 366
rect 715 353 987 366
rect 1021 353 1037 366
rect 85 355 119 371
rect 253 366 579 387
rect 681 366 1037 387
rect 283 421 299 455
rect 333 421 349 455
rect 919 421 935 455
rect 969 421 985 455
rect 123 439 157 455
rect 503 439 537 455
rect 723 439 757 455
rect 1125 439 1159 455
rect 17 455 39 489
rect 73 455 89 489
rect 583 455 599 489
rect 633 455 647 489
rect 647 455 649 489
rect 1193 455 1209 489
rect 1243 455 1269 489
rect 123 489 157 527
rect 503 489 537 527
rect 723 489 757 527
rect 1125 489 1159 527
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
rect 1259 527 1288 561
<< metal1 >>
rect 0 -49 1288 -17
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
rect 1259 -17 1288 17
rect 0 17 1288 49
rect 293 77 339 89
rect 929 77 975 89
rect 293 89 299 123
rect 333 89 339 123
rect 929 89 935 123
rect 969 89 975 123
rect 293 123 339 150
rect 929 123 975 150
rect 302 150 330 324
rect 938 150 966 252
rect 855 217 901 229
rect 855 229 861 247
rect 895 229 901 247
rect 359 241 405 247
rect 359 247 382 253
rect 382 247 861 253
rect 895 247 901 263
rect 938 252 1015 264
rect 359 253 365 275
rect 399 253 861 263
rect 399 263 878 275
rect 878 263 901 275
rect 938 264 975 298
rect 1009 264 1015 298
rect 359 275 365 287
rect 399 275 405 287
rect 359 287 405 299
rect 938 298 1015 310
rect 79 309 125 321
rect 938 310 966 396
rect 79 321 85 324
rect 119 321 125 324
rect 79 324 85 352
rect 119 324 316 352
rect 316 324 330 352
rect 79 352 85 355
rect 119 352 125 355
rect 302 352 330 396
rect 79 355 125 367
rect 293 396 339 421
rect 929 396 975 421
rect 293 421 299 455
rect 333 421 339 455
rect 929 421 935 455
rect 969 421 975 455
rect 293 455 339 467
rect 929 455 975 467
rect 0 495 1288 527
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
rect 1259 527 1288 561
rect 0 561 1288 593
<< ndiff >>
rect 27 47 83 55
rect 113 47 171 55
rect 201 47 259 131
rect 289 47 367 89
rect 397 47 463 131
rect 493 47 559 55
rect 589 47 645 55
rect 699 47 767 55
rect 797 47 863 131
rect 893 47 1001 89
rect 1031 47 1085 131
rect 1115 47 1169 55
rect 1199 47 1255 55
rect 27 55 39 89
rect 73 55 83 89
rect 113 55 123 89
rect 157 55 171 89
rect 493 55 503 89
rect 537 55 559 89
rect 589 55 599 89
rect 633 55 645 89
rect 699 55 723 89
rect 757 55 767 89
rect 1115 55 1125 89
rect 1159 55 1169 89
rect 1199 55 1209 89
rect 1243 55 1255 89
rect 27 89 83 131
rect 113 89 171 131
rect 289 89 299 123
rect 333 89 367 123
rect 493 89 559 131
rect 589 89 645 131
rect 699 89 767 131
rect 893 89 935 123
rect 969 89 1001 123
rect 1115 89 1169 131
rect 1199 89 1255 131
rect 289 123 367 131
rect 893 123 1001 131
<< ndiffc >>
rect 39 55 73 89
rect 123 55 157 89
rect 503 55 537 89
rect 599 55 633 89
rect 723 55 757 89
rect 1125 55 1159 89
rect 1209 55 1243 89
rect 299 89 333 123
rect 935 89 969 123
<< nwell >>
rect -38 261 1326 582
<< pdiff >>
rect 27 413 83 455
rect 113 413 171 455
rect 201 413 259 497
rect 289 413 367 421
rect 397 413 463 497
rect 493 413 559 455
rect 589 413 645 455
rect 699 413 767 455
rect 797 413 863 497
rect 893 413 1001 421
rect 1031 413 1085 497
rect 1115 413 1169 455
rect 1199 413 1255 455
rect 289 421 299 455
rect 333 421 367 455
rect 893 421 935 455
rect 969 421 1001 455
rect 27 455 39 489
rect 73 455 83 489
rect 113 455 123 489
rect 157 455 171 489
rect 289 455 367 497
rect 493 455 503 489
rect 537 455 559 489
rect 589 455 599 489
rect 633 455 645 489
rect 699 455 723 489
rect 757 455 767 489
rect 893 455 1001 497
rect 1115 455 1125 489
rect 1159 455 1169 489
rect 1199 455 1209 489
rect 1243 455 1255 489
rect 27 489 83 497
rect 113 489 171 497
rect 493 489 559 497
rect 589 489 645 497
rect 699 489 767 497
rect 1115 489 1169 497
rect 1199 489 1255 497
<< pdiffc >>
rect 299 421 333 455
rect 935 421 969 455
rect 39 455 73 489
rect 123 455 157 489
rect 503 455 537 489
rect 599 455 633 489
rect 723 455 757 489
rect 1125 455 1159 489
rect 1209 455 1243 489
<< poly >>
rect 83 21 113 47
rect 171 21 201 47
rect 259 21 289 47
rect 367 21 397 47
rect 463 21 493 47
rect 559 21 589 47
rect 767 21 797 47
rect 863 21 893 47
rect 1001 21 1031 47
rect 1085 21 1115 47
rect 1169 21 1199 47
rect 83 131 113 305
rect 171 131 201 153
rect 259 131 289 153
rect 367 131 397 237
rect 463 131 493 146
rect 559 131 589 146
rect 767 131 797 176
rect 863 131 893 213
rect 1001 131 1031 180
rect 1085 131 1115 153
rect 1169 131 1199 261
rect 463 146 559 176
rect 559 146 767 176
rect 159 153 213 169
rect 259 153 313 169
rect 1073 153 1127 169
rect 159 169 169 203
rect 203 169 213 203
rect 259 169 269 203
rect 303 169 313 203
rect 1073 169 1083 203
rect 1117 169 1127 203
rect 559 176 589 316
rect 683 176 713 316
rect 977 180 1031 196
rect 977 196 987 230
rect 1021 196 1031 230
rect 159 203 213 219
rect 259 203 313 219
rect 1073 203 1127 219
rect 851 213 905 229
rect 451 218 505 234
rect 755 218 809 234
rect 171 219 201 413
rect 1085 219 1115 413
rect 851 229 861 263
rect 895 229 905 263
rect 977 230 1031 246
rect 451 234 461 268
rect 495 234 505 268
rect 755 234 765 268
rect 799 234 809 268
rect 355 237 409 253
rect 355 253 365 287
rect 399 253 409 287
rect 1157 261 1211 277
rect 851 263 905 279
rect 451 268 505 284
rect 755 268 809 284
rect 1157 277 1167 311
rect 1201 277 1211 311
rect 863 279 893 413
rect 463 284 493 413
rect 767 284 797 413
rect 355 287 409 303
rect 367 303 397 413
rect 75 305 129 321
rect 1157 311 1211 327
rect 259 316 313 332
rect 535 316 589 332
rect 671 316 725 332
rect 977 316 1031 332
rect 75 321 85 355
rect 119 321 129 355
rect 1169 327 1199 413
rect 259 332 269 366
rect 303 332 313 366
rect 535 332 545 366
rect 579 332 589 366
rect 671 332 681 366
rect 715 332 725 366
rect 977 332 987 366
rect 1021 332 1031 366
rect 75 355 129 371
rect 259 366 313 382
rect 535 366 589 382
rect 671 366 725 382
rect 977 366 1031 382
rect 83 371 113 413
rect 259 382 289 413
rect 559 382 589 413
rect 1001 382 1031 413
rect 83 497 113 523
rect 171 497 201 523
rect 259 497 289 523
rect 367 497 397 523
rect 463 497 493 523
rect 559 497 589 523
rect 767 497 797 523
rect 863 497 893 523
rect 1001 497 1031 523
rect 1085 497 1115 523
rect 1169 497 1199 523
<< polycont >>
rect 169 169 203 203
rect 269 169 303 203
rect 1083 169 1117 203
rect 987 196 1021 230
rect 861 229 895 263
rect 461 234 495 268
rect 765 234 799 268
rect 365 253 399 287
rect 1167 277 1201 311
rect 85 321 119 355
rect 269 332 303 366
rect 545 332 579 366
rect 681 332 715 366
rect 987 332 1021 366
<< pwell >>
rect 0 -17 1288 203
<< scnmos >>
rect 83 47 113 131
rect 171 47 201 131
rect 259 47 289 131
rect 367 47 397 131
rect 463 47 493 131
rect 559 47 589 131
rect 767 47 797 131
rect 863 47 893 131
rect 1001 47 1031 131
rect 1085 47 1115 131
rect 1169 47 1199 131
<< scpmos >>
rect 83 413 113 497
rect 171 413 201 497
rect 259 413 289 497
rect 367 413 397 497
rect 463 413 493 497
rect 559 413 589 497
rect 767 413 797 497
rect 863 413 893 497
rect 1001 413 1031 497
rect 1085 413 1115 497
rect 1169 413 1199 497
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
rect 299 89 333 123
rect 935 89 969 123
rect 861 229 895 263
rect 365 253 399 287
rect 975 264 1009 298
rect 85 321 119 355
rect 299 421 333 455
rect 935 421 969 455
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
<< labels >>
flabel locali s 489 353 523 387 0 FreeSans 340 0 0 0 CLK
port 1 nsew signal input
flabel locali s 121 140 155 174 0 FreeSans 340 0 0 0 D
port 2 nsew signal input
flabel locali s 1225 114 1259 148 0 FreeSans 340 0 0 0 Q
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
string FIXED_BBOX 0 0 1288 544
string MASKHINTS_NSDM 0 -38 1288 261
string MASKHINTS_PSDM 0 261 1288 582
string MASKHINTS_STDCELL 0 0 1288 544
<< end >>
