# DOSE view builder, run in Magic

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]

if {[catch {
    package require dose::table
    source [file join $root layout common.tcl]
    dose::load_rules [file join $root layout rules.tcl]
    set outdir [file normalize $env(DOSE_OUT)]
    set gdsdir [file normalize $env(DOSE_GDS)]
    drc off
    units internal
    foreach cell $env(DOSE_CELLS) {
        set table [dose::table::load [file join $root cells $cell.tcl]]
        source [file join $root layout $cell.tcl]
        load $cell -silent
        select top cell
        erase *
        set width [$cell $table]
        dose::write_views $cell $outdir $gdsdir
        puts "draw: $cell, [format %.2f $width] um wide, written to $outdir"
    }
} message]} {
    puts stderr "draw: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
