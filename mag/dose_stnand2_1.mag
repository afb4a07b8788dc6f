magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 332 998 704
<< pwell >>
rect 31 -17 65 17
<< nmos >>
rect 108 55 138 223
rect 245 55 275 223
rect 382 55 412 223
rect 519 55 549 223
rect 760 55 790 139
<< pmos >>
rect 107 383 140 611
rect 244 383 277 611
rect 381 383 414 611
rect 518 383 551 611
rect 759 527 792 611
<< ndiff >>
rect 30 190 108 223
rect 30 156 38 190
rect 72 156 108 190
rect 30 122 108 156
rect 30 88 38 122
rect 72 88 108 122
rect 30 55 108 88
rect 138 55 245 223
rect 275 190 382 223
rect 275 156 312 190
rect 346 156 382 190
rect 275 122 382 156
rect 275 88 312 122
rect 346 88 382 122
rect 275 55 382 88
rect 412 55 519 223
rect 549 190 628 223
rect 549 156 586 190
rect 620 156 628 190
rect 549 122 628 156
rect 549 88 586 122
rect 620 88 628 122
rect 549 55 628 88
rect 682 114 760 139
rect 682 80 690 114
rect 724 80 760 114
rect 682 55 760 80
rect 790 114 881 139
rect 790 80 839 114
rect 873 80 881 114
rect 790 55 881 80
<< pdiff >>
rect 30 584 107 611
rect 30 550 38 584
rect 72 550 107 584
rect 30 516 107 550
rect 30 482 38 516
rect 72 482 107 516
rect 30 448 107 482
rect 30 414 38 448
rect 72 414 107 448
rect 30 383 107 414
rect 140 584 244 611
rect 140 550 175 584
rect 209 550 244 584
rect 140 516 244 550
rect 140 482 175 516
rect 209 482 244 516
rect 140 448 244 482
rect 140 414 175 448
rect 209 414 244 448
rect 140 383 244 414
rect 277 584 381 611
rect 277 550 312 584
rect 346 550 381 584
rect 277 516 381 550
rect 277 482 312 516
rect 346 482 381 516
rect 277 448 381 482
rect 277 414 312 448
rect 346 414 381 448
rect 277 383 381 414
rect 414 584 518 611
rect 414 550 449 584
rect 483 550 518 584
rect 414 516 518 550
rect 414 482 449 516
rect 483 482 518 516
rect 414 448 518 482
rect 414 414 449 448
rect 483 414 518 448
rect 414 383 518 414
rect 551 584 628 611
rect 551 550 586 584
rect 620 550 628 584
rect 551 516 628 550
rect 682 586 759 611
rect 682 552 690 586
rect 724 552 759 586
rect 682 527 759 552
rect 792 586 881 611
rect 792 552 839 586
rect 873 552 881 586
rect 792 527 881 552
rect 551 482 586 516
rect 620 482 628 516
rect 551 448 628 482
rect 551 414 586 448
rect 620 414 628 448
rect 551 383 628 414
<< ndiffc >>
rect 38 156 72 190
rect 38 88 72 122
rect 312 156 346 190
rect 312 88 346 122
rect 586 156 620 190
rect 586 88 620 122
rect 690 80 724 114
rect 839 80 873 114
<< pdiffc >>
rect 38 550 72 584
rect 38 482 72 516
rect 38 414 72 448
rect 175 550 209 584
rect 175 482 209 516
rect 175 414 209 448
rect 312 550 346 584
rect 312 482 346 516
rect 312 414 346 448
rect 449 550 483 584
rect 449 482 483 516
rect 449 414 483 448
rect 586 550 620 584
rect 690 552 724 586
rect 839 552 873 586
rect 586 482 620 516
rect 586 414 620 448
<< poly >>
rect 107 611 140 637
rect 244 611 277 637
rect 381 611 414 637
rect 518 611 551 637
rect 759 611 792 637
rect 107 346 140 383
rect 244 346 277 383
rect 381 346 414 383
rect 518 346 551 383
rect 759 346 792 527
rect 97 330 151 346
rect 97 296 107 330
rect 141 296 151 330
rect 97 280 151 296
rect 234 330 288 346
rect 234 296 244 330
rect 278 296 288 330
rect 234 280 288 296
rect 371 330 425 346
rect 371 296 381 330
rect 415 296 425 330
rect 371 280 425 296
rect 508 330 562 346
rect 508 296 518 330
rect 552 296 562 330
rect 508 280 562 296
rect 749 330 803 346
rect 749 296 759 330
rect 793 296 803 330
rect 749 280 803 296
rect 108 223 138 280
rect 245 223 275 280
rect 382 223 412 280
rect 519 223 549 280
rect 760 139 790 280
rect 108 29 138 55
rect 245 29 275 55
rect 382 29 412 55
rect 519 29 549 55
rect 760 29 790 55
<< polycont >>
rect 107 296 141 330
rect 244 296 278 330
rect 381 296 415 330
rect 518 296 552 330
rect 759 296 793 330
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
rect 929 649 960 683
rect 38 584 72 649
rect 38 516 72 550
rect 38 448 72 482
rect 38 398 72 414
rect 175 584 209 600
rect 175 516 209 538
rect 175 448 209 482
rect 312 584 346 600
rect 312 516 346 550
rect 312 448 346 482
rect 175 398 209 414
rect 107 330 141 346
rect 107 276 141 296
rect 244 330 278 390
rect 312 350 346 414
rect 449 584 483 600
rect 449 516 483 538
rect 449 448 483 482
rect 586 584 620 649
rect 586 516 620 550
rect 690 586 724 602
rect 690 536 724 538
rect 839 586 941 602
rect 873 568 941 586
rect 839 536 873 552
rect 586 448 620 482
rect 449 398 483 414
rect 586 398 620 414
rect 381 330 415 346
rect 244 280 278 296
rect 381 276 415 296
rect 518 330 552 390
rect 518 280 552 296
rect 38 190 72 206
rect 38 122 72 156
rect 38 17 72 88
rect 312 190 346 206
rect 312 128 346 156
rect 312 72 346 88
rect 586 190 620 316
rect 759 280 793 296
rect 586 122 620 156
rect 586 72 620 88
rect 690 128 724 130
rect 690 64 724 80
rect 839 128 873 130
rect 839 64 873 80
rect 907 17 941 568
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
rect 929 -17 960 17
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
rect 175 550 209 572
rect 175 538 209 550
rect 244 390 278 424
rect 449 550 483 572
rect 449 538 483 550
rect 690 552 724 572
rect 690 538 724 552
rect 312 316 346 350
rect 518 390 552 424
rect 107 242 141 276
rect 586 316 620 350
rect 381 242 415 276
rect 312 122 346 128
rect 312 94 346 122
rect 759 330 793 350
rect 759 316 793 330
rect 690 114 724 128
rect 690 94 724 114
rect 839 114 873 128
rect 839 94 873 114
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
<< metal1 >>
rect 0 683 960 715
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
rect 929 649 960 683
rect 0 617 960 649
rect 163 572 736 578
rect 163 538 175 572
rect 209 538 449 572
rect 483 538 690 572
rect 724 538 736 572
rect 163 532 736 538
rect 232 424 564 430
rect 232 390 244 424
rect 278 390 518 424
rect 552 390 564 424
rect 232 384 564 390
rect 300 350 805 356
rect 300 316 312 350
rect 346 316 586 350
rect 620 316 759 350
rect 793 316 805 350
rect 300 310 805 316
rect 95 276 427 282
rect 95 242 107 276
rect 141 242 381 276
rect 415 242 427 276
rect 95 236 427 242
rect 300 128 736 134
rect 300 94 312 128
rect 346 94 690 128
rect 724 94 736 128
rect 300 88 736 94
rect 833 128 879 617
rect 833 94 839 128
rect 873 94 879 128
rect 833 82 879 94
rect 0 17 960 49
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
rect 929 -17 960 17
rect 0 -49 960 -17
<< labels >>
flabel locali 107 242 141 346 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 244 280 278 424 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 312 316 346 600 0 FreeSans 160 0 0 0 Y
port 3 nsew signal output
flabel metal1 0 -49 960 49 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 617 960 715 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel pwell 31 -17 65 17 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 31 649 65 683 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 960 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM
string MASKHINTS_PSDM
<< end >>
