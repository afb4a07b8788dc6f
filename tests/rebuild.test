# Views rebuilt twice are identical

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

proc build_views {root folder} {
    puts "  building views into $folder"
    exec make -C $root build-views VIEWS=$folder/views GDS=$folder/gds >@ stdout 2>@ stderr
}

proc read_file {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

test rebuild-identical {two builds of every view are byte for byte equal} -setup {
    set scratch [file join $root build test rebuild]
    file delete -force $scratch
    build_views $root $scratch/first
    build_views $root $scratch/second
} -body {
    set differ {}
    foreach folder {cdl mag lef verilog} {
        set first [lsort [glob -nocomplain -directory $scratch/first/views/$folder *]]
        if {$first eq ""} {
            lappend differ "$folder: nothing built"
        }
        foreach path $first {
            set twin $scratch/second/views/$folder/[file tail $path]
            if {![file exists $twin] || [read_file $path] ne [read_file $twin]} {
                lappend differ $folder/[file tail $path]
            }
        }
    }
    return $differ
} -result {}

test rebuild-timestamps {every timestamp in a built .mag is 0} -body {
    set stamps {}
    foreach path [glob -directory [file join $root build test rebuild first views mag] *.mag] {
        foreach line [split [read_file $path] \n] {
            if {[string match "timestamp *" $line]} {
                lappend stamps [lindex $line 1]
            }
        }
    }
    lsort -unique $stamps
} -result 0

cleanupTests
