# dose_dlxtp_dice_1 device table
cell dose_dlxtp_dice_1
reference sky130_fd_sc_hs__dlxtp_1
pins D GATE Q VGND VNB VPB VPWR
latch Q GATE D
storage S0 S1 S2 S3
reference_storage a_592_149 a_386_326
upset dose_dlxtp_st_1
# 26 sites: the fewest that the plan's columns take.
sites 26
# Top of the load grid in pF: dlxtp_1's top table load, as for
# dose_dlxtp_st_1, because the output inverter has dlxtp_1's widths.
load 0.23

# Topology: a DICE storage cell written on all four nodes.
#   clock      XPG0 XNG0  GN = !GATE, then XPG1 XNG1 GP = !GN
#   input      XPI XNI    DN = !D
#   write      XTk XDk    a stack that pulls Sk down while GATE is high:
#              XDk on DN for S0 and S2, on D for S1 and S3
#   storage    XPSk XNSk  Sk pulled up through Sk-1 and down through Sk+1
#              (indices mod 4), so S0 and S2 hold D and S1 and S3 hold !D
#   output     XPO XNO    Q = !S3 = D
# A pulse on one node turns on one device in each neighbour, which then
# fights a device that the node beyond still holds on, so the neighbours
# move part way and pull the struck node back.
#
# Each write stack only pulls its node down, and the nodes that fall turn
# on the storage pfets that pull their partners up. D and DN therefore
# drive gates alone. Pass devices from D and DN were tried first: with D
# on the diffusion of two of them, D fed the storage nfet that held each
# node until the other pair turned over, and its charge grew with its slew
# to 224 fF at 1.5 ns (tt, the cell of commit b48461e). A DP = !DN line in
# place of D could not write at all, because DN, held low through the
# passes, never rose to turn DP over. Transmission gates put GN on the
# storage islands as well, one net more than the seven met1 tracks.
#
# Widths. XTk shares its node's contact with the storage nfet there, so
# both take 0.64 um, and XDk takes the same. XNI shares its source with
# XD3. The storage pfets take the least width, 0.42 um, because every
# write pulls a node down against one of them through two nfets in series.
# At 1.0 um, in the pass design, a slow D (1.5 ns slew) at ss, 125 C, 1.60
# V needed more than the characteriser's 1 ns of setup. The clock
# inverters and the output inverter take the hs output widths (p 1.12 um,
# n 0.74 um), as in dose_dlxtp_st_1, and XPI takes 1.0 um. Lengths are the
# gate's pair from lsweep at tt, 27 C, 1.8 V (nfet 0.15 um, pfet 0.165
# um).
#      name   type       drain  gate  source bulk  w     l
device XPG0   pfet_01v8  GN     GATE  VPWR   VPB   1.12  0.165
device XNG0   nfet_01v8  GN     GATE  VGND   VNB   0.74  0.15
device XPG1   pfet_01v8  GP     GN    VPWR   VPB   1.12  0.165
device XNG1   nfet_01v8  GP     GN    VGND   VNB   0.74  0.15
device XPI    pfet_01v8  DN     D     VPWR   VPB   1.0   0.165
device XNI    nfet_01v8  DN     D     VGND   VNB   0.64  0.15
device XT0    nfet_01v8  S0     GP    w0     VNB   0.64  0.15
device XD0    nfet_01v8  w0     DN    VGND   VNB   0.64  0.15
device XT1    nfet_01v8  S1     GP    w1     VNB   0.64  0.15
device XD1    nfet_01v8  w1     D     VGND   VNB   0.64  0.15
device XT2    nfet_01v8  S2     GP    w2     VNB   0.64  0.15
device XD2    nfet_01v8  w2     DN    VGND   VNB   0.64  0.15
device XT3    nfet_01v8  S3     GP    w3     VNB   0.64  0.15
device XD3    nfet_01v8  w3     D     VGND   VNB   0.64  0.15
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
