* A subcircuit with a resistor card, which the writer does not read, for tests/reference.test
.subckt nokit_inv_1 VNB VPB VPWR VGND Y A
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
R0 A Y 100
.ends
