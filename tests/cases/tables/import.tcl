# Stacks on the groups of another table, feedback on its own group
cell dose_case_2
pins A Y VGND VNB VPB VPWR
function Y {!A}
width feedback_p 0.5
device XP2 pfet_01v8 VGND Y pfb  VPB feedback_p 0.165
widths groups
device XP0 pfet_01v8 pfb  A VPWR VPB stack_p    0.165
device XP1 pfet_01v8 Y    A pfb  VPB stack_p    0.165
device XN0 nfet_01v8 nfb  A VGND VNB stack_n    0.15
device XN1 nfet_01v8 Y    A nfb  VNB stack_n    0.15
device XN2 nfet_01v8 VPWR Y nfb  VNB 0.42       0.15
