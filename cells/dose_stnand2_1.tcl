# dose_stnand2_1 device table
cell dose_stnand2_1
reference sky130_fd_sc_hs__nand2_1
pins A B Y VGND VNB VPB VPWR
function Y {!(A & B)}
sites 10
# Top of the load grid in pF: half of nand2_1's top table load (0.225 pF),
# because each side of the output has twice nand2_1's devices in series.
load 0.11

# Topology: the Schmitt inverter with each half of its stacks made a NAND2.
#   half     pull-down (series)       pull-up (parallel)     feedback
#   outer    XN0A, XN0B  VGND-nfb     XP0A, XP0B  VPWR-pfb   XN2 nfb-VPWR
#   inner    XN1A, XN1B  nfb-Y        XP1A, XP1B  pfb-Y      XP2 pfb-VGND
# Each input has a device in both halves, so A alone, B alone and both
# together all see hysteresis. The pull-down is four nfets in series; that is
# the price of the feedback node. Stack widths start at the hs nand2_1 widths
# (p 1.12 um, n 0.74 um), so A and B each load like two hs inputs.
# Feedback devices start at 0.42 um, as in dose_stinv_1. Lengths are the
# gate's pair from lsweep at tt, 27 C, 1.8 V, as in dose_stinv_1 (nfet
# 0.15 um, the limiting device, and pfet 0.165 um, the shortest length whose
# |Vth| reaches the nfet's). The width lines are the sizing loop's
# variables. Each stack is drawn as one island of shared or bare diffusion,
# so its four devices take one width.
# The n stack is 0.10 um wider than nand2_1's, because with 0.74 um the
# 0.4 V SNM at ff, -40 C fell just under 15 % at three sigmas: the four
# series nfets held the threshold over VDD/2. The wider stack lowers the
# threshold and the nfet mismatch, and costs about 0.5 points of the
# hysteresis at ss, 125 C, 1.6 V at three sigmas.
width stack_p     1.14
width stack_n     0.84
width feedback_p  0.42
width feedback_n  0.42

#      name  type       drain gate source bulk  w           l
device XN0A  nfet_01v8  n0    A    VGND   VNB   stack_n     0.15
device XN0B  nfet_01v8  nfb   B    n0     VNB   stack_n     0.15
device XN1A  nfet_01v8  n1    A    nfb    VNB   stack_n     0.15
device XN1B  nfet_01v8  Y     B    n1     VNB   stack_n     0.15
device XP0A  pfet_01v8  pfb   A    VPWR   VPB   stack_p     0.165
device XP0B  pfet_01v8  pfb   B    VPWR   VPB   stack_p     0.165
device XP1A  pfet_01v8  Y     A    pfb    VPB   stack_p     0.165
device XP1B  pfet_01v8  Y     B    pfb    VPB   stack_p     0.165
device XP2   pfet_01v8  VGND  Y    pfb    VPB   feedback_p  0.165
device XN2   nfet_01v8  VPWR  Y    nfb    VNB   feedback_n  0.15
