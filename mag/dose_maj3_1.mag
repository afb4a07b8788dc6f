magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 332 2630 704
<< pwell >>
rect 31 -17 65 17
<< nmos >>
rect 121 55 151 203
rect 390 55 420 183
rect 541 55 571 183
rect 706 55 736 183
rect 857 55 887 183
rect 1022 55 1052 183
rect 1173 55 1203 183
rect 1442 55 1472 183
rect 1593 55 1623 183
rect 1758 55 1788 183
rect 1909 55 1939 183
rect 2074 55 2104 183
rect 2225 55 2255 183
rect 2390 55 2420 183
<< pmos >>
rect 82 387 191 611
rect 351 411 460 611
rect 502 411 611 611
rect 667 411 776 611
rect 818 411 927 611
rect 983 411 1092 611
rect 1134 411 1243 611
rect 1403 411 1512 611
rect 1554 411 1663 611
rect 1719 411 1828 611
rect 1870 411 1979 611
rect 2035 411 2144 611
rect 2186 411 2295 611
rect 2351 411 2460 611
<< ndiff >>
rect 29 180 121 203
rect 29 146 37 180
rect 71 146 121 180
rect 29 112 121 146
rect 29 78 37 112
rect 71 78 121 112
rect 29 55 121 78
rect 151 180 244 203
rect 151 146 202 180
rect 236 146 244 180
rect 151 112 244 146
rect 151 78 202 112
rect 236 78 244 112
rect 151 55 244 78
rect 298 170 390 183
rect 298 136 306 170
rect 340 136 390 170
rect 298 102 390 136
rect 298 68 306 102
rect 340 68 390 102
rect 298 55 390 68
rect 420 55 541 183
rect 571 170 706 183
rect 571 136 622 170
rect 656 136 706 170
rect 571 102 706 136
rect 571 68 622 102
rect 656 68 706 102
rect 571 55 706 68
rect 736 55 857 183
rect 887 170 1022 183
rect 887 136 938 170
rect 972 136 1022 170
rect 887 102 1022 136
rect 887 68 938 102
rect 972 68 1022 102
rect 887 55 1022 68
rect 1052 55 1173 183
rect 1203 170 1296 183
rect 1203 136 1254 170
rect 1288 136 1296 170
rect 1203 102 1296 136
rect 1203 68 1254 102
rect 1288 68 1296 102
rect 1203 55 1296 68
rect 1350 170 1442 183
rect 1350 136 1358 170
rect 1392 136 1442 170
rect 1350 102 1442 136
rect 1350 68 1358 102
rect 1392 68 1442 102
rect 1350 55 1442 68
rect 1472 55 1593 183
rect 1623 170 1758 183
rect 1623 136 1674 170
rect 1708 136 1758 170
rect 1623 102 1758 136
rect 1623 68 1674 102
rect 1708 68 1758 102
rect 1623 55 1758 68
rect 1788 55 1909 183
rect 1939 170 2074 183
rect 1939 136 1990 170
rect 2024 136 2074 170
rect 1939 102 2074 136
rect 1939 68 1990 102
rect 2024 68 2074 102
rect 1939 55 2074 68
rect 2104 55 2225 183
rect 2255 170 2390 183
rect 2255 136 2306 170
rect 2340 136 2390 170
rect 2255 102 2390 136
rect 2255 68 2306 102
rect 2340 68 2390 102
rect 2255 55 2390 68
rect 2420 170 2513 183
rect 2420 136 2471 170
rect 2505 136 2513 170
rect 2420 102 2513 136
rect 2420 68 2471 102
rect 2505 68 2513 102
rect 2420 55 2513 68
<< pdiff >>
rect 29 584 82 611
rect 29 550 37 584
rect 71 550 82 584
rect 29 516 82 550
rect 29 482 37 516
rect 71 482 82 516
rect 29 448 82 482
rect 29 414 37 448
rect 71 414 82 448
rect 29 387 82 414
rect 191 584 244 611
rect 191 550 202 584
rect 236 550 244 584
rect 191 516 244 550
rect 191 482 202 516
rect 236 482 244 516
rect 191 448 244 482
rect 191 414 202 448
rect 236 414 244 448
rect 191 387 244 414
rect 298 596 351 611
rect 298 562 306 596
rect 340 562 351 596
rect 298 528 351 562
rect 298 494 306 528
rect 340 494 351 528
rect 298 460 351 494
rect 298 426 306 460
rect 340 426 351 460
rect 298 411 351 426
rect 460 411 502 611
rect 611 596 667 611
rect 611 562 622 596
rect 656 562 667 596
rect 611 528 667 562
rect 611 494 622 528
rect 656 494 667 528
rect 611 460 667 494
rect 611 426 622 460
rect 656 426 667 460
rect 611 411 667 426
rect 776 411 818 611
rect 927 596 983 611
rect 927 562 938 596
rect 972 562 983 596
rect 927 528 983 562
rect 927 494 938 528
rect 972 494 983 528
rect 927 460 983 494
rect 927 426 938 460
rect 972 426 983 460
rect 927 411 983 426
rect 1092 411 1134 611
rect 1243 596 1296 611
rect 1243 562 1254 596
rect 1288 562 1296 596
rect 1243 528 1296 562
rect 1243 494 1254 528
rect 1288 494 1296 528
rect 1243 460 1296 494
rect 1243 426 1254 460
rect 1288 426 1296 460
rect 1243 411 1296 426
rect 1350 596 1403 611
rect 1350 562 1358 596
rect 1392 562 1403 596
rect 1350 528 1403 562
rect 1350 494 1358 528
rect 1392 494 1403 528
rect 1350 460 1403 494
rect 1350 426 1358 460
rect 1392 426 1403 460
rect 1350 411 1403 426
rect 1512 411 1554 611
rect 1663 596 1719 611
rect 1663 562 1674 596
rect 1708 562 1719 596
rect 1663 528 1719 562
rect 1663 494 1674 528
rect 1708 494 1719 528
rect 1663 460 1719 494
rect 1663 426 1674 460
rect 1708 426 1719 460
rect 1663 411 1719 426
rect 1828 411 1870 611
rect 1979 596 2035 611
rect 1979 562 1990 596
rect 2024 562 2035 596
rect 1979 528 2035 562
rect 1979 494 1990 528
rect 2024 494 2035 528
rect 1979 460 2035 494
rect 1979 426 1990 460
rect 2024 426 2035 460
rect 1979 411 2035 426
rect 2144 411 2186 611
rect 2295 596 2351 611
rect 2295 562 2306 596
rect 2340 562 2351 596
rect 2295 528 2351 562
rect 2295 494 2306 528
rect 2340 494 2351 528
rect 2295 460 2351 494
rect 2295 426 2306 460
rect 2340 426 2351 460
rect 2295 411 2351 426
rect 2460 596 2513 611
rect 2460 562 2471 596
rect 2505 562 2513 596
rect 2460 528 2513 562
rect 2460 494 2471 528
rect 2505 494 2513 528
rect 2460 460 2513 494
rect 2460 426 2471 460
rect 2505 426 2513 460
rect 2460 411 2513 426
<< ndiffc >>
rect 37 146 71 180
rect 37 78 71 112
rect 202 146 236 180
rect 202 78 236 112
rect 306 136 340 170
rect 306 68 340 102
rect 622 136 656 170
rect 622 68 656 102
rect 938 136 972 170
rect 938 68 972 102
rect 1254 136 1288 170
rect 1254 68 1288 102
rect 1358 136 1392 170
rect 1358 68 1392 102
rect 1674 136 1708 170
rect 1674 68 1708 102
rect 1990 136 2024 170
rect 1990 68 2024 102
rect 2306 136 2340 170
rect 2306 68 2340 102
rect 2471 136 2505 170
rect 2471 68 2505 102
<< pdiffc >>
rect 37 550 71 584
rect 37 482 71 516
rect 37 414 71 448
rect 202 550 236 584
rect 202 482 236 516
rect 202 414 236 448
rect 306 562 340 596
rect 306 494 340 528
rect 306 426 340 460
rect 622 562 656 596
rect 622 494 656 528
rect 622 426 656 460
rect 938 562 972 596
rect 938 494 972 528
rect 938 426 972 460
rect 1254 562 1288 596
rect 1254 494 1288 528
rect 1254 426 1288 460
rect 1358 562 1392 596
rect 1358 494 1392 528
rect 1358 426 1392 460
rect 1674 562 1708 596
rect 1674 494 1708 528
rect 1674 426 1708 460
rect 1990 562 2024 596
rect 1990 494 2024 528
rect 1990 426 2024 460
rect 2306 562 2340 596
rect 2306 494 2340 528
rect 2306 426 2340 460
rect 2471 562 2505 596
rect 2471 494 2505 528
rect 2471 426 2505 460
<< poly >>
rect 82 611 191 637
rect 351 611 460 637
rect 502 611 611 637
rect 667 611 776 637
rect 818 611 927 637
rect 983 611 1092 637
rect 1134 611 1243 637
rect 1403 611 1512 637
rect 1554 611 1663 637
rect 1719 611 1828 637
rect 1870 611 1979 637
rect 2035 611 2144 637
rect 2186 611 2295 637
rect 2351 611 2460 637
rect 82 330 191 387
rect 82 313 120 330
rect 110 296 120 313
rect 154 313 191 330
rect 351 330 460 411
rect 351 313 388 330
rect 154 296 164 313
rect 110 280 164 296
rect 378 296 388 313
rect 422 313 460 330
rect 502 330 611 411
rect 502 313 539 330
rect 422 296 432 313
rect 378 280 432 296
rect 529 296 539 313
rect 573 313 611 330
rect 667 330 776 411
rect 667 313 705 330
rect 573 296 583 313
rect 529 280 583 296
rect 695 296 705 313
rect 739 313 776 330
rect 818 330 927 411
rect 818 313 856 330
rect 739 296 749 313
rect 695 280 749 296
rect 846 296 856 313
rect 890 313 927 330
rect 983 330 1092 411
rect 983 313 1021 330
rect 890 296 900 313
rect 846 280 900 296
rect 1011 296 1021 313
rect 1055 313 1092 330
rect 1134 330 1243 411
rect 1134 313 1172 330
rect 1055 296 1065 313
rect 1011 280 1065 296
rect 1162 296 1172 313
rect 1206 313 1243 330
rect 1403 330 1512 411
rect 1403 313 1441 330
rect 1206 296 1216 313
rect 1162 280 1216 296
rect 1431 296 1441 313
rect 1475 313 1512 330
rect 1554 330 1663 411
rect 1554 313 1592 330
rect 1475 296 1485 313
rect 1431 280 1485 296
rect 1582 296 1592 313
rect 1626 313 1663 330
rect 1719 330 1828 411
rect 1719 313 1757 330
rect 1626 296 1636 313
rect 1582 280 1636 296
rect 1747 296 1757 313
rect 1791 313 1828 330
rect 1870 330 1979 411
rect 1870 313 1908 330
rect 1791 296 1801 313
rect 1747 280 1801 296
rect 1898 296 1908 313
rect 1942 313 1979 330
rect 2035 330 2144 411
rect 2035 313 2073 330
rect 1942 296 1952 313
rect 1898 280 1952 296
rect 2063 296 2073 313
rect 2107 313 2144 330
rect 2186 330 2295 411
rect 2186 313 2224 330
rect 2107 296 2117 313
rect 2063 280 2117 296
rect 2214 296 2224 313
rect 2258 313 2295 330
rect 2351 330 2460 411
rect 2351 313 2389 330
rect 2258 296 2268 313
rect 2214 280 2268 296
rect 2379 296 2389 313
rect 2423 313 2460 330
rect 2423 296 2433 313
rect 2379 280 2433 296
rect 121 203 151 280
rect 390 183 420 280
rect 541 183 571 280
rect 706 183 736 280
rect 857 183 887 280
rect 1022 183 1052 280
rect 1173 183 1203 280
rect 1442 183 1472 280
rect 1593 183 1623 280
rect 1758 183 1788 280
rect 1909 183 1939 280
rect 2074 183 2104 280
rect 2225 183 2255 280
rect 2390 183 2420 280
rect 121 29 151 55
rect 390 29 420 55
rect 541 29 571 55
rect 706 29 736 55
rect 857 29 887 55
rect 1022 29 1052 55
rect 1173 29 1203 55
rect 1442 29 1472 55
rect 1593 29 1623 55
rect 1758 29 1788 55
rect 1909 29 1939 55
rect 2074 29 2104 55
rect 2225 29 2255 55
rect 2390 29 2420 55
<< polycont >>
rect 120 296 154 330
rect 388 296 422 330
rect 539 296 573 330
rect 705 296 739 330
rect 856 296 890 330
rect 1021 296 1055 330
rect 1172 296 1206 330
rect 1441 296 1475 330
rect 1592 296 1626 330
rect 1757 296 1791 330
rect 1908 296 1942 330
rect 2073 296 2107 330
rect 2224 296 2258 330
rect 2389 296 2423 330
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1471 683
rect 1505 649 1567 683
rect 1601 649 1663 683
rect 1697 649 1759 683
rect 1793 649 1855 683
rect 1889 649 1951 683
rect 1985 649 2047 683
rect 2081 649 2143 683
rect 2177 649 2239 683
rect 2273 649 2335 683
rect 2369 649 2431 683
rect 2465 649 2527 683
rect 2561 649 2592 683
rect 37 584 71 600
rect 37 516 71 550
rect 37 448 71 482
rect 37 180 71 414
rect 202 584 236 649
rect 202 516 236 550
rect 202 448 236 482
rect 202 398 236 414
rect 306 596 340 612
rect 306 528 340 562
rect 306 460 340 464
rect 306 410 340 426
rect 622 596 656 612
rect 622 528 656 562
rect 622 460 656 494
rect 120 280 154 296
rect 388 330 422 346
rect 388 276 422 296
rect 539 330 573 390
rect 539 280 573 296
rect 622 350 656 426
rect 938 596 972 612
rect 938 528 972 562
rect 938 460 972 464
rect 37 112 71 146
rect 37 62 71 78
rect 202 180 236 196
rect 202 112 236 146
rect 202 17 236 78
rect 306 170 340 186
rect 306 128 340 136
rect 306 52 340 68
rect 622 170 656 316
rect 938 410 972 426
rect 1254 596 1288 612
rect 1254 528 1288 562
rect 1254 460 1288 494
rect 705 330 739 390
rect 1254 350 1288 426
rect 1358 596 1392 649
rect 1358 528 1392 562
rect 1358 460 1392 494
rect 1358 410 1392 426
rect 1674 596 1708 612
rect 1674 528 1708 562
rect 1674 460 1708 464
rect 1674 410 1708 426
rect 1990 596 2024 649
rect 1990 528 2024 562
rect 1990 460 2024 494
rect 705 280 739 296
rect 856 330 890 346
rect 856 202 890 296
rect 1021 330 1055 346
rect 1021 202 1055 296
rect 1172 330 1206 346
rect 1172 276 1206 296
rect 1990 410 2024 426
rect 2306 596 2340 612
rect 2306 528 2340 562
rect 2306 460 2340 464
rect 938 170 972 186
rect 622 102 656 136
rect 622 52 656 68
rect 1254 170 1288 316
rect 1441 330 1475 346
rect 1441 276 1475 296
rect 1592 330 1626 346
rect 1592 202 1626 296
rect 938 128 972 136
rect 938 52 972 68
rect 1254 102 1288 136
rect 1254 52 1288 68
rect 1358 170 1392 186
rect 1757 330 1791 346
rect 1757 202 1791 296
rect 1908 330 1942 390
rect 2306 410 2340 426
rect 2471 596 2573 612
rect 2505 578 2573 596
rect 2471 528 2505 562
rect 2471 460 2505 494
rect 2471 410 2505 426
rect 1908 280 1942 296
rect 2073 330 2107 346
rect 2073 276 2107 296
rect 2224 330 2258 390
rect 2224 280 2258 296
rect 2389 280 2423 296
rect 1674 170 1708 186
rect 1358 102 1392 136
rect 1358 17 1392 68
rect 1990 170 2024 186
rect 1674 128 1708 136
rect 1674 52 1708 68
rect 1990 102 2024 136
rect 1990 17 2024 68
rect 2306 170 2340 186
rect 2306 128 2340 136
rect 2306 52 2340 68
rect 2471 170 2505 186
rect 2471 128 2505 136
rect 2471 52 2505 68
rect 2539 17 2573 578
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2239 17
rect 2273 -17 2335 17
rect 2369 -17 2431 17
rect 2465 -17 2527 17
rect 2561 -17 2592 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
rect 799 649 833 683
rect 895 649 929 683
rect 991 649 1025 683
rect 1087 649 1121 683
rect 1183 649 1217 683
rect 1279 649 1313 683
rect 1375 649 1409 683
rect 1471 649 1505 683
rect 1567 649 1601 683
rect 1663 649 1697 683
rect 1759 649 1793 683
rect 1855 649 1889 683
rect 1951 649 1985 683
rect 2047 649 2081 683
rect 2143 649 2177 683
rect 2239 649 2273 683
rect 2335 649 2369 683
rect 2431 649 2465 683
rect 2527 649 2561 683
rect 306 494 340 498
rect 306 464 340 494
rect 539 390 573 424
rect 120 330 154 350
rect 120 316 154 330
rect 938 494 972 498
rect 938 464 972 494
rect 622 316 656 350
rect 388 242 422 276
rect 306 102 340 128
rect 306 94 340 102
rect 705 390 739 424
rect 1674 494 1708 498
rect 1674 464 1708 494
rect 856 168 890 202
rect 1172 242 1206 276
rect 1254 316 1288 350
rect 1908 390 1942 424
rect 2306 494 2340 498
rect 2306 464 2340 494
rect 1021 168 1055 202
rect 1441 242 1475 276
rect 938 102 972 128
rect 938 94 972 102
rect 1592 168 1626 202
rect 2224 390 2258 424
rect 2389 330 2423 350
rect 2389 316 2423 330
rect 2073 242 2107 276
rect 1757 168 1791 202
rect 1674 102 1708 128
rect 1674 94 1708 102
rect 2306 102 2340 128
rect 2306 94 2340 102
rect 2471 102 2505 128
rect 2471 94 2505 102
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 1087 -17 1121 17
rect 1183 -17 1217 17
rect 1279 -17 1313 17
rect 1375 -17 1409 17
rect 1471 -17 1505 17
rect 1567 -17 1601 17
rect 1663 -17 1697 17
rect 1759 -17 1793 17
rect 1855 -17 1889 17
rect 1951 -17 1985 17
rect 2047 -17 2081 17
rect 2143 -17 2177 17
rect 2239 -17 2273 17
rect 2335 -17 2369 17
rect 2431 -17 2465 17
rect 2527 -17 2561 17
<< metal1 >>
rect 0 683 2592 715
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1471 683
rect 1505 649 1567 683
rect 1601 649 1663 683
rect 1697 649 1759 683
rect 1793 649 1855 683
rect 1889 649 1951 683
rect 1985 649 2047 683
rect 2081 649 2143 683
rect 2177 649 2239 683
rect 2273 649 2335 683
rect 2369 649 2431 683
rect 2465 649 2527 683
rect 2561 649 2592 683
rect 0 617 2592 649
rect 294 498 2352 504
rect 294 464 306 498
rect 340 464 938 498
rect 972 464 1674 498
rect 1708 464 2306 498
rect 2340 464 2352 498
rect 294 458 2352 464
rect 527 424 2270 430
rect 527 390 539 424
rect 573 390 705 424
rect 739 390 1908 424
rect 1942 390 2224 424
rect 2258 390 2270 424
rect 527 384 2270 390
rect 108 350 2435 356
rect 108 316 120 350
rect 154 316 622 350
rect 656 316 1254 350
rect 1288 316 2389 350
rect 2423 316 2435 350
rect 108 310 2435 316
rect 376 276 2119 282
rect 376 242 388 276
rect 422 242 1172 276
rect 1206 242 1441 276
rect 1475 242 2073 276
rect 2107 242 2119 276
rect 376 236 2119 242
rect 844 202 1803 208
rect 844 168 856 202
rect 890 168 1021 202
rect 1055 168 1592 202
rect 1626 168 1757 202
rect 1791 168 1803 202
rect 844 162 1803 168
rect 294 128 2352 134
rect 294 94 306 128
rect 340 94 938 128
rect 972 94 1674 128
rect 1708 94 2306 128
rect 2340 94 2352 128
rect 294 88 2352 94
rect 2465 128 2511 617
rect 2465 94 2471 128
rect 2505 94 2511 128
rect 2465 82 2511 94
rect 0 17 2592 49
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2239 17
rect 2273 -17 2335 17
rect 2369 -17 2431 17
rect 2465 -17 2527 17
rect 2561 -17 2592 17
rect 0 -49 2592 -17
<< labels >>
flabel locali 388 242 422 346 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 539 280 573 424 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 856 168 890 346 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel locali 37 62 71 600 0 FreeSans 160 0 0 0 X
port 4 nsew signal output
flabel metal1 0 -49 2592 49 0 FreeSans 160 0 0 0 VGND
port 5 nsew ground bidirectional
flabel metal1 0 617 2592 715 0 FreeSans 160 0 0 0 VPWR
port 8 nsew power bidirectional
flabel pwell 31 -17 65 17 0 FreeSans 160 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell 31 649 65 683 0 FreeSans 160 0 0 0 VPB
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 2592 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM
string MASKHINTS_PSDM
<< end >>
