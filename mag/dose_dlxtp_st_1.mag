magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 332 2054 704
<< pwell >>
rect 31 -17 65 17
<< nmos >>
rect 128 55 158 183
rect 293 55 323 183
rect 458 55 488 183
rect 609 55 639 183
rect 774 55 804 183
rect 939 55 969 183
rect 1104 55 1134 183
rect 1373 55 1403 203
rect 1538 55 1568 203
rect 1807 55 1837 139
<< pmos >>
rect 89 411 198 611
rect 254 411 363 611
rect 419 411 528 611
rect 570 411 679 611
rect 735 411 844 611
rect 900 411 1009 611
rect 1065 411 1174 611
rect 1334 387 1443 611
rect 1499 387 1608 611
rect 1768 527 1877 611
<< ndiff >>
rect 36 170 128 183
rect 36 136 44 170
rect 78 136 128 170
rect 36 102 128 136
rect 36 68 44 102
rect 78 68 128 102
rect 36 55 128 68
rect 158 170 293 183
rect 158 136 209 170
rect 243 136 293 170
rect 158 102 293 136
rect 158 68 209 102
rect 243 68 293 102
rect 158 55 293 68
rect 323 170 458 183
rect 323 136 374 170
rect 408 136 458 170
rect 323 102 458 136
rect 323 68 374 102
rect 408 68 458 102
rect 323 55 458 68
rect 488 55 609 183
rect 639 170 774 183
rect 639 136 690 170
rect 724 136 774 170
rect 639 102 774 136
rect 639 68 690 102
rect 724 68 774 102
rect 639 55 774 68
rect 804 170 939 183
rect 804 136 855 170
rect 889 136 939 170
rect 804 102 939 136
rect 804 68 855 102
rect 889 68 939 102
rect 804 55 939 68
rect 969 170 1104 183
rect 969 136 1020 170
rect 1054 136 1104 170
rect 969 102 1104 136
rect 969 68 1020 102
rect 1054 68 1104 102
rect 969 55 1104 68
rect 1134 170 1227 183
rect 1134 136 1185 170
rect 1219 136 1227 170
rect 1134 102 1227 136
rect 1134 68 1185 102
rect 1219 68 1227 102
rect 1134 55 1227 68
rect 1281 180 1373 203
rect 1281 146 1289 180
rect 1323 146 1373 180
rect 1281 112 1373 146
rect 1281 78 1289 112
rect 1323 78 1373 112
rect 1281 55 1373 78
rect 1403 180 1538 203
rect 1403 146 1454 180
rect 1488 146 1538 180
rect 1403 112 1538 146
rect 1403 78 1454 112
rect 1488 78 1538 112
rect 1403 55 1538 78
rect 1568 180 1661 203
rect 1568 146 1619 180
rect 1653 146 1661 180
rect 1568 112 1661 146
rect 1568 78 1619 112
rect 1653 78 1661 112
rect 1568 55 1661 78
rect 1715 114 1807 139
rect 1715 80 1723 114
rect 1757 80 1807 114
rect 1715 55 1807 80
rect 1837 114 1930 139
rect 1837 80 1888 114
rect 1922 80 1930 114
rect 1837 55 1930 80
<< pdiff >>
rect 36 596 89 611
rect 36 562 44 596
rect 78 562 89 596
rect 36 528 89 562
rect 36 494 44 528
rect 78 494 89 528
rect 36 460 89 494
rect 36 426 44 460
rect 78 426 89 460
rect 36 411 89 426
rect 198 596 254 611
rect 198 562 209 596
rect 243 562 254 596
rect 198 528 254 562
rect 198 494 209 528
rect 243 494 254 528
rect 198 460 254 494
rect 198 426 209 460
rect 243 426 254 460
rect 198 411 254 426
rect 363 596 419 611
rect 363 562 374 596
rect 408 562 419 596
rect 363 528 419 562
rect 363 494 374 528
rect 408 494 419 528
rect 363 460 419 494
rect 363 426 374 460
rect 408 426 419 460
rect 363 411 419 426
rect 528 411 570 611
rect 679 596 735 611
rect 679 562 690 596
rect 724 562 735 596
rect 679 528 735 562
rect 679 494 690 528
rect 724 494 735 528
rect 679 460 735 494
rect 679 426 690 460
rect 724 426 735 460
rect 679 411 735 426
rect 844 596 900 611
rect 844 562 855 596
rect 889 562 900 596
rect 844 528 900 562
rect 844 494 855 528
rect 889 494 900 528
rect 844 460 900 494
rect 844 426 855 460
rect 889 426 900 460
rect 844 411 900 426
rect 1009 596 1065 611
rect 1009 562 1020 596
rect 1054 562 1065 596
rect 1009 528 1065 562
rect 1009 494 1020 528
rect 1054 494 1065 528
rect 1009 460 1065 494
rect 1009 426 1020 460
rect 1054 426 1065 460
rect 1009 411 1065 426
rect 1174 596 1227 611
rect 1174 562 1185 596
rect 1219 562 1227 596
rect 1174 528 1227 562
rect 1174 494 1185 528
rect 1219 494 1227 528
rect 1174 460 1227 494
rect 1174 426 1185 460
rect 1219 426 1227 460
rect 1174 411 1227 426
rect 1281 584 1334 611
rect 1281 550 1289 584
rect 1323 550 1334 584
rect 1281 516 1334 550
rect 1281 482 1289 516
rect 1323 482 1334 516
rect 1281 448 1334 482
rect 1281 414 1289 448
rect 1323 414 1334 448
rect 1281 387 1334 414
rect 1443 584 1499 611
rect 1443 550 1454 584
rect 1488 550 1499 584
rect 1443 516 1499 550
rect 1443 482 1454 516
rect 1488 482 1499 516
rect 1443 448 1499 482
rect 1443 414 1454 448
rect 1488 414 1499 448
rect 1443 387 1499 414
rect 1608 584 1661 611
rect 1608 550 1619 584
rect 1653 550 1661 584
rect 1608 516 1661 550
rect 1715 586 1768 611
rect 1715 552 1723 586
rect 1757 552 1768 586
rect 1715 527 1768 552
rect 1877 586 1930 611
rect 1877 552 1888 586
rect 1922 552 1930 586
rect 1877 527 1930 552
rect 1608 482 1619 516
rect 1653 482 1661 516
rect 1608 448 1661 482
rect 1608 414 1619 448
rect 1653 414 1661 448
rect 1608 387 1661 414
<< ndiffc >>
rect 44 136 78 170
rect 44 68 78 102
rect 209 136 243 170
rect 209 68 243 102
rect 374 136 408 170
rect 374 68 408 102
rect 690 136 724 170
rect 690 68 724 102
rect 855 136 889 170
rect 855 68 889 102
rect 1020 136 1054 170
rect 1020 68 1054 102
rect 1185 136 1219 170
rect 1185 68 1219 102
rect 1289 146 1323 180
rect 1289 78 1323 112
rect 1454 146 1488 180
rect 1454 78 1488 112
rect 1619 146 1653 180
rect 1619 78 1653 112
rect 1723 80 1757 114
rect 1888 80 1922 114
<< pdiffc >>
rect 44 562 78 596
rect 44 494 78 528
rect 44 426 78 460
rect 209 562 243 596
rect 209 494 243 528
rect 209 426 243 460
rect 374 562 408 596
rect 374 494 408 528
rect 374 426 408 460
rect 690 562 724 596
rect 690 494 724 528
rect 690 426 724 460
rect 855 562 889 596
rect 855 494 889 528
rect 855 426 889 460
rect 1020 562 1054 596
rect 1020 494 1054 528
rect 1020 426 1054 460
rect 1185 562 1219 596
rect 1185 494 1219 528
rect 1185 426 1219 460
rect 1289 550 1323 584
rect 1289 482 1323 516
rect 1289 414 1323 448
rect 1454 550 1488 584
rect 1454 482 1488 516
rect 1454 414 1488 448
rect 1619 550 1653 584
rect 1723 552 1757 586
rect 1888 552 1922 586
rect 1619 482 1653 516
rect 1619 414 1653 448
<< poly >>
rect 89 611 198 637
rect 254 611 363 637
rect 419 611 528 637
rect 570 611 679 637
rect 735 611 844 637
rect 900 611 1009 637
rect 1065 611 1174 637
rect 1334 611 1443 637
rect 1499 611 1608 637
rect 1768 611 1877 637
rect 89 330 198 411
rect 89 313 127 330
rect 117 296 127 313
rect 161 313 198 330
rect 254 330 363 411
rect 254 313 292 330
rect 161 296 171 313
rect 117 280 171 296
rect 282 296 292 313
rect 326 313 363 330
rect 419 330 528 411
rect 570 364 679 411
rect 570 347 608 364
rect 419 313 456 330
rect 326 296 336 313
rect 282 280 336 296
rect 446 296 456 313
rect 490 313 528 330
rect 598 330 608 347
rect 642 347 679 364
rect 735 364 844 411
rect 735 347 772 364
rect 642 330 652 347
rect 598 314 652 330
rect 762 330 772 347
rect 806 347 844 364
rect 806 330 816 347
rect 762 314 816 330
rect 900 330 1009 411
rect 900 313 938 330
rect 490 296 500 313
rect 446 280 500 296
rect 928 296 938 313
rect 972 313 1009 330
rect 1065 330 1174 411
rect 1065 313 1103 330
rect 972 296 982 313
rect 928 280 982 296
rect 1093 296 1103 313
rect 1137 313 1174 330
rect 1334 330 1443 387
rect 1334 313 1372 330
rect 1137 296 1147 313
rect 1093 280 1147 296
rect 1362 296 1372 313
rect 1406 313 1443 330
rect 1499 330 1608 387
rect 1499 313 1537 330
rect 1406 296 1416 313
rect 1362 280 1416 296
rect 1527 296 1537 313
rect 1571 313 1608 330
rect 1768 330 1877 527
rect 1768 313 1806 330
rect 1571 296 1581 313
rect 1527 280 1581 296
rect 1796 296 1806 313
rect 1840 313 1877 330
rect 1840 296 1850 313
rect 1796 280 1850 296
rect 128 183 158 280
rect 293 183 323 280
rect 458 183 488 280
rect 598 255 652 271
rect 598 221 608 255
rect 642 221 652 255
rect 598 205 652 221
rect 762 255 816 271
rect 762 221 772 255
rect 806 221 816 255
rect 762 205 816 221
rect 609 183 639 205
rect 774 183 804 205
rect 939 183 969 280
rect 1104 183 1134 280
rect 1373 203 1403 280
rect 1538 203 1568 280
rect 1807 139 1837 280
rect 128 29 158 55
rect 293 29 323 55
rect 458 29 488 55
rect 609 29 639 55
rect 774 29 804 55
rect 939 29 969 55
rect 1104 29 1134 55
rect 1373 29 1403 55
rect 1538 29 1568 55
rect 1807 29 1837 55
<< polycont >>
rect 127 296 161 330
rect 292 296 326 330
rect 456 296 490 330
rect 608 330 642 364
rect 772 330 806 364
rect 938 296 972 330
rect 1103 296 1137 330
rect 1372 296 1406 330
rect 1537 296 1571 330
rect 1806 296 1840 330
rect 608 221 642 255
rect 772 221 806 255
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
rect 1985 649 2016 683
rect 44 596 78 612
rect 44 528 78 562
rect 44 460 78 494
rect 44 276 78 426
rect 209 596 243 649
rect 209 528 243 562
rect 209 460 243 494
rect 209 410 243 426
rect 374 596 408 612
rect 374 528 408 538
rect 690 596 724 612
rect 690 528 724 562
rect 374 460 408 494
rect 374 410 408 426
rect 608 364 642 464
rect 127 280 161 296
rect 292 330 326 346
rect 292 276 326 296
rect 456 330 490 346
rect 608 314 642 330
rect 690 460 724 494
rect 690 350 724 426
rect 855 596 889 612
rect 855 528 889 562
rect 855 460 889 494
rect 456 276 490 296
rect 44 170 78 242
rect 608 205 642 221
rect 44 102 78 136
rect 44 52 78 68
rect 209 170 243 186
rect 209 102 243 136
rect 209 17 243 68
rect 374 170 408 186
rect 374 128 408 136
rect 374 52 408 68
rect 690 170 724 316
rect 772 364 806 390
rect 772 314 806 330
rect 772 255 806 271
rect 772 202 806 221
rect 855 170 889 426
rect 1020 596 1054 649
rect 1020 528 1054 562
rect 1020 460 1054 494
rect 1020 410 1054 426
rect 1185 596 1219 612
rect 1185 528 1219 562
rect 1185 460 1219 464
rect 938 330 972 346
rect 938 280 972 296
rect 1103 330 1137 346
rect 1103 276 1137 296
rect 1185 202 1219 426
rect 690 102 724 136
rect 690 52 724 68
rect 855 102 889 136
rect 855 52 889 68
rect 1020 170 1054 186
rect 1020 102 1054 136
rect 1020 17 1054 68
rect 1185 102 1219 136
rect 1185 52 1219 68
rect 1289 584 1323 600
rect 1289 516 1323 550
rect 1289 448 1323 482
rect 1454 584 1488 649
rect 1454 516 1488 550
rect 1454 448 1488 482
rect 1454 398 1488 414
rect 1619 584 1653 600
rect 1619 516 1653 550
rect 1723 586 1757 602
rect 1723 536 1757 538
rect 1888 586 1990 602
rect 1922 568 1990 586
rect 1888 536 1922 552
rect 1619 448 1653 482
rect 1289 276 1323 390
rect 1372 330 1406 346
rect 1372 280 1406 296
rect 1537 280 1571 296
rect 1289 180 1323 242
rect 1289 112 1323 146
rect 1289 62 1323 78
rect 1454 180 1488 196
rect 1454 112 1488 146
rect 1454 17 1488 78
rect 1619 180 1653 414
rect 1806 280 1840 296
rect 1619 112 1653 146
rect 1619 62 1653 78
rect 1723 128 1757 130
rect 1723 64 1757 80
rect 1888 128 1922 130
rect 1888 64 1922 80
rect 1956 17 1990 568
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
rect 1985 -17 2016 17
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
rect 374 562 408 572
rect 374 538 408 562
rect 608 464 642 498
rect 127 330 161 350
rect 127 316 161 330
rect 44 242 78 276
rect 292 242 326 276
rect 690 316 724 350
rect 456 242 490 276
rect 608 255 642 276
rect 608 242 642 255
rect 374 102 408 128
rect 374 94 408 102
rect 772 390 806 424
rect 772 168 806 202
rect 1185 494 1219 498
rect 1185 464 1219 494
rect 1103 242 1137 276
rect 1185 170 1219 202
rect 1185 168 1219 170
rect 1289 414 1323 424
rect 1289 390 1323 414
rect 1723 552 1757 572
rect 1723 538 1757 552
rect 1537 330 1571 350
rect 1537 316 1571 330
rect 1289 242 1323 276
rect 1806 330 1840 350
rect 1806 316 1840 330
rect 1723 114 1757 128
rect 1723 94 1757 114
rect 1888 114 1922 128
rect 1888 94 1922 114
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
<< metal1 >>
rect 0 683 2016 715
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
rect 1985 649 2016 683
rect 0 617 2016 649
rect 362 572 1769 578
rect 362 538 374 572
rect 408 538 1723 572
rect 1757 538 1769 572
rect 362 532 1769 538
rect 596 498 1231 504
rect 596 464 608 498
rect 642 464 1185 498
rect 1219 464 1231 498
rect 596 458 1231 464
rect 760 424 1335 430
rect 760 390 772 424
rect 806 390 1289 424
rect 1323 390 1335 424
rect 760 384 1335 390
rect 115 350 1852 356
rect 115 316 127 350
rect 161 316 690 350
rect 724 316 1537 350
rect 1571 316 1806 350
rect 1840 316 1852 350
rect 115 310 1852 316
rect 32 276 502 282
rect 32 242 44 276
rect 78 242 292 276
rect 326 242 456 276
rect 490 242 502 276
rect 32 236 502 242
rect 596 276 1335 282
rect 596 242 608 276
rect 642 242 1103 276
rect 1137 242 1289 276
rect 1323 242 1335 276
rect 596 236 1335 242
rect 760 202 1231 208
rect 760 168 772 202
rect 806 168 1185 202
rect 1219 168 1231 202
rect 760 162 1231 168
rect 362 128 1769 134
rect 362 94 374 128
rect 408 94 1723 128
rect 1757 94 1769 128
rect 362 88 1769 94
rect 1882 128 1928 617
rect 1882 94 1888 128
rect 1922 94 1928 128
rect 1882 82 1928 94
rect 0 17 2016 49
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
rect 1985 -17 2016 17
rect 0 -49 2016 -17
<< labels >>
flabel locali 938 280 972 346 0 FreeSans 160 0 0 0 D
port 1 nsew signal input
flabel locali 1372 280 1406 346 0 FreeSans 160 0 0 0 GATE
port 2 nsew signal input
flabel locali 1619 62 1653 600 0 FreeSans 160 0 0 0 Q
port 3 nsew signal output
flabel metal1 0 -49 2016 49 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 617 2016 715 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel pwell 31 -17 65 17 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 31 649 65 683 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 2016 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM
string MASKHINTS_PSDM
<< end >>
