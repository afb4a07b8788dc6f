* A subcircuit with capacitors and no devices, for tests/reference.test
.subckt nokit_inv_1 VNB VPB VPWR VGND Y A
C0 Y A 0.07361f
.ends
