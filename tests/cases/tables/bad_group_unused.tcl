# Group that no device uses
cell dose_case_1
pins A Y VGND VNB VPB VPWR
function Y {!A}
width stack_n 0.74
width spare   0.5
device XP0 pfet_01v8 Y A VPWR VPB 1.12    0.15
device XN0 nfet_01v8 Y A VGND VNB stack_n 0.15
