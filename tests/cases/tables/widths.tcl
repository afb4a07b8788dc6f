# Widths at each model boundary
cell dose_case_1
pins A Y VGND VNB VPB VPWR
function Y {!A}
device XN36  nfet_01v8 Y A VGND VNB 0.36  0.15
device XN415 nfet_01v8 Y A VGND VNB 0.415 0.15
device XN42  nfet_01v8 Y A VGND VNB 0.42  0.15
device XP42  pfet_01v8 Y A VPWR VPB 0.42  0.15
