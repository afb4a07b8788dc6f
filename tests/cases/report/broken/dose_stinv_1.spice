* dose_stinv_1 with a device that has no model, so that ngspice fails
.subckt dose_stinv_1 A Y VGND VNB VPB VPWR
X0 Y A VGND VNB nokit_fet w=1 l=0.15
X1 Y A VPWR VPB nokit_fet w=1 l=0.15
.ends dose_stinv_1
