magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 332 2726 704
<< pwell >>
rect 31 -17 65 17
<< nmos >>
rect 196 55 226 139
rect 469 55 499 205
rect 606 55 636 205
rect 743 55 773 205
rect 880 55 910 205
rect 1153 55 1183 139
rect 1426 55 1456 205
rect 1563 55 1593 205
rect 1700 55 1730 205
rect 1837 55 1867 205
rect 1934 55 1964 205
rect 2071 55 2101 205
rect 2208 55 2238 205
rect 2449 55 2479 139
<< pmos >>
rect 195 527 228 611
rect 468 377 501 611
rect 605 377 638 611
rect 742 377 775 611
rect 879 377 912 611
rect 1152 527 1185 611
rect 1425 377 1458 611
rect 1562 377 1595 611
rect 1699 377 1732 611
rect 1836 377 1869 611
rect 1933 377 1966 611
rect 2070 377 2103 611
rect 2207 377 2240 611
rect 2448 527 2481 611
<< ndiff >>
rect 391 181 469 205
rect 391 147 399 181
rect 433 147 469 181
rect 118 114 196 139
rect 118 80 126 114
rect 160 80 196 114
rect 118 55 196 80
rect 226 114 305 139
rect 226 80 263 114
rect 297 80 305 114
rect 226 55 305 80
rect 391 113 469 147
rect 391 79 399 113
rect 433 79 469 113
rect 391 55 469 79
rect 499 181 606 205
rect 499 147 536 181
rect 570 147 606 181
rect 499 113 606 147
rect 499 79 536 113
rect 570 79 606 113
rect 499 55 606 79
rect 636 181 743 205
rect 636 147 673 181
rect 707 147 743 181
rect 636 113 743 147
rect 636 79 673 113
rect 707 79 743 113
rect 636 55 743 79
rect 773 181 880 205
rect 773 147 810 181
rect 844 147 880 181
rect 773 113 880 147
rect 773 79 810 113
rect 844 79 880 113
rect 773 55 880 79
rect 910 181 989 205
rect 910 147 947 181
rect 981 147 989 181
rect 910 113 989 147
rect 1348 181 1426 205
rect 1348 147 1356 181
rect 1390 147 1426 181
rect 910 79 947 113
rect 981 79 989 113
rect 910 55 989 79
rect 1075 114 1153 139
rect 1075 80 1083 114
rect 1117 80 1153 114
rect 1075 55 1153 80
rect 1183 114 1262 139
rect 1183 80 1220 114
rect 1254 80 1262 114
rect 1183 55 1262 80
rect 1348 113 1426 147
rect 1348 79 1356 113
rect 1390 79 1426 113
rect 1348 55 1426 79
rect 1456 181 1563 205
rect 1456 147 1493 181
rect 1527 147 1563 181
rect 1456 113 1563 147
rect 1456 79 1493 113
rect 1527 79 1563 113
rect 1456 55 1563 79
rect 1593 181 1700 205
rect 1593 147 1630 181
rect 1664 147 1700 181
rect 1593 113 1700 147
rect 1593 79 1630 113
rect 1664 79 1700 113
rect 1593 55 1700 79
rect 1730 181 1837 205
rect 1730 147 1767 181
rect 1801 147 1837 181
rect 1730 113 1837 147
rect 1730 79 1767 113
rect 1801 79 1837 113
rect 1730 55 1837 79
rect 1867 55 1934 205
rect 1964 181 2071 205
rect 1964 147 2001 181
rect 2035 147 2071 181
rect 1964 113 2071 147
rect 1964 79 2001 113
rect 2035 79 2071 113
rect 1964 55 2071 79
rect 2101 181 2208 205
rect 2101 147 2138 181
rect 2172 147 2208 181
rect 2101 113 2208 147
rect 2101 79 2138 113
rect 2172 79 2208 113
rect 2101 55 2208 79
rect 2238 181 2317 205
rect 2238 147 2275 181
rect 2309 147 2317 181
rect 2238 113 2317 147
rect 2238 79 2275 113
rect 2309 79 2317 113
rect 2238 55 2317 79
rect 2371 114 2449 139
rect 2371 80 2379 114
rect 2413 80 2449 114
rect 2371 55 2449 80
rect 2479 114 2570 139
rect 2479 80 2528 114
rect 2562 80 2570 114
rect 2479 55 2570 80
<< pdiff >>
rect 118 586 195 611
rect 118 552 126 586
rect 160 552 195 586
rect 118 527 195 552
rect 228 586 305 611
rect 228 552 263 586
rect 297 552 305 586
rect 228 527 305 552
rect 391 584 468 611
rect 391 550 399 584
rect 433 550 468 584
rect 391 516 468 550
rect 391 482 399 516
rect 433 482 468 516
rect 391 448 468 482
rect 391 414 399 448
rect 433 414 468 448
rect 391 377 468 414
rect 501 584 605 611
rect 501 550 536 584
rect 570 550 605 584
rect 501 516 605 550
rect 501 482 536 516
rect 570 482 605 516
rect 501 448 605 482
rect 501 414 536 448
rect 570 414 605 448
rect 501 377 605 414
rect 638 584 742 611
rect 638 550 673 584
rect 707 550 742 584
rect 638 516 742 550
rect 638 482 673 516
rect 707 482 742 516
rect 638 448 742 482
rect 638 414 673 448
rect 707 414 742 448
rect 638 377 742 414
rect 775 584 879 611
rect 775 550 810 584
rect 844 550 879 584
rect 775 516 879 550
rect 775 482 810 516
rect 844 482 879 516
rect 775 448 879 482
rect 775 414 810 448
rect 844 414 879 448
rect 775 377 879 414
rect 912 584 989 611
rect 912 550 947 584
rect 981 550 989 584
rect 912 516 989 550
rect 1075 586 1152 611
rect 1075 552 1083 586
rect 1117 552 1152 586
rect 1075 527 1152 552
rect 1185 586 1262 611
rect 1185 552 1220 586
rect 1254 552 1262 586
rect 1185 527 1262 552
rect 1348 584 1425 611
rect 1348 550 1356 584
rect 1390 550 1425 584
rect 912 482 947 516
rect 981 482 989 516
rect 912 448 989 482
rect 912 414 947 448
rect 981 414 989 448
rect 912 377 989 414
rect 1348 516 1425 550
rect 1348 482 1356 516
rect 1390 482 1425 516
rect 1348 448 1425 482
rect 1348 414 1356 448
rect 1390 414 1425 448
rect 1348 377 1425 414
rect 1458 584 1562 611
rect 1458 550 1493 584
rect 1527 550 1562 584
rect 1458 516 1562 550
rect 1458 482 1493 516
rect 1527 482 1562 516
rect 1458 448 1562 482
rect 1458 414 1493 448
rect 1527 414 1562 448
rect 1458 377 1562 414
rect 1595 584 1699 611
rect 1595 550 1630 584
rect 1664 550 1699 584
rect 1595 516 1699 550
rect 1595 482 1630 516
rect 1664 482 1699 516
rect 1595 448 1699 482
rect 1595 414 1630 448
rect 1664 414 1699 448
rect 1595 377 1699 414
rect 1732 584 1836 611
rect 1732 550 1767 584
rect 1801 550 1836 584
rect 1732 516 1836 550
rect 1732 482 1767 516
rect 1801 482 1836 516
rect 1732 448 1836 482
rect 1732 414 1767 448
rect 1801 414 1836 448
rect 1732 377 1836 414
rect 1869 377 1933 611
rect 1966 584 2070 611
rect 1966 550 2001 584
rect 2035 550 2070 584
rect 1966 516 2070 550
rect 1966 482 2001 516
rect 2035 482 2070 516
rect 1966 448 2070 482
rect 1966 414 2001 448
rect 2035 414 2070 448
rect 1966 377 2070 414
rect 2103 584 2207 611
rect 2103 550 2138 584
rect 2172 550 2207 584
rect 2103 516 2207 550
rect 2103 482 2138 516
rect 2172 482 2207 516
rect 2103 448 2207 482
rect 2103 414 2138 448
rect 2172 414 2207 448
rect 2103 377 2207 414
rect 2240 584 2317 611
rect 2240 550 2275 584
rect 2309 550 2317 584
rect 2240 516 2317 550
rect 2371 586 2448 611
rect 2371 552 2379 586
rect 2413 552 2448 586
rect 2371 527 2448 552
rect 2481 586 2570 611
rect 2481 552 2528 586
rect 2562 552 2570 586
rect 2481 527 2570 552
rect 2240 482 2275 516
rect 2309 482 2317 516
rect 2240 448 2317 482
rect 2240 414 2275 448
rect 2309 414 2317 448
rect 2240 377 2317 414
<< ndiffc >>
rect 399 147 433 181
rect 126 80 160 114
rect 263 80 297 114
rect 399 79 433 113
rect 536 147 570 181
rect 536 79 570 113
rect 673 147 707 181
rect 673 79 707 113
rect 810 147 844 181
rect 810 79 844 113
rect 947 147 981 181
rect 1356 147 1390 181
rect 947 79 981 113
rect 1083 80 1117 114
rect 1220 80 1254 114
rect 1356 79 1390 113
rect 1493 147 1527 181
rect 1493 79 1527 113
rect 1630 147 1664 181
rect 1630 79 1664 113
rect 1767 147 1801 181
rect 1767 79 1801 113
rect 2001 147 2035 181
rect 2001 79 2035 113
rect 2138 147 2172 181
rect 2138 79 2172 113
rect 2275 147 2309 181
rect 2275 79 2309 113
rect 2379 80 2413 114
rect 2528 80 2562 114
<< pdiffc >>
rect 126 552 160 586
rect 263 552 297 586
rect 399 550 433 584
rect 399 482 433 516
rect 399 414 433 448
rect 536 550 570 584
rect 536 482 570 516
rect 536 414 570 448
rect 673 550 707 584
rect 673 482 707 516
rect 673 414 707 448
rect 810 550 844 584
rect 810 482 844 516
rect 810 414 844 448
rect 947 550 981 584
rect 1083 552 1117 586
rect 1220 552 1254 586
rect 1356 550 1390 584
rect 947 482 981 516
rect 947 414 981 448
rect 1356 482 1390 516
rect 1356 414 1390 448
rect 1493 550 1527 584
rect 1493 482 1527 516
rect 1493 414 1527 448
rect 1630 550 1664 584
rect 1630 482 1664 516
rect 1630 414 1664 448
rect 1767 550 1801 584
rect 1767 482 1801 516
rect 1767 414 1801 448
rect 2001 550 2035 584
rect 2001 482 2035 516
rect 2001 414 2035 448
rect 2138 550 2172 584
rect 2138 482 2172 516
rect 2138 414 2172 448
rect 2275 550 2309 584
rect 2379 552 2413 586
rect 2528 552 2562 586
rect 2275 482 2309 516
rect 2275 414 2309 448
<< poly >>
rect 195 611 228 637
rect 468 611 501 637
rect 605 611 638 637
rect 742 611 775 637
rect 879 611 912 637
rect 1152 611 1185 637
rect 1425 611 1458 637
rect 1562 611 1595 637
rect 1699 611 1732 637
rect 1836 611 1869 637
rect 1933 611 1966 637
rect 2070 611 2103 637
rect 2207 611 2240 637
rect 2448 611 2481 637
rect 195 346 228 527
rect 468 346 501 377
rect 605 346 638 377
rect 742 346 775 377
rect 879 346 912 377
rect 1152 346 1185 527
rect 1425 346 1458 377
rect 1562 346 1595 377
rect 1699 346 1732 377
rect 1836 346 1869 377
rect 1933 346 1966 377
rect 2070 346 2103 377
rect 2207 346 2240 377
rect 2448 346 2481 527
rect 185 330 239 346
rect 185 296 195 330
rect 229 296 239 330
rect 185 280 239 296
rect 458 330 512 346
rect 458 296 468 330
rect 502 296 512 330
rect 458 280 512 296
rect 595 330 649 346
rect 595 296 605 330
rect 639 296 649 330
rect 595 280 649 296
rect 732 330 786 346
rect 732 296 742 330
rect 776 296 786 330
rect 732 280 786 296
rect 869 330 923 346
rect 869 296 879 330
rect 913 296 923 330
rect 869 280 923 296
rect 1141 330 1195 346
rect 1141 296 1151 330
rect 1185 296 1195 330
rect 1141 280 1195 296
rect 1414 330 1468 346
rect 1414 296 1424 330
rect 1458 296 1468 330
rect 1414 280 1468 296
rect 1552 330 1606 346
rect 1552 296 1562 330
rect 1596 296 1606 330
rect 1552 280 1606 296
rect 1689 330 1743 346
rect 1689 296 1699 330
rect 1733 296 1743 330
rect 1689 280 1743 296
rect 1825 330 1879 346
rect 1825 296 1835 330
rect 1869 296 1879 330
rect 1825 280 1879 296
rect 1923 330 1977 346
rect 1923 296 1933 330
rect 1967 296 1977 330
rect 1923 280 1977 296
rect 2060 330 2114 346
rect 2060 296 2070 330
rect 2104 296 2114 330
rect 2060 280 2114 296
rect 2197 330 2251 346
rect 2197 296 2207 330
rect 2241 296 2251 330
rect 2197 280 2251 296
rect 2438 330 2492 346
rect 2438 296 2448 330
rect 2482 296 2492 330
rect 2438 280 2492 296
rect 196 139 226 280
rect 469 205 499 280
rect 606 205 636 280
rect 743 205 773 280
rect 880 205 910 280
rect 1153 139 1183 280
rect 1426 205 1456 280
rect 1563 205 1593 280
rect 1700 205 1730 280
rect 1837 205 1867 280
rect 1934 205 1964 280
rect 2071 205 2101 280
rect 2208 205 2238 280
rect 2449 139 2479 280
rect 196 29 226 55
rect 469 29 499 55
rect 606 29 636 55
rect 743 29 773 55
rect 880 29 910 55
rect 1153 29 1183 55
rect 1426 29 1456 55
rect 1563 29 1593 55
rect 1700 29 1730 55
rect 1837 29 1867 55
rect 1934 29 1964 55
rect 2071 29 2101 55
rect 2208 29 2238 55
rect 2449 29 2479 55
<< polycont >>
rect 195 296 229 330
rect 468 296 502 330
rect 605 296 639 330
rect 742 296 776 330
rect 879 296 913 330
rect 1151 296 1185 330
rect 1424 296 1458 330
rect 1562 296 1596 330
rect 1699 296 1733 330
rect 1835 296 1869 330
rect 1933 296 1967 330
rect 2070 296 2104 330
rect 2207 296 2241 330
rect 2448 296 2482 330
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
rect 2561 649 2623 683
rect 2657 649 2688 683
rect 58 98 92 649
rect 126 586 160 602
rect 126 536 160 538
rect 263 586 365 602
rect 297 568 365 586
rect 263 536 297 552
rect 195 330 229 346
rect 195 202 229 296
rect 126 114 160 130
rect 58 80 126 98
rect 58 64 160 80
rect 263 128 297 130
rect 263 64 297 80
rect 331 17 365 568
rect 399 584 433 600
rect 399 516 433 550
rect 399 448 433 482
rect 399 202 433 414
rect 536 584 570 600
rect 536 516 570 538
rect 536 448 570 482
rect 536 398 570 414
rect 673 584 707 649
rect 673 516 707 550
rect 673 448 707 482
rect 673 398 707 414
rect 810 584 844 600
rect 810 516 844 538
rect 810 448 844 482
rect 810 398 844 414
rect 947 584 981 600
rect 947 516 981 550
rect 947 448 981 464
rect 468 280 502 296
rect 605 280 639 296
rect 742 280 776 296
rect 879 280 913 296
rect 399 113 433 147
rect 399 63 433 79
rect 536 181 570 197
rect 536 128 570 147
rect 536 63 570 79
rect 673 181 707 197
rect 673 113 707 147
rect 673 17 707 79
rect 810 181 844 197
rect 810 128 844 147
rect 810 63 844 79
rect 947 181 981 414
rect 947 113 981 147
rect 947 63 981 79
rect 1015 98 1049 649
rect 1083 586 1117 602
rect 1083 536 1117 538
rect 1220 586 1322 602
rect 1254 568 1322 586
rect 1220 536 1254 552
rect 1151 330 1185 464
rect 1151 280 1185 296
rect 1083 114 1117 130
rect 1015 80 1083 98
rect 1015 64 1117 80
rect 1220 128 1254 130
rect 1220 64 1254 80
rect 1288 17 1322 568
rect 1356 584 1390 600
rect 1356 516 1390 538
rect 1493 584 1527 649
rect 1493 516 1527 550
rect 1356 448 1390 482
rect 1356 398 1390 414
rect 1424 330 1458 464
rect 1493 448 1527 482
rect 1493 398 1527 414
rect 1630 584 1664 600
rect 1630 516 1664 538
rect 1630 448 1664 482
rect 1630 398 1664 414
rect 1767 584 1801 600
rect 1767 516 1801 550
rect 2001 584 2035 649
rect 2001 516 2035 550
rect 1767 448 1801 482
rect 1424 280 1458 296
rect 1562 330 1596 346
rect 1356 181 1390 242
rect 1562 202 1596 296
rect 1699 330 1733 346
rect 1356 113 1390 147
rect 1356 63 1390 79
rect 1493 181 1527 197
rect 1630 181 1664 242
rect 1493 113 1527 147
rect 1493 17 1527 79
rect 1630 113 1664 147
rect 1699 128 1733 296
rect 1767 181 1801 414
rect 1835 330 1869 346
rect 1835 202 1869 296
rect 1933 330 1967 464
rect 2001 448 2035 482
rect 2001 398 2035 414
rect 2138 584 2172 600
rect 2138 516 2172 538
rect 2138 448 2172 482
rect 2138 398 2172 414
rect 2275 584 2309 600
rect 2275 516 2309 550
rect 2379 586 2413 602
rect 2379 536 2413 538
rect 2528 586 2630 602
rect 2562 568 2630 586
rect 2528 536 2562 552
rect 2275 448 2309 482
rect 1933 280 1967 296
rect 2070 280 2104 296
rect 2207 280 2241 296
rect 2001 181 2035 197
rect 1767 113 1801 147
rect 1630 63 1664 79
rect 1767 63 1801 79
rect 2001 113 2035 147
rect 2001 17 2035 79
rect 2138 113 2172 147
rect 2138 63 2172 79
rect 2275 181 2309 414
rect 2448 330 2482 346
rect 2275 128 2309 147
rect 2275 63 2309 79
rect 2379 114 2413 168
rect 2448 128 2482 296
rect 2528 128 2562 130
rect 2379 64 2413 80
rect 2528 64 2562 80
rect 2596 17 2630 568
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
rect 2561 -17 2623 17
rect 2657 -17 2688 17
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
rect 2623 649 2657 683
rect 126 552 160 572
rect 126 538 160 552
rect 195 168 229 202
rect 263 114 297 128
rect 263 94 297 114
rect 536 550 570 572
rect 536 538 570 550
rect 810 550 844 572
rect 810 538 844 550
rect 947 482 981 498
rect 947 464 981 482
rect 468 330 502 350
rect 468 316 502 330
rect 605 330 639 350
rect 605 316 639 330
rect 742 330 776 350
rect 742 316 776 330
rect 879 330 913 350
rect 879 316 913 330
rect 399 181 433 202
rect 399 168 433 181
rect 536 113 570 128
rect 536 94 570 113
rect 810 113 844 128
rect 810 94 844 113
rect 1083 552 1117 572
rect 1083 538 1117 552
rect 1151 464 1185 498
rect 1220 114 1254 128
rect 1220 94 1254 114
rect 1356 550 1390 572
rect 1356 538 1390 550
rect 1424 464 1458 498
rect 1630 550 1664 572
rect 1630 538 1664 550
rect 1356 242 1390 276
rect 1562 168 1596 202
rect 1630 242 1664 276
rect 1699 94 1733 128
rect 1933 464 1967 498
rect 2138 550 2172 572
rect 2138 538 2172 550
rect 2379 552 2413 572
rect 2379 538 2413 552
rect 2070 330 2104 350
rect 2070 316 2104 330
rect 2207 330 2241 350
rect 2207 316 2241 330
rect 1835 168 1869 202
rect 2138 181 2172 202
rect 2138 168 2172 181
rect 2275 113 2309 128
rect 2275 94 2309 113
rect 2379 168 2413 202
rect 2448 94 2482 128
rect 2528 114 2562 128
rect 2528 94 2562 114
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
rect 2623 -17 2657 17
<< metal1 >>
rect 0 683 2688 715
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
rect 2561 649 2623 683
rect 2657 649 2688 683
rect 0 617 2688 649
rect 114 572 582 578
rect 114 538 126 572
rect 160 538 536 572
rect 570 538 582 572
rect 114 532 582 538
rect 798 572 1129 578
rect 798 538 810 572
rect 844 538 1083 572
rect 1117 538 1129 572
rect 798 532 1129 538
rect 1344 572 1676 578
rect 1344 538 1356 572
rect 1390 538 1630 572
rect 1664 538 1676 572
rect 1344 532 1676 538
rect 2126 572 2425 578
rect 2126 538 2138 572
rect 2172 538 2379 572
rect 2413 538 2425 572
rect 2126 532 2425 538
rect 935 498 1979 504
rect 935 464 947 498
rect 981 464 1151 498
rect 1185 464 1424 498
rect 1458 464 1933 498
rect 1967 464 1979 498
rect 935 458 1979 464
rect 456 350 651 356
rect 456 316 468 350
rect 502 316 605 350
rect 639 316 651 350
rect 456 310 651 316
rect 730 350 925 356
rect 730 316 742 350
rect 776 316 879 350
rect 913 316 925 350
rect 730 310 925 316
rect 2058 350 2253 356
rect 2058 316 2070 350
rect 2104 316 2207 350
rect 2241 316 2253 350
rect 2058 310 2253 316
rect 1344 276 1676 282
rect 1344 242 1356 276
rect 1390 242 1630 276
rect 1664 242 1676 276
rect 1344 236 1676 242
rect 183 202 1881 208
rect 183 168 195 202
rect 229 168 399 202
rect 433 168 1562 202
rect 1596 168 1835 202
rect 1869 168 1881 202
rect 183 162 1881 168
rect 2126 202 2425 208
rect 2126 168 2138 202
rect 2172 168 2379 202
rect 2413 168 2425 202
rect 2126 162 2425 168
rect 251 128 582 134
rect 251 94 263 128
rect 297 94 536 128
rect 570 94 582 128
rect 251 88 582 94
rect 798 128 1266 134
rect 798 94 810 128
rect 844 94 1220 128
rect 1254 94 1266 128
rect 798 88 1266 94
rect 1687 128 2494 134
rect 1687 94 1699 128
rect 1733 94 2275 128
rect 2309 94 2448 128
rect 2482 94 2494 128
rect 1687 88 2494 94
rect 2522 128 2568 617
rect 2522 94 2528 128
rect 2562 94 2568 128
rect 2522 82 2568 94
rect 0 17 2688 49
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
rect 2561 -17 2623 17
rect 2657 -17 2688 17
rect 0 -49 2688 -17
<< labels >>
flabel locali 468 280 502 296 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 742 280 776 296 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 2070 280 2104 296 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel locali 1767 63 1801 600 0 FreeSans 160 0 0 0 X
port 4 nsew signal output
flabel metal1 0 -49 2688 49 0 FreeSans 160 0 0 0 VGND
port 5 nsew ground bidirectional
flabel metal1 0 617 2688 715 0 FreeSans 160 0 0 0 VPWR
port 8 nsew power bidirectional
flabel pwell 31 -17 65 17 0 FreeSans 160 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell 31 649 65 683 0 FreeSans 160 0 0 0 VPB
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 2688 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM
string MASKHINTS_PSDM
<< end >>
