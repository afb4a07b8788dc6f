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
rect 133 55 163 203
rect 270 55 300 203
rect 511 55 541 203
rect 752 55 782 183
rect 888 55 918 183
rect 1025 55 1055 183
rect 1162 55 1192 183
rect 1402 55 1432 183
rect 1539 55 1569 183
rect 1675 55 1705 183
rect 1812 55 1842 183
rect 1949 55 1979 183
<< pmos >>
rect 132 387 165 611
rect 269 387 302 611
rect 510 387 543 611
rect 887 527 920 611
rect 1024 527 1057 611
rect 1401 411 1434 611
rect 1674 527 1707 611
rect 1811 527 1844 611
<< ndiff >>
rect 55 180 133 203
rect 55 146 63 180
rect 97 146 133 180
rect 55 112 133 146
rect 55 78 63 112
rect 97 78 133 112
rect 55 55 133 78
rect 163 180 270 203
rect 163 146 200 180
rect 234 146 270 180
rect 163 112 270 146
rect 163 78 200 112
rect 234 78 270 112
rect 163 55 270 78
rect 300 180 379 203
rect 300 146 337 180
rect 371 146 379 180
rect 300 112 379 146
rect 300 78 337 112
rect 371 78 379 112
rect 300 55 379 78
rect 433 180 511 203
rect 433 146 441 180
rect 475 146 511 180
rect 433 112 511 146
rect 433 78 441 112
rect 475 78 511 112
rect 433 55 511 78
rect 541 180 620 203
rect 541 146 578 180
rect 612 146 620 180
rect 541 112 620 146
rect 541 78 578 112
rect 612 78 620 112
rect 541 55 620 78
rect 674 170 752 183
rect 674 136 682 170
rect 716 136 752 170
rect 674 102 752 136
rect 674 68 682 102
rect 716 68 752 102
rect 674 55 752 68
rect 782 170 888 183
rect 782 136 818 170
rect 852 136 888 170
rect 782 102 888 136
rect 782 68 818 102
rect 852 68 888 102
rect 782 55 888 68
rect 918 170 1025 183
rect 918 136 955 170
rect 989 136 1025 170
rect 918 102 1025 136
rect 918 68 955 102
rect 989 68 1025 102
rect 918 55 1025 68
rect 1055 170 1162 183
rect 1055 136 1092 170
rect 1126 136 1162 170
rect 1055 102 1162 136
rect 1055 68 1092 102
rect 1126 68 1162 102
rect 1055 55 1162 68
rect 1192 170 1270 183
rect 1192 136 1228 170
rect 1262 136 1270 170
rect 1192 102 1270 136
rect 1192 68 1228 102
rect 1262 68 1270 102
rect 1192 55 1270 68
rect 1324 170 1402 183
rect 1324 136 1332 170
rect 1366 136 1402 170
rect 1324 102 1402 136
rect 1324 68 1332 102
rect 1366 68 1402 102
rect 1324 55 1402 68
rect 1432 170 1539 183
rect 1432 136 1469 170
rect 1503 136 1539 170
rect 1432 102 1539 136
rect 1432 68 1469 102
rect 1503 68 1539 102
rect 1432 55 1539 68
rect 1569 170 1675 183
rect 1569 136 1605 170
rect 1639 136 1675 170
rect 1569 102 1675 136
rect 1569 68 1605 102
rect 1639 68 1675 102
rect 1569 55 1675 68
rect 1705 170 1812 183
rect 1705 136 1742 170
rect 1776 136 1812 170
rect 1705 102 1812 136
rect 1705 68 1742 102
rect 1776 68 1812 102
rect 1705 55 1812 68
rect 1842 170 1949 183
rect 1842 136 1879 170
rect 1913 136 1949 170
rect 1842 102 1949 136
rect 1842 68 1879 102
rect 1913 68 1949 102
rect 1842 55 1949 68
rect 1979 170 2057 183
rect 1979 136 2015 170
rect 2049 136 2057 170
rect 1979 102 2057 136
rect 1979 68 2015 102
rect 2049 68 2057 102
rect 1979 55 2057 68
<< pdiff >>
rect 55 584 132 611
rect 55 550 63 584
rect 97 550 132 584
rect 55 516 132 550
rect 55 482 63 516
rect 97 482 132 516
rect 55 448 132 482
rect 55 414 63 448
rect 97 414 132 448
rect 55 387 132 414
rect 165 584 269 611
rect 165 550 200 584
rect 234 550 269 584
rect 165 516 269 550
rect 165 482 200 516
rect 234 482 269 516
rect 165 448 269 482
rect 165 414 200 448
rect 234 414 269 448
rect 165 387 269 414
rect 302 584 379 611
rect 302 550 337 584
rect 371 550 379 584
rect 302 516 379 550
rect 302 482 337 516
rect 371 482 379 516
rect 302 448 379 482
rect 302 414 337 448
rect 371 414 379 448
rect 302 387 379 414
rect 433 584 510 611
rect 433 550 441 584
rect 475 550 510 584
rect 433 516 510 550
rect 433 482 441 516
rect 475 482 510 516
rect 433 448 510 482
rect 433 414 441 448
rect 475 414 510 448
rect 433 387 510 414
rect 543 584 620 611
rect 543 550 578 584
rect 612 550 620 584
rect 543 516 620 550
rect 810 586 887 611
rect 810 552 818 586
rect 852 552 887 586
rect 810 527 887 552
rect 920 586 1024 611
rect 920 552 955 586
rect 989 552 1024 586
rect 920 527 1024 552
rect 1057 586 1134 611
rect 1057 552 1092 586
rect 1126 552 1134 586
rect 1057 527 1134 552
rect 1324 596 1401 611
rect 1324 562 1332 596
rect 1366 562 1401 596
rect 1324 528 1401 562
rect 543 482 578 516
rect 612 482 620 516
rect 543 448 620 482
rect 543 414 578 448
rect 612 414 620 448
rect 543 387 620 414
rect 1324 494 1332 528
rect 1366 494 1401 528
rect 1324 460 1401 494
rect 1324 426 1332 460
rect 1366 426 1401 460
rect 1324 411 1401 426
rect 1434 596 1511 611
rect 1434 562 1469 596
rect 1503 562 1511 596
rect 1434 528 1511 562
rect 1434 494 1469 528
rect 1503 494 1511 528
rect 1597 586 1674 611
rect 1597 552 1605 586
rect 1639 552 1674 586
rect 1597 527 1674 552
rect 1707 586 1811 611
rect 1707 552 1742 586
rect 1776 552 1811 586
rect 1707 527 1811 552
rect 1844 586 1921 611
rect 1844 552 1879 586
rect 1913 552 1921 586
rect 1844 527 1921 552
rect 1434 460 1511 494
rect 1434 426 1469 460
rect 1503 426 1511 460
rect 1434 411 1511 426
<< ndiffc >>
rect 63 146 97 180
rect 63 78 97 112
rect 200 146 234 180
rect 200 78 234 112
rect 337 146 371 180
rect 337 78 371 112
rect 441 146 475 180
rect 441 78 475 112
rect 578 146 612 180
rect 578 78 612 112
rect 682 136 716 170
rect 682 68 716 102
rect 818 136 852 170
rect 818 68 852 102
rect 955 136 989 170
rect 955 68 989 102
rect 1092 136 1126 170
rect 1092 68 1126 102
rect 1228 136 1262 170
rect 1228 68 1262 102
rect 1332 136 1366 170
rect 1332 68 1366 102
rect 1469 136 1503 170
rect 1469 68 1503 102
rect 1605 136 1639 170
rect 1605 68 1639 102
rect 1742 136 1776 170
rect 1742 68 1776 102
rect 1879 136 1913 170
rect 1879 68 1913 102
rect 2015 136 2049 170
rect 2015 68 2049 102
<< pdiffc >>
rect 63 550 97 584
rect 63 482 97 516
rect 63 414 97 448
rect 200 550 234 584
rect 200 482 234 516
rect 200 414 234 448
rect 337 550 371 584
rect 337 482 371 516
rect 337 414 371 448
rect 441 550 475 584
rect 441 482 475 516
rect 441 414 475 448
rect 578 550 612 584
rect 818 552 852 586
rect 955 552 989 586
rect 1092 552 1126 586
rect 1332 562 1366 596
rect 578 482 612 516
rect 578 414 612 448
rect 1332 494 1366 528
rect 1332 426 1366 460
rect 1469 562 1503 596
rect 1469 494 1503 528
rect 1605 552 1639 586
rect 1742 552 1776 586
rect 1879 552 1913 586
rect 1469 426 1503 460
<< poly >>
rect 132 611 165 637
rect 269 611 302 637
rect 510 611 543 637
rect 887 611 920 637
rect 1024 611 1057 637
rect 1401 611 1434 637
rect 1674 611 1707 637
rect 1811 611 1844 637
rect 132 346 165 387
rect 269 346 302 387
rect 510 346 543 387
rect 887 346 920 527
rect 1024 346 1057 527
rect 1401 346 1434 411
rect 1674 346 1707 527
rect 1811 346 1844 527
rect 122 330 176 346
rect 122 296 132 330
rect 166 296 176 330
rect 122 280 176 296
rect 259 330 313 346
rect 259 296 269 330
rect 303 296 313 330
rect 259 280 313 296
rect 500 330 554 346
rect 500 296 510 330
rect 544 296 554 330
rect 500 280 554 296
rect 740 330 794 346
rect 740 296 750 330
rect 784 296 794 330
rect 740 280 794 296
rect 876 330 930 346
rect 876 296 886 330
rect 920 296 930 330
rect 876 280 930 296
rect 1014 330 1068 346
rect 1014 296 1024 330
rect 1058 296 1068 330
rect 1014 280 1068 296
rect 1150 330 1204 346
rect 1150 296 1160 330
rect 1194 296 1204 330
rect 1150 280 1204 296
rect 1390 330 1444 346
rect 1390 296 1400 330
rect 1434 296 1444 330
rect 1390 280 1444 296
rect 1527 330 1581 346
rect 1527 296 1537 330
rect 1571 296 1581 330
rect 1527 280 1581 296
rect 1664 330 1718 346
rect 1664 296 1674 330
rect 1708 296 1718 330
rect 1664 280 1718 296
rect 1801 330 1855 346
rect 1801 296 1811 330
rect 1845 296 1855 330
rect 1801 280 1855 296
rect 1937 330 1991 346
rect 1937 296 1947 330
rect 1981 296 1991 330
rect 1937 280 1991 296
rect 133 203 163 280
rect 270 203 300 280
rect 511 203 541 280
rect 752 183 782 280
rect 888 183 918 280
rect 1025 183 1055 280
rect 1162 183 1192 280
rect 1402 183 1432 280
rect 1539 183 1569 280
rect 1675 183 1705 280
rect 1812 183 1842 280
rect 1949 183 1979 280
rect 133 29 163 55
rect 270 29 300 55
rect 511 29 541 55
rect 752 29 782 55
rect 888 29 918 55
rect 1025 29 1055 55
rect 1162 29 1192 55
rect 1402 29 1432 55
rect 1539 29 1569 55
rect 1675 29 1705 55
rect 1812 29 1842 55
rect 1949 29 1979 55
<< polycont >>
rect 132 296 166 330
rect 269 296 303 330
rect 510 296 544 330
rect 750 296 784 330
rect 886 296 920 330
rect 1024 296 1058 330
rect 1160 296 1194 330
rect 1400 296 1434 330
rect 1537 296 1571 330
rect 1674 296 1708 330
rect 1811 296 1845 330
rect 1947 296 1981 330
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
rect 63 584 97 600
rect 63 516 97 538
rect 63 448 97 482
rect 63 180 97 414
rect 200 584 234 649
rect 200 516 234 550
rect 200 448 234 482
rect 200 398 234 414
rect 337 584 371 600
rect 337 516 371 550
rect 337 448 371 482
rect 63 112 97 146
rect 132 330 166 346
rect 132 128 166 296
rect 269 330 303 350
rect 269 280 303 296
rect 200 180 234 196
rect 200 112 234 146
rect 63 62 97 78
rect 200 17 234 78
rect 337 180 371 414
rect 337 128 371 146
rect 337 62 371 78
rect 441 584 475 600
rect 441 516 475 550
rect 578 584 612 649
rect 818 586 852 602
rect 578 516 612 550
rect 441 448 475 482
rect 441 180 475 414
rect 510 330 544 464
rect 578 448 612 482
rect 578 398 612 414
rect 510 280 544 296
rect 750 330 784 538
rect 818 498 852 552
rect 955 586 989 649
rect 955 536 989 552
rect 1092 586 1126 602
rect 1332 596 1366 649
rect 750 280 784 296
rect 441 112 475 146
rect 441 62 475 78
rect 578 180 612 196
rect 578 112 612 146
rect 578 17 612 78
rect 682 102 716 136
rect 682 52 716 68
rect 818 170 852 316
rect 886 330 920 346
rect 886 276 920 296
rect 1024 330 1058 464
rect 1092 424 1126 552
rect 818 102 852 136
rect 818 52 852 68
rect 955 170 989 186
rect 955 102 989 136
rect 1024 128 1058 296
rect 1160 330 1194 538
rect 1332 528 1366 562
rect 1160 280 1194 296
rect 1092 170 1126 242
rect 1092 102 1126 136
rect 955 17 989 68
rect 1092 52 1126 68
rect 1228 170 1262 464
rect 1469 596 1503 612
rect 1605 586 1639 602
rect 1469 528 1503 562
rect 1332 460 1366 494
rect 1332 410 1366 426
rect 1400 330 1434 464
rect 1400 280 1434 296
rect 1469 460 1503 494
rect 1469 202 1503 426
rect 1537 330 1571 538
rect 1605 350 1639 552
rect 1742 586 1776 649
rect 1742 536 1776 552
rect 1879 586 1913 602
rect 1674 330 1708 390
rect 1537 280 1571 296
rect 1228 102 1262 136
rect 1228 52 1262 68
rect 1332 170 1366 186
rect 1332 102 1366 136
rect 1332 17 1366 68
rect 1674 202 1708 296
rect 1811 280 1845 296
rect 1879 276 1913 552
rect 1947 330 1981 538
rect 1947 280 1981 296
rect 1469 102 1503 136
rect 1469 52 1503 68
rect 1605 170 1639 186
rect 1742 170 1776 186
rect 1605 128 1639 136
rect 1605 52 1639 68
rect 1742 102 1776 136
rect 1742 17 1776 68
rect 1879 102 1913 136
rect 1879 52 1913 68
rect 2015 170 2049 464
rect 2015 102 2049 136
rect 2015 52 2049 68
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
rect 63 550 97 572
rect 63 538 97 550
rect 132 94 166 128
rect 337 112 371 128
rect 337 94 371 112
rect 510 464 544 498
rect 750 538 784 572
rect 818 464 852 498
rect 1024 464 1058 498
rect 818 316 852 350
rect 682 170 716 202
rect 682 168 716 170
rect 886 242 920 276
rect 1092 390 1126 424
rect 1160 538 1194 572
rect 1228 464 1262 498
rect 1024 94 1058 128
rect 1092 242 1126 276
rect 1400 464 1434 498
rect 1537 538 1571 572
rect 1605 316 1639 350
rect 1674 390 1708 424
rect 1469 170 1503 202
rect 1811 330 1845 350
rect 1811 316 1845 330
rect 1947 538 1981 572
rect 2015 464 2049 498
rect 1879 242 1913 276
rect 1469 168 1503 170
rect 1674 168 1708 202
rect 1605 102 1639 128
rect 1605 94 1639 102
rect 1879 170 1913 202
rect 1879 168 1913 170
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
rect 51 572 1993 578
rect 51 538 63 572
rect 97 538 750 572
rect 784 538 1160 572
rect 1194 538 1537 572
rect 1571 538 1947 572
rect 1981 538 1993 572
rect 51 532 1993 538
rect 498 498 1070 504
rect 498 464 510 498
rect 544 464 818 498
rect 852 464 1024 498
rect 1058 464 1070 498
rect 498 458 1070 464
rect 1216 498 2061 504
rect 1216 464 1228 498
rect 1262 464 1400 498
rect 1434 464 2015 498
rect 2049 464 2061 498
rect 1216 458 2061 464
rect 1080 424 1720 430
rect 1080 390 1092 424
rect 1126 390 1674 424
rect 1708 390 1720 424
rect 1080 384 1720 390
rect 806 350 1857 356
rect 806 316 818 350
rect 852 316 1605 350
rect 1639 316 1811 350
rect 1845 316 1857 350
rect 806 310 1857 316
rect 874 276 1925 282
rect 874 242 886 276
rect 920 242 1092 276
rect 1126 242 1879 276
rect 1913 242 1925 276
rect 874 236 1925 242
rect 670 202 1515 208
rect 670 168 682 202
rect 716 168 1469 202
rect 1503 168 1515 202
rect 670 162 1515 168
rect 1662 202 1925 208
rect 1662 168 1674 202
rect 1708 168 1879 202
rect 1913 168 1925 202
rect 1662 162 1925 168
rect 120 128 383 134
rect 120 94 132 128
rect 166 94 337 128
rect 371 94 383 128
rect 120 88 383 94
rect 1012 128 1651 134
rect 1012 94 1024 128
rect 1058 94 1605 128
rect 1639 94 1651 128
rect 1012 88 1651 94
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
flabel locali 1228 52 1262 498 0 FreeSans 160 0 0 0 D
port 1 nsew signal input
flabel locali 269 280 303 350 0 FreeSans 160 0 0 0 GATE
port 2 nsew signal input
flabel locali 441 62 475 600 0 FreeSans 160 0 0 0 Q
port 3 nsew signal output
flabel metal1 0 -49 2112 49 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 617 2112 715 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel pwell 31 -17 65 17 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 31 649 65 683 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 2112 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM
string MASKHINTS_PSDM
<< end >>
