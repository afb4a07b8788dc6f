# dose_maj3_1 layout
#
# Left to right: the feedback island of stage A, the stacks of A and B on
# one island with a shared supply column, the feedback island of B, the
# minority gate and the stack of C on one island, and the feedback island
# of C at the right edge. The first two feedback islands run pfb VGND over
# VPWR nfb, and their other bands' supplies reach the rails on li1 strips
# in the gaps and at the left edge. The minority gate runs pm VPWR pm X pk
# VPWR over nm VGND nm X nk VGND, on the inputs BN AN CN AN BN.
proc dose_maj3_1 {table} {
    return [dose::plan dose_maj3_1 $table {
        {node pfbA VPWR}
        {gate AN XPA2 XNA2}
        {node VGND nfbA}
        {gap}
        {node AN AN}
        {gate A XPA1 XNA1}
        {node pfbA nfbA}
        {gate A XPA0 XNA0}
        {node VPWR VGND}
        {gate B XPB0 XNB0}
        {node pfbB nfbB}
        {gate B XPB1 XNB1}
        {node BN BN}
        {gap}
        {node pfbB VPWR}
        {gate BN XPB2 XNB2}
        {node VGND nfbB}
        {gap}
        {node pm nm}
        {gate BN XPM1 XNM1}
        {node VPWR VGND}
        {gate AN XPM2 XNM2}
        {node pm nm}
        {gate CN XPM3 XNM3}
        {node X X}
        {gate AN XPM4 XNM4}
        {node pk nk}
        {gate BN XPM5 XNM5}
        {node VPWR VGND}
        {gate C XPC0 XNC0}
        {node pfbC nfbC}
        {gate C XPC1 XNC1}
        {node CN CN}
        {gap}
        {node pfbC nfbC}
        {gate CN XPC2 XNC2}
        {node VGND VPWR}
    }]
}
