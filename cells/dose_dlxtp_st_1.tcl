# dose_dlxtp_st_1 device table
cell dose_dlxtp_st_1
reference sky130_fd_sc_hs__dlxtp_1
pins D GATE Q VGND VNB VPB VPWR
latch Q GATE D
# Storage nodes for the Qcrit bench: M holds !D and QI holds D. In the
# extracted dlxtp_1, a_592_149 is driven from !D by a clocked inverter
# while GATE is high and holds D, and a_386_326 is its inverse, which
# drives Q.
storage M QI
reference_storage a_592_149 a_386_326
# 19 sites: 18 held the devices, but the router could not reach D under
# the straps there, and the plan that keeps a track free over each pin
# needs one more supply column (layout/dose_dlxtp_st_1.tcl).
sites 19
# Top of the load grid in pF: dlxtp_1's top table load (0.226 pF), because
# the output inverter has dlxtp_1's output widths.
load 0.23

# Topology: a transmission-gate latch with a clocked Schmitt keeper.
#   input      XPI XNI    DN = !D, so the storage node never sees the wire outside
#   clock      XPG0 XNG0  GN = !GATE, then XPG1 XNG1 GP = !GN
#   pass       XPT XNT    DN to M while GATE is high (XPT on GN, XNT on GP)
#   keeper     XP0 XP1 XN0 XN1 on QI, with feedback XP2 XN2 on M, as in
#              dose_stinv_1; XP3 (on GP) and XN3 (on GN) sit between the
#              stacks and M, so the keeper is off while GATE is high
#   forward    XPF XNF    QI = !M, the keeper's input
#   output     XPO XNO    Q = !M = D; Q is outside the loop, as in dlxtp_1
# The clock devices sit next to M, not next to the rails: at the rails, XP2
# and XN2 would still reach M through the stacks while the keeper is off.
#
# Widths. The pass gate and the input inverter take p 1.0 um and n 0.64 um,
# the most that a split gate holds: its two poly contacts need
# p + n <= 1.645 um. The plan draws the input inverter, the pass gate,
# XP3/XN3 and the second clock inverter on shared contacts, so they take
# one width, as do XPF/XNF with XP0/XN0 and XP1/XN1. The keeper stacks stay
# at those widths: the keeper is off while M is written, so its stacks cost
# no write time. The feedback devices XP2 and XN2 have their own island and
# take 0.42 um, as in dose_stinv_1. At p 1.0 um and n 0.64 um they write
# no faster (table below).
# The first clock inverter and the output inverter take the hs output
# widths (p 1.12 um, n 0.74 um). Lengths are the gate's pair from lsweep at
# tt, 27 C, 1.8 V, as in dose_stinv_1 (nfet 0.15 um, the limiting device,
# and pfet 0.165 um, the shortest length whose |Vth| reaches the nfet's).
#
# Write time at ss, 125 C, 1.60 V, extracted with pfets at 0.165 um, 2 fF
# on Q. D is set 3 ns before GATE rises and changed back 3 ns after, and Q
# is read 9.9 ns after GATE rose. Pulse widths were tried in steps of
# 0.01 ns, with the 50 ps edges of bench/dose_dlxtp_st_1_write.sp.
#   feedback widths       a 1 is written by     a 0 is written by
#   p 1.0, n 0.64         0.16 ns, not 0.15     0.26 ns, not 0.25
#   p 0.42, n 0.42        0.16 ns, not 0.15     0.26 ns, not 0.25
# So a 1 ns GATE pulse writes either value. With every p 1.0 um device at
# 1.14 um and every n 0.64 um device at 0.5 um, the plan finds no met1 track
# for GP.
#      name   type       drain  gate  source bulk  w     l
device XPI    pfet_01v8  DN     D     VPWR   VPB   1.0   0.165
device XNI    nfet_01v8  DN     D     VGND   VNB   0.64  0.15
device XPG0   pfet_01v8  GN     GATE  VPWR   VPB   1.12  0.165
device XNG0   nfet_01v8  GN     GATE  VGND   VNB   0.74  0.15
device XPG1   pfet_01v8  GP     GN    VPWR   VPB   1.0   0.165
device XNG1   nfet_01v8  GP     GN    VGND   VNB   0.64  0.15
device XPT    pfet_01v8  M      GN    DN     VPB   1.0   0.165
device XNT    nfet_01v8  M      GP    DN     VNB   0.64  0.15
device XP0    pfet_01v8  pfb    QI    VPWR   VPB   1.0   0.165
device XP1    pfet_01v8  pclk   QI    pfb    VPB   1.0   0.165
device XP3    pfet_01v8  M      GP    pclk   VPB   1.0   0.165
device XP2    pfet_01v8  VGND   M     pfb    VPB   0.42  0.165
device XN0    nfet_01v8  nfb    QI    VGND   VNB   0.64  0.15
device XN1    nfet_01v8  nclk   QI    nfb    VNB   0.64  0.15
device XN3    nfet_01v8  M      GN    nclk   VNB   0.64  0.15
device XN2    nfet_01v8  VPWR   M     nfb    VNB   0.42  0.15
device XPF    pfet_01v8  QI     M     VPWR   VPB   1.0   0.165
device XNF    nfet_01v8  QI     M     VGND   VNB   0.64  0.15
device XPO    pfet_01v8  Q      M     VPWR   VPB   1.12  0.165
device XNO    nfet_01v8  Q      M     VGND   VNB   0.74  0.15
