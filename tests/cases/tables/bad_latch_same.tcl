# Latch whose enable is its data
cell dose_case_1
pins D GATE Q VGND VNB VPB VPWR
device XP0 pfet_01v8 Q D VPWR VPB 1.12 0.15
device XN0 nfet_01v8 Q D VGND VNB 0.74 0.15
latch Q D D
