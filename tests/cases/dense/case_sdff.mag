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
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2116 17
rect 119 17 153 55
rect 461 17 495 55
rect 733 17 767 55
rect 1141 17 1175 55
rect 1337 17 1371 55
rect 1727 17 1761 55
rect 1921 17 1955 59
rect 35 55 69 71
rect 545 55 579 71
rect 615 55 649 332
rect 649 55 683 71
rect 801 55 835 200
rect 835 55 913 89
rect 947 55 963 89
rect 1235 55 1269 71
rect 1509 55 1525 89
rect 1559 55 1647 89
rect 1647 55 1681 169
rect 1811 55 1853 71
rect 1853 55 1887 253
rect 2005 55 2024 71
rect 2024 55 2099 71
rect 1845 71 1853 105
rect 2039 71 2099 105
rect 119 89 153 105
rect 277 89 293 123
rect 327 89 343 123
rect 461 89 495 105
rect 733 89 767 105
rect 1141 89 1175 105
rect 1337 89 1371 105
rect 1727 89 1761 105
rect 1921 93 1955 109
rect 35 105 69 169
rect 545 105 579 332
rect 649 105 683 121
rect 1235 105 1269 157
rect 1811 105 1853 121
rect 2005 105 2024 121
rect 2024 105 2099 438
rect 403 140 443 169
rect 477 153 511 169
rect 871 153 905 157
rect 1167 153 1201 157
rect 1579 153 1613 157
rect 1765 153 1799 169
rect 871 157 1201 169
rect 1235 157 1613 169
rect 35 169 161 203
rect 195 169 211 203
rect 319 169 335 203
rect 369 169 443 203
rect 905 169 1167 191
rect 1235 169 1579 191
rect 1647 169 1765 203
rect 691 184 725 200
rect 1235 191 1269 234
rect 725 200 835 234
rect 35 203 69 438
rect 477 203 511 237
rect 871 203 905 219
rect 1167 203 1201 219
rect 1579 203 1613 219
rect 1765 203 1799 219
rect 1483 225 1517 241
rect 691 234 725 250
rect 1235 234 1385 268
rect 1419 234 1435 268
rect 103 237 511 271
rect 1937 237 1971 253
rect 1083 251 1117 267
rect 971 253 987 287
rect 1021 253 1037 287
rect 1657 253 1673 287
rect 1707 253 1937 287
rect 1117 267 1235 268
rect 1117 268 1269 301
rect 103 271 137 332
rect 1483 275 1517 291
rect 1853 287 1887 488
rect 1937 287 1971 303
rect 1083 301 1117 317
rect 1235 301 1269 353
rect 251 316 285 332
rect 775 316 809 332
rect 871 316 905 332
rect 1303 316 1351 332
rect 1579 316 1613 332
rect 171 332 251 366
rect 403 332 419 366
rect 453 332 579 366
rect 615 332 775 366
rect 1337 332 1351 353
rect 1647 332 1769 366
rect 1803 332 1819 366
rect 905 353 1269 366
rect 1337 353 1579 366
rect 103 366 137 382
rect 251 366 285 382
rect 545 366 579 438
rect 615 366 649 488
rect 775 366 809 382
rect 871 366 1269 387
rect 1303 366 1613 387
rect 1647 366 1681 489
rect 1235 387 1269 438
rect 277 421 293 455
rect 327 421 343 455
rect 897 421 913 455
rect 947 421 963 455
rect 649 422 683 438
rect 1811 422 1853 438
rect 2005 422 2024 438
rect 1921 433 1955 449
rect 1845 438 1853 472
rect 2039 438 2099 472
rect 119 439 153 455
rect 461 439 495 455
rect 733 439 767 455
rect 1141 439 1175 455
rect 1337 439 1371 455
rect 1727 439 1761 455
rect 1509 455 1525 489
rect 1559 455 1647 489
rect 35 472 69 488
rect 545 472 579 488
rect 649 472 683 488
rect 1235 472 1269 488
rect 1811 472 1853 488
rect 2005 472 2024 488
rect 2024 472 2099 488
rect 1921 483 1955 527
rect 119 489 153 527
rect 461 489 495 527
rect 733 489 767 527
rect 1141 489 1175 527
rect 1337 489 1371 527
rect 1727 489 1761 527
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
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2116 561
<< metal1 >>
rect 0 -49 2116 -17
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
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2116 17
rect 0 17 2116 49
rect 287 77 981 89
rect 981 77 1027 253
rect 287 89 293 105
rect 327 89 981 105
rect 287 105 293 123
rect 327 105 333 123
rect 287 123 333 421
rect 685 188 731 200
rect 685 200 691 234
rect 725 200 731 234
rect 1477 229 1523 241
rect 685 234 731 433
rect 1477 241 1483 275
rect 1517 241 1523 275
rect 981 253 987 287
rect 1021 253 1027 287
rect 1477 275 1523 461
rect 981 287 1027 299
rect 907 409 953 421
rect 287 421 293 455
rect 327 421 333 455
rect 907 421 913 433
rect 947 421 953 433
rect 685 433 913 455
rect 947 433 1477 455
rect 287 455 333 467
rect 685 455 1477 461
rect 907 461 953 467
rect 0 495 2116 527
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
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2116 561
rect 0 561 2116 593
<< ndiff >>
rect 27 47 79 71
rect 109 47 163 55
rect 193 47 253 131
rect 283 47 337 89
rect 367 47 421 131
rect 451 47 505 55
rect 535 47 587 71
rect 641 47 693 71
rect 723 47 777 55
rect 807 47 873 131
rect 903 47 989 55
rect 1019 47 1085 131
rect 1115 47 1185 55
rect 1215 47 1297 71
rect 1327 47 1389 55
rect 1419 47 1485 131
rect 1515 47 1581 55
rect 1611 47 1675 131
rect 1705 47 1771 55
rect 1801 47 1853 71
rect 1913 47 1965 59
rect 1995 47 2047 71
rect 109 55 119 89
rect 153 55 163 89
rect 451 55 461 89
rect 495 55 505 89
rect 723 55 733 89
rect 767 55 777 89
rect 903 55 913 89
rect 947 55 989 89
rect 1115 55 1141 89
rect 1175 55 1185 89
rect 1327 55 1337 89
rect 1371 55 1389 89
rect 1515 55 1525 89
rect 1559 55 1581 89
rect 1705 55 1727 89
rect 1761 55 1771 89
rect 1913 59 1921 93
rect 1955 59 1965 93
rect 27 71 35 105
rect 69 71 79 105
rect 535 71 545 105
rect 579 71 587 105
rect 641 71 649 105
rect 683 71 693 105
rect 1215 71 1235 105
rect 1269 71 1297 105
rect 1801 71 1811 105
rect 1845 71 1853 105
rect 1995 71 2005 105
rect 2039 71 2047 105
rect 109 89 163 131
rect 283 89 293 123
rect 327 89 337 123
rect 451 89 505 131
rect 723 89 777 131
rect 903 89 989 131
rect 1115 89 1185 131
rect 1327 89 1389 131
rect 1515 89 1581 131
rect 1705 89 1771 131
rect 1913 93 1965 131
rect 27 105 79 131
rect 535 105 587 131
rect 641 105 693 131
rect 1215 105 1297 131
rect 1801 105 1853 131
rect 1995 105 2047 131
rect 283 123 337 131
<< ndiffc >>
rect 119 55 153 89
rect 461 55 495 89
rect 733 55 767 89
rect 913 55 947 89
rect 1141 55 1175 89
rect 1337 55 1371 89
rect 1525 55 1559 89
rect 1727 55 1761 89
rect 1921 59 1955 93
rect 35 71 69 105
rect 545 71 579 105
rect 649 71 683 105
rect 1235 71 1269 105
rect 1811 71 1845 105
rect 2005 71 2039 105
rect 293 89 327 123
<< nwell >>
rect -38 261 2154 582
<< pdiff >>
rect 27 413 79 438
rect 109 413 163 455
rect 193 413 253 497
rect 283 413 337 421
rect 367 413 421 497
rect 451 413 505 455
rect 535 413 587 438
rect 641 413 693 438
rect 723 413 777 455
rect 807 413 873 497
rect 903 413 989 421
rect 1019 413 1085 497
rect 1115 413 1185 455
rect 1215 413 1297 438
rect 1327 413 1389 455
rect 1419 413 1485 497
rect 1515 413 1581 455
rect 1611 413 1675 497
rect 1705 413 1771 455
rect 1801 413 1853 438
rect 1913 413 1965 449
rect 1995 413 2047 438
rect 283 421 293 455
rect 327 421 337 455
rect 903 421 913 455
rect 947 421 989 455
rect 27 438 35 472
rect 69 438 79 472
rect 535 438 545 472
rect 579 438 587 472
rect 641 438 649 472
rect 683 438 693 472
rect 1215 438 1235 472
rect 1269 438 1297 472
rect 1801 438 1811 472
rect 1845 438 1853 472
rect 1995 438 2005 472
rect 2039 438 2047 472
rect 1913 449 1921 483
rect 1955 449 1965 483
rect 109 455 119 489
rect 153 455 163 489
rect 283 455 337 497
rect 451 455 461 489
rect 495 455 505 489
rect 723 455 733 489
rect 767 455 777 489
rect 903 455 989 497
rect 1115 455 1141 489
rect 1175 455 1185 489
rect 1327 455 1337 489
rect 1371 455 1389 489
rect 1515 455 1525 489
rect 1559 455 1581 489
rect 1705 455 1727 489
rect 1761 455 1771 489
rect 27 472 79 497
rect 535 472 587 497
rect 641 472 693 497
rect 1215 472 1297 497
rect 1801 472 1853 497
rect 1995 472 2047 497
rect 1913 483 1965 497
rect 109 489 163 497
rect 451 489 505 497
rect 723 489 777 497
rect 1115 489 1185 497
rect 1327 489 1389 497
rect 1515 489 1581 497
rect 1705 489 1771 497
<< pdiffc >>
rect 293 421 327 455
rect 913 421 947 455
rect 35 438 69 472
rect 545 438 579 472
rect 649 438 683 472
rect 1235 438 1269 472
rect 1811 438 1845 472
rect 2005 438 2039 472
rect 1921 449 1955 483
rect 119 455 153 489
rect 461 455 495 489
rect 733 455 767 489
rect 1141 455 1175 489
rect 1337 455 1371 489
rect 1525 455 1559 489
rect 1727 455 1761 489
<< poly >>
rect 79 21 109 47
rect 163 21 193 47
rect 253 21 283 47
rect 337 21 367 47
rect 421 21 451 47
rect 505 21 535 47
rect 693 21 723 47
rect 777 21 807 47
rect 873 21 903 47
rect 989 21 1019 47
rect 1085 21 1115 47
rect 1185 21 1215 47
rect 1297 21 1327 47
rect 1389 21 1419 47
rect 1485 21 1515 47
rect 1581 21 1611 47
rect 1675 21 1705 47
rect 1771 21 1801 47
rect 1965 21 1995 47
rect 79 131 109 316
rect 163 131 193 153
rect 253 131 283 316
rect 337 131 367 153
rect 421 131 451 146
rect 505 131 535 146
rect 693 131 723 184
rect 777 131 807 316
rect 873 131 903 153
rect 989 131 1019 237
rect 1085 131 1115 251
rect 1185 131 1215 146
rect 1297 131 1327 146
rect 1389 131 1419 146
rect 1485 131 1515 225
rect 1581 131 1611 153
rect 1675 131 1705 237
rect 1771 131 1801 153
rect 1965 131 1995 237
rect 421 146 535 153
rect 1185 146 1419 153
rect 151 153 205 169
rect 325 153 379 169
rect 421 153 467 176
rect 467 153 535 169
rect 861 153 915 169
rect 1157 153 1215 169
rect 1215 153 1419 176
rect 1569 153 1623 169
rect 1755 153 1809 169
rect 151 169 161 203
rect 195 169 205 203
rect 325 169 335 203
rect 369 169 379 203
rect 467 169 477 203
rect 511 169 535 203
rect 861 169 871 203
rect 905 169 915 203
rect 1157 169 1167 203
rect 1201 169 1215 203
rect 1569 169 1579 203
rect 1613 169 1623 203
rect 1755 169 1765 203
rect 1799 169 1809 203
rect 1297 176 1327 316
rect 681 184 735 200
rect 681 200 691 234
rect 725 200 735 234
rect 151 203 205 219
rect 325 203 379 219
rect 467 203 535 219
rect 861 203 915 219
rect 1157 203 1215 219
rect 1569 203 1623 219
rect 1755 203 1809 219
rect 1375 218 1429 234
rect 337 219 367 413
rect 505 219 535 413
rect 1185 219 1215 368
rect 1771 219 1801 316
rect 1473 225 1527 241
rect 681 234 735 250
rect 1375 234 1385 268
rect 1419 234 1429 268
rect 977 237 1031 253
rect 1663 237 1717 253
rect 1927 237 1995 253
rect 1473 241 1483 275
rect 1517 241 1527 275
rect 693 250 723 413
rect 1073 251 1127 267
rect 977 253 987 287
rect 1021 253 1031 287
rect 1663 253 1673 287
rect 1707 253 1717 287
rect 1927 253 1937 287
rect 1971 253 1995 287
rect 1073 267 1083 301
rect 1117 267 1127 301
rect 1375 268 1429 284
rect 1473 275 1527 291
rect 1389 284 1419 413
rect 977 287 1031 303
rect 1663 287 1717 303
rect 1927 287 1995 303
rect 1485 291 1515 413
rect 1073 301 1127 317
rect 989 303 1019 413
rect 1675 303 1705 413
rect 1965 303 1995 413
rect 79 316 147 332
rect 241 316 295 332
rect 409 316 463 332
rect 765 316 819 332
rect 861 316 915 332
rect 1293 316 1347 332
rect 1569 316 1623 332
rect 1759 316 1813 332
rect 79 332 103 366
rect 137 332 147 366
rect 241 332 251 366
rect 285 332 295 366
rect 409 332 419 366
rect 453 332 463 366
rect 765 332 775 366
rect 809 332 819 366
rect 861 332 871 366
rect 905 332 915 366
rect 1293 332 1303 366
rect 1337 332 1347 366
rect 1569 332 1579 366
rect 1613 332 1623 366
rect 1759 332 1769 366
rect 1803 332 1813 366
rect 79 366 147 382
rect 241 366 295 382
rect 409 366 463 382
rect 765 366 819 382
rect 861 366 915 382
rect 1293 366 1347 382
rect 1569 366 1623 382
rect 1759 366 1813 382
rect 147 368 193 382
rect 1085 368 1215 398
rect 79 382 193 398
rect 253 382 283 413
rect 421 382 451 413
rect 777 382 807 413
rect 873 382 903 413
rect 1297 382 1327 413
rect 1581 382 1611 413
rect 1771 382 1801 413
rect 79 398 109 413
rect 163 398 193 413
rect 1085 398 1115 413
rect 1185 398 1215 413
rect 79 497 109 523
rect 163 497 193 523
rect 253 497 283 523
rect 337 497 367 523
rect 421 497 451 523
rect 505 497 535 523
rect 693 497 723 523
rect 777 497 807 523
rect 873 497 903 523
rect 989 497 1019 523
rect 1085 497 1115 523
rect 1185 497 1215 523
rect 1297 497 1327 523
rect 1389 497 1419 523
rect 1485 497 1515 523
rect 1581 497 1611 523
rect 1675 497 1705 523
rect 1771 497 1801 523
rect 1965 497 1995 523
<< polycont >>
rect 161 169 195 203
rect 335 169 369 203
rect 477 169 511 203
rect 871 169 905 203
rect 1167 169 1201 203
rect 1579 169 1613 203
rect 1765 169 1799 203
rect 691 200 725 234
rect 1385 234 1419 268
rect 1483 241 1517 275
rect 987 253 1021 287
rect 1673 253 1707 287
rect 1937 253 1971 287
rect 1083 267 1117 301
rect 103 332 137 366
rect 251 332 285 366
rect 419 332 453 366
rect 775 332 809 366
rect 871 332 905 366
rect 1303 332 1337 366
rect 1579 332 1613 366
rect 1769 332 1803 366
<< pwell >>
rect 0 -17 2116 203
<< scnmos >>
rect 79 47 109 131
rect 163 47 193 131
rect 253 47 283 131
rect 337 47 367 131
rect 421 47 451 131
rect 505 47 535 131
rect 693 47 723 131
rect 777 47 807 131
rect 873 47 903 131
rect 989 47 1019 131
rect 1085 47 1115 131
rect 1185 47 1215 131
rect 1297 47 1327 131
rect 1389 47 1419 131
rect 1485 47 1515 131
rect 1581 47 1611 131
rect 1675 47 1705 131
rect 1771 47 1801 131
rect 1965 47 1995 131
<< scpmos >>
rect 79 413 109 497
rect 163 413 193 497
rect 253 413 283 497
rect 337 413 367 497
rect 421 413 451 497
rect 505 413 535 497
rect 693 413 723 497
rect 777 413 807 497
rect 873 413 903 497
rect 989 413 1019 497
rect 1085 413 1115 497
rect 1185 413 1215 497
rect 1297 413 1327 497
rect 1389 413 1419 497
rect 1485 413 1515 497
rect 1581 413 1611 497
rect 1675 413 1705 497
rect 1771 413 1801 497
rect 1965 413 1995 497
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
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 293 89 327 123
rect 691 200 725 234
rect 1483 241 1517 275
rect 987 253 1021 287
rect 293 421 327 455
rect 913 421 947 455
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
rect 1685 527 1719 561
rect 1777 527 1811 561
rect 1869 527 1903 561
rect 1961 527 1995 561
rect 2053 527 2087 561
<< labels >>
flabel locali s 1303 353 1378 387 0 FreeSans 340 0 0 0 CLK
port 1 nsew signal input
flabel locali s 171 332 285 366 0 FreeSans 340 0 0 0 D
port 2 nsew signal input
flabel locali s 1853 120 1887 154 0 FreeSans 340 0 0 0 Q
port 3 nsew signal output
flabel locali s 1665 253 1740 287 0 FreeSans 340 0 0 0 Q
port 3 nsew signal output
flabel locali s 2024 237 2099 271 0 FreeSans 340 0 0 0 Q_N
port 4 nsew signal output
flabel locali s 403 140 443 174 0 FreeSans 340 0 0 0 SCD
port 5 nsew signal input
flabel locali s 103 237 178 271 0 FreeSans 340 0 0 0 SCE
port 6 nsew signal input
flabel locali s 377 237 452 271 0 FreeSans 340 0 0 0 SCE
port 6 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 9 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 10 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 11 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 12 nsew power bidirectional abutment
<< properties >>
string LEFclass CORE
string LEFsite dorow_hd272_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 2116 544
string MASKHINTS_NSDM 0 -38 2116 261
string MASKHINTS_PSDM 0 261 2116 582
string MASKHINTS_STDCELL 0 0 2116 544
<< end >>
