# Two inputs, which the threshold command refuses
cell dose_case_2
pins A B Y VGND VNB VPB VPWR
function Y {!(A & B)}
device XP0 pfet_01v8 Y A VPWR VPB 0.42 0.15
device XP1 pfet_01v8 Y B VPWR VPB 0.42 0.15
device XN0 nfet_01v8 Y A mid VNB 0.42 0.15
device XN1 nfet_01v8 mid B VGND VNB 0.42 0.15
