magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 332 1766 704
<< pwell >>
rect 31 -17 65 17
<< nmos >>
rect 113 55 143 183
rect 250 55 280 183
rect 387 55 417 183
rect 491 55 521 183
rect 628 55 658 183
rect 765 55 795 183
rect 902 55 932 183
rect 1143 55 1173 203
rect 1280 55 1310 203
rect 1521 55 1551 139
<< pmos >>
rect 112 411 145 611
rect 249 411 282 611
rect 386 411 419 611
rect 490 411 523 611
rect 627 411 660 611
rect 764 411 797 611
rect 901 411 934 611
rect 1142 387 1175 611
rect 1279 387 1312 611
rect 1520 527 1553 611
<< ndiff >>
rect 35 170 113 183
rect 35 136 43 170
rect 77 136 113 170
rect 35 102 113 136
rect 35 68 43 102
rect 77 68 113 102
rect 35 55 113 68
rect 143 170 250 183
rect 143 136 180 170
rect 214 136 250 170
rect 143 102 250 136
rect 143 68 180 102
rect 214 68 250 102
rect 143 55 250 68
rect 280 170 387 183
rect 280 136 317 170
rect 351 136 387 170
rect 280 102 387 136
rect 280 68 317 102
rect 351 68 387 102
rect 280 55 387 68
rect 417 55 491 183
rect 521 170 628 183
rect 521 136 558 170
rect 592 136 628 170
rect 521 102 628 136
rect 521 68 558 102
rect 592 68 628 102
rect 521 55 628 68
rect 658 170 765 183
rect 658 136 695 170
rect 729 136 765 170
rect 658 102 765 136
rect 658 68 695 102
rect 729 68 765 102
rect 658 55 765 68
rect 795 170 902 183
rect 795 136 832 170
rect 866 136 902 170
rect 795 102 902 136
rect 795 68 832 102
rect 866 68 902 102
rect 795 55 902 68
rect 932 170 1011 183
rect 932 136 969 170
rect 1003 136 1011 170
rect 932 102 1011 136
rect 932 68 969 102
rect 1003 68 1011 102
rect 932 55 1011 68
rect 1065 180 1143 203
rect 1065 146 1073 180
rect 1107 146 1143 180
rect 1065 112 1143 146
rect 1065 78 1073 112
rect 1107 78 1143 112
rect 1065 55 1143 78
rect 1173 180 1280 203
rect 1173 146 1210 180
rect 1244 146 1280 180
rect 1173 112 1280 146
rect 1173 78 1210 112
rect 1244 78 1280 112
rect 1173 55 1280 78
rect 1310 180 1389 203
rect 1310 146 1347 180
rect 1381 146 1389 180
rect 1310 112 1389 146
rect 1310 78 1347 112
rect 1381 78 1389 112
rect 1310 55 1389 78
rect 1443 114 1521 139
rect 1443 80 1451 114
rect 1485 80 1521 114
rect 1443 55 1521 80
rect 1551 114 1642 139
rect 1551 80 1600 114
rect 1634 80 1642 114
rect 1551 55 1642 80
<< pdiff >>
rect 35 596 112 611
rect 35 562 43 596
rect 77 562 112 596
rect 35 528 112 562
rect 35 494 43 528
rect 77 494 112 528
rect 35 460 112 494
rect 35 426 43 460
rect 77 426 112 460
rect 35 411 112 426
rect 145 596 249 611
rect 145 562 180 596
rect 214 562 249 596
rect 145 528 249 562
rect 145 494 180 528
rect 214 494 249 528
rect 145 460 249 494
rect 145 426 180 460
rect 214 426 249 460
rect 145 411 249 426
rect 282 596 386 611
rect 282 562 317 596
rect 351 562 386 596
rect 282 528 386 562
rect 282 494 317 528
rect 351 494 386 528
rect 282 460 386 494
rect 282 426 317 460
rect 351 426 386 460
rect 282 411 386 426
rect 419 411 490 611
rect 523 596 627 611
rect 523 562 558 596
rect 592 562 627 596
rect 523 528 627 562
rect 523 494 558 528
rect 592 494 627 528
rect 523 460 627 494
rect 523 426 558 460
rect 592 426 627 460
rect 523 411 627 426
rect 660 596 764 611
rect 660 562 695 596
rect 729 562 764 596
rect 660 528 764 562
rect 660 494 695 528
rect 729 494 764 528
rect 660 460 764 494
rect 660 426 695 460
rect 729 426 764 460
rect 660 411 764 426
rect 797 596 901 611
rect 797 562 832 596
rect 866 562 901 596
rect 797 528 901 562
rect 797 494 832 528
rect 866 494 901 528
rect 797 460 901 494
rect 797 426 832 460
rect 866 426 901 460
rect 797 411 901 426
rect 934 596 1011 611
rect 934 562 969 596
rect 1003 562 1011 596
rect 934 528 1011 562
rect 934 494 969 528
rect 1003 494 1011 528
rect 934 460 1011 494
rect 934 426 969 460
rect 1003 426 1011 460
rect 934 411 1011 426
rect 1065 584 1142 611
rect 1065 550 1073 584
rect 1107 550 1142 584
rect 1065 516 1142 550
rect 1065 482 1073 516
rect 1107 482 1142 516
rect 1065 448 1142 482
rect 1065 414 1073 448
rect 1107 414 1142 448
rect 1065 387 1142 414
rect 1175 584 1279 611
rect 1175 550 1210 584
rect 1244 550 1279 584
rect 1175 516 1279 550
rect 1175 482 1210 516
rect 1244 482 1279 516
rect 1175 448 1279 482
rect 1175 414 1210 448
rect 1244 414 1279 448
rect 1175 387 1279 414
rect 1312 584 1389 611
rect 1312 550 1347 584
rect 1381 550 1389 584
rect 1312 516 1389 550
rect 1443 586 1520 611
rect 1443 552 1451 586
rect 1485 552 1520 586
rect 1443 527 1520 552
rect 1553 586 1642 611
rect 1553 552 1600 586
rect 1634 552 1642 586
rect 1553 527 1642 552
rect 1312 482 1347 516
rect 1381 482 1389 516
rect 1312 448 1389 482
rect 1312 414 1347 448
rect 1381 414 1389 448
rect 1312 387 1389 414
<< ndiffc >>
rect 43 136 77 170
rect 43 68 77 102
rect 180 136 214 170
rect 180 68 214 102
rect 317 136 351 170
rect 317 68 351 102
rect 558 136 592 170
rect 558 68 592 102
rect 695 136 729 170
rect 695 68 729 102
rect 832 136 866 170
rect 832 68 866 102
rect 969 136 1003 170
rect 969 68 1003 102
rect 1073 146 1107 180
rect 1073 78 1107 112
rect 1210 146 1244 180
rect 1210 78 1244 112
rect 1347 146 1381 180
rect 1347 78 1381 112
rect 1451 80 1485 114
rect 1600 80 1634 114
<< pdiffc >>
rect 43 562 77 596
rect 43 494 77 528
rect 43 426 77 460
rect 180 562 214 596
rect 180 494 214 528
rect 180 426 214 460
rect 317 562 351 596
rect 317 494 351 528
rect 317 426 351 460
rect 558 562 592 596
rect 558 494 592 528
rect 558 426 592 460
rect 695 562 729 596
rect 695 494 729 528
rect 695 426 729 460
rect 832 562 866 596
rect 832 494 866 528
rect 832 426 866 460
rect 969 562 1003 596
rect 969 494 1003 528
rect 969 426 1003 460
rect 1073 550 1107 584
rect 1073 482 1107 516
rect 1073 414 1107 448
rect 1210 550 1244 584
rect 1210 482 1244 516
rect 1210 414 1244 448
rect 1347 550 1381 584
rect 1451 552 1485 586
rect 1600 552 1634 586
rect 1347 482 1381 516
rect 1347 414 1381 448
<< poly >>
rect 112 611 145 637
rect 249 611 282 637
rect 386 611 419 637
rect 490 611 523 637
rect 627 611 660 637
rect 764 611 797 637
rect 901 611 934 637
rect 1142 611 1175 637
rect 1279 611 1312 637
rect 1520 611 1553 637
rect 112 346 145 411
rect 249 346 282 411
rect 386 346 419 411
rect 490 380 523 411
rect 627 380 660 411
rect 480 364 534 380
rect 102 330 156 346
rect 102 296 112 330
rect 146 296 156 330
rect 102 280 156 296
rect 239 330 293 346
rect 239 296 249 330
rect 283 296 293 330
rect 239 280 293 296
rect 376 330 430 346
rect 376 296 386 330
rect 420 296 430 330
rect 480 330 490 364
rect 524 330 534 364
rect 480 314 534 330
rect 617 364 671 380
rect 617 330 627 364
rect 661 330 671 364
rect 764 346 797 411
rect 901 346 934 411
rect 1142 346 1175 387
rect 1279 346 1312 387
rect 1520 346 1553 527
rect 617 314 671 330
rect 754 330 808 346
rect 376 280 430 296
rect 754 296 764 330
rect 798 296 808 330
rect 754 280 808 296
rect 890 330 944 346
rect 890 296 900 330
rect 934 296 944 330
rect 890 280 944 296
rect 1131 330 1185 346
rect 1131 296 1141 330
rect 1175 296 1185 330
rect 1131 280 1185 296
rect 1269 330 1323 346
rect 1269 296 1279 330
rect 1313 296 1323 330
rect 1269 280 1323 296
rect 1510 330 1564 346
rect 1510 296 1520 330
rect 1554 296 1564 330
rect 1510 280 1564 296
rect 113 183 143 280
rect 250 183 280 280
rect 387 183 417 280
rect 480 255 534 271
rect 480 221 490 255
rect 524 221 534 255
rect 480 205 534 221
rect 617 255 671 271
rect 617 221 627 255
rect 661 221 671 255
rect 617 205 671 221
rect 491 183 521 205
rect 628 183 658 205
rect 765 183 795 280
rect 902 183 932 280
rect 1143 203 1173 280
rect 1280 203 1310 280
rect 1521 139 1551 280
rect 113 29 143 55
rect 250 29 280 55
rect 387 29 417 55
rect 491 29 521 55
rect 628 29 658 55
rect 765 29 795 55
rect 902 29 932 55
rect 1143 29 1173 55
rect 1280 29 1310 55
rect 1521 29 1551 55
<< polycont >>
rect 112 296 146 330
rect 249 296 283 330
rect 386 296 420 330
rect 490 330 524 364
rect 627 330 661 364
rect 764 296 798 330
rect 900 296 934 330
rect 1141 296 1175 330
rect 1279 296 1313 330
rect 1520 296 1554 330
rect 490 221 524 255
rect 627 221 661 255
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
rect 1697 649 1728 683
rect 43 596 77 612
rect 43 528 77 562
rect 43 460 77 494
rect 43 276 77 426
rect 180 596 214 649
rect 180 528 214 562
rect 180 460 214 494
rect 180 410 214 426
rect 317 596 351 612
rect 317 528 351 538
rect 558 596 592 612
rect 558 528 592 562
rect 317 460 351 494
rect 317 410 351 426
rect 490 364 524 464
rect 112 280 146 296
rect 249 330 283 346
rect 249 276 283 296
rect 386 330 420 346
rect 490 314 524 330
rect 558 460 592 494
rect 558 350 592 426
rect 695 596 729 612
rect 695 528 729 562
rect 695 460 729 494
rect 386 276 420 296
rect 43 170 77 242
rect 490 205 524 221
rect 43 102 77 136
rect 43 52 77 68
rect 180 170 214 186
rect 180 102 214 136
rect 180 17 214 68
rect 317 170 351 186
rect 317 128 351 136
rect 317 52 351 68
rect 558 170 592 316
rect 627 364 661 390
rect 627 314 661 330
rect 627 255 661 271
rect 627 202 661 221
rect 695 170 729 426
rect 832 596 866 649
rect 832 528 866 562
rect 832 460 866 494
rect 832 410 866 426
rect 969 596 1003 612
rect 969 528 1003 562
rect 969 460 1003 464
rect 764 330 798 346
rect 764 280 798 296
rect 900 330 934 346
rect 900 276 934 296
rect 969 202 1003 426
rect 558 102 592 136
rect 558 52 592 68
rect 695 102 729 136
rect 695 52 729 68
rect 832 170 866 186
rect 832 102 866 136
rect 832 17 866 68
rect 969 102 1003 136
rect 969 52 1003 68
rect 1073 584 1107 600
rect 1073 516 1107 550
rect 1073 448 1107 482
rect 1210 584 1244 649
rect 1210 516 1244 550
rect 1210 448 1244 482
rect 1210 398 1244 414
rect 1347 584 1381 600
rect 1347 516 1381 550
rect 1451 586 1485 602
rect 1451 536 1485 538
rect 1600 586 1702 602
rect 1634 568 1702 586
rect 1600 536 1634 552
rect 1347 448 1381 482
rect 1073 276 1107 390
rect 1141 330 1175 346
rect 1141 280 1175 296
rect 1279 280 1313 296
rect 1073 180 1107 242
rect 1073 112 1107 146
rect 1073 62 1107 78
rect 1210 180 1244 196
rect 1210 112 1244 146
rect 1210 17 1244 78
rect 1347 180 1381 414
rect 1520 280 1554 296
rect 1347 112 1381 146
rect 1347 62 1381 78
rect 1451 128 1485 130
rect 1451 64 1485 80
rect 1600 128 1634 130
rect 1600 64 1634 80
rect 1668 17 1702 568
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
rect 1697 -17 1728 17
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
rect 317 562 351 572
rect 317 538 351 562
rect 490 464 524 498
rect 112 330 146 350
rect 112 316 146 330
rect 43 242 77 276
rect 249 242 283 276
rect 558 316 592 350
rect 386 242 420 276
rect 490 255 524 276
rect 490 242 524 255
rect 317 102 351 128
rect 317 94 351 102
rect 627 390 661 424
rect 627 168 661 202
rect 969 494 1003 498
rect 969 464 1003 494
rect 900 242 934 276
rect 969 170 1003 202
rect 969 168 1003 170
rect 1073 414 1107 424
rect 1073 390 1107 414
rect 1451 552 1485 572
rect 1451 538 1485 552
rect 1279 330 1313 350
rect 1279 316 1313 330
rect 1073 242 1107 276
rect 1520 330 1554 350
rect 1520 316 1554 330
rect 1451 114 1485 128
rect 1451 94 1485 114
rect 1600 114 1634 128
rect 1600 94 1634 114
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
<< metal1 >>
rect 0 683 1728 715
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
rect 1697 649 1728 683
rect 0 617 1728 649
rect 305 572 1497 578
rect 305 538 317 572
rect 351 538 1451 572
rect 1485 538 1497 572
rect 305 532 1497 538
rect 478 498 1015 504
rect 478 464 490 498
rect 524 464 969 498
rect 1003 464 1015 498
rect 478 458 1015 464
rect 615 424 1119 430
rect 615 390 627 424
rect 661 390 1073 424
rect 1107 390 1119 424
rect 615 384 1119 390
rect 100 350 1566 356
rect 100 316 112 350
rect 146 316 558 350
rect 592 316 1279 350
rect 1313 316 1520 350
rect 1554 316 1566 350
rect 100 310 1566 316
rect 31 276 432 282
rect 31 242 43 276
rect 77 242 249 276
rect 283 242 386 276
rect 420 242 432 276
rect 31 236 432 242
rect 478 276 1119 282
rect 478 242 490 276
rect 524 242 900 276
rect 934 242 1073 276
rect 1107 242 1119 276
rect 478 236 1119 242
rect 615 202 1015 208
rect 615 168 627 202
rect 661 168 969 202
rect 1003 168 1015 202
rect 615 162 1015 168
rect 305 128 1497 134
rect 305 94 317 128
rect 351 94 1451 128
rect 1485 94 1497 128
rect 305 88 1497 94
rect 1594 128 1640 617
rect 1594 94 1600 128
rect 1634 94 1640 128
rect 1594 82 1640 94
rect 0 17 1728 49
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
rect 1697 -17 1728 17
rect 0 -49 1728 -17
<< labels >>
flabel locali 764 280 798 346 0 FreeSans 160 0 0 0 D
port 1 nsew signal input
flabel locali 1141 280 1175 346 0 FreeSans 160 0 0 0 GATE
port 2 nsew signal input
flabel locali 1347 62 1381 600 0 FreeSans 160 0 0 0 Q
port 3 nsew signal output
flabel metal1 0 -49 1728 49 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 617 1728 715 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel pwell 31 -17 65 17 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 31 649 65 683 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1728 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM
string MASKHINTS_PSDM
<< end >>
