# dose_stbuf_2 layout
#
# One island holds the stage and the output inverter: the stacks run
# S pfb VPWR over S nfb VGND, and the two output fingers share that supply
# column, with X between them. The feedback devices XP2 and XN2 sit in a
# second island at the right edge.
proc dose_stbuf_2 {table} {
    foreach device [dict get $table devices] {
        set width([dict get $device name]) [dict get $device w]
    }

    # Shared diffusion needs equal widths, so unequal fingers get their own island.
    set supply {{node VPWR VGND}}
    if {abs($width(XP0) - $width(XP3A)) > 1e-9 || abs($width(XN0) - $width(XN3A)) > 1e-9} {
        set supply {{node VPWR VGND} {gap} {node VPWR VGND}}
    }

    return [dose::plan dose_stbuf_2 $table [list \
        {node S S} \
        {gate A XP1 XN1} \
        {node pfb nfb} \
        {gate A XP0 XN0} \
        {*}$supply \
        {gate S XP3A XN3A} \
        {node X X} \
        {gate S XP3B XN3B} \
        {node VPWR VGND} \
        {gap} \
        {node pfb nfb} \
        {gate S XP2 XN2} \
        {node VGND VPWR}]]
}
