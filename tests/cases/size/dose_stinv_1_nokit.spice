* dose_stinv_1 as Magic extracted it, with every nfet renamed nokit_fet, a model that no kit has (sed s/sky130_fd_pr__nfet_01v8/nokit_fet/)
.subckt dose_stinv_1 A Y VGND VNB VPB VPWR
X0 VPWR Y nfb VNB nokit_fet ad=0.1155 pd=1.39 as=0.1134 ps=1.38 w=0.42 l=0.15
X1 VGND Y pfb VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.165
X2 pfb A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1568 pd=1.4 as=0.2968 ps=2.77 w=1.12 l=0.165
X3 nfb A VGND VNB nokit_fet ad=0.10915 pd=1.035 as=0.1998 ps=2.02 w=0.74 l=0.15
X4 Y A pfb VPB sky130_fd_pr__pfet_01v8 ad=0.2968 pd=2.77 as=0.1568 ps=1.4 w=1.12 l=0.165
X5 Y A nfb VNB nokit_fet ad=0.2035 pd=2.03 as=0.10915 ps=1.035 w=0.74 l=0.15
Cw0 A VGND 4.829e-17
Cw1 A VNB 2.0079e-16
Cw2 A VPB 8.247e-17
Cw3 A VPWR 6.613e-17
Cw4 A Y 8.659e-17
Cw5 A nfb 3.372e-17
Cw6 A pfb 4.653e-17
Cw7 VGND VNB 5.4519e-16
Cw8 VGND VPB 5.536e-17
Cw9 VGND VPWR 2.161e-16
Cw10 VGND Y 1.1354e-16
Cw11 VGND nfb 2.1333e-16
Cw12 VGND pfb 2.249e-17
Cw13 VNB VPB 7.2763e-16
Cw14 VNB VPWR 4.785e-16
Cw15 VNB Y 2.2511e-16
Cw16 VNB nfb 2.427e-17
Cw17 VNB pfb 9.4e-18
Cw18 VPB VPWR 1.3571e-16
Cw19 VPB Y 1.5729e-16
Cw20 VPB nfb 4.83e-18
Cw21 VPB pfb 2.514e-17
Cw22 VPWR Y 8.839e-17
Cw23 VPWR nfb 5.238e-17
Cw24 VPWR pfb 2.6667e-16
Cw25 Y nfb 1.0221e-16
Cw26 Y pfb 1.2178e-16
Cw27 nfb pfb 2.694e-17
.ends dose_stinv_1
