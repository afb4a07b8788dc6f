# Storage nodes in a gate table
cell dose_case_1
pins A Y VGND VNB VPB VPWR
function Y {!A}
storage Y
device XP0 pfet_01v8 Y A VPWR VPB 1.12 0.15
device XN0 nfet_01v8 Y A VGND VNB 0.74 0.15
