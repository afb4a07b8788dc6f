# DOSE command line

set root [file dirname [file normalize [info script]]]
lappend auto_path [file join $root tcl]

# name, package and one line of help
set commands {
    bench       {dose::bench       "hysteresis and SNM of a Schmitt cell from slow up and down ramps of every input vector"}
    characterise {dose::characterise "Liberty of the gates at the signed-off corners, from ngspice on their extracted netlists"}
    fo4         {dose::fo4         "delays at four input capacitances and the hs FO4 slew, beside each cell's hs reference"}
    lsweep      {dose::lsweep      "mean and sigma of Vth against L, and the length that balances the failure margins"}
    qcrit       {dose::qcrit       "Qcrit of a latch's storage nodes by double-exponential injection and bisection"}
    report      {dose::report      "SNM, hysteresis, FO4 delay, power, PDP, area and FoM1 to FoM4 of a cell's family, or a latch's delay, power, area and Qcrit"}
    size        {dose::size        "coordinate descent of a gate's width groups on its extracted layout, scored by a figure of merit"}
    thresholds  {dose::thresholds  "DC switching thresholds, up and down, of a cell's schematic"}
}

proc overview {} {
    global commands
    set lines {"usage: tclsh dose.tcl COMMAND [options]" "" "commands:"}
    dict for {name entry} $commands {
        lassign $entry package text
        lappend lines [format "  %-13s %s" $name $text]
    }
    lappend lines "" "tclsh dose.tcl COMMAND -help lists the options of a command."
    return [join $lines \n]
}

set command [lindex $argv 0]
if {$command in {{} -help -h help}} {
    puts [overview]
    exit [expr {$command eq {} ? 2 : 0}]
}
if {![dict exists $commands $command]} {
    puts stderr "dose: unknown command $command, expected one of [join [dict keys $commands] {, }]"
    exit 2
}

# Every error exits 2: a bad argument, a missing input or a failed simulation.
set package [lindex [dict get $commands $command] 0]
try {
    package require dose::cli
    package require $package
    set status [${package}::main {*}[dose::cli::rejoin [lrange $argv 1 end]]]
} on error {message options} {
    puts stderr $message
    exit 2
}
exit $status
