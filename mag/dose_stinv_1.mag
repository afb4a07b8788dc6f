magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 332 806 704
<< pwell >>
rect 31 -17 65 17
<< nmos >>
rect 127 55 157 203
rect 292 55 322 203
rect 561 55 591 139
<< pmos >>
rect 88 387 197 611
rect 253 387 362 611
rect 522 527 631 611
<< ndiff >>
rect 35 180 127 203
rect 35 146 43 180
rect 77 146 127 180
rect 35 112 127 146
rect 35 78 43 112
rect 77 78 127 112
rect 35 55 127 78
rect 157 180 292 203
rect 157 146 208 180
rect 242 146 292 180
rect 157 112 292 146
rect 157 78 208 112
rect 242 78 292 112
rect 157 55 292 78
rect 322 180 415 203
rect 322 146 373 180
rect 407 146 415 180
rect 322 112 415 146
rect 322 78 373 112
rect 407 78 415 112
rect 322 55 415 78
rect 469 114 561 139
rect 469 80 477 114
rect 511 80 561 114
rect 469 55 561 80
rect 591 114 684 139
rect 591 80 642 114
rect 676 80 684 114
rect 591 55 684 80
<< pdiff >>
rect 35 584 88 611
rect 35 550 43 584
rect 77 550 88 584
rect 35 516 88 550
rect 35 482 43 516
rect 77 482 88 516
rect 35 448 88 482
rect 35 414 43 448
rect 77 414 88 448
rect 35 387 88 414
rect 197 584 253 611
rect 197 550 208 584
rect 242 550 253 584
rect 197 516 253 550
rect 197 482 208 516
rect 242 482 253 516
rect 197 448 253 482
rect 197 414 208 448
rect 242 414 253 448
rect 197 387 253 414
rect 362 584 415 611
rect 362 550 373 584
rect 407 550 415 584
rect 362 516 415 550
rect 469 586 522 611
rect 469 552 477 586
rect 511 552 522 586
rect 469 527 522 552
rect 631 586 684 611
rect 631 552 642 586
rect 676 552 684 586
rect 631 527 684 552
rect 362 482 373 516
rect 407 482 415 516
rect 362 448 415 482
rect 362 414 373 448
rect 407 414 415 448
rect 362 387 415 414
<< ndiffc >>
rect 43 146 77 180
rect 43 78 77 112
rect 208 146 242 180
rect 208 78 242 112
rect 373 146 407 180
rect 373 78 407 112
rect 477 80 511 114
rect 642 80 676 114
<< pdiffc >>
rect 43 550 77 584
rect 43 482 77 516
rect 43 414 77 448
rect 208 550 242 584
rect 208 482 242 516
rect 208 414 242 448
rect 373 550 407 584
rect 477 552 511 586
rect 642 552 676 586
rect 373 482 407 516
rect 373 414 407 448
<< poly >>
rect 88 611 197 637
rect 253 611 362 637
rect 522 611 631 637
rect 88 340 197 387
rect 253 340 362 387
rect 88 330 362 340
rect 88 296 208 330
rect 242 296 362 330
rect 522 330 631 527
rect 522 313 560 330
rect 88 286 362 296
rect 550 296 560 313
rect 594 313 631 330
rect 594 296 604 313
rect 127 203 157 286
rect 292 203 322 286
rect 550 280 604 296
rect 561 139 591 280
rect 127 29 157 55
rect 292 29 322 55
rect 561 29 591 55
<< polycont >>
rect 208 296 242 330
rect 560 296 594 330
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 768 683
rect 43 584 77 649
rect 43 516 77 550
rect 43 448 77 482
rect 43 398 77 414
rect 208 584 242 600
rect 208 516 242 538
rect 208 448 242 482
rect 208 398 242 414
rect 373 584 407 600
rect 373 516 407 550
rect 477 586 511 602
rect 477 536 511 538
rect 642 586 744 602
rect 676 568 744 586
rect 642 536 676 552
rect 373 448 407 482
rect 43 330 339 350
rect 43 296 208 330
rect 242 296 339 330
rect 43 280 339 296
rect 373 346 407 414
rect 373 330 594 346
rect 373 296 560 330
rect 373 280 594 296
rect 43 180 77 196
rect 43 112 77 146
rect 43 17 77 78
rect 208 180 242 196
rect 208 128 242 146
rect 208 62 242 78
rect 373 180 407 280
rect 373 112 407 146
rect 373 62 407 78
rect 477 128 511 130
rect 477 64 511 80
rect 642 128 676 130
rect 642 64 676 80
rect 710 17 744 568
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
rect 208 550 242 572
rect 208 538 242 550
rect 477 552 511 572
rect 477 538 511 552
rect 208 112 242 128
rect 208 94 242 112
rect 477 114 511 128
rect 477 94 511 114
rect 642 114 676 128
rect 642 94 676 114
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
<< metal1 >>
rect 0 683 768 715
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 768 683
rect 0 617 768 649
rect 202 578 248 584
rect 471 578 517 584
rect 196 572 523 578
rect 196 538 208 572
rect 242 538 477 572
rect 511 538 523 572
rect 196 532 523 538
rect 202 526 248 532
rect 471 526 517 532
rect 202 134 248 140
rect 471 134 517 140
rect 196 128 523 134
rect 196 94 208 128
rect 242 94 477 128
rect 511 94 523 128
rect 196 88 523 94
rect 636 128 682 617
rect 636 94 642 128
rect 676 94 682 128
rect 202 82 248 88
rect 471 82 517 88
rect 636 82 682 94
rect 0 17 768 49
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
rect 0 -49 768 -17
<< labels >>
flabel locali 43 280 339 350 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 373 280 407 350 0 FreeSans 160 0 0 0 Y
port 2 nsew signal output
flabel metal1 0 -49 768 49 0 FreeSans 160 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 0 617 768 715 0 FreeSans 160 0 0 0 VPWR
port 6 nsew power bidirectional
flabel pwell 31 -17 65 17 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 31 649 65 683 0 FreeSans 160 0 0 0 VPB
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 768 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM
string MASKHINTS_PSDM
<< end >>
