# dose_dlxtp_st_1 device table
cell dose_dlxtp_st_1
reference sky130_fd_sc_hs__dlxtp_1
pins D GATE Q VGND VNB VPB VPWR
latch Q GATE D
sites 21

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
# take 0.42 um, as in dose_stinv_1, because they load M and slow the
# writing of a 0 (table below).
# The first clock inverter and the output inverter take the hs output
# widths (p 1.12 um, n 0.74 um). Lengths are the lsweep choice, as in
# dose_stinv_1: pfets at 0.545 um, nfets at 0.15 um.
#
# Write time at ss, 125 C, 1.60 V, extracted, 2 fF on Q, D set 3 ns or more before
# GATE rises (pulse widths tried in steps of 0.1 ns):
#   feedback widths       a 1 is written by   a 0 is written by
#   p 1.0, n 0.64         0.4 ns, not 0.3     0.9 ns, not 0.8
#   p 0.42, n 0.42        0.4 ns, not 0.3     0.8 ns, not 0.7
# so a 1 ns GATE pulse writes either value. A wider pass pfet (p 1.14 um,
# n 0.5 um) left no met1 track for GP.
#      name   type       drain  gate  source bulk  w     l
device XPI    pfet_01v8  DN     D     VPWR   VPB   1.0   0.545
device XNI    nfet_01v8  DN     D     VGND   VNB   0.64  0.15
device XPG0   pfet_01v8  GN     GATE  VPWR   VPB   1.12  0.545
device XNG0   nfet_01v8  GN     GATE  VGND   VNB   0.74  0.15
device XPG1   pfet_01v8  GP     GN    VPWR   VPB   1.0   0.545
device XNG1   nfet_01v8  GP     GN    VGND   VNB   0.64  0.15
device XPT    pfet_01v8  M      GN    DN     VPB   1.0   0.545
device XNT    nfet_01v8  M      GP    DN     VNB   0.64  0.15
device XP0    pfet_01v8  pfb    QI    VPWR   VPB   1.0   0.545
device XP1    pfet_01v8  pclk   QI    pfb    VPB   1.0   0.545
device XP3    pfet_01v8  M      GP    pclk   VPB   1.0   0.545
device XP2    pfet_01v8  VGND   M     pfb    VPB   0.42  0.545
device XN0    nfet_01v8  nfb    QI    VGND   VNB   0.64  0.15
device XN1    nfet_01v8  nclk   QI    nfb    VNB   0.64  0.15
device XN3    nfet_01v8  M      GN    nclk   VNB   0.64  0.15
device XN2    nfet_01v8  VPWR   M     nfb    VNB   0.42  0.15
device XPF    pfet_01v8  QI     M     VPWR   VPB   1.0   0.545
device XNF    nfet_01v8  QI     M     VGND   VNB   0.64  0.15
device XPO    pfet_01v8  Q      M     VPWR   VPB   1.12  0.545
device XNO    nfet_01v8  Q      M     VGND   VNB   0.74  0.15
