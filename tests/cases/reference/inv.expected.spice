* nokit_inv_1, written by layout/extract_reference.tcl from the sky130hs GDS, capacitance only
.subckt nokit_inv_1 A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.3304 pd=2.83 as=0.3864 ps=2.93 w=1.12 l=0.15
X1 Y A a_20_10 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.2109 pd=2.05 as=0.0888 ps=0.98 w=0.74 l=0.15
X2 a_20_10 A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0888 pd=0.98 as=0.2627 ps=2.19 w=0.74 l=0.15
Cw0 A Y 8.361e-17
Cw1 VGND VNB 2.6936e-16
Cw2 VGND a_20_10 1.5e-17
Cw3 VPB VPWR 7.334e-17
Cw4 Y m1_5_5 1.2e-17
Rfloat0 m1_5_5 0 1e15
.ends nokit_inv_1
