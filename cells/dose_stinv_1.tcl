# dose_stinv_1 device table
cell dose_stinv_1
reference sky130_fd_sc_hs__inv_1
pins A Y VGND VNB VPB VPWR
function Y {!A}
sites 6
# Top of the load grid in pF: half of inv_1's top table load (0.238 pF),
# because each side of the output has two devices in series where inv_1 has one.
load 0.12

# Stacks start at the hs inv_1 widths (p 1.12 um, n 0.74 um), so the cell has
# inv_1's input load and about half its drive. Feedback devices start at
# 0.42 um, the narrowest width that both full models cover, which gives a
# moderate hysteresis for the sizing loop to tune. Lengths are the gate's
# pair from lsweep at tt, 27 C, 1.8 V. The nfet limits the gate at 0.15 um
# (Vth 0.598 V), and the pfet takes 0.165 um (|Vth| 0.609 V), the shortest
# length on the 0.005 um grid whose |Vth| reaches the nfet's. The width
# lines are the sizing loop's variables.
width stack_p     1.17
width stack_n     0.75
width feedback_p  0.42
width feedback_n  0.42

#      name  type       drain gate source bulk  w           l
device XP0   pfet_01v8  pfb   A    VPWR   VPB   stack_p     0.165
device XP1   pfet_01v8  Y     A    pfb    VPB   stack_p     0.165
device XP2   pfet_01v8  VGND  Y    pfb    VPB   feedback_p  0.165
device XN0   nfet_01v8  nfb   A    VGND   VNB   stack_n     0.15
device XN1   nfet_01v8  Y     A    nfb    VNB   stack_n     0.15
device XN2   nfet_01v8  VPWR  Y    nfb    VNB   feedback_n  0.15
