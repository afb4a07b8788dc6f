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
rect 110 55 140 203
rect 196 55 226 203
rect 386 55 416 139
<< pmos >>
rect 110 387 140 611
rect 196 387 226 611
rect 386 527 416 611
<< ndiff >>
rect 57 180 110 203
rect 57 146 65 180
rect 99 146 110 180
rect 57 112 110 146
rect 57 78 65 112
rect 99 78 110 112
rect 57 55 110 78
rect 140 180 196 203
rect 140 146 151 180
rect 185 146 196 180
rect 140 112 196 146
rect 140 78 151 112
rect 185 78 196 112
rect 140 55 196 78
rect 226 180 279 203
rect 226 146 237 180
rect 271 146 279 180
rect 226 112 279 146
rect 226 78 237 112
rect 271 78 279 112
rect 226 55 279 78
rect 333 114 386 139
rect 333 80 341 114
rect 375 80 386 114
rect 333 55 386 80
rect 416 114 469 139
rect 416 80 427 114
rect 461 80 469 114
rect 416 55 469 80
<< pdiff >>
rect 57 584 110 611
rect 57 550 65 584
rect 99 550 110 584
rect 57 516 110 550
rect 57 482 65 516
rect 99 482 110 516
rect 57 448 110 482
rect 57 414 65 448
rect 99 414 110 448
rect 57 387 110 414
rect 140 584 196 611
rect 140 550 151 584
rect 185 550 196 584
rect 140 516 196 550
rect 140 482 151 516
rect 185 482 196 516
rect 140 448 196 482
rect 140 414 151 448
rect 185 414 196 448
rect 140 387 196 414
rect 226 584 279 611
rect 226 550 237 584
rect 271 550 279 584
rect 226 516 279 550
rect 333 586 386 611
rect 333 552 341 586
rect 375 552 386 586
rect 333 527 386 552
rect 416 586 469 611
rect 416 552 427 586
rect 461 552 469 586
rect 416 527 469 552
rect 226 482 237 516
rect 271 482 279 516
rect 226 448 279 482
rect 226 414 237 448
rect 271 414 279 448
rect 226 387 279 414
<< ndiffc >>
rect 65 146 99 180
rect 65 78 99 112
rect 151 146 185 180
rect 151 78 185 112
rect 237 146 271 180
rect 237 78 271 112
rect 341 80 375 114
rect 427 80 461 114
<< pdiffc >>
rect 65 550 99 584
rect 65 482 99 516
rect 65 414 99 448
rect 151 550 185 584
rect 151 482 185 516
rect 151 414 185 448
rect 237 550 271 584
rect 341 552 375 586
rect 427 552 461 586
rect 237 482 271 516
rect 237 414 271 448
<< poly >>
rect 110 611 140 637
rect 196 611 226 637
rect 386 611 416 637
rect 110 340 140 387
rect 196 340 226 387
rect 386 346 416 527
rect 110 330 226 340
rect 110 296 151 330
rect 185 296 226 330
rect 110 286 226 296
rect 110 203 140 286
rect 196 203 226 286
rect 374 330 428 346
rect 374 296 384 330
rect 418 296 428 330
rect 374 280 428 296
rect 386 139 416 280
rect 110 29 140 55
rect 196 29 226 55
rect 386 29 416 55
<< polycont >>
rect 151 296 185 330
rect 384 296 418 330
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 576 683
rect 65 584 99 649
rect 65 516 99 550
rect 65 448 99 482
rect 65 398 99 414
rect 151 584 185 600
rect 151 516 185 538
rect 151 448 185 482
rect 151 398 185 414
rect 237 584 271 600
rect 237 516 271 550
rect 341 586 375 602
rect 341 536 375 538
rect 427 586 529 602
rect 461 568 529 586
rect 427 536 461 552
rect 237 448 271 482
rect 65 330 203 350
rect 65 296 151 330
rect 185 296 203 330
rect 65 280 203 296
rect 237 346 271 414
rect 237 330 418 346
rect 237 296 384 330
rect 237 280 418 296
rect 65 180 99 196
rect 65 112 99 146
rect 65 17 99 78
rect 151 180 185 196
rect 151 128 185 146
rect 151 62 185 78
rect 237 180 271 280
rect 237 112 271 146
rect 237 62 271 78
rect 341 128 375 130
rect 341 64 375 80
rect 427 128 461 130
rect 427 64 461 80
rect 495 17 529 568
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
rect 151 550 185 572
rect 151 538 185 550
rect 341 552 375 572
rect 341 538 375 552
rect 151 112 185 128
rect 151 94 185 112
rect 341 114 375 128
rect 341 94 375 114
rect 427 114 461 128
rect 427 94 461 114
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
rect 145 578 191 584
rect 335 578 381 584
rect 139 572 387 578
rect 139 538 151 572
rect 185 538 341 572
rect 375 538 387 572
rect 139 532 387 538
rect 145 526 191 532
rect 335 526 381 532
rect 145 134 191 140
rect 335 134 381 140
rect 139 128 387 134
rect 139 94 151 128
rect 185 94 341 128
rect 375 94 387 128
rect 139 88 387 94
rect 421 128 467 617
rect 421 94 427 128
rect 461 94 467 128
rect 145 82 191 88
rect 335 82 381 88
rect 421 82 467 94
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
flabel locali 65 280 203 350 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 237 280 271 350 0 FreeSans 160 0 0 0 Y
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
