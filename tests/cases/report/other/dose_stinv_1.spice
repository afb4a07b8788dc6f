* A netlist that holds another cell under the file name of dose_stinv_1
.subckt nokit_inv A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends nokit_inv
