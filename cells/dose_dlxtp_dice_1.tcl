# dose_dlxtp_dice_1 device table
cell dose_dlxtp_dice_1
reference sky130_fd_sc_hs__dlxtp_1
pins D GATE Q VGND VNB VPB VPWR
latch Q GATE D
storage S0 S1 S2 S3
upset dose_dlxtp_st_1
# 22 sites: the fewest that the plan's columns take.
sites 22
# Top of the load grid in pF: dlxtp_1's top table load, as for
# dose_dlxtp_st_1, because the output inverter has dlxtp_1's widths.
load 0.23

# Topology: a DICE storage cell written on all four nodes.
#   clock      XPG0 XNG0  GN = !GATE, then XPG1 XNG1 GP = !GN
#   input      XPI XNI    DN = !D
#   pass       XNTk       Sk from D (k = 0, 2) or DN (k = 1, 3) while GATE is high
#   storage    XPSk XNSk  Sk pulled up through Sk-1 and down through Sk+1
#              (indices mod 4), so S0 and S2 hold D and S1 and S3 hold !D
#   output     XPO XNO    Q = !S3 = D
# A pulse on one node turns on one device in each neighbour, which then
# fights a device that the node beyond still holds on, so the neighbours
# move part way and pull the struck node back.
#
# The pass devices are nfets alone, as in an SRAM cell. With transmission
# gates, GN as well as GP, D, DN and the four storage nets cross the middle
# of the storage island, one more than the seven met1 tracks. A write
# succeeds on the nodes that fall: each n pass device pulls its node down
# against one storage pfet, and the falling nodes turn on the pfets that
# pull their partners up.
#
# Widths. Each n pass device shares its storage node's contact with the
# storage nfet there, and the input nfet shares DN with XNT3, so all take
# 0.64 um, the input pfet 1.0 um. The storage pfets take the least width,
# 0.42 um, because every write pulls a node down against one of them, and
# XNI holds DN low against two of them through XNT1 and XNT3. At 1.0 um a
# slow D (1.5 ns slew) written at ss, 125 C, 1.60 V needed more than the
# characteriser's 1 ns of setup; at 0.42 um it needs 0.64 ns, against
# 0.44 ns for dose_dlxtp_st_1. The clock inverters and the output
# inverter take the hs output widths (p 1.12 um, n 0.74 um), as in
# dose_dlxtp_st_1. Lengths are the gate's pair from lsweep at tt, 27 C,
# 1.8 V (nfet 0.15 um, pfet 0.165 um).
#      name   type       drain  gate  source bulk  w     l
device XPG0   pfet_01v8  GN     GATE  VPWR   VPB   1.12  0.165
device XNG0   nfet_01v8  GN     GATE  VGND   VNB   0.74  0.15
device XPG1   pfet_01v8  GP     GN    VPWR   VPB   1.12  0.165
device XNG1   nfet_01v8  GP     GN    VGND   VNB   0.74  0.15
device XPI    pfet_01v8  DN     D     VPWR   VPB   1.0   0.165
device XNI    nfet_01v8  DN     D     VGND   VNB   0.64  0.15
device XNT0   nfet_01v8  S0     GP    D      VNB   0.64  0.15
device XNT1   nfet_01v8  S1     GP    DN     VNB   0.64  0.15
device XNT2   nfet_01v8  S2     GP    D      VNB   0.64  0.15
device XNT3   nfet_01v8  S3     GP    DN     VNB   0.64  0.15
device XPS0   pfet_01v8  S0     S3    VPWR   VPB   0.42  0.165
device XNS0   nfet_01v8  S0     S1    VGND   VNB   0.64  0.15
device XPS1   pfet_01v8  S1     S0    VPWR   VPB   0.42  0.165
device XNS1   nfet_01v8  S1     S2    VGND   VNB   0.64  0.15
device XPS2   pfet_01v8  S2     S1    VPWR   VPB   0.42  0.165
device XNS2   nfet_01v8  S2     S3    VGND   VNB   0.64  0.15
device XPS3   pfet_01v8  S3     S2    VPWR   VPB   0.42  0.165
device XNS3   nfet_01v8  S3     S0    VGND   VNB   0.64  0.15
device XPO    pfet_01v8  Q      S3    VPWR   VPB   1.12  0.165
device XNO    nfet_01v8  Q      S3    VGND   VNB   0.74  0.15
