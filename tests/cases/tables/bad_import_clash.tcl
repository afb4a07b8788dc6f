# Own group with the name of an imported one, defined first
cell dose_case_2
pins A Y VGND VNB VPB VPWR
function Y {!A}
width stack_n 0.64
widths groups
device XP0 pfet_01v8 Y A VPWR VPB stack_p 0.165
device XN0 nfet_01v8 Y A VGND VNB stack_n 0.15
