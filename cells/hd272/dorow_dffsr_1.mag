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
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2392 17
rect 119 17 153 55
rect 543 17 577 55
rect 935 17 969 55
rect 1131 17 1165 55
rect 1509 17 1543 55
rect 1995 17 2029 55
rect 2319 17 2353 59
rect 35 55 69 71
rect 229 55 263 71
rect 611 55 645 169
rect 645 55 721 89
rect 755 55 771 89
rect 1029 55 1063 71
rect 1303 55 1319 89
rect 1353 55 1441 89
rect 1441 55 1475 169
rect 1807 55 1841 71
rect 119 89 153 105
rect 543 89 577 105
rect 935 89 969 105
rect 1131 89 1165 105
rect 1509 89 1543 105
rect 1995 89 2029 105
rect 2319 93 2353 109
rect 35 105 69 120
rect 229 105 263 237
rect 1029 105 1063 157
rect 1807 105 1841 139
rect 2131 115 2179 131
rect 2235 115 2271 131
rect 2165 131 2179 165
rect 2269 131 2271 165
rect 103 139 155 203
rect 1697 139 2059 173
rect 2059 139 2093 216
rect 679 153 713 157
rect 961 153 995 157
rect 1373 153 1407 157
rect 679 157 995 169
rect 1029 157 1407 169
rect 2131 165 2179 309
rect 2235 165 2271 309
rect 297 169 313 203
rect 347 169 363 203
rect 409 169 425 203
rect 459 169 645 203
rect 713 169 961 191
rect 1029 169 1373 191
rect 1441 169 1613 203
rect 1647 169 1663 203
rect 1697 173 1731 245
rect 1807 173 1841 203
rect 1029 191 1063 234
rect 2305 200 2339 216
rect 137 203 155 237
rect 611 203 645 489
rect 679 203 713 219
rect 961 203 995 219
rect 1373 203 1407 219
rect 1937 207 1953 241
rect 1987 207 2003 241
rect 1277 225 1311 241
rect 1029 234 1179 268
rect 1213 234 1229 268
rect 103 237 155 253
rect 229 237 527 271
rect 561 237 577 271
rect 1765 237 1903 253
rect 1455 245 1471 279
rect 1505 245 1731 279
rect 2059 250 2093 266
rect 2305 250 2339 266
rect 877 251 911 267
rect 765 253 781 287
rect 815 253 831 287
rect 1799 253 1903 287
rect 911 267 1029 268
rect 911 268 1063 301
rect 1277 275 1311 291
rect 1697 279 1731 438
rect 1765 287 1903 303
rect 877 301 911 317
rect 1029 301 1063 353
rect 2165 309 2179 343
rect 2269 309 2271 343
rect 161 316 195 332
rect 679 316 713 332
rect 1097 316 1131 332
rect 1373 316 1407 332
rect 35 332 161 366
rect 1441 332 1613 366
rect 1647 332 1663 366
rect 2131 343 2179 377
rect 2235 343 2271 377
rect 713 353 1063 366
rect 1131 353 1373 366
rect 229 357 473 391
rect 35 366 69 427
rect 161 366 195 382
rect 679 366 1063 387
rect 1097 366 1407 387
rect 1441 366 1475 489
rect 2165 377 2179 411
rect 2269 377 2271 411
rect 1029 387 1063 438
rect 229 391 263 438
rect 439 391 473 438
rect 2131 411 2179 427
rect 2235 411 2271 427
rect 323 425 339 459
rect 373 425 389 459
rect 1597 425 1613 459
rect 1647 425 1663 459
rect 1791 425 1807 459
rect 1841 425 1857 459
rect 543 433 577 449
rect 1509 433 1543 449
rect 2319 433 2353 449
rect 119 439 153 455
rect 935 439 969 455
rect 1131 439 1165 455
rect 1995 439 2029 455
rect 645 455 721 489
rect 755 455 771 489
rect 1303 455 1319 489
rect 1353 455 1441 489
rect 35 461 69 477
rect 229 472 263 488
rect 439 472 473 488
rect 1029 472 1063 488
rect 1697 472 1731 488
rect 543 483 577 527
rect 1509 483 1543 527
rect 2319 483 2353 527
rect 119 489 153 527
rect 935 489 969 527
rect 1131 489 1165 527
rect 1995 489 2029 527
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
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2392 561
<< metal1 >>
rect 0 -49 2392 -17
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
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2392 17
rect 0 17 2392 49
rect 29 80 1947 108
rect 1947 80 1993 207
rect 29 108 75 120
rect 29 120 35 154
rect 69 120 75 154
rect 307 136 1759 164
rect 1759 136 1805 253
rect 29 154 75 427
rect 307 164 353 169
rect 307 169 313 203
rect 347 169 353 203
rect 307 203 353 215
rect 2299 204 2345 216
rect 1947 207 1953 241
rect 1987 207 1993 241
rect 2299 216 2305 250
rect 2339 216 2345 250
rect 521 225 567 237
rect 1271 229 1317 241
rect 521 237 527 271
rect 561 237 567 271
rect 1271 241 1277 275
rect 1311 241 1317 275
rect 1947 241 1993 253
rect 1753 247 1759 293
rect 1805 247 1811 293
rect 2299 250 2345 372
rect 1759 253 1765 287
rect 1799 253 1805 287
rect 521 271 567 433
rect 1271 275 1317 461
rect 1759 287 1805 293
rect 1601 326 2299 332
rect 1601 332 1613 366
rect 1647 332 2299 366
rect 1601 366 2299 372
rect 327 419 385 425
rect 1601 419 1659 425
rect 1795 419 1853 425
rect 23 421 29 461
rect 75 421 81 461
rect 327 425 339 433
rect 373 425 385 433
rect 1601 425 1613 433
rect 1647 425 1659 433
rect 1795 425 1807 433
rect 1841 425 1853 433
rect 29 427 35 461
rect 69 427 75 461
rect 327 433 333 461
rect 333 433 339 459
rect 373 433 1271 459
rect 1601 433 1607 461
rect 1607 433 1613 459
rect 1647 433 1807 459
rect 1841 433 1847 459
rect 1847 433 1853 461
rect 333 459 1271 461
rect 1607 459 1847 461
rect 23 461 81 467
rect 327 461 385 465
rect 1601 461 1659 465
rect 1795 461 1853 465
rect 0 495 2392 527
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
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2392 561
rect 0 561 2392 593
<< ndiff >>
rect 27 47 79 71
rect 109 47 189 55
rect 219 47 299 71
rect 329 47 399 131
rect 429 47 587 55
rect 617 47 681 131
rect 711 47 783 55
rect 813 47 879 131
rect 909 47 979 55
rect 1009 47 1091 71
rect 1121 47 1183 55
rect 1213 47 1279 131
rect 1309 47 1375 55
rect 1405 47 1469 131
rect 1499 47 1657 55
rect 1687 47 1767 131
rect 1797 47 1955 71
rect 1985 47 2061 55
rect 2091 47 2173 131
rect 2227 47 2279 131
rect 2309 47 2361 59
rect 109 55 119 89
rect 153 55 189 89
rect 429 55 543 89
rect 577 55 587 89
rect 711 55 721 89
rect 755 55 783 89
rect 909 55 935 89
rect 969 55 979 89
rect 1121 55 1131 89
rect 1165 55 1183 89
rect 1309 55 1319 89
rect 1353 55 1375 89
rect 1499 55 1509 89
rect 1543 55 1657 89
rect 1985 55 1995 89
rect 2029 55 2061 89
rect 2309 59 2319 93
rect 2353 59 2361 93
rect 27 71 35 105
rect 69 71 79 105
rect 219 71 229 105
rect 263 71 299 105
rect 1009 71 1029 105
rect 1063 71 1091 105
rect 1797 71 1807 105
rect 1841 71 1955 105
rect 109 89 189 131
rect 429 89 587 131
rect 711 89 783 131
rect 909 89 979 131
rect 1121 89 1183 131
rect 1309 89 1375 131
rect 1499 89 1657 131
rect 1985 89 2061 131
rect 2309 93 2361 177
rect 27 105 79 131
rect 219 105 299 131
rect 1009 105 1091 131
rect 1797 105 1955 131
rect 2011 131 2061 177
rect 2091 131 2131 165
rect 2165 131 2173 165
rect 2227 131 2235 165
rect 2269 131 2279 165
rect 2091 165 2173 177
rect 2227 165 2279 177
<< ndiffc >>
rect 119 55 153 89
rect 543 55 577 89
rect 721 55 755 89
rect 935 55 969 89
rect 1131 55 1165 89
rect 1319 55 1353 89
rect 1509 55 1543 89
rect 1995 55 2029 89
rect 2319 59 2353 93
rect 35 71 69 105
rect 229 71 263 105
rect 1029 71 1063 105
rect 1807 71 1841 105
rect 2131 131 2165 165
rect 2235 131 2269 165
<< nwell >>
rect -38 261 2430 582
<< pdiff >>
rect 2011 297 2061 413
rect 2091 297 2173 309
rect 2227 297 2279 309
rect 2309 297 2361 449
rect 2091 309 2131 343
rect 2165 309 2173 343
rect 2227 309 2235 343
rect 2269 309 2279 343
rect 2091 343 2173 377
rect 2227 343 2279 377
rect 2091 377 2131 411
rect 2165 377 2173 411
rect 2227 377 2235 411
rect 2269 377 2279 411
rect 2091 411 2173 413
rect 2227 411 2279 497
rect 27 413 79 427
rect 109 413 189 455
rect 219 413 299 438
rect 329 413 399 425
rect 429 413 481 438
rect 535 413 587 449
rect 617 413 681 497
rect 711 413 783 455
rect 813 413 879 497
rect 909 413 979 455
rect 1009 413 1091 438
rect 1121 413 1183 455
rect 1213 413 1279 497
rect 1309 413 1375 455
rect 1405 413 1469 497
rect 1499 413 1551 449
rect 1605 413 1657 425
rect 1687 413 1767 438
rect 1797 413 1955 425
rect 1985 413 2061 455
rect 2091 413 2173 497
rect 329 425 339 459
rect 373 425 399 459
rect 1605 425 1613 459
rect 1647 425 1657 459
rect 1797 425 1807 459
rect 1841 425 1955 459
rect 27 427 35 461
rect 69 427 79 461
rect 219 438 229 472
rect 263 438 299 472
rect 429 438 439 472
rect 473 438 481 472
rect 1009 438 1029 472
rect 1063 438 1091 472
rect 1687 438 1697 472
rect 1731 438 1767 472
rect 535 449 543 483
rect 577 449 587 483
rect 1499 449 1509 483
rect 1543 449 1551 483
rect 2309 449 2319 483
rect 2353 449 2361 483
rect 109 455 119 489
rect 153 455 189 489
rect 711 455 721 489
rect 755 455 783 489
rect 909 455 935 489
rect 969 455 979 489
rect 1121 455 1131 489
rect 1165 455 1183 489
rect 1309 455 1319 489
rect 1353 455 1375 489
rect 1985 455 1995 489
rect 2029 455 2061 489
rect 329 459 399 497
rect 1605 459 1657 497
rect 1797 459 1955 497
rect 27 461 79 497
rect 219 472 299 497
rect 429 472 481 497
rect 1009 472 1091 497
rect 1687 472 1767 497
rect 535 483 587 497
rect 1499 483 1551 497
rect 2309 483 2361 497
rect 109 489 189 497
rect 711 489 783 497
rect 909 489 979 497
rect 1121 489 1183 497
rect 1309 489 1375 497
rect 1985 489 2061 497
<< pdiffc >>
rect 2131 309 2165 343
rect 2235 309 2269 343
rect 2131 377 2165 411
rect 2235 377 2269 411
rect 339 425 373 459
rect 1613 425 1647 459
rect 1807 425 1841 459
rect 35 427 69 461
rect 229 438 263 472
rect 439 438 473 472
rect 1029 438 1063 472
rect 1697 438 1731 472
rect 543 449 577 483
rect 1509 449 1543 483
rect 2319 449 2353 483
rect 119 455 153 489
rect 721 455 755 489
rect 935 455 969 489
rect 1131 455 1165 489
rect 1319 455 1353 489
rect 1995 455 2029 489
<< poly >>
rect 79 21 109 47
rect 189 21 219 47
rect 299 21 329 47
rect 399 21 429 47
rect 587 21 617 47
rect 681 21 711 47
rect 783 21 813 47
rect 879 21 909 47
rect 979 21 1009 47
rect 1091 21 1121 47
rect 1183 21 1213 47
rect 1279 21 1309 47
rect 1375 21 1405 47
rect 1469 21 1499 47
rect 1657 21 1687 47
rect 1767 21 1797 47
rect 1955 21 1985 47
rect 2061 21 2091 47
rect 2279 21 2309 47
rect 79 131 109 187
rect 189 131 219 316
rect 299 131 329 153
rect 399 131 429 153
rect 587 131 617 221
rect 681 131 711 153
rect 783 131 813 237
rect 879 131 909 251
rect 979 131 1009 146
rect 1091 131 1121 146
rect 1183 131 1213 146
rect 1279 131 1309 225
rect 1375 131 1405 153
rect 1469 131 1499 229
rect 1657 131 1687 153
rect 1767 131 1797 237
rect 1955 131 1985 191
rect 979 146 1213 153
rect 299 153 357 169
rect 399 153 469 169
rect 669 153 723 169
rect 951 153 1009 169
rect 1009 153 1213 176
rect 1363 153 1417 169
rect 1603 153 1687 169
rect 299 169 313 203
rect 347 169 357 203
rect 399 169 425 203
rect 459 169 469 203
rect 669 169 679 203
rect 713 169 723 203
rect 951 169 961 203
rect 995 169 1009 203
rect 1363 169 1373 203
rect 1407 169 1417 203
rect 1603 169 1613 203
rect 1647 169 1687 203
rect 1091 176 1121 316
rect 2061 177 2091 200
rect 2279 177 2309 200
rect 79 187 147 203
rect 1943 191 1997 207
rect 2049 200 2103 216
rect 2279 200 2349 216
rect 79 203 103 237
rect 137 203 147 237
rect 299 203 357 219
rect 399 203 469 219
rect 669 203 723 219
rect 951 203 1009 219
rect 1363 203 1417 219
rect 1603 203 1687 219
rect 1943 207 1953 241
rect 1987 207 1997 241
rect 2049 216 2059 250
rect 2093 216 2103 250
rect 2279 216 2305 250
rect 2339 216 2349 250
rect 1169 218 1223 234
rect 299 219 329 413
rect 399 219 429 413
rect 979 219 1009 368
rect 1657 219 1687 316
rect 517 221 617 237
rect 1267 225 1321 241
rect 1461 229 1515 245
rect 1169 234 1179 268
rect 1213 234 1223 268
rect 79 237 147 253
rect 517 237 527 271
rect 561 237 617 271
rect 771 237 825 253
rect 1755 237 1809 253
rect 1267 241 1277 275
rect 1311 241 1321 275
rect 1943 241 1997 257
rect 1461 245 1471 279
rect 1505 245 1515 279
rect 2049 250 2103 266
rect 2279 250 2349 266
rect 867 251 921 267
rect 79 253 109 413
rect 771 253 781 287
rect 815 253 825 287
rect 1755 253 1765 287
rect 1799 253 1809 287
rect 1955 257 1985 413
rect 2061 266 2091 297
rect 2279 266 2309 297
rect 867 267 877 301
rect 911 267 921 301
rect 1169 268 1223 284
rect 517 271 617 287
rect 1267 275 1321 291
rect 1461 279 1515 295
rect 1183 284 1213 413
rect 587 287 617 413
rect 771 287 825 303
rect 1755 287 1809 303
rect 1279 291 1309 413
rect 1469 295 1499 413
rect 867 301 921 317
rect 783 303 813 413
rect 1767 303 1797 413
rect 151 316 219 332
rect 669 316 723 332
rect 1087 316 1141 332
rect 1363 316 1417 332
rect 1603 316 1687 332
rect 151 332 161 366
rect 195 332 219 366
rect 669 332 679 366
rect 713 332 723 366
rect 1087 332 1097 366
rect 1131 332 1141 366
rect 1363 332 1373 366
rect 1407 332 1417 366
rect 1603 332 1613 366
rect 1647 332 1687 366
rect 151 366 219 382
rect 669 366 723 382
rect 1087 366 1141 382
rect 1363 366 1417 382
rect 1603 366 1687 382
rect 879 368 1009 398
rect 189 382 219 413
rect 681 382 711 413
rect 1091 382 1121 413
rect 1375 382 1405 413
rect 1657 382 1687 413
rect 879 398 909 413
rect 979 398 1009 413
rect 79 497 109 523
rect 189 497 219 523
rect 299 497 329 523
rect 399 497 429 523
rect 587 497 617 523
rect 681 497 711 523
rect 783 497 813 523
rect 879 497 909 523
rect 979 497 1009 523
rect 1091 497 1121 523
rect 1183 497 1213 523
rect 1279 497 1309 523
rect 1375 497 1405 523
rect 1469 497 1499 523
rect 1657 497 1687 523
rect 1767 497 1797 523
rect 1955 497 1985 523
rect 2061 497 2091 523
rect 2279 497 2309 523
<< polycont >>
rect 313 169 347 203
rect 425 169 459 203
rect 679 169 713 203
rect 961 169 995 203
rect 1373 169 1407 203
rect 1613 169 1647 203
rect 103 203 137 237
rect 1953 207 1987 241
rect 2059 216 2093 250
rect 2305 216 2339 250
rect 1179 234 1213 268
rect 527 237 561 271
rect 1277 241 1311 275
rect 1471 245 1505 279
rect 781 253 815 287
rect 1765 253 1799 287
rect 877 267 911 301
rect 161 332 195 366
rect 679 332 713 366
rect 1097 332 1131 366
rect 1373 332 1407 366
rect 1613 332 1647 366
<< pwell >>
rect 0 -17 2392 203
<< scnmos >>
rect 79 47 109 131
rect 189 47 219 131
rect 299 47 329 131
rect 399 47 429 131
rect 587 47 617 131
rect 681 47 711 131
rect 783 47 813 131
rect 879 47 909 131
rect 979 47 1009 131
rect 1091 47 1121 131
rect 1183 47 1213 131
rect 1279 47 1309 131
rect 1375 47 1405 131
rect 1469 47 1499 131
rect 1657 47 1687 131
rect 1767 47 1797 131
rect 1955 47 1985 131
rect 2061 47 2091 177
rect 2279 47 2309 177
<< scpmos >>
rect 2061 297 2091 497
rect 2279 297 2309 497
rect 79 413 109 497
rect 189 413 219 497
rect 299 413 329 497
rect 399 413 429 497
rect 587 413 617 497
rect 681 413 711 497
rect 783 413 813 497
rect 879 413 909 497
rect 979 413 1009 497
rect 1091 413 1121 497
rect 1183 413 1213 497
rect 1279 413 1309 497
rect 1375 413 1405 497
rect 1469 413 1499 497
rect 1657 413 1687 497
rect 1767 413 1797 497
rect 1955 413 1985 497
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
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 35 120 69 154
rect 313 169 347 203
rect 1953 207 1987 241
rect 2305 216 2339 250
rect 527 237 561 271
rect 1277 241 1311 275
rect 1765 253 1799 287
rect 1613 332 1647 366
rect 339 425 373 459
rect 1613 425 1647 459
rect 1807 425 1841 459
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
rect 1685 527 1719 561
rect 1777 527 1811 561
rect 1869 527 1903 561
rect 1961 527 1995 561
rect 2053 527 2087 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
<< labels >>
flabel locali s 1113 353 1188 387 0 FreeSans 340 0 0 0 CLK
port 1 nsew signal input
flabel locali s 765 253 831 287 0 FreeSans 340 0 0 0 D
port 2 nsew signal input
flabel locali s 2235 120 2271 180 0 FreeSans 340 0 0 0 Q
port 3 nsew signal output
flabel locali s 2131 200 2179 260 0 FreeSans 340 0 0 0 Q_N
port 4 nsew signal output
flabel locali s 103 139 155 181 0 FreeSans 340 0 0 0 RESET_B
port 5 nsew signal input
flabel locali s 1849 237 1903 303 0 FreeSans 340 0 0 0 SET_B
port 6 nsew signal input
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
string FIXED_BBOX 0 0 2392 544
string MASKHINTS_NSDM 0 -38 2392 261
string MASKHINTS_PSDM 0 261 2392 582
string MASKHINTS_STDCELL 0 0 2392 544
<< end >>
