* A subcircuit without a VPB port, for tests/reference.test
.subckt nokit_inv_1 VNB VPWR VGND Y A
X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends
