# Width groups, one of them on two devices
cell dose_case_1
pins A Y VGND VNB VPB VPWR
function Y {!A}
width stack_p     1.12
width stack_n     0.74
width feedback_n  0.42
device XP0 pfet_01v8 pfb  A VPWR VPB stack_p    0.165
device XP1 pfet_01v8 Y    A pfb  VPB stack_p    0.165
device XP2 pfet_01v8 VGND Y pfb  VPB 0.42       0.165
device XN0 nfet_01v8 nfb  A VGND VNB stack_n    0.15
device XN1 nfet_01v8 Y    A nfb  VNB stack_n    0.15
device XN2 nfet_01v8 VPWR Y nfb  VNB feedback_n 0.15
