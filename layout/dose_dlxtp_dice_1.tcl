# dose_dlxtp_dice_1 layout
#
# The clock inverters and the output inverter sit at the left, then two
# storage islands, each with a write stack at either end, and the input
# inverter between them. A storage gate column holds the pfet and the nfet
# that one node drives, so its p and n diffusions belong to two different
# nodes, and each storage net changes band from one node column to the
# next. Two such nets that change band in opposite directions between the
# same two columns cannot both reach one met1 track, so the columns are
# ordered to put a gate of one of them in between, and every net is given
# its tracks. Track 1 is the lowest and 7 the highest. GATE and Q keep
# tracks 3 to 5 free over their li1 for a router.
proc dose_dlxtp_dice_1 {table} {
    return [dose::plan dose_dlxtp_dice_1 $table {
        {node GP GP}
        {gate GN XPG1 XNG1}
        {node VPWR VGND}
        {gate GATE XPG0 XNG0}
        {node GN GN}
        {gap}
        {node Q Q}
        {gate S3 XPO XNO}
        {node VPWR VGND}
        {gap}
        {node - VGND}
        {gate D - XD1}
        {node - w1}
        {gate GP - XT1}
        {node S3 S1}
        {gate S2 XPS3 XNS1}
        {node VPWR VGND}
        {gate S3 XPS0 XNS2}
        {node S0 S2}
        {gate GP - XT2}
        {node - w2}
        {gate DN - XD2}
        {node - VGND}
        {gap}
        {node DN DN}
        {gate D XPI XNI}
        {node VPWR VGND}
        {gate D - XD3}
        {node - w3}
        {gate GP - XT3}
        {node S1 S3}
        {gate S0 XPS1 XNS3}
        {node VPWR VGND}
        {gate S1 XPS2 XNS0}
        {node S2 S0}
        {gate GP - XT0}
        {node - w0}
        {gate DN - XD0}
        {node - VGND}
    } {
        GP {7 7 7 7}
        GN {1}
        S3 {6 6 1}
        S1 {4 4}
        S2 {3 3}
        S0 {5 2}
        D {2 2}
        DN {6 6}
    }]
}
