# Device on a group defined below it
cell dose_case_1
pins A Y VGND VNB VPB VPWR
function Y {!A}
device XP0 pfet_01v8 Y A VPWR VPB 1.12    0.15
device XN0 nfet_01v8 Y A VGND VNB stack_n 0.15
width stack_n 0.74
