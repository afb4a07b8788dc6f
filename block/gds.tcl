# Stream the routed TMR block out of its DEF with Magic, run by make block.
#
# The flow's own 6_final.gds on sky130hs puts every routing and via layer
# on GDS layers 1 to 12, so LVS of it sees no wires. Magic reads the hs and
# DOSE cell GDS as they are, the technology LEF for the vias that the DEF
# names, and the routed DEF, and writes the top cell with the cells' own
# GDS underneath.
#
# Environment: DOSE_BLOCK_CELLS (cell GDS files), DOSE_BLOCK_TLEF, DOSE_BLOCK_DEF,
# DOSE_BLOCK_TOP and DOSE_BLOCK_GDS (the file to write).

if {[catch {
    foreach name {DOSE_BLOCK_CELLS DOSE_BLOCK_TLEF DOSE_BLOCK_DEF DOSE_BLOCK_TOP DOSE_BLOCK_GDS} {
        if {![info exists env($name)] || $env($name) eq {}} {
            error "$name is not set"
        }
    }
    foreach path [concat $env(DOSE_BLOCK_CELLS) [list $env(DOSE_BLOCK_TLEF) $env(DOSE_BLOCK_DEF)]] {
        if {![file isfile $path]} {
            error "$path does not exist"
        }
    }
    drc off
    gds readonly true
    gds rescale false
    foreach path $env(DOSE_BLOCK_CELLS) {
        gds read $path
    }
    lef read $env(DOSE_BLOCK_TLEF)
    def read $env(DOSE_BLOCK_DEF)
    load $env(DOSE_BLOCK_TOP)
    select top cell

    # Write no interaction shapes in the top cell. Magic's own nsdm there
    # left a sliver beside the psdm of a tap that sits next to dose_stbuf_2
    # over a flipped dose_dlxtp_dice_1 (nsdm.1), where the cells' own GDS
    # abut cleanly.
    cif *hier write disable
    gds write $env(DOSE_BLOCK_GDS)
    puts "gds: wrote $env(DOSE_BLOCK_TOP) to $env(DOSE_BLOCK_GDS)"
} message]} {
    puts stderr "gds: $message"
    exit 1
}
quit -noprompt
