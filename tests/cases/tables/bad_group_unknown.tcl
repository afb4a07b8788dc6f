# Device on a group that is not defined
cell dose_case_1
pins A Y VGND VNB VPB VPWR
function Y {!A}
width stack_n 0.74
device XP0 pfet_01v8 Y A VPWR VPB 1.12    0.15
device XN0 nfet_01v8 Y A VGND VNB stack_m 0.15
