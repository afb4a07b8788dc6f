# Imported nfet group on a pfet
cell dose_case_2
pins A Y VGND VNB VPB VPWR
function Y {!A}
widths groups
device XP0 pfet_01v8 Y A VPWR VPB stack_n 0.165
device XN0 nfet_01v8 Y A VGND VNB stack_n 0.15
