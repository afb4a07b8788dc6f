* Switch inverter with a 100 fF output capacitor, for the fan-out-of-four power test
.subckt nokit_switch A Y VGND VNB VPB VPWR
Spull VPWR Y VPWR A pull
Spush Y VGND A VGND push
Cout Y VGND 100f
.model pull sw vt=0.9 vh=0.01 ron=1k roff=1e12
.model push sw vt=0.9 vh=0.01 ron=1k roff=1e12
.ends nokit_switch
