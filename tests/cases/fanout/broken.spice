* A cell whose device has no model, so that ngspice fails
.subckt nokit_broken A Y VGND VNB VPB VPWR
X0 Y A VGND VNB nokit_fet w=1 l=0.15
.ends nokit_broken
