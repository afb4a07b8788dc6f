# dose_stnand2_1 layout
#
# One island holds both stacks: the pull-up nodes run VPWR pfb Y pfb VPWR
# over the pull-down VGND n0 nfb n1 Y, with the gates A B A B shared. The
# feedback devices XP2 and XN2 sit in a second island at the right edge.
proc dose_stnand2_1 {table} {
    return [dose::plan dose_stnand2_1 $table {
        {node VPWR VGND}
        {gate A XP0A XN0A}
        {node pfb n0}
        {gate B XP1B XN0B}
        {node Y nfb}
        {gate A XP1A XN1A}
        {node pfb n1}
        {gate B XP0B XN1B}
        {node VPWR Y}
        {gap}
        {node pfb nfb}
        {gate Y XP2 XN2}
        {node VGND VPWR}
    }]
}
