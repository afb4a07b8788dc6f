* A made-up inverter with two nfets in series, in the shape of Magic's flat netlist, for tests/reference.test

.subckt nokit_inv_1 VNB VPB VPWR VGND Y A
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.3304 pd=2.83 as=0.3864 ps=2.93
+ w=1.12 l=0.15
X1 Y A a_20_10# VNB sky130_fd_pr__nfet_01v8_lvt ad=0.2109 pd=2.05 as=0.0888 ps=0.98 w=0.74 l=0.15
X2 a_20_10# A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0888 pd=0.98 as=0.2627 ps=2.19 w=0.74 l=0.15
C0 VPWR VPB 0.07334f
C1 Y A 0.07361f
C2 A Y 0.01f
C3 VGND VGND 0.5f
C4 A VPB 0
C5 VGND VNB 0.26936f $ **FLOATING
C6 Y m1_5_5# 12a
C7 a_20_10# VGND 1.5e-17
.ends
