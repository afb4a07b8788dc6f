# dose_stbuf_2 device table
cell dose_stbuf_2
reference sky130_fd_sc_hs__buf_2
pins A X VGND VNB VPB VPWR
function X {A}
sites 12
# Top of the load grid in pF: buf_2's top table load (0.355 pF), because
# the output inverter has buf_2's output widths.
load 0.35

# Topology: the Schmitt inverter of dose_stinv_1 as a stage S = !A, and an
# output inverter X = !S in two fingers.
#   half     pull-down            pull-up              feedback
#   outer    XN0  VGND-nfb        XP0  VPWR-pfb        XN2 nfb-VPWR
#   inner    XN1  nfb-S           XP1  pfb-S           XP2 pfb-VGND
#   output   XN3A, XN3B  X-VGND   XP3A, XP3B  X-VPWR
# The stage takes dose_stinv_1's width groups (stacks p 1.17 um, n 0.75 um,
# feedback 0.42 um since its sizing run), so A loads about like one hs
# input and the stage follows the inverter's sizing. The output fingers
# keep their own widths, p 1.12 um and n 0.74 um each, which together give
# buf_2's output widths. Fingers that equal the stage's stacks share its
# supply contacts. The sized stage no longer does, so the output sits in
# an island of its own and the cell takes 12 sites, where it took 10.
# This is the block's repair and clock buffer, and it drives several
# latch GATE pins (p 1.12 um, n 0.74 um each on dose_dlxtp_st_1).
# Lengths are the gate's pair from lsweep at tt, 27 C, 1.8 V, as in
# dose_stinv_1 (nfet 0.15 um, the limiting device, and pfet 0.165 um, the
# shortest length whose |Vth| reaches the nfet's).
widths dose_stinv_1

#      name   type       drain gate source bulk  w           l
device XP0    pfet_01v8  pfb   A    VPWR   VPB   stack_p     0.165
device XP1    pfet_01v8  S     A    pfb    VPB   stack_p     0.165
device XP2    pfet_01v8  VGND  S    pfb    VPB   feedback_p  0.165
device XN0    nfet_01v8  nfb   A    VGND   VNB   stack_n     0.15
device XN1    nfet_01v8  S     A    nfb    VNB   stack_n     0.15
device XN2    nfet_01v8  VPWR  S    nfb    VNB   feedback_n  0.15
device XP3A   pfet_01v8  X     S    VPWR   VPB   1.12        0.165
device XP3B   pfet_01v8  X     S    VPWR   VPB   1.12        0.165
device XN3A   nfet_01v8  X     S    VGND   VNB   0.74        0.15
device XN3B   nfet_01v8  X     S    VGND   VNB   0.74        0.15
