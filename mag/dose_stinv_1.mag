magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -38 332 614 704
<< pwell >>
rect 31 -17 65 17
<< nmos >>
rect 106 55 136 205
rect 195 55 225 205
rect 388 55 418 139
<< pmos >>
rect 105 377 138 611
rect 194 377 227 611
rect 387 527 420 611
<< ndiff >>
rect 52 181 106 205
rect 52 147 60 181
rect 94 147 106 181
rect 52 113 106 147
rect 52 79 60 113
rect 94 79 106 113
rect 52 55 106 79
rect 136 181 195 205
rect 136 147 149 181
rect 183 147 195 181
rect 136 113 195 147
rect 136 79 149 113
rect 183 79 195 113
rect 136 55 195 79
rect 225 181 280 205
rect 225 147 238 181
rect 272 147 280 181
rect 225 113 280 147
rect 225 79 238 113
rect 272 79 280 113
rect 225 55 280 79
rect 334 114 388 139
rect 334 80 342 114
rect 376 80 388 114
rect 334 55 388 80
rect 418 114 473 139
rect 418 80 431 114
rect 465 80 473 114
rect 418 55 473 80
<< pdiff >>
rect 52 584 105 611
rect 52 550 60 584
rect 94 550 105 584
rect 52 516 105 550
rect 52 482 60 516
rect 94 482 105 516
rect 52 448 105 482
rect 52 414 60 448
rect 94 414 105 448
rect 52 377 105 414
rect 138 584 194 611
rect 138 550 149 584
rect 183 550 194 584
rect 138 516 194 550
rect 138 482 149 516
rect 183 482 194 516
rect 138 448 194 482
rect 138 414 149 448
rect 183 414 194 448
rect 138 377 194 414
rect 227 584 280 611
rect 227 550 238 584
rect 272 550 280 584
rect 227 516 280 550
rect 334 586 387 611
rect 334 552 342 586
rect 376 552 387 586
rect 334 527 387 552
rect 420 586 473 611
rect 420 552 431 586
rect 465 552 473 586
rect 420 527 473 552
rect 227 482 238 516
rect 272 482 280 516
rect 227 448 280 482
rect 227 414 238 448
rect 272 414 280 448
rect 227 377 280 414
<< ndiffc >>
rect 60 147 94 181
rect 60 79 94 113
rect 149 147 183 181
rect 149 79 183 113
rect 238 147 272 181
rect 238 79 272 113
rect 342 80 376 114
rect 431 80 465 114
<< pdiffc >>
rect 60 550 94 584
rect 60 482 94 516
rect 60 414 94 448
rect 149 550 183 584
rect 149 482 183 516
rect 149 414 183 448
rect 238 550 272 584
rect 342 552 376 586
rect 431 552 465 586
rect 238 482 272 516
rect 238 414 272 448
<< poly >>
rect 105 611 138 637
rect 194 611 227 637
rect 387 611 420 637
rect 105 340 138 377
rect 194 340 227 377
rect 387 346 420 527
rect 105 330 227 340
rect 105 296 149 330
rect 183 296 227 330
rect 105 286 227 296
rect 377 330 431 346
rect 377 296 387 330
rect 421 296 431 330
rect 106 205 136 286
rect 195 205 225 286
rect 377 280 431 296
rect 388 139 418 280
rect 106 29 136 55
rect 195 29 225 55
rect 388 29 418 55
<< polycont >>
rect 149 296 183 330
rect 387 296 421 330
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 576 683
rect 60 584 94 649
rect 60 516 94 550
rect 60 448 94 482
rect 60 398 94 414
rect 149 584 183 600
rect 149 516 183 538
rect 149 448 183 482
rect 149 398 183 414
rect 238 584 272 600
rect 238 516 272 550
rect 342 586 376 602
rect 342 536 376 538
rect 431 586 533 602
rect 465 568 533 586
rect 431 536 465 552
rect 238 448 272 482
rect 60 330 204 350
rect 60 296 149 330
rect 183 296 204 330
rect 60 280 204 296
rect 238 346 272 414
rect 238 330 421 346
rect 238 296 387 330
rect 238 280 421 296
rect 60 181 94 197
rect 60 113 94 147
rect 60 17 94 79
rect 149 181 183 197
rect 149 128 183 147
rect 149 63 183 79
rect 238 181 272 280
rect 238 113 272 147
rect 238 63 272 79
rect 342 128 376 130
rect 342 64 376 80
rect 431 128 465 130
rect 431 64 465 80
rect 499 17 533 568
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 576 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 149 550 183 572
rect 149 538 183 550
rect 342 552 376 572
rect 342 538 376 552
rect 149 113 183 128
rect 149 94 183 113
rect 342 114 376 128
rect 342 94 376 114
rect 431 114 465 128
rect 431 94 465 114
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
<< metal1 >>
rect 0 683 576 715
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 576 683
rect 0 617 576 649
rect 143 578 189 584
rect 336 578 382 584
rect 137 572 388 578
rect 137 538 149 572
rect 183 538 342 572
rect 376 538 388 572
rect 137 532 388 538
rect 143 526 189 532
rect 336 526 382 532
rect 143 134 189 140
rect 336 134 382 140
rect 137 128 388 134
rect 137 94 149 128
rect 183 94 342 128
rect 376 94 388 128
rect 137 88 388 94
rect 425 128 471 617
rect 425 94 431 128
rect 465 94 471 128
rect 143 82 189 88
rect 336 82 382 88
rect 425 82 471 94
rect 0 17 576 49
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 576 17
rect 0 -49 576 -17
<< labels >>
flabel locali 60 280 204 350 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 238 280 272 350 0 FreeSans 160 0 0 0 Y
port 2 nsew signal output
flabel metal1 0 -49 576 49 0 FreeSans 160 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 0 617 576 715 0 FreeSans 160 0 0 0 VPWR
port 6 nsew power bidirectional
flabel pwell 31 -17 65 17 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 31 649 65 683 0 FreeSans 160 0 0 0 VPB
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 576 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM
string MASKHINTS_PSDM
<< end >>
