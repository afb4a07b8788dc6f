# An upset line without storage nodes
cell dose_case_1
reference sky130_fd_sc_hs__dlxtp_1
pins D GATE Q VGND VNB VPB VPWR
latch Q GATE D
device XP0 pfet_01v8 M D VPWR VPB 1.12 0.15
device XN0 nfet_01v8 M D VGND VNB 0.74 0.15
device XP1 pfet_01v8 Q M VPWR VPB 1.12 0.15
device XN1 nfet_01v8 Q M VGND VNB 0.74 0.15
upset bad_latch_twice
