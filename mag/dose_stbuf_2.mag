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
rect 151 55 181 205
rect 288 55 318 205
rect 529 55 559 203
rect 666 55 696 203
rect 907 55 937 139
<< pmos >>
rect 150 377 183 611
rect 287 377 320 611
rect 528 387 561 611
rect 665 387 698 611
rect 906 527 939 611
<< ndiff >>
rect 73 181 151 205
rect 73 147 81 181
rect 115 147 151 181
rect 73 113 151 147
rect 73 79 81 113
rect 115 79 151 113
rect 73 55 151 79
rect 181 181 288 205
rect 181 147 218 181
rect 252 147 288 181
rect 181 113 288 147
rect 181 79 218 113
rect 252 79 288 113
rect 181 55 288 79
rect 318 181 397 205
rect 318 147 355 181
rect 389 147 397 181
rect 318 113 397 147
rect 318 79 355 113
rect 389 79 397 113
rect 318 55 397 79
rect 451 180 529 203
rect 451 146 459 180
rect 493 146 529 180
rect 451 112 529 146
rect 451 78 459 112
rect 493 78 529 112
rect 451 55 529 78
rect 559 180 666 203
rect 559 146 596 180
rect 630 146 666 180
rect 559 112 666 146
rect 559 78 596 112
rect 630 78 666 112
rect 559 55 666 78
rect 696 180 775 203
rect 696 146 733 180
rect 767 146 775 180
rect 696 112 775 146
rect 696 78 733 112
rect 767 78 775 112
rect 696 55 775 78
rect 829 114 907 139
rect 829 80 837 114
rect 871 80 907 114
rect 829 55 907 80
rect 937 114 1028 139
rect 937 80 986 114
rect 1020 80 1028 114
rect 937 55 1028 80
<< pdiff >>
rect 73 584 150 611
rect 73 550 81 584
rect 115 550 150 584
rect 73 516 150 550
rect 73 482 81 516
rect 115 482 150 516
rect 73 448 150 482
rect 73 414 81 448
rect 115 414 150 448
rect 73 377 150 414
rect 183 584 287 611
rect 183 550 218 584
rect 252 550 287 584
rect 183 516 287 550
rect 183 482 218 516
rect 252 482 287 516
rect 183 448 287 482
rect 183 414 218 448
rect 252 414 287 448
rect 183 377 287 414
rect 320 584 397 611
rect 320 550 355 584
rect 389 550 397 584
rect 320 516 397 550
rect 320 482 355 516
rect 389 482 397 516
rect 320 448 397 482
rect 320 414 355 448
rect 389 414 397 448
rect 320 377 397 414
rect 451 584 528 611
rect 451 550 459 584
rect 493 550 528 584
rect 451 516 528 550
rect 451 482 459 516
rect 493 482 528 516
rect 451 448 528 482
rect 451 414 459 448
rect 493 414 528 448
rect 451 387 528 414
rect 561 584 665 611
rect 561 550 596 584
rect 630 550 665 584
rect 561 516 665 550
rect 561 482 596 516
rect 630 482 665 516
rect 561 448 665 482
rect 561 414 596 448
rect 630 414 665 448
rect 561 387 665 414
rect 698 584 775 611
rect 698 550 733 584
rect 767 550 775 584
rect 698 516 775 550
rect 829 586 906 611
rect 829 552 837 586
rect 871 552 906 586
rect 829 527 906 552
rect 939 586 1028 611
rect 939 552 986 586
rect 1020 552 1028 586
rect 939 527 1028 552
rect 698 482 733 516
rect 767 482 775 516
rect 698 448 775 482
rect 698 414 733 448
rect 767 414 775 448
rect 698 387 775 414
<< ndiffc >>
rect 81 147 115 181
rect 81 79 115 113
rect 218 147 252 181
rect 218 79 252 113
rect 355 147 389 181
rect 355 79 389 113
rect 459 146 493 180
rect 459 78 493 112
rect 596 146 630 180
rect 596 78 630 112
rect 733 146 767 180
rect 733 78 767 112
rect 837 80 871 114
rect 986 80 1020 114
<< pdiffc >>
rect 81 550 115 584
rect 81 482 115 516
rect 81 414 115 448
rect 218 550 252 584
rect 218 482 252 516
rect 218 414 252 448
rect 355 550 389 584
rect 355 482 389 516
rect 355 414 389 448
rect 459 550 493 584
rect 459 482 493 516
rect 459 414 493 448
rect 596 550 630 584
rect 596 482 630 516
rect 596 414 630 448
rect 733 550 767 584
rect 837 552 871 586
rect 986 552 1020 586
rect 733 482 767 516
rect 733 414 767 448
<< poly >>
rect 150 611 183 637
rect 287 611 320 637
rect 528 611 561 637
rect 665 611 698 637
rect 906 611 939 637
rect 150 346 183 377
rect 287 346 320 377
rect 528 346 561 387
rect 665 346 698 387
rect 906 346 939 527
rect 140 330 194 346
rect 140 296 150 330
rect 184 296 194 330
rect 140 280 194 296
rect 277 330 331 346
rect 277 296 287 330
rect 321 296 331 330
rect 277 280 331 296
rect 518 330 572 346
rect 518 296 528 330
rect 562 296 572 330
rect 518 280 572 296
rect 655 330 709 346
rect 655 296 665 330
rect 699 296 709 330
rect 655 280 709 296
rect 896 330 950 346
rect 896 296 906 330
rect 940 296 950 330
rect 896 280 950 296
rect 151 205 181 280
rect 288 205 318 280
rect 529 203 559 280
rect 666 203 696 280
rect 907 139 937 280
rect 151 29 181 55
rect 288 29 318 55
rect 529 29 559 55
rect 666 29 696 55
rect 907 29 937 55
<< polycont >>
rect 150 296 184 330
rect 287 296 321 330
rect 528 296 562 330
rect 665 296 699 330
rect 906 296 940 330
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
rect 81 584 115 600
rect 81 516 115 550
rect 81 448 115 482
rect 81 202 115 414
rect 218 584 252 600
rect 218 516 252 538
rect 218 448 252 482
rect 218 398 252 414
rect 355 584 389 649
rect 355 516 389 550
rect 355 448 389 482
rect 355 398 389 414
rect 459 584 493 649
rect 459 516 493 550
rect 459 448 493 482
rect 459 398 493 414
rect 596 584 630 600
rect 596 516 630 550
rect 596 448 630 482
rect 150 280 184 296
rect 287 280 321 296
rect 528 330 562 346
rect 528 202 562 296
rect 81 113 115 147
rect 81 63 115 79
rect 218 181 252 197
rect 218 128 252 147
rect 218 63 252 79
rect 355 181 389 197
rect 355 113 389 147
rect 355 17 389 79
rect 459 180 493 196
rect 596 180 630 414
rect 733 584 767 649
rect 733 516 767 550
rect 837 586 871 602
rect 837 536 871 538
rect 986 586 1088 602
rect 1020 568 1088 586
rect 986 536 1020 552
rect 733 448 767 482
rect 733 398 767 414
rect 459 112 493 146
rect 459 17 493 78
rect 665 330 699 346
rect 665 202 699 296
rect 906 330 940 346
rect 906 202 940 296
rect 733 180 767 196
rect 596 112 630 146
rect 596 62 630 78
rect 733 112 767 146
rect 733 17 767 78
rect 837 128 871 130
rect 837 64 871 80
rect 986 128 1020 130
rect 986 64 1020 80
rect 1054 17 1088 568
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
rect 218 550 252 572
rect 218 538 252 550
rect 150 330 184 350
rect 150 316 184 330
rect 287 330 321 350
rect 287 316 321 330
rect 81 181 115 202
rect 81 168 115 181
rect 218 113 252 128
rect 218 94 252 113
rect 528 168 562 202
rect 837 552 871 572
rect 837 538 871 552
rect 665 168 699 202
rect 906 168 940 202
rect 837 114 871 128
rect 837 94 871 114
rect 986 114 1020 128
rect 986 94 1020 114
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
rect 206 572 883 578
rect 206 538 218 572
rect 252 538 837 572
rect 871 538 883 572
rect 206 532 883 538
rect 138 350 333 356
rect 138 316 150 350
rect 184 316 287 350
rect 321 316 333 350
rect 138 310 333 316
rect 69 202 952 208
rect 69 168 81 202
rect 115 168 528 202
rect 562 168 665 202
rect 699 168 906 202
rect 940 168 952 202
rect 69 162 952 168
rect 206 128 883 134
rect 206 94 218 128
rect 252 94 837 128
rect 871 94 883 128
rect 206 88 883 94
rect 980 128 1026 617
rect 980 94 986 128
rect 1020 94 1026 128
rect 980 82 1026 94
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
flabel locali 150 280 184 296 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 596 62 630 600 0 FreeSans 160 0 0 0 X
port 2 nsew signal output
flabel metal1 0 -49 1152 49 0 FreeSans 160 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 0 617 1152 715 0 FreeSans 160 0 0 0 VPWR
port 6 nsew power bidirectional
flabel pwell 31 -17 65 17 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 31 649 65 683 0 FreeSans 160 0 0 0 VPB
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1152 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM
string MASKHINTS_PSDM
<< end >>
