# dose_maj3_1 layout
#
# Three islands, left to right: the output inverter; the inner half, whose
# pairs run nfb AB S BC nfb CA S; and the outer half, whose pairs run
# VGND CA nfb BC VGND AB nfb, ending in the feedback devices at the right
# edge. The p band has the same shape, with VPWR and pfb. The nodes inside
# each pair are bare diffusion. The inverter has its own island so that its
# widths are free of the stage's.
proc dose_maj3_1 {table} {
    return [dose::plan dose_maj3_1 $table {
        {node X X}
        {gate S XP3 XN3}
        {node VPWR VGND}
        {gap}
        {node pfb nfb}
        {gate A XP1A1 XN1A1}
        {node p11 n11}
        {gate B XP1B1 XN1B1}
        {node S S}
        {gate B XP1B2 XN1B2}
        {node p12 n12}
        {gate C XP1C2 XN1C2}
        {node pfb nfb}
        {gate C XP1C3 XN1C3}
        {node p13 n13}
        {gate A XP1A3 XN1A3}
        {node S S}
        {gap}
        {node VPWR VGND}
        {gate A XP0A3 XN0A3}
        {node p03 n03}
        {gate C XP0C3 XN0C3}
        {node pfb nfb}
        {gate C XP0C2 XN0C2}
        {node p02 n02}
        {gate B XP0B2 XN0B2}
        {node VPWR VGND}
        {gate A XP0A1 XN0A1}
        {node p01 n01}
        {gate B XP0B1 XN0B1}
        {node pfb nfb}
        {gate S XP2 XN2}
        {node VGND VPWR}
    }]
}
