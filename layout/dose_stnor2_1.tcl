# dose_stnor2_1 layout
#
# The mirror of dose_stnand2_1: the pull-up nodes run VPWR p0 pfb p1 Y over
# the pull-down VGND nfb Y nfb VGND, with the gates A B A B shared, and the
# feedback island at the right edge.
proc dose_stnor2_1 {table} {
    return [dose::plan dose_stnor2_1 $table {
        {node VPWR VGND}
        {gate A XP0A XN0A}
        {node p0 nfb}
        {gate B XP0B XN1B}
        {node pfb Y}
        {gate A XP1A XN1A}
        {node p1 nfb}
        {gate B XP1B XN0B}
        {node Y VGND}
        {gap}
        {node pfb nfb}
        {gate Y XP2 XN2}
        {node VGND VPWR}
    }]
}
