magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 332 1190 704
<< pwell >>
rect 31 -17 65 17
<< nmos >>
rect 153 55 183 203
rect 318 55 348 203
rect 483 55 513 203
rect 648 55 678 203
rect 917 55 947 139
<< pmos >>
rect 114 387 223 611
rect 279 387 388 611
rect 444 387 553 611
rect 609 387 718 611
rect 878 527 987 611
<< ndiff >>
rect 61 180 153 203
rect 61 146 69 180
rect 103 146 153 180
rect 61 112 153 146
rect 61 78 69 112
rect 103 78 153 112
rect 61 55 153 78
rect 183 55 318 203
rect 348 180 483 203
rect 348 146 399 180
rect 433 146 483 180
rect 348 112 483 146
rect 348 78 399 112
rect 433 78 483 112
rect 348 55 483 78
rect 513 55 648 203
rect 678 180 771 203
rect 678 146 729 180
rect 763 146 771 180
rect 678 112 771 146
rect 678 78 729 112
rect 763 78 771 112
rect 678 55 771 78
rect 825 114 917 139
rect 825 80 833 114
rect 867 80 917 114
rect 825 55 917 80
rect 947 114 1040 139
rect 947 80 998 114
rect 1032 80 1040 114
rect 947 55 1040 80
<< pdiff >>
rect 61 584 114 611
rect 61 550 69 584
rect 103 550 114 584
rect 61 516 114 550
rect 61 482 69 516
rect 103 482 114 516
rect 61 448 114 482
rect 61 414 69 448
rect 103 414 114 448
rect 61 387 114 414
rect 223 584 279 611
rect 223 550 234 584
rect 268 550 279 584
rect 223 516 279 550
rect 223 482 234 516
rect 268 482 279 516
rect 223 448 279 482
rect 223 414 234 448
rect 268 414 279 448
rect 223 387 279 414
rect 388 584 444 611
rect 388 550 399 584
rect 433 550 444 584
rect 388 516 444 550
rect 388 482 399 516
rect 433 482 444 516
rect 388 448 444 482
rect 388 414 399 448
rect 433 414 444 448
rect 388 387 444 414
rect 553 584 609 611
rect 553 550 564 584
rect 598 550 609 584
rect 553 516 609 550
rect 553 482 564 516
rect 598 482 609 516
rect 553 448 609 482
rect 553 414 564 448
rect 598 414 609 448
rect 553 387 609 414
rect 718 584 771 611
rect 718 550 729 584
rect 763 550 771 584
rect 718 516 771 550
rect 825 586 878 611
rect 825 552 833 586
rect 867 552 878 586
rect 825 527 878 552
rect 987 586 1040 611
rect 987 552 998 586
rect 1032 552 1040 586
rect 987 527 1040 552
rect 718 482 729 516
rect 763 482 771 516
rect 718 448 771 482
rect 718 414 729 448
rect 763 414 771 448
rect 718 387 771 414
<< ndiffc >>
rect 69 146 103 180
rect 69 78 103 112
rect 399 146 433 180
rect 399 78 433 112
rect 729 146 763 180
rect 729 78 763 112
rect 833 80 867 114
rect 998 80 1032 114
<< pdiffc >>
rect 69 550 103 584
rect 69 482 103 516
rect 69 414 103 448
rect 234 550 268 584
rect 234 482 268 516
rect 234 414 268 448
rect 399 550 433 584
rect 399 482 433 516
rect 399 414 433 448
rect 564 550 598 584
rect 564 482 598 516
rect 564 414 598 448
rect 729 550 763 584
rect 833 552 867 586
rect 998 552 1032 586
rect 729 482 763 516
rect 729 414 763 448
<< poly >>
rect 114 611 223 637
rect 279 611 388 637
rect 444 611 553 637
rect 609 611 718 637
rect 878 611 987 637
rect 114 330 223 387
rect 114 313 152 330
rect 142 296 152 313
rect 186 313 223 330
rect 279 330 388 387
rect 279 313 317 330
rect 186 296 196 313
rect 142 280 196 296
rect 307 296 317 313
rect 351 313 388 330
rect 444 330 553 387
rect 444 313 481 330
rect 351 296 361 313
rect 307 280 361 296
rect 471 296 481 313
rect 515 313 553 330
rect 609 330 718 387
rect 609 313 647 330
rect 515 296 525 313
rect 471 280 525 296
rect 637 296 647 313
rect 681 313 718 330
rect 878 330 987 527
rect 878 313 915 330
rect 681 296 691 313
rect 637 280 691 296
rect 905 296 915 313
rect 949 313 987 330
rect 949 296 959 313
rect 905 280 959 296
rect 153 203 183 280
rect 318 203 348 280
rect 483 203 513 280
rect 648 203 678 280
rect 917 139 947 280
rect 153 29 183 55
rect 318 29 348 55
rect 483 29 513 55
rect 648 29 678 55
rect 917 29 947 55
<< polycont >>
rect 152 296 186 330
rect 317 296 351 330
rect 481 296 515 330
rect 647 296 681 330
rect 915 296 949 330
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
rect 1121 649 1152 683
rect 69 584 103 649
rect 69 516 103 550
rect 69 448 103 482
rect 69 398 103 414
rect 234 584 268 600
rect 234 516 268 538
rect 234 448 268 482
rect 399 584 433 600
rect 399 516 433 550
rect 399 448 433 482
rect 234 398 268 414
rect 152 330 186 346
rect 152 276 186 296
rect 317 330 351 390
rect 399 350 433 414
rect 564 584 598 600
rect 564 516 598 538
rect 564 448 598 482
rect 729 584 763 649
rect 729 516 763 550
rect 833 586 867 602
rect 833 536 867 538
rect 998 586 1100 602
rect 1032 568 1100 586
rect 998 536 1032 552
rect 729 448 763 482
rect 564 398 598 414
rect 729 398 763 414
rect 481 330 515 346
rect 317 280 351 296
rect 481 276 515 296
rect 647 330 681 390
rect 647 280 681 296
rect 69 180 103 196
rect 69 112 103 146
rect 69 17 103 78
rect 399 180 433 196
rect 399 128 433 146
rect 399 62 433 78
rect 729 180 763 316
rect 915 280 949 296
rect 729 112 763 146
rect 729 62 763 78
rect 833 128 867 130
rect 833 64 867 80
rect 998 128 1032 130
rect 998 64 1032 80
rect 1066 17 1100 568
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
rect 1121 -17 1152 17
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
rect 234 550 268 572
rect 234 538 268 550
rect 317 390 351 424
rect 564 550 598 572
rect 564 538 598 550
rect 833 552 867 572
rect 833 538 867 552
rect 399 316 433 350
rect 647 390 681 424
rect 152 242 186 276
rect 729 316 763 350
rect 481 242 515 276
rect 399 112 433 128
rect 399 94 433 112
rect 915 330 949 350
rect 915 316 949 330
rect 833 114 867 128
rect 833 94 867 114
rect 998 114 1032 128
rect 998 94 1032 114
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
<< metal1 >>
rect 0 683 1152 715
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
rect 1121 649 1152 683
rect 0 617 1152 649
rect 222 572 879 578
rect 222 538 234 572
rect 268 538 564 572
rect 598 538 833 572
rect 867 538 879 572
rect 222 532 879 538
rect 305 424 693 430
rect 305 390 317 424
rect 351 390 647 424
rect 681 390 693 424
rect 305 384 693 390
rect 387 350 961 356
rect 387 316 399 350
rect 433 316 729 350
rect 763 316 915 350
rect 949 316 961 350
rect 387 310 961 316
rect 140 276 527 282
rect 140 242 152 276
rect 186 242 481 276
rect 515 242 527 276
rect 140 236 527 242
rect 387 128 879 134
rect 387 94 399 128
rect 433 94 833 128
rect 867 94 879 128
rect 387 88 879 94
rect 992 128 1038 617
rect 992 94 998 128
rect 1032 94 1038 128
rect 992 82 1038 94
rect 0 17 1152 49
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
rect 1121 -17 1152 17
rect 0 -49 1152 -17
<< labels >>
flabel locali 152 242 186 346 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 317 280 351 424 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 399 316 433 600 0 FreeSans 160 0 0 0 Y
port 3 nsew signal output
flabel metal1 0 -49 1152 49 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 617 1152 715 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel pwell 31 -17 65 17 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 31 649 65 683 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1152 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM
string MASKHINTS_PSDM
<< end >>
