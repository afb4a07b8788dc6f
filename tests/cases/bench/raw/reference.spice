* A reference netlist whose pins differ from dose_stnand2_1's, for tests/bench.test
.subckt sky130_fd_sc_hs__nand2_1 A C Y VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends sky130_fd_sc_hs__nand2_1
