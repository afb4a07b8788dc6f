magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 332 1862 704
<< pwell >>
rect 31 -17 65 17
<< nmos >>
rect 109 55 139 203
rect 246 55 276 203
rect 487 55 517 183
rect 624 55 654 183
rect 761 55 791 183
rect 865 55 895 183
rect 1002 55 1032 183
rect 1139 55 1169 183
rect 1380 55 1410 183
rect 1621 55 1651 139
<< pmos >>
rect 108 387 141 611
rect 245 387 278 611
rect 486 411 519 611
rect 623 411 656 611
rect 760 411 793 611
rect 864 411 897 611
rect 1001 411 1034 611
rect 1138 411 1171 611
rect 1379 411 1412 611
rect 1620 527 1653 611
<< ndiff >>
rect 31 180 109 203
rect 31 146 39 180
rect 73 146 109 180
rect 31 112 109 146
rect 31 78 39 112
rect 73 78 109 112
rect 31 55 109 78
rect 139 180 246 203
rect 139 146 176 180
rect 210 146 246 180
rect 139 112 246 146
rect 139 78 176 112
rect 210 78 246 112
rect 139 55 246 78
rect 276 180 355 203
rect 276 146 313 180
rect 347 146 355 180
rect 276 112 355 146
rect 276 78 313 112
rect 347 78 355 112
rect 276 55 355 78
rect 409 170 487 183
rect 409 136 417 170
rect 451 136 487 170
rect 409 102 487 136
rect 409 68 417 102
rect 451 68 487 102
rect 409 55 487 68
rect 517 170 624 183
rect 517 136 554 170
rect 588 136 624 170
rect 517 102 624 136
rect 517 68 554 102
rect 588 68 624 102
rect 517 55 624 68
rect 654 170 761 183
rect 654 136 691 170
rect 725 136 761 170
rect 654 102 761 136
rect 654 68 691 102
rect 725 68 761 102
rect 654 55 761 68
rect 791 55 865 183
rect 895 170 1002 183
rect 895 136 932 170
rect 966 136 1002 170
rect 895 102 1002 136
rect 895 68 932 102
rect 966 68 1002 102
rect 895 55 1002 68
rect 1032 170 1139 183
rect 1032 136 1069 170
rect 1103 136 1139 170
rect 1032 102 1139 136
rect 1032 68 1069 102
rect 1103 68 1139 102
rect 1032 55 1139 68
rect 1169 170 1248 183
rect 1169 136 1206 170
rect 1240 136 1248 170
rect 1169 102 1248 136
rect 1169 68 1206 102
rect 1240 68 1248 102
rect 1169 55 1248 68
rect 1302 170 1380 183
rect 1302 136 1310 170
rect 1344 136 1380 170
rect 1302 102 1380 136
rect 1302 68 1310 102
rect 1344 68 1380 102
rect 1302 55 1380 68
rect 1410 170 1489 183
rect 1410 136 1447 170
rect 1481 136 1489 170
rect 1410 102 1489 136
rect 1410 68 1447 102
rect 1481 68 1489 102
rect 1410 55 1489 68
rect 1543 114 1621 139
rect 1543 80 1551 114
rect 1585 80 1621 114
rect 1543 55 1621 80
rect 1651 114 1742 139
rect 1651 80 1700 114
rect 1734 80 1742 114
rect 1651 55 1742 80
<< pdiff >>
rect 31 584 108 611
rect 31 550 39 584
rect 73 550 108 584
rect 31 516 108 550
rect 31 482 39 516
rect 73 482 108 516
rect 31 448 108 482
rect 31 414 39 448
rect 73 414 108 448
rect 31 387 108 414
rect 141 584 245 611
rect 141 550 176 584
rect 210 550 245 584
rect 141 516 245 550
rect 141 482 176 516
rect 210 482 245 516
rect 141 448 245 482
rect 141 414 176 448
rect 210 414 245 448
rect 141 387 245 414
rect 278 584 355 611
rect 278 550 313 584
rect 347 550 355 584
rect 278 516 355 550
rect 278 482 313 516
rect 347 482 355 516
rect 278 448 355 482
rect 278 414 313 448
rect 347 414 355 448
rect 278 387 355 414
rect 409 596 486 611
rect 409 562 417 596
rect 451 562 486 596
rect 409 528 486 562
rect 409 494 417 528
rect 451 494 486 528
rect 409 460 486 494
rect 409 426 417 460
rect 451 426 486 460
rect 409 411 486 426
rect 519 596 623 611
rect 519 562 554 596
rect 588 562 623 596
rect 519 528 623 562
rect 519 494 554 528
rect 588 494 623 528
rect 519 460 623 494
rect 519 426 554 460
rect 588 426 623 460
rect 519 411 623 426
rect 656 596 760 611
rect 656 562 691 596
rect 725 562 760 596
rect 656 528 760 562
rect 656 494 691 528
rect 725 494 760 528
rect 656 460 760 494
rect 656 426 691 460
rect 725 426 760 460
rect 656 411 760 426
rect 793 411 864 611
rect 897 596 1001 611
rect 897 562 932 596
rect 966 562 1001 596
rect 897 528 1001 562
rect 897 494 932 528
rect 966 494 1001 528
rect 897 460 1001 494
rect 897 426 932 460
rect 966 426 1001 460
rect 897 411 1001 426
rect 1034 596 1138 611
rect 1034 562 1069 596
rect 1103 562 1138 596
rect 1034 528 1138 562
rect 1034 494 1069 528
rect 1103 494 1138 528
rect 1034 460 1138 494
rect 1034 426 1069 460
rect 1103 426 1138 460
rect 1034 411 1138 426
rect 1171 596 1248 611
rect 1171 562 1206 596
rect 1240 562 1248 596
rect 1171 528 1248 562
rect 1171 494 1206 528
rect 1240 494 1248 528
rect 1171 460 1248 494
rect 1171 426 1206 460
rect 1240 426 1248 460
rect 1171 411 1248 426
rect 1302 596 1379 611
rect 1302 562 1310 596
rect 1344 562 1379 596
rect 1302 528 1379 562
rect 1302 494 1310 528
rect 1344 494 1379 528
rect 1302 460 1379 494
rect 1302 426 1310 460
rect 1344 426 1379 460
rect 1302 411 1379 426
rect 1412 596 1489 611
rect 1412 562 1447 596
rect 1481 562 1489 596
rect 1412 528 1489 562
rect 1412 494 1447 528
rect 1481 494 1489 528
rect 1543 586 1620 611
rect 1543 552 1551 586
rect 1585 552 1620 586
rect 1543 527 1620 552
rect 1653 586 1742 611
rect 1653 552 1700 586
rect 1734 552 1742 586
rect 1653 527 1742 552
rect 1412 460 1489 494
rect 1412 426 1447 460
rect 1481 426 1489 460
rect 1412 411 1489 426
<< ndiffc >>
rect 39 146 73 180
rect 39 78 73 112
rect 176 146 210 180
rect 176 78 210 112
rect 313 146 347 180
rect 313 78 347 112
rect 417 136 451 170
rect 417 68 451 102
rect 554 136 588 170
rect 554 68 588 102
rect 691 136 725 170
rect 691 68 725 102
rect 932 136 966 170
rect 932 68 966 102
rect 1069 136 1103 170
rect 1069 68 1103 102
rect 1206 136 1240 170
rect 1206 68 1240 102
rect 1310 136 1344 170
rect 1310 68 1344 102
rect 1447 136 1481 170
rect 1447 68 1481 102
rect 1551 80 1585 114
rect 1700 80 1734 114
<< pdiffc >>
rect 39 550 73 584
rect 39 482 73 516
rect 39 414 73 448
rect 176 550 210 584
rect 176 482 210 516
rect 176 414 210 448
rect 313 550 347 584
rect 313 482 347 516
rect 313 414 347 448
rect 417 562 451 596
rect 417 494 451 528
rect 417 426 451 460
rect 554 562 588 596
rect 554 494 588 528
rect 554 426 588 460
rect 691 562 725 596
rect 691 494 725 528
rect 691 426 725 460
rect 932 562 966 596
rect 932 494 966 528
rect 932 426 966 460
rect 1069 562 1103 596
rect 1069 494 1103 528
rect 1069 426 1103 460
rect 1206 562 1240 596
rect 1206 494 1240 528
rect 1206 426 1240 460
rect 1310 562 1344 596
rect 1310 494 1344 528
rect 1310 426 1344 460
rect 1447 562 1481 596
rect 1447 494 1481 528
rect 1551 552 1585 586
rect 1700 552 1734 586
rect 1447 426 1481 460
<< poly >>
rect 108 611 141 637
rect 245 611 278 637
rect 486 611 519 637
rect 623 611 656 637
rect 760 611 793 637
rect 864 611 897 637
rect 1001 611 1034 637
rect 1138 611 1171 637
rect 1379 611 1412 637
rect 1620 611 1653 637
rect 108 346 141 387
rect 245 346 278 387
rect 486 346 519 411
rect 623 380 656 411
rect 760 380 793 411
rect 613 364 667 380
rect 98 330 152 346
rect 98 296 108 330
rect 142 296 152 330
rect 98 280 152 296
rect 235 330 289 346
rect 235 296 245 330
rect 279 296 289 330
rect 235 280 289 296
rect 476 330 530 346
rect 476 296 486 330
rect 520 296 530 330
rect 613 330 623 364
rect 657 330 667 364
rect 613 314 667 330
rect 750 364 804 380
rect 750 330 760 364
rect 794 330 804 364
rect 864 346 897 411
rect 1001 346 1034 411
rect 1138 346 1171 411
rect 1379 346 1412 411
rect 1620 346 1653 527
rect 750 314 804 330
rect 853 330 907 346
rect 476 280 530 296
rect 853 296 863 330
rect 897 296 907 330
rect 853 280 907 296
rect 990 330 1044 346
rect 990 296 1000 330
rect 1034 296 1044 330
rect 990 280 1044 296
rect 1127 330 1181 346
rect 1127 296 1137 330
rect 1171 296 1181 330
rect 1127 280 1181 296
rect 1368 330 1422 346
rect 1368 296 1378 330
rect 1412 296 1422 330
rect 1368 280 1422 296
rect 1609 330 1663 346
rect 1609 296 1619 330
rect 1653 296 1663 330
rect 1609 280 1663 296
rect 109 203 139 280
rect 246 203 276 280
rect 487 183 517 280
rect 613 255 667 271
rect 613 221 623 255
rect 657 221 667 255
rect 613 205 667 221
rect 750 255 804 271
rect 750 221 760 255
rect 794 221 804 255
rect 750 205 804 221
rect 624 183 654 205
rect 761 183 791 205
rect 865 183 895 280
rect 1002 183 1032 280
rect 1139 183 1169 280
rect 1380 183 1410 280
rect 1621 139 1651 280
rect 109 29 139 55
rect 246 29 276 55
rect 487 29 517 55
rect 624 29 654 55
rect 761 29 791 55
rect 865 29 895 55
rect 1002 29 1032 55
rect 1139 29 1169 55
rect 1380 29 1410 55
rect 1621 29 1651 55
<< polycont >>
rect 108 296 142 330
rect 245 296 279 330
rect 486 296 520 330
rect 623 330 657 364
rect 760 330 794 364
rect 863 296 897 330
rect 1000 296 1034 330
rect 1137 296 1171 330
rect 1378 296 1412 330
rect 1619 296 1653 330
rect 623 221 657 255
rect 760 221 794 255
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
rect 1793 649 1824 683
rect 39 584 73 600
rect 39 516 73 550
rect 39 448 73 464
rect 39 180 73 414
rect 176 584 210 649
rect 176 516 210 550
rect 176 448 210 482
rect 176 398 210 414
rect 313 584 347 600
rect 313 516 347 550
rect 313 448 347 482
rect 108 330 142 350
rect 108 280 142 296
rect 245 330 279 346
rect 245 202 279 296
rect 39 128 73 146
rect 39 62 73 78
rect 176 180 210 196
rect 313 180 347 414
rect 417 596 451 649
rect 417 528 451 562
rect 417 460 451 494
rect 417 410 451 426
rect 554 596 588 612
rect 554 528 588 562
rect 691 596 725 612
rect 691 528 725 562
rect 554 460 588 494
rect 486 330 520 350
rect 486 280 520 296
rect 176 112 210 146
rect 176 17 210 78
rect 313 112 347 146
rect 313 62 347 78
rect 417 170 451 186
rect 417 102 451 136
rect 417 17 451 68
rect 554 170 588 426
rect 623 364 657 464
rect 623 314 657 330
rect 691 460 725 494
rect 623 205 657 221
rect 554 102 588 136
rect 554 52 588 68
rect 691 202 725 426
rect 932 596 966 612
rect 932 528 966 538
rect 932 460 966 494
rect 932 410 966 426
rect 1069 596 1103 649
rect 1069 528 1103 562
rect 1069 460 1103 494
rect 760 364 794 380
rect 760 314 794 316
rect 863 330 897 390
rect 863 280 897 296
rect 1069 410 1103 426
rect 1206 596 1240 612
rect 1206 528 1240 562
rect 1206 460 1240 494
rect 1206 424 1240 426
rect 1000 330 1034 390
rect 1000 280 1034 296
rect 1137 330 1171 346
rect 691 102 725 136
rect 760 255 794 271
rect 760 128 794 221
rect 1137 202 1171 296
rect 932 170 966 186
rect 932 128 966 136
rect 691 52 725 68
rect 932 52 966 68
rect 1069 170 1103 186
rect 1206 170 1240 390
rect 1069 102 1103 136
rect 1069 17 1103 68
rect 1206 102 1240 136
rect 1206 52 1240 68
rect 1310 596 1344 612
rect 1310 528 1344 562
rect 1447 596 1481 649
rect 1447 528 1481 562
rect 1551 586 1585 602
rect 1551 536 1585 538
rect 1700 586 1802 602
rect 1734 568 1802 586
rect 1700 536 1734 552
rect 1310 460 1344 494
rect 1310 350 1344 426
rect 1310 276 1344 316
rect 1378 330 1412 464
rect 1447 460 1481 494
rect 1447 410 1481 426
rect 1378 280 1412 296
rect 1619 330 1653 346
rect 1310 170 1344 242
rect 1619 202 1653 296
rect 1310 102 1344 136
rect 1310 52 1344 68
rect 1447 170 1481 186
rect 1447 102 1481 136
rect 1447 17 1481 68
rect 1551 128 1585 130
rect 1551 64 1585 80
rect 1700 128 1734 130
rect 1700 64 1734 80
rect 1768 17 1802 568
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
rect 1793 -17 1824 17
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
rect 39 482 73 498
rect 39 464 73 482
rect 39 112 73 128
rect 39 94 73 112
rect 245 168 279 202
rect 623 464 657 498
rect 623 255 657 276
rect 623 242 657 255
rect 932 562 966 572
rect 932 538 966 562
rect 863 390 897 424
rect 760 330 794 350
rect 760 316 794 330
rect 1000 390 1034 424
rect 1206 390 1240 424
rect 691 170 725 202
rect 691 168 725 170
rect 760 94 794 128
rect 932 102 966 128
rect 932 94 966 102
rect 1137 168 1171 202
rect 1551 552 1585 572
rect 1551 538 1585 552
rect 1310 316 1344 350
rect 1378 464 1412 498
rect 1310 242 1344 276
rect 1619 168 1653 202
rect 1551 114 1585 128
rect 1551 94 1585 114
rect 1700 114 1734 128
rect 1700 94 1734 114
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
<< metal1 >>
rect 0 683 1824 715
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
rect 1793 649 1824 683
rect 0 617 1824 649
rect 920 572 1597 578
rect 920 538 932 572
rect 966 538 1551 572
rect 1585 538 1597 572
rect 920 532 1597 538
rect 27 498 1424 504
rect 27 464 39 498
rect 73 464 623 498
rect 657 464 1378 498
rect 1412 464 1424 498
rect 27 458 1424 464
rect 851 424 1252 430
rect 851 390 863 424
rect 897 390 1000 424
rect 1034 390 1206 424
rect 1240 390 1252 424
rect 851 384 1252 390
rect 748 350 1356 356
rect 748 316 760 350
rect 794 316 1310 350
rect 1344 316 1356 350
rect 748 310 1356 316
rect 611 276 1356 282
rect 611 242 623 276
rect 657 242 1310 276
rect 1344 242 1356 276
rect 611 236 1356 242
rect 233 202 1665 208
rect 233 168 245 202
rect 279 168 691 202
rect 725 168 1137 202
rect 1171 168 1619 202
rect 1653 168 1665 202
rect 233 162 1665 168
rect 27 128 806 134
rect 27 94 39 128
rect 73 94 760 128
rect 794 94 806 128
rect 27 88 806 94
rect 920 128 1597 134
rect 920 94 932 128
rect 966 94 1551 128
rect 1585 94 1597 128
rect 920 88 1597 94
rect 1694 128 1740 617
rect 1694 94 1700 128
rect 1734 94 1740 128
rect 1694 82 1740 94
rect 0 17 1824 49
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
rect 1793 -17 1824 17
rect 0 -49 1824 -17
<< labels >>
flabel locali 486 280 520 350 0 FreeSans 160 0 0 0 D
port 1 nsew signal input
flabel locali 108 280 142 350 0 FreeSans 160 0 0 0 GATE
port 2 nsew signal input
flabel locali 313 62 347 600 0 FreeSans 160 0 0 0 Q
port 3 nsew signal output
flabel metal1 0 -49 1824 49 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 617 1824 715 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel pwell 31 -17 65 17 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 31 649 65 683 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1824 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM
string MASKHINTS_PSDM
<< end >>
