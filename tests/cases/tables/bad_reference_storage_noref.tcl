# Storage nodes of a reference that the table does not name
cell dose_case_1
pins D GATE Q VGND VNB VPB VPWR
latch Q GATE D
storage M
reference_storage a_592_149
device XP0 pfet_01v8 M D VPWR VPB 1.12 0.15
device XN0 nfet_01v8 M D VGND VNB 0.74 0.15
