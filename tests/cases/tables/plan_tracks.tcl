# Eight inputs, each on two gates far apart, for the track count
cell dose_case_1
pins A B C D E F G H Y VGND VNB VPB VPWR
function Y {!A}
device XP1 pfet_01v8 VPWR A VPWR VPB 0.42 0.15
device XP2 pfet_01v8 VPWR B VPWR VPB 0.42 0.15
device XP3 pfet_01v8 VPWR C VPWR VPB 0.42 0.15
device XP4 pfet_01v8 VPWR D VPWR VPB 0.42 0.15
device XP5 pfet_01v8 VPWR E VPWR VPB 0.42 0.15
device XP6 pfet_01v8 VPWR F VPWR VPB 0.42 0.15
device XP7 pfet_01v8 VPWR G VPWR VPB 0.42 0.15
device XP8 pfet_01v8 VPWR H VPWR VPB 0.42 0.15
device XP9 pfet_01v8 VPWR A VPWR VPB 0.42 0.15
device XP10 pfet_01v8 VPWR B VPWR VPB 0.42 0.15
device XP11 pfet_01v8 VPWR C VPWR VPB 0.42 0.15
device XP12 pfet_01v8 VPWR D VPWR VPB 0.42 0.15
device XP13 pfet_01v8 VPWR E VPWR VPB 0.42 0.15
device XP14 pfet_01v8 VPWR F VPWR VPB 0.42 0.15
device XP15 pfet_01v8 VPWR G VPWR VPB 0.42 0.15
device XP16 pfet_01v8 VPWR H VPWR VPB 0.42 0.15
device XN0 nfet_01v8 Y A VGND VNB 0.42 0.15
