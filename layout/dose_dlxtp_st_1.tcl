# dose_dlxtp_st_1 layout
#
# Four islands, left to right. The first holds the first clock inverter
# and the output inverter, GN XPG0 VPWR XPO Q in the p band. The second
# runs VPWR XPI DN XPT M XP3 pclk XP1 pfb XP0 VPWR XPF QI in the p band and
# VGND XNI DN XNT M XN3 nclk XN1 nfb XN0 VGND XNF QI in the n band: the
# input inverter, the pass gate, the keeper stack and the forward inverter.
# The keeper's clock devices and the pass gate take opposite clocks in the
# two bands, so both are split gates: XPT on GN over XNT on GP, then XP3 on
# GP over XN3 on GN. GN and GP each reach one split gate from above and the
# other from below, so each runs on two straps from its node column. The
# third island holds the second clock inverter, and the fourth the feedback
# devices at the right edge.
#
# D, GATE and Q each sit where few straps cross, because a pin without a
# strap keeps three met1 tracks free over it for a router's mcon and via1.
# With D in the middle of the first island, as drawn before, seven straps
# crossed it and the router found no access to D in the TMR block.
proc dose_dlxtp_st_1 {table} {
    return [dose::plan dose_dlxtp_st_1 $table {
        {node GN GN}
        {gate GATE XPG0 XNG0}
        {node VPWR VGND}
        {gate M XPO XNO}
        {node Q Q}
        {gap}
        {node VPWR VGND}
        {gate D XPI XNI}
        {node DN DN}
        {gate {GN GP} XPT XNT}
        {node M M}
        {gate {GP GN} XP3 XN3}
        {node pclk nclk}
        {gate QI XP1 XN1}
        {node pfb nfb}
        {gate QI XP0 XN0}
        {node VPWR VGND}
        {gate M XPF XNF}
        {node QI QI}
        {gap}
        {node GP GP}
        {gate GN XPG1 XNG1}
        {node VPWR VGND}
        {gap}
        {node pfb nfb}
        {gate M XP2 XN2}
        {node VGND VPWR}
    }]
}
