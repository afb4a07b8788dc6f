# CDL and Verilog view writer

lappend auto_path [file dirname [file normalize [info script]]]
package require dose::cdl 0.1
package require dose::verilog 0.1

if {$argc < 2} {
    puts stderr "usage: tclsh tcl/views.tcl OUTDIR CELL..."
    exit 1
}
set outdir [lindex $argv 0]
set cells [lrange $argv 1 end]

try {
    # read every table before writing anything
    set tables {}
    foreach cell $cells {
        set path cells/$cell.tcl
        set table [dose::table::load $path]
        if {[dict get $table cell] ne $cell} {
            error "$path describes cell [dict get $table cell], not $cell"
        }
        dict set tables $cell $table
    }
    set rules [dose::table::rules layout/rules.tcl]

    # write the views
    dict for {cell table} $tables {
        set path [file join $outdir cdl $cell.cdl]
        dose::cdl::write $table $rules $path
        puts "wrote $path"
        set path [file join $outdir verilog $cell.v]
        dose::verilog::write $table $path
        puts "wrote $path"
    }
} on error {message} {
    puts stderr "views: $message"
    exit 1
}
