# dose_stinv_1 device table
cell dose_stinv_1
reference sky130_fd_sc_hs__inv_1
pins A Y VGND VNB VPB VPWR
function Y {!A}
sites 8

# Stacks start at the hs inv_1 widths (p 1.12 um, n 0.74 um), so the cell has
# inv_1's input load and about half its drive. Feedback devices start at
# 0.42 um, the narrowest width that both full models cover, which gives a
# moderate hysteresis for the sizing loop to tune. Lengths are the lsweep
# choice at tt, 27 C, 1.8 V: the pfet balances at 0.545 um, and the nfet
# never reaches VDD/2, so it stays at 0.15 um, within 5 mV of its highest Vth.
#      name  type       drain gate source bulk  w     l
device XP0   pfet_01v8  pfb   A    VPWR   VPB   1.12  0.545
device XP1   pfet_01v8  Y     A    pfb    VPB   1.12  0.545
device XP2   pfet_01v8  VGND  Y    pfb    VPB   0.42  0.545
device XN0   nfet_01v8  nfb   A    VGND   VNB   0.74  0.15
device XN1   nfet_01v8  Y     A    nfb    VNB   0.74  0.15
device XN2   nfet_01v8  VPWR  Y    nfb    VNB   0.42  0.15
