# hs reference extraction, run in Magic

source [file join [file dirname [file normalize [info script]]] reference.tcl]

# These are the commands of the signoff extraction of a DOSE cell, with
# capacitance and without resistance, so that a reference and a DOSE cell
# are benched on netlists of the same kind.
set commands {
    {extract do local}
    {ext2spice lvs}
    {ext2spice hierarchy off}
    {ext2spice subcircuit top on}
    {ext2spice cthresh 0}
    {extract no resistance}
    {extract do aliases}
    {extract all}
}

if {[catch {
    # check the environment
    foreach name {DOSE_REFERENCE_CELLS DOSE_REFERENCE_OUT} {
        if {![info exists env($name)] || $env($name) eq {}} {
            error "$name is not set"
        }
    }
    if {[info exists env(DOSE_REFERENCE_GDS)] && $env(DOSE_REFERENCE_GDS) ne {}} {
        set gds [file normalize $env(DOSE_REFERENCE_GDS)]
    } elseif {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne {}} {
        set gds [file join $env(FLOW_HOME) platforms sky130hs gds sky130_fd_sc_hs.gds]
    } else {
        error "neither DOSE_REFERENCE_GDS nor FLOW_HOME is set"
    }
    if {![file isfile $gds]} {
        error "the hs GDS $gds does not exist"
    }

    # work in a folder of its own, because Magic writes each .ext file where it runs
    set out [file normalize $env(DOSE_REFERENCE_OUT)]
    set work [file join $out magic]
    file mkdir $work
    cd $work

    # read the GDS and check every cell before extracting any
    drc off
    gds read $gds
    foreach cell $env(DOSE_REFERENCE_CELLS) {
        if {[cellname list exists $cell] eq 0} {
            error "$cell is not a cell of $gds"
        }
        if {[llength [cellname list children $cell]]} {
            error "$cell places other cells, and only flat cells are extracted here"
        }
    }

    # extract each cell and write its netlist
    foreach cell $env(DOSE_REFERENCE_CELLS) {
        load $cell
        select top cell
        expand
        foreach command $commands {
            {*}$command
        }
        set raw [file join $work $cell.spice]
        file delete $raw
        ext2spice -o $raw
        set path [file join $out $cell.spice]
        lassign [dose::reference::write $cell $raw [file join $work $cell.ext] $path] \
            ports devices capacitors
        puts "extract_reference: $cell, ports $ports, $devices devices, $capacitors capacitors, written to $path"
    }
} message]} {
    puts stderr "extract_reference: $message"
    exit 1
}
quit -noprompt
