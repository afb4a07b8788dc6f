# Two split gates whose nets cross, with no node column on either gate net
cell dose_case_1
pins A B Y VGND VNB VPB VPWR
function Y {!(A & B)}
device XP0 pfet_01v8 Y A VPWR VPB 1.0 0.545
device XN0 nfet_01v8 Y B VGND VNB 0.64 0.15
device XP1 pfet_01v8 Y B VPWR VPB 1.0 0.545
device XN1 nfet_01v8 Y A VGND VNB 0.64 0.15
