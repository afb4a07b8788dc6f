# dose_dlxtp_st_1 layout
#
# Three islands, left to right. The first runs QI XPF VPWR XP0 pfb XP1 pclk
# XP3 M XPT DN XPI VPWR XPG1 GP in the p band and QI XNF VGND XN0 nfb XN1
# nclk XN3 M XNT DN XNI VGND XNG1 GP in the n band: the forward inverter,
# the keeper stack, the pass gate, the input inverter and the second clock
# inverter. The keeper's clock devices and the pass gate take opposite
# clocks in the two bands, so both are split gates: XP3 on GP over XN3 on
# GN, then XPT on GN over XNT on GP. GN and GP each reach one split gate
# from above and the other from below, so each runs on two straps from its
# node column. The second island holds the first clock inverter and the
# output inverter, and the third the feedback devices at the right edge.
proc dose_dlxtp_st_1 {table} {
    return [dose::plan dose_dlxtp_st_1 $table {
        {node QI QI}
        {gate M XPF XNF}
        {node VPWR VGND}
        {gate QI XP0 XN0}
        {node pfb nfb}
        {gate QI XP1 XN1}
        {node pclk nclk}
        {gate {GP GN} XP3 XN3}
        {node M M}
        {gate {GN GP} XPT XNT}
        {node DN DN}
        {gate D XPI XNI}
        {node VPWR VGND}
        {gate GN XPG1 XNG1}
        {node GP GP}
        {gap}
        {node GN GN}
        {gate GATE XPG0 XNG0}
        {node VPWR VGND}
        {gate M XPO XNO}
        {node Q Q}
        {gap}
        {node pfb nfb}
        {gate M XP2 XN2}
        {node VGND VPWR}
    }]
}
