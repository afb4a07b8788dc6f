# Group over a pfet and an nfet
cell dose_case_1
pins A Y VGND VNB VPB VPWR
function Y {!A}
width stack 0.74
device XP0 pfet_01v8 Y A VPWR VPB stack 0.15
device XN0 nfet_01v8 Y A VGND VNB stack 0.15
