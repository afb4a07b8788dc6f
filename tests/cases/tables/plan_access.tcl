# Five inputs, each on two gates either side of pin P, for the pin access window
cell dose_case_2
pins A B C D E P Y VGND VNB VPB VPWR
function Y {!P}
sites 80
device XPA pfet_01v8 VPWR A VPWR VPB 0.42 0.15
device XQA pfet_01v8 VPWR A VPWR VPB 0.42 0.15
device XPB pfet_01v8 VPWR B VPWR VPB 0.42 0.15
device XQB pfet_01v8 VPWR B VPWR VPB 0.42 0.15
device XPC pfet_01v8 VPWR C VPWR VPB 0.42 0.15
device XQC pfet_01v8 VPWR C VPWR VPB 0.42 0.15
device XPD pfet_01v8 VPWR D VPWR VPB 0.42 0.15
device XQD pfet_01v8 VPWR D VPWR VPB 0.42 0.15
device XPE pfet_01v8 VPWR E VPWR VPB 0.42 0.15
device XQE pfet_01v8 VPWR E VPWR VPB 0.42 0.15
device XPP pfet_01v8 Y P VPWR VPB 0.42 0.15
device XN0 nfet_01v8 Y A VGND VNB 0.42 0.15
