# dose_maj3_1 device table
cell dose_maj3_1
reference sky130_fd_sc_hs__maj3_1
pins A B C X VGND VNB VPB VPWR
function X {(A & B) | (B & C) | (C & A)}
sites 28
# Top of the load grid in pF: half of maj3_1's top table load (0.217 pF),
# because the output pulls up through two pfets in series.
load 0.11

# Topology: a Schmitt inverter on each input, AN = !A, BN = !B, CN = !C,
# ahead of a plain minority gate X = !maj(AN, BN, CN) = maj(A, B, C).
#   stage    pull-down               pull-up                 feedback
#   A        XNA0 VGND-nfbA,         XPA0 VPWR-pfbA,         XNA2 nfbA-VPWR
#            XNA1 nfbA-AN            XPA1 pfbA-AN            XPA2 pfbA-VGND
#   B, C     the same on B and C
#   minority XNM1 BN, XNM2 AN        XPM1 BN, XPM2 AN        (none)
#            VGND-nm, XNM3 CN nm-X,  VPWR-pm, XPM3 CN pm-X,
#            XNM4 AN, XNM5 BN        XPM4 AN, XPM5 BN
#            in series X-VGND        in series X-VPWR
# Each input switches at its own stage's thresholds whatever the other two
# hold, where a split majority stage moves its thresholds with the vector.
# The stages start at dose_stinv_1's widths (stacks p 1.17 um, n 0.75 um,
# feedback 0.42 um). The minority gate takes the stage widths rather than
# the hs-like p 1.12 um and n 0.74 um, so that it shares a supply column
# with stage C. Each stage needs two islands, because three devices meet
# on its pfb and on its nfb, and a feedback island before the right edge
# takes an li1 strip for the other band's supply on either side. That
# makes 28 sites, where the split majority stage took 22.
# Lengths are the gate's pair from lsweep at tt, 27 C, 1.8 V, as in
# dose_stinv_1 (nfet 0.15 um, the limiting device, and pfet 0.165 um, the
# shortest length whose |Vth| reaches the nfet's).
width stage_p     1.17
width stage_n     0.75
width feedback_p  0.42
width feedback_n  0.42

#      name   type       drain gate source bulk  w           l
device XPA0   pfet_01v8  pfbA  A    VPWR   VPB   stage_p     0.165
device XPA1   pfet_01v8  AN    A    pfbA   VPB   stage_p     0.165
device XPA2   pfet_01v8  VGND  AN   pfbA   VPB   feedback_p  0.165
device XNA0   nfet_01v8  nfbA  A    VGND   VNB   stage_n     0.15
device XNA1   nfet_01v8  AN    A    nfbA   VNB   stage_n     0.15
device XNA2   nfet_01v8  VPWR  AN   nfbA   VNB   feedback_n  0.15
device XPB0   pfet_01v8  pfbB  B    VPWR   VPB   stage_p     0.165
device XPB1   pfet_01v8  BN    B    pfbB   VPB   stage_p     0.165
device XPB2   pfet_01v8  VGND  BN   pfbB   VPB   feedback_p  0.165
device XNB0   nfet_01v8  nfbB  B    VGND   VNB   stage_n     0.15
device XNB1   nfet_01v8  BN    B    nfbB   VNB   stage_n     0.15
device XNB2   nfet_01v8  VPWR  BN   nfbB   VNB   feedback_n  0.15
device XPC0   pfet_01v8  pfbC  C    VPWR   VPB   stage_p     0.165
device XPC1   pfet_01v8  CN    C    pfbC   VPB   stage_p     0.165
device XPC2   pfet_01v8  VGND  CN   pfbC   VPB   feedback_p  0.165
device XNC0   nfet_01v8  nfbC  C    VGND   VNB   stage_n     0.15
device XNC1   nfet_01v8  CN    C    nfbC   VNB   stage_n     0.15
device XNC2   nfet_01v8  VPWR  CN   nfbC   VNB   feedback_n  0.15
device XPM1   pfet_01v8  pm    BN   VPWR   VPB   stage_p     0.165
device XPM2   pfet_01v8  pm    AN   VPWR   VPB   stage_p     0.165
device XPM3   pfet_01v8  X     CN   pm     VPB   stage_p     0.165
device XPM4   pfet_01v8  X     AN   pk     VPB   stage_p     0.165
device XPM5   pfet_01v8  pk    BN   VPWR   VPB   stage_p     0.165
device XNM1   nfet_01v8  nm    BN   VGND   VNB   stage_n     0.15
device XNM2   nfet_01v8  nm    AN   VGND   VNB   stage_n     0.15
device XNM3   nfet_01v8  X     CN   nm     VNB   stage_n     0.15
device XNM4   nfet_01v8  X     AN   nk     VNB   stage_n     0.15
device XNM5   nfet_01v8  nk    BN   VGND   VNB   stage_n     0.15
