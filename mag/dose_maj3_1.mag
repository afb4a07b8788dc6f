magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 332 2150 704
<< pwell >>
rect 31 -17 65 17
<< nmos >>
rect 135 55 165 203
rect 376 55 406 183
rect 473 55 503 183
rect 610 55 640 183
rect 707 55 737 183
rect 844 55 874 183
rect 941 55 971 183
rect 1182 55 1212 183
rect 1279 55 1309 183
rect 1416 55 1446 183
rect 1513 55 1543 183
rect 1650 55 1680 183
rect 1747 55 1777 183
rect 1884 55 1914 183
<< pmos >>
rect 134 387 167 611
rect 375 411 408 611
rect 472 411 505 611
rect 609 411 642 611
rect 706 411 739 611
rect 843 411 876 611
rect 940 411 973 611
rect 1181 411 1214 611
rect 1278 411 1311 611
rect 1415 411 1448 611
rect 1512 411 1545 611
rect 1649 411 1682 611
rect 1746 411 1779 611
rect 1883 411 1916 611
<< ndiff >>
rect 57 180 135 203
rect 57 146 65 180
rect 99 146 135 180
rect 57 112 135 146
rect 57 78 65 112
rect 99 78 135 112
rect 57 55 135 78
rect 165 180 244 203
rect 165 146 202 180
rect 236 146 244 180
rect 165 112 244 146
rect 165 78 202 112
rect 236 78 244 112
rect 165 55 244 78
rect 298 170 376 183
rect 298 136 306 170
rect 340 136 376 170
rect 298 102 376 136
rect 298 68 306 102
rect 340 68 376 102
rect 298 55 376 68
rect 406 55 473 183
rect 503 170 610 183
rect 503 136 540 170
rect 574 136 610 170
rect 503 102 610 136
rect 503 68 540 102
rect 574 68 610 102
rect 503 55 610 68
rect 640 55 707 183
rect 737 170 844 183
rect 737 136 774 170
rect 808 136 844 170
rect 737 102 844 136
rect 737 68 774 102
rect 808 68 844 102
rect 737 55 844 68
rect 874 55 941 183
rect 971 170 1050 183
rect 971 136 1008 170
rect 1042 136 1050 170
rect 971 102 1050 136
rect 971 68 1008 102
rect 1042 68 1050 102
rect 971 55 1050 68
rect 1104 170 1182 183
rect 1104 136 1112 170
rect 1146 136 1182 170
rect 1104 102 1182 136
rect 1104 68 1112 102
rect 1146 68 1182 102
rect 1104 55 1182 68
rect 1212 55 1279 183
rect 1309 170 1416 183
rect 1309 136 1346 170
rect 1380 136 1416 170
rect 1309 102 1416 136
rect 1309 68 1346 102
rect 1380 68 1416 102
rect 1309 55 1416 68
rect 1446 55 1513 183
rect 1543 170 1650 183
rect 1543 136 1580 170
rect 1614 136 1650 170
rect 1543 102 1650 136
rect 1543 68 1580 102
rect 1614 68 1650 102
rect 1543 55 1650 68
rect 1680 55 1747 183
rect 1777 170 1884 183
rect 1777 136 1814 170
rect 1848 136 1884 170
rect 1777 102 1884 136
rect 1777 68 1814 102
rect 1848 68 1884 102
rect 1777 55 1884 68
rect 1914 170 2005 183
rect 1914 136 1963 170
rect 1997 136 2005 170
rect 1914 102 2005 136
rect 1914 68 1963 102
rect 1997 68 2005 102
rect 1914 55 2005 68
<< pdiff >>
rect 57 584 134 611
rect 57 550 65 584
rect 99 550 134 584
rect 57 516 134 550
rect 57 482 65 516
rect 99 482 134 516
rect 57 448 134 482
rect 57 414 65 448
rect 99 414 134 448
rect 57 387 134 414
rect 167 584 244 611
rect 167 550 202 584
rect 236 550 244 584
rect 167 516 244 550
rect 167 482 202 516
rect 236 482 244 516
rect 167 448 244 482
rect 167 414 202 448
rect 236 414 244 448
rect 167 387 244 414
rect 298 596 375 611
rect 298 562 306 596
rect 340 562 375 596
rect 298 528 375 562
rect 298 494 306 528
rect 340 494 375 528
rect 298 460 375 494
rect 298 426 306 460
rect 340 426 375 460
rect 298 411 375 426
rect 408 411 472 611
rect 505 596 609 611
rect 505 562 540 596
rect 574 562 609 596
rect 505 528 609 562
rect 505 494 540 528
rect 574 494 609 528
rect 505 460 609 494
rect 505 426 540 460
rect 574 426 609 460
rect 505 411 609 426
rect 642 411 706 611
rect 739 596 843 611
rect 739 562 774 596
rect 808 562 843 596
rect 739 528 843 562
rect 739 494 774 528
rect 808 494 843 528
rect 739 460 843 494
rect 739 426 774 460
rect 808 426 843 460
rect 739 411 843 426
rect 876 411 940 611
rect 973 596 1050 611
rect 973 562 1008 596
rect 1042 562 1050 596
rect 973 528 1050 562
rect 973 494 1008 528
rect 1042 494 1050 528
rect 973 460 1050 494
rect 973 426 1008 460
rect 1042 426 1050 460
rect 973 411 1050 426
rect 1104 596 1181 611
rect 1104 562 1112 596
rect 1146 562 1181 596
rect 1104 528 1181 562
rect 1104 494 1112 528
rect 1146 494 1181 528
rect 1104 460 1181 494
rect 1104 426 1112 460
rect 1146 426 1181 460
rect 1104 411 1181 426
rect 1214 411 1278 611
rect 1311 596 1415 611
rect 1311 562 1346 596
rect 1380 562 1415 596
rect 1311 528 1415 562
rect 1311 494 1346 528
rect 1380 494 1415 528
rect 1311 460 1415 494
rect 1311 426 1346 460
rect 1380 426 1415 460
rect 1311 411 1415 426
rect 1448 411 1512 611
rect 1545 596 1649 611
rect 1545 562 1580 596
rect 1614 562 1649 596
rect 1545 528 1649 562
rect 1545 494 1580 528
rect 1614 494 1649 528
rect 1545 460 1649 494
rect 1545 426 1580 460
rect 1614 426 1649 460
rect 1545 411 1649 426
rect 1682 411 1746 611
rect 1779 596 1883 611
rect 1779 562 1814 596
rect 1848 562 1883 596
rect 1779 528 1883 562
rect 1779 494 1814 528
rect 1848 494 1883 528
rect 1779 460 1883 494
rect 1779 426 1814 460
rect 1848 426 1883 460
rect 1779 411 1883 426
rect 1916 596 2005 611
rect 1916 562 1963 596
rect 1997 562 2005 596
rect 1916 528 2005 562
rect 1916 494 1963 528
rect 1997 494 2005 528
rect 1916 460 2005 494
rect 1916 426 1963 460
rect 1997 426 2005 460
rect 1916 411 2005 426
<< ndiffc >>
rect 65 146 99 180
rect 65 78 99 112
rect 202 146 236 180
rect 202 78 236 112
rect 306 136 340 170
rect 306 68 340 102
rect 540 136 574 170
rect 540 68 574 102
rect 774 136 808 170
rect 774 68 808 102
rect 1008 136 1042 170
rect 1008 68 1042 102
rect 1112 136 1146 170
rect 1112 68 1146 102
rect 1346 136 1380 170
rect 1346 68 1380 102
rect 1580 136 1614 170
rect 1580 68 1614 102
rect 1814 136 1848 170
rect 1814 68 1848 102
rect 1963 136 1997 170
rect 1963 68 1997 102
<< pdiffc >>
rect 65 550 99 584
rect 65 482 99 516
rect 65 414 99 448
rect 202 550 236 584
rect 202 482 236 516
rect 202 414 236 448
rect 306 562 340 596
rect 306 494 340 528
rect 306 426 340 460
rect 540 562 574 596
rect 540 494 574 528
rect 540 426 574 460
rect 774 562 808 596
rect 774 494 808 528
rect 774 426 808 460
rect 1008 562 1042 596
rect 1008 494 1042 528
rect 1008 426 1042 460
rect 1112 562 1146 596
rect 1112 494 1146 528
rect 1112 426 1146 460
rect 1346 562 1380 596
rect 1346 494 1380 528
rect 1346 426 1380 460
rect 1580 562 1614 596
rect 1580 494 1614 528
rect 1580 426 1614 460
rect 1814 562 1848 596
rect 1814 494 1848 528
rect 1814 426 1848 460
rect 1963 562 1997 596
rect 1963 494 1997 528
rect 1963 426 1997 460
<< poly >>
rect 134 611 167 637
rect 375 611 408 637
rect 472 611 505 637
rect 609 611 642 637
rect 706 611 739 637
rect 843 611 876 637
rect 940 611 973 637
rect 1181 611 1214 637
rect 1278 611 1311 637
rect 1415 611 1448 637
rect 1512 611 1545 637
rect 1649 611 1682 637
rect 1746 611 1779 637
rect 1883 611 1916 637
rect 134 346 167 387
rect 375 346 408 411
rect 472 346 505 411
rect 609 346 642 411
rect 706 346 739 411
rect 843 346 876 411
rect 940 346 973 411
rect 1181 346 1214 411
rect 1278 346 1311 411
rect 1415 346 1448 411
rect 1512 346 1545 411
rect 1649 346 1682 411
rect 1746 346 1779 411
rect 1883 346 1916 411
rect 124 330 178 346
rect 124 296 134 330
rect 168 296 178 330
rect 124 280 178 296
rect 365 330 419 346
rect 365 296 375 330
rect 409 296 419 330
rect 365 280 419 296
rect 461 330 515 346
rect 461 296 471 330
rect 505 296 515 330
rect 461 280 515 296
rect 599 330 653 346
rect 599 296 609 330
rect 643 296 653 330
rect 599 280 653 296
rect 696 330 750 346
rect 696 296 706 330
rect 740 296 750 330
rect 696 280 750 296
rect 833 330 887 346
rect 833 296 843 330
rect 877 296 887 330
rect 833 280 887 296
rect 929 330 983 346
rect 929 296 939 330
rect 973 296 983 330
rect 929 280 983 296
rect 1171 330 1225 346
rect 1171 296 1181 330
rect 1215 296 1225 330
rect 1171 280 1225 296
rect 1268 330 1322 346
rect 1268 296 1278 330
rect 1312 296 1322 330
rect 1268 280 1322 296
rect 1405 330 1459 346
rect 1405 296 1415 330
rect 1449 296 1459 330
rect 1405 280 1459 296
rect 1502 330 1556 346
rect 1502 296 1512 330
rect 1546 296 1556 330
rect 1502 280 1556 296
rect 1639 330 1693 346
rect 1639 296 1649 330
rect 1683 296 1693 330
rect 1639 280 1693 296
rect 1736 330 1790 346
rect 1736 296 1746 330
rect 1780 296 1790 330
rect 1736 280 1790 296
rect 1873 330 1927 346
rect 1873 296 1883 330
rect 1917 296 1927 330
rect 1873 280 1927 296
rect 135 203 165 280
rect 376 183 406 280
rect 473 183 503 280
rect 610 183 640 280
rect 707 183 737 280
rect 844 183 874 280
rect 941 183 971 280
rect 1182 183 1212 280
rect 1279 183 1309 280
rect 1416 183 1446 280
rect 1513 183 1543 280
rect 1650 183 1680 280
rect 1747 183 1777 280
rect 1884 183 1914 280
rect 135 29 165 55
rect 376 29 406 55
rect 473 29 503 55
rect 610 29 640 55
rect 707 29 737 55
rect 844 29 874 55
rect 941 29 971 55
rect 1182 29 1212 55
rect 1279 29 1309 55
rect 1416 29 1446 55
rect 1513 29 1543 55
rect 1650 29 1680 55
rect 1747 29 1777 55
rect 1884 29 1914 55
<< polycont >>
rect 134 296 168 330
rect 375 296 409 330
rect 471 296 505 330
rect 609 296 643 330
rect 706 296 740 330
rect 843 296 877 330
rect 939 296 973 330
rect 1181 296 1215 330
rect 1278 296 1312 330
rect 1415 296 1449 330
rect 1512 296 1546 330
rect 1649 296 1683 330
rect 1746 296 1780 330
rect 1883 296 1917 330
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
rect 2081 649 2112 683
rect 65 584 99 600
rect 65 516 99 550
rect 65 448 99 482
rect 65 180 99 414
rect 202 584 236 649
rect 202 516 236 550
rect 202 448 236 482
rect 202 398 236 414
rect 306 596 340 612
rect 306 528 340 562
rect 306 460 340 464
rect 306 410 340 426
rect 540 596 574 612
rect 540 528 574 562
rect 540 460 574 494
rect 134 330 168 346
rect 134 202 168 296
rect 375 280 409 296
rect 471 330 505 346
rect 471 276 505 296
rect 540 202 574 426
rect 774 596 808 612
rect 774 528 808 562
rect 774 460 808 464
rect 774 410 808 426
rect 1008 596 1042 612
rect 1008 528 1042 562
rect 1008 460 1042 494
rect 609 330 643 346
rect 609 276 643 296
rect 706 330 740 390
rect 706 280 740 296
rect 843 330 877 390
rect 843 280 877 296
rect 939 280 973 296
rect 202 180 236 196
rect 65 112 99 146
rect 65 62 99 78
rect 202 112 236 146
rect 202 17 236 78
rect 306 170 340 186
rect 306 128 340 136
rect 306 52 340 68
rect 1008 202 1042 426
rect 1112 596 1146 649
rect 1112 528 1146 562
rect 1112 460 1146 494
rect 1112 410 1146 426
rect 1346 596 1380 612
rect 1346 528 1380 562
rect 1346 460 1380 464
rect 1346 410 1380 426
rect 1580 596 1614 649
rect 1580 528 1614 562
rect 1580 460 1614 494
rect 1181 280 1215 296
rect 1278 330 1312 390
rect 1278 280 1312 296
rect 1580 410 1614 426
rect 1814 596 1848 612
rect 1814 528 1848 562
rect 1814 460 1848 464
rect 1814 410 1848 426
rect 1963 596 2065 612
rect 1997 578 2065 596
rect 1963 528 1997 562
rect 1963 460 1997 494
rect 1963 410 1997 426
rect 1415 330 1449 390
rect 1415 280 1449 296
rect 1512 330 1546 346
rect 1512 276 1546 296
rect 1649 280 1683 296
rect 1746 330 1780 346
rect 1746 276 1780 296
rect 1883 330 1917 346
rect 540 102 574 136
rect 540 52 574 68
rect 774 170 808 186
rect 774 128 808 136
rect 774 52 808 68
rect 1883 202 1917 296
rect 1008 102 1042 136
rect 1008 52 1042 68
rect 1112 170 1146 186
rect 1112 102 1146 136
rect 1112 17 1146 68
rect 1346 170 1380 186
rect 1346 128 1380 136
rect 1346 52 1380 68
rect 1580 170 1614 186
rect 1580 102 1614 136
rect 1580 17 1614 68
rect 1814 170 1848 186
rect 1963 170 1997 186
rect 1814 128 1848 136
rect 1814 52 1848 68
rect 1963 128 1997 136
rect 1963 52 1997 68
rect 2031 17 2065 578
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
rect 2081 -17 2112 17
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
rect 306 494 340 498
rect 306 464 340 494
rect 375 330 409 350
rect 375 316 409 330
rect 471 242 505 276
rect 134 168 168 202
rect 774 494 808 498
rect 774 464 808 494
rect 706 390 740 424
rect 843 390 877 424
rect 939 330 973 350
rect 939 316 973 330
rect 609 242 643 276
rect 306 102 340 128
rect 306 94 340 102
rect 540 170 574 202
rect 1346 494 1380 498
rect 1346 464 1380 494
rect 1278 390 1312 424
rect 1181 330 1215 350
rect 1181 316 1215 330
rect 1415 390 1449 424
rect 1814 494 1848 498
rect 1814 464 1848 494
rect 1649 330 1683 350
rect 1649 316 1683 330
rect 1512 242 1546 276
rect 1746 242 1780 276
rect 540 168 574 170
rect 774 102 808 128
rect 774 94 808 102
rect 1008 170 1042 202
rect 1008 168 1042 170
rect 1346 102 1380 128
rect 1346 94 1380 102
rect 1883 168 1917 202
rect 1814 102 1848 128
rect 1814 94 1848 102
rect 1963 102 1997 128
rect 1963 94 1997 102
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
<< metal1 >>
rect 0 683 2112 715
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
rect 2081 649 2112 683
rect 0 617 2112 649
rect 294 498 1860 504
rect 294 464 306 498
rect 340 464 774 498
rect 808 464 1346 498
rect 1380 464 1814 498
rect 1848 464 1860 498
rect 294 458 1860 464
rect 694 424 1461 430
rect 694 390 706 424
rect 740 390 843 424
rect 877 390 1278 424
rect 1312 390 1415 424
rect 1449 390 1461 424
rect 694 384 1461 390
rect 363 350 1695 356
rect 363 316 375 350
rect 409 316 939 350
rect 973 316 1181 350
rect 1215 316 1649 350
rect 1683 316 1695 350
rect 363 310 1695 316
rect 459 276 1792 282
rect 459 242 471 276
rect 505 242 609 276
rect 643 242 1512 276
rect 1546 242 1746 276
rect 1780 242 1792 276
rect 459 236 1792 242
rect 122 202 1929 208
rect 122 168 134 202
rect 168 168 540 202
rect 574 168 1008 202
rect 1042 168 1883 202
rect 1917 168 1929 202
rect 122 162 1929 168
rect 294 128 1860 134
rect 294 94 306 128
rect 340 94 774 128
rect 808 94 1346 128
rect 1380 94 1814 128
rect 1848 94 1860 128
rect 294 88 1860 94
rect 1957 128 2003 617
rect 1957 94 1963 128
rect 1997 94 2003 128
rect 1957 82 2003 94
rect 0 17 2112 49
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
rect 2081 -17 2112 17
rect 0 -49 2112 -17
<< labels >>
flabel locali 375 280 409 296 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 471 242 505 346 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 706 280 740 424 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel locali 65 62 99 600 0 FreeSans 160 0 0 0 X
port 4 nsew signal output
flabel metal1 0 -49 2112 49 0 FreeSans 160 0 0 0 VGND
port 5 nsew ground bidirectional
flabel metal1 0 617 2112 715 0 FreeSans 160 0 0 0 VPWR
port 8 nsew power bidirectional
flabel pwell 31 -17 65 17 0 FreeSans 160 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell 31 649 65 683 0 FreeSans 160 0 0 0 VPB
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 2112 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM
string MASKHINTS_PSDM
<< end >>
