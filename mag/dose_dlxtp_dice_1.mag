magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 332 2534 704
<< pwell >>
rect 31 -17 65 17
<< nmos >>
rect 133 55 163 203
rect 270 55 300 203
rect 511 55 541 203
rect 752 55 782 183
rect 848 55 878 183
rect 984 55 1014 183
rect 1121 55 1151 183
rect 1258 55 1288 183
rect 1354 55 1384 183
rect 1594 55 1624 183
rect 1731 55 1761 183
rect 1827 55 1857 183
rect 1963 55 1993 183
rect 2100 55 2130 183
rect 2237 55 2267 183
rect 2333 55 2363 183
<< pmos >>
rect 132 387 165 611
rect 269 387 302 611
rect 510 387 543 611
rect 983 527 1016 611
rect 1120 527 1153 611
rect 1593 411 1626 611
rect 1962 527 1995 611
rect 2099 527 2132 611
<< ndiff >>
rect 55 180 133 203
rect 55 146 63 180
rect 97 146 133 180
rect 55 112 133 146
rect 55 78 63 112
rect 97 78 133 112
rect 55 55 133 78
rect 163 180 270 203
rect 163 146 200 180
rect 234 146 270 180
rect 163 112 270 146
rect 163 78 200 112
rect 234 78 270 112
rect 163 55 270 78
rect 300 180 379 203
rect 300 146 337 180
rect 371 146 379 180
rect 300 112 379 146
rect 300 78 337 112
rect 371 78 379 112
rect 300 55 379 78
rect 433 180 511 203
rect 433 146 441 180
rect 475 146 511 180
rect 433 112 511 146
rect 433 78 441 112
rect 475 78 511 112
rect 433 55 511 78
rect 541 180 620 203
rect 541 146 578 180
rect 612 146 620 180
rect 541 112 620 146
rect 541 78 578 112
rect 612 78 620 112
rect 541 55 620 78
rect 674 170 752 183
rect 674 136 682 170
rect 716 136 752 170
rect 674 102 752 136
rect 674 68 682 102
rect 716 68 752 102
rect 674 55 752 68
rect 782 55 848 183
rect 878 170 984 183
rect 878 136 914 170
rect 948 136 984 170
rect 878 102 984 136
rect 878 68 914 102
rect 948 68 984 102
rect 878 55 984 68
rect 1014 170 1121 183
rect 1014 136 1051 170
rect 1085 136 1121 170
rect 1014 102 1121 136
rect 1014 68 1051 102
rect 1085 68 1121 102
rect 1014 55 1121 68
rect 1151 170 1258 183
rect 1151 136 1188 170
rect 1222 136 1258 170
rect 1151 102 1258 136
rect 1151 68 1188 102
rect 1222 68 1258 102
rect 1151 55 1258 68
rect 1288 55 1354 183
rect 1384 170 1462 183
rect 1384 136 1420 170
rect 1454 136 1462 170
rect 1384 102 1462 136
rect 1384 68 1420 102
rect 1454 68 1462 102
rect 1384 55 1462 68
rect 1516 170 1594 183
rect 1516 136 1524 170
rect 1558 136 1594 170
rect 1516 102 1594 136
rect 1516 68 1524 102
rect 1558 68 1594 102
rect 1516 55 1594 68
rect 1624 170 1731 183
rect 1624 136 1661 170
rect 1695 136 1731 170
rect 1624 102 1731 136
rect 1624 68 1661 102
rect 1695 68 1731 102
rect 1624 55 1731 68
rect 1761 55 1827 183
rect 1857 170 1963 183
rect 1857 136 1893 170
rect 1927 136 1963 170
rect 1857 102 1963 136
rect 1857 68 1893 102
rect 1927 68 1963 102
rect 1857 55 1963 68
rect 1993 170 2100 183
rect 1993 136 2030 170
rect 2064 136 2100 170
rect 1993 102 2100 136
rect 1993 68 2030 102
rect 2064 68 2100 102
rect 1993 55 2100 68
rect 2130 170 2237 183
rect 2130 136 2167 170
rect 2201 136 2237 170
rect 2130 102 2237 136
rect 2130 68 2167 102
rect 2201 68 2237 102
rect 2130 55 2237 68
rect 2267 55 2333 183
rect 2363 170 2441 183
rect 2363 136 2399 170
rect 2433 136 2441 170
rect 2363 102 2441 136
rect 2363 68 2399 102
rect 2433 68 2441 102
rect 2363 55 2441 68
<< pdiff >>
rect 55 584 132 611
rect 55 550 63 584
rect 97 550 132 584
rect 55 516 132 550
rect 55 482 63 516
rect 97 482 132 516
rect 55 448 132 482
rect 55 414 63 448
rect 97 414 132 448
rect 55 387 132 414
rect 165 584 269 611
rect 165 550 200 584
rect 234 550 269 584
rect 165 516 269 550
rect 165 482 200 516
rect 234 482 269 516
rect 165 448 269 482
rect 165 414 200 448
rect 234 414 269 448
rect 165 387 269 414
rect 302 584 379 611
rect 302 550 337 584
rect 371 550 379 584
rect 302 516 379 550
rect 302 482 337 516
rect 371 482 379 516
rect 302 448 379 482
rect 302 414 337 448
rect 371 414 379 448
rect 302 387 379 414
rect 433 584 510 611
rect 433 550 441 584
rect 475 550 510 584
rect 433 516 510 550
rect 433 482 441 516
rect 475 482 510 516
rect 433 448 510 482
rect 433 414 441 448
rect 475 414 510 448
rect 433 387 510 414
rect 543 584 620 611
rect 543 550 578 584
rect 612 550 620 584
rect 543 516 620 550
rect 906 586 983 611
rect 906 552 914 586
rect 948 552 983 586
rect 906 527 983 552
rect 1016 586 1120 611
rect 1016 552 1051 586
rect 1085 552 1120 586
rect 1016 527 1120 552
rect 1153 586 1230 611
rect 1153 552 1188 586
rect 1222 552 1230 586
rect 1153 527 1230 552
rect 1516 596 1593 611
rect 1516 562 1524 596
rect 1558 562 1593 596
rect 1516 528 1593 562
rect 543 482 578 516
rect 612 482 620 516
rect 543 448 620 482
rect 543 414 578 448
rect 612 414 620 448
rect 543 387 620 414
rect 1516 494 1524 528
rect 1558 494 1593 528
rect 1516 460 1593 494
rect 1516 426 1524 460
rect 1558 426 1593 460
rect 1516 411 1593 426
rect 1626 596 1703 611
rect 1626 562 1661 596
rect 1695 562 1703 596
rect 1626 528 1703 562
rect 1626 494 1661 528
rect 1695 494 1703 528
rect 1885 586 1962 611
rect 1885 552 1893 586
rect 1927 552 1962 586
rect 1885 527 1962 552
rect 1995 586 2099 611
rect 1995 552 2030 586
rect 2064 552 2099 586
rect 1995 527 2099 552
rect 2132 586 2209 611
rect 2132 552 2167 586
rect 2201 552 2209 586
rect 2132 527 2209 552
rect 1626 460 1703 494
rect 1626 426 1661 460
rect 1695 426 1703 460
rect 1626 411 1703 426
<< ndiffc >>
rect 63 146 97 180
rect 63 78 97 112
rect 200 146 234 180
rect 200 78 234 112
rect 337 146 371 180
rect 337 78 371 112
rect 441 146 475 180
rect 441 78 475 112
rect 578 146 612 180
rect 578 78 612 112
rect 682 136 716 170
rect 682 68 716 102
rect 914 136 948 170
rect 914 68 948 102
rect 1051 136 1085 170
rect 1051 68 1085 102
rect 1188 136 1222 170
rect 1188 68 1222 102
rect 1420 136 1454 170
rect 1420 68 1454 102
rect 1524 136 1558 170
rect 1524 68 1558 102
rect 1661 136 1695 170
rect 1661 68 1695 102
rect 1893 136 1927 170
rect 1893 68 1927 102
rect 2030 136 2064 170
rect 2030 68 2064 102
rect 2167 136 2201 170
rect 2167 68 2201 102
rect 2399 136 2433 170
rect 2399 68 2433 102
<< pdiffc >>
rect 63 550 97 584
rect 63 482 97 516
rect 63 414 97 448
rect 200 550 234 584
rect 200 482 234 516
rect 200 414 234 448
rect 337 550 371 584
rect 337 482 371 516
rect 337 414 371 448
rect 441 550 475 584
rect 441 482 475 516
rect 441 414 475 448
rect 578 550 612 584
rect 914 552 948 586
rect 1051 552 1085 586
rect 1188 552 1222 586
rect 1524 562 1558 596
rect 578 482 612 516
rect 578 414 612 448
rect 1524 494 1558 528
rect 1524 426 1558 460
rect 1661 562 1695 596
rect 1661 494 1695 528
rect 1893 552 1927 586
rect 2030 552 2064 586
rect 2167 552 2201 586
rect 1661 426 1695 460
<< poly >>
rect 132 611 165 637
rect 269 611 302 637
rect 510 611 543 637
rect 983 611 1016 637
rect 1120 611 1153 637
rect 1593 611 1626 637
rect 1962 611 1995 637
rect 2099 611 2132 637
rect 132 346 165 387
rect 269 346 302 387
rect 510 346 543 387
rect 983 346 1016 527
rect 1120 346 1153 527
rect 1593 346 1626 411
rect 1962 346 1995 527
rect 2099 346 2132 527
rect 122 330 176 346
rect 122 296 132 330
rect 166 296 176 330
rect 122 280 176 296
rect 259 330 313 346
rect 259 296 269 330
rect 303 296 313 330
rect 259 280 313 296
rect 500 330 554 346
rect 500 296 510 330
rect 544 296 554 330
rect 500 280 554 296
rect 740 330 794 346
rect 740 296 750 330
rect 784 296 794 330
rect 740 280 794 296
rect 836 330 890 346
rect 836 296 846 330
rect 880 296 890 330
rect 836 280 890 296
rect 972 330 1026 346
rect 972 296 982 330
rect 1016 296 1026 330
rect 972 280 1026 296
rect 1109 330 1163 346
rect 1109 296 1119 330
rect 1153 296 1163 330
rect 1109 280 1163 296
rect 1246 330 1300 346
rect 1246 296 1256 330
rect 1290 296 1300 330
rect 1246 280 1300 296
rect 1342 330 1396 346
rect 1342 296 1352 330
rect 1386 296 1396 330
rect 1342 280 1396 296
rect 1582 330 1636 346
rect 1582 296 1592 330
rect 1626 296 1636 330
rect 1582 280 1636 296
rect 1719 330 1773 346
rect 1719 296 1729 330
rect 1763 296 1773 330
rect 1719 280 1773 296
rect 1815 330 1869 346
rect 1815 296 1825 330
rect 1859 296 1869 330
rect 1815 280 1869 296
rect 1952 330 2006 346
rect 1952 296 1962 330
rect 1996 296 2006 330
rect 1952 280 2006 296
rect 2089 330 2143 346
rect 2089 296 2099 330
rect 2133 296 2143 330
rect 2089 280 2143 296
rect 2225 330 2279 346
rect 2225 296 2235 330
rect 2269 296 2279 330
rect 2225 280 2279 296
rect 2321 330 2375 346
rect 2321 296 2331 330
rect 2365 296 2375 330
rect 2321 280 2375 296
rect 133 203 163 280
rect 270 203 300 280
rect 511 203 541 280
rect 752 183 782 280
rect 848 183 878 280
rect 984 183 1014 280
rect 1121 183 1151 280
rect 1258 183 1288 280
rect 1354 183 1384 280
rect 1594 183 1624 280
rect 1731 183 1761 280
rect 1827 183 1857 280
rect 1963 183 1993 280
rect 2100 183 2130 280
rect 2237 183 2267 280
rect 2333 183 2363 280
rect 133 29 163 55
rect 270 29 300 55
rect 511 29 541 55
rect 752 29 782 55
rect 848 29 878 55
rect 984 29 1014 55
rect 1121 29 1151 55
rect 1258 29 1288 55
rect 1354 29 1384 55
rect 1594 29 1624 55
rect 1731 29 1761 55
rect 1827 29 1857 55
rect 1963 29 1993 55
rect 2100 29 2130 55
rect 2237 29 2267 55
rect 2333 29 2363 55
<< polycont >>
rect 132 296 166 330
rect 269 296 303 330
rect 510 296 544 330
rect 750 296 784 330
rect 846 296 880 330
rect 982 296 1016 330
rect 1119 296 1153 330
rect 1256 296 1290 330
rect 1352 296 1386 330
rect 1592 296 1626 330
rect 1729 296 1763 330
rect 1825 296 1859 330
rect 1962 296 1996 330
rect 2099 296 2133 330
rect 2235 296 2269 330
rect 2331 296 2365 330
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
rect 2465 649 2496 683
rect 63 584 97 600
rect 63 516 97 538
rect 63 448 97 482
rect 63 180 97 414
rect 200 584 234 649
rect 200 516 234 550
rect 200 448 234 482
rect 200 398 234 414
rect 337 584 371 600
rect 337 516 371 550
rect 337 448 371 482
rect 63 112 97 146
rect 132 330 166 346
rect 132 128 166 296
rect 269 330 303 350
rect 269 280 303 296
rect 200 180 234 196
rect 200 112 234 146
rect 63 62 97 78
rect 200 17 234 78
rect 337 180 371 414
rect 337 128 371 146
rect 337 62 371 78
rect 441 584 475 600
rect 441 516 475 550
rect 578 584 612 649
rect 914 586 948 602
rect 578 516 612 550
rect 441 448 475 482
rect 441 180 475 414
rect 510 330 544 464
rect 578 448 612 482
rect 578 398 612 414
rect 510 280 544 296
rect 750 330 784 346
rect 750 202 784 296
rect 846 330 880 538
rect 914 498 948 552
rect 1051 586 1085 649
rect 1051 536 1085 552
rect 1188 586 1222 602
rect 1524 596 1558 612
rect 846 280 880 296
rect 441 112 475 146
rect 441 62 475 78
rect 578 180 612 196
rect 578 112 612 146
rect 578 17 612 78
rect 682 170 716 186
rect 914 170 948 316
rect 982 330 1016 346
rect 982 276 1016 296
rect 1119 330 1153 464
rect 1188 424 1222 552
rect 682 102 716 136
rect 682 17 716 68
rect 914 102 948 136
rect 914 52 948 68
rect 1051 170 1085 186
rect 1051 102 1085 136
rect 1119 128 1153 296
rect 1256 330 1290 538
rect 1524 528 1558 562
rect 1256 280 1290 296
rect 1352 330 1386 464
rect 1352 280 1386 296
rect 1524 460 1558 464
rect 1188 170 1222 242
rect 1188 102 1222 136
rect 1051 17 1085 68
rect 1188 52 1222 68
rect 1420 170 1454 186
rect 1420 102 1454 136
rect 1420 17 1454 68
rect 1524 170 1558 426
rect 1661 596 1695 649
rect 1893 586 1927 602
rect 1661 528 1695 562
rect 1661 460 1695 494
rect 1661 410 1695 426
rect 1592 330 1626 346
rect 1592 202 1626 296
rect 1729 330 1763 346
rect 1729 202 1763 296
rect 1825 330 1859 538
rect 1893 350 1927 552
rect 2030 586 2064 649
rect 2030 536 2064 552
rect 2167 586 2201 602
rect 1962 330 1996 390
rect 1825 280 1859 296
rect 1661 170 1695 186
rect 1524 102 1558 136
rect 1524 52 1558 68
rect 1962 202 1996 296
rect 2099 280 2133 296
rect 2167 276 2201 552
rect 2235 330 2269 538
rect 2235 280 2269 296
rect 2331 330 2365 464
rect 2331 280 2365 296
rect 1893 170 1927 186
rect 1661 102 1695 136
rect 1661 17 1695 68
rect 2030 170 2064 186
rect 1893 128 1927 136
rect 1893 52 1927 68
rect 2030 102 2064 136
rect 2030 17 2064 68
rect 2167 102 2201 136
rect 2167 52 2201 68
rect 2399 170 2433 186
rect 2399 102 2433 136
rect 2399 17 2433 68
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
rect 2465 -17 2496 17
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
rect 63 550 97 572
rect 63 538 97 550
rect 132 94 166 128
rect 337 112 371 128
rect 337 94 371 112
rect 510 464 544 498
rect 846 538 880 572
rect 914 464 948 498
rect 1119 464 1153 498
rect 914 316 948 350
rect 750 168 784 202
rect 982 242 1016 276
rect 1188 390 1222 424
rect 1256 538 1290 572
rect 1352 464 1386 498
rect 1524 494 1558 498
rect 1524 464 1558 494
rect 1119 94 1153 128
rect 1188 242 1222 276
rect 1825 538 1859 572
rect 1592 168 1626 202
rect 1893 316 1927 350
rect 1962 390 1996 424
rect 1729 168 1763 202
rect 2099 330 2133 350
rect 2099 316 2133 330
rect 2235 538 2269 572
rect 2331 464 2365 498
rect 2167 242 2201 276
rect 1962 168 1996 202
rect 1893 102 1927 128
rect 1893 94 1927 102
rect 2167 170 2201 202
rect 2167 168 2201 170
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
<< metal1 >>
rect 0 683 2496 715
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
rect 2465 649 2496 683
rect 0 617 2496 649
rect 51 572 2281 578
rect 51 538 63 572
rect 97 538 846 572
rect 880 538 1256 572
rect 1290 538 1825 572
rect 1859 538 2235 572
rect 2269 538 2281 572
rect 51 532 2281 538
rect 498 498 1165 504
rect 498 464 510 498
rect 544 464 914 498
rect 948 464 1119 498
rect 1153 464 1165 498
rect 498 458 1165 464
rect 1340 498 2377 504
rect 1340 464 1352 498
rect 1386 464 1524 498
rect 1558 464 2331 498
rect 2365 464 2377 498
rect 1340 458 2377 464
rect 1176 424 2008 430
rect 1176 390 1188 424
rect 1222 390 1962 424
rect 1996 390 2008 424
rect 1176 384 2008 390
rect 902 350 2145 356
rect 902 316 914 350
rect 948 316 1893 350
rect 1927 316 2099 350
rect 2133 316 2145 350
rect 902 310 2145 316
rect 970 276 2213 282
rect 970 242 982 276
rect 1016 242 1188 276
rect 1222 242 2167 276
rect 2201 242 2213 276
rect 970 236 2213 242
rect 738 202 1775 208
rect 738 168 750 202
rect 784 168 1592 202
rect 1626 168 1729 202
rect 1763 168 1775 202
rect 738 162 1775 168
rect 1950 202 2213 208
rect 1950 168 1962 202
rect 1996 168 2167 202
rect 2201 168 2213 202
rect 1950 162 2213 168
rect 120 128 383 134
rect 120 94 132 128
rect 166 94 337 128
rect 371 94 383 128
rect 120 88 383 94
rect 1107 128 1939 134
rect 1107 94 1119 128
rect 1153 94 1893 128
rect 1927 94 1939 128
rect 1107 88 1939 94
rect 0 17 2496 49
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
rect 2465 -17 2496 17
rect 0 -49 2496 -17
<< labels >>
flabel locali 750 168 784 346 0 FreeSans 160 0 0 0 D
port 1 nsew signal input
flabel locali 269 280 303 350 0 FreeSans 160 0 0 0 GATE
port 2 nsew signal input
flabel locali 441 62 475 600 0 FreeSans 160 0 0 0 Q
port 3 nsew signal output
flabel metal1 0 -49 2496 49 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 617 2496 715 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel pwell 31 -17 65 17 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 31 649 65 683 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 2496 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM
string MASKHINTS_PSDM
<< end >>
