# Qcrit bench tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases qcrit]
lappend auto_path [file join $root tcl]
package require dose::qcrit

set netlist [file join $root build extracted dose_dlxtp_st_1.spice]
set stubs [file join $cases stubs.spice]

# Run dose.tcl and return {status output}
proc dose {args} {
    set status 0
    try {
        set output [exec [info nameofexecutable] [file join $::root dose.tcl] {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc entry {node value qcrit {holds 0}} {
    dict create node $node value $value holds $holds qcrit $qcrit
}

proc stub {name} {
    dict create name $name netlist $::stubs pins {Q GATE D} storage S
}

# The rows of a printed Qcrit table as {node stored holds Qcrit}
proc rows {output} {
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^\| (\S+) \| ([01]) \| ([01]) \| ([^|]+) \|$} $line -> node value holds qcrit]} {
            lappend rows [list $node $value $holds [string trim $qcrit]]
        }
    }
    return $rows
}

# least Qcrit
test qcrit-least-order {the least of two unequal charges is found in both orders} -body {
    set low [entry M 0 20.000e-15]
    set high [entry QI 1 20.001e-15]
    list [dict get [dose::qcrit::least [list $low $high]] node] \
        [dict get [dose::qcrit::least [list $high $low]] node]
} -result {M M}

test qcrit-least-above {a charge is less than above 1 pC, in both orders} -body {
    set charge [entry QI 0 9.99e-13]
    set above [entry M 1 above]
    list [dict get [dose::qcrit::least [list $above $charge $above]] node] \
        [dict get [dose::qcrit::least [list $charge $above]] node] \
        [dict get [dose::qcrit::least [list $above [entry M 0 above]]] value]
} -result {QI QI 1}

test qcrit-least-zero {flips at 0 is less than any charge, in both orders} -body {
    set zero [entry M 1 zero]
    set charge [entry QI 0 1e-18]
    list [dict get [dose::qcrit::least [list $charge $zero]] node] \
        [dict get [dose::qcrit::least [list $zero $charge [entry S0 0 above]]] node]
} -result {M M}

test qcrit-least-garbled {a garbled, negative or missing Qcrit is refused} -body {
    list [catch {dose::qcrit::least [list [entry M 0 2e-14] [entry QI 1 many]]} message] $message \
        [catch {dose::qcrit::least [list [entry M 0 -2e-14]]} message] $message \
        [catch {dose::qcrit::least {}} message] $message
} -result {1 {qcrit: Qcrit many is neither a charge above 0, above nor zero} 1 {qcrit: Qcrit -2e-14 is neither a charge above 0, above nor zero} 1 {qcrit: no entries to take the least of}}

# printed figures
test qcrit-text {a charge prints in fC, and the ends of the range as words} -body {
    list [dose::qcrit::Text 2.35514e-14] [dose::qcrit::Text above] [dose::qcrit::Text zero]
} -result {{23.551 fC} {above 1 pC} {flips at 0}}

test qcrit-lines {the table gives each entry and the least} -body {
    dose::qcrit::lines demo [list [entry M 0 3e-14 1] [entry QI 1 above 1] [entry M 1 2e-14 0]]
} -result {{} {| node | stored | node holds | Qcrit |} |---|---|---|---| {| M | 0 | 1 | 30.000 fC |} {| QI | 1 | 1 | above 1 pC |} {| M | 1 | 0 | 20.000 fC |} {} {Qcrit of demo: 20.000 fC, at M with 1 stored}}

test qcrit-lines-ends {above 1 pC and flips at 0 are never printed as numbers} -body {
    list [lindex [dose::qcrit::lines demo [list [entry M 0 above] [entry M 1 above]]] end] \
        [lindex [dose::qcrit::lines demo [list [entry M 0 2e-14] [entry M 1 zero]]] end]
} -result {{Qcrit of demo: above 1 pC at every node and stored value} {Qcrit of demo: none, because it flips without a pulse at M with 1 stored, so it does not hold 1}}

test qcrit-lines-figures {no line of the tables holds " = ", which signoff would read as a figure} -body {
    set lines [dose::qcrit::lines demo [list [entry M 0 3e-14 1] [entry QI 1 zero]]]
    lappend lines {*}[dose::qcrit::pulse_lines [list [dict create node M value 0 holds 1 charge 2e-14 \
        carried 2.001e-14 zero 0 flipped 1 left 1]]]
    lsearch -all -inline $lines "* = *"
} -result {}

# the charge that pulses a hardened latch
test qcrit-threshold {a charge passes, and above 1 pC or flips at 0 fails with a message} -body {
    list [dose::qcrit::threshold demo [entry M 0 2.5e-14]] \
        [catch {dose::qcrit::threshold demo [entry M 0 above]} message] $message \
        [catch {dose::qcrit::threshold demo [entry QI 1 zero]} message] $message
} -result {2.5e-14 1 {qcrit: demo has no Qcrit to pulse with: above 1 pC at every node and stored value} 1 {qcrit: demo has no Qcrit to pulse with: it flips without a pulse at QI with 1 stored}}

# reading one run
test qcrit-outcome {a bisection's ends give the charge, above or zero} -body {
    lmap {low high} {0 1 0 0 1 1 1 0} {
        dict get [dose::qcrit::outcome [dict create qcrit 2.3e-14 qcrit_low $low qcrit_high $high level 1.79] \
            1.8 M 0 demo] qcrit
    }
} -result {2.3e-14 above zero zero}

test qcrit-outcome-level {a level within 10 % of VDD of a rail is held, and one just past it is refused} -body {
    set result {}
    foreach level {0.179 1.621 0.181 1.619} {
        set values [dict create qcrit 2e-14 qcrit_low 0 qcrit_high 1 level $level]
        if {[catch {dose::qcrit::outcome $values 1.8 M 0 demo} entry]} {
            lappend result $entry
        } else {
            lappend result [dict get $entry holds]
        }
    }
    set result
} -result {0 1 {qcrit: demo: the node stands at 0.181 V before the pulse, so it holds no level} {qcrit: demo: the node stands at 1.619 V before the pulse, so it holds no level}}

test qcrit-outcome-garbled {an end that is neither 0 nor 1 is refused} -body {
    dose::qcrit::outcome [dict create qcrit 2e-14 qcrit_low 0.5 qcrit_high 1 level 0.0] 1.8 M 0 demo
} -returnCodes error -result {qcrit: demo: qcrit_low is 0.5, neither 0 nor 1}

test qcrit-unparsed {a level that ngspice never set is not a number, and a missing name fails} -body {
    list [catch {dose::spice::parse "qcrit = 2e-14\nqcrit_low = 0\nqcrit_high = 1\nlevel = \$level" \
            {qcrit qcrit_low qcrit_high level}} message] $message \
        [catch {dose::spice::parse "qcrit = 2e-14\nqcrit_low = 0\n" {qcrit qcrit_low qcrit_high level}} message] $message
} -result {1 {level = $level is not a number} 1 {missing qcrit_high, level}}

test qcrit-pulse-outcome {the carried charge may differ by 1 %, but not by more or with the wrong sign} -body {
    set result {}
    foreach {level injected} {1.8 1.0099e-14 0.0 -0.9901e-14 1.8 1.0101e-14 0.0 1e-14} {
        set values [dict create zero 0 pulse 1 injected $injected wrong 0 level $level]
        if {[catch {dose::qcrit::pulse_outcome $values 1e-14 1.8 M 0 demo} entry]} {
            lappend result $entry
        } else {
            lappend result [dict get $entry holds] [dict get $entry flipped]
        }
    }
    set result
} -result {1 1 0 1 {qcrit: demo: the pulse carried 10.1 fC toward the other level, not 10 fC} {qcrit: demo: the pulse carried -10 fC toward the other level, not 10 fC}}

test qcrit-upsets {a pulse that flips and a value that is not held count, a held value does not} -body {
    dose::qcrit::upsets [list [dict create zero 0 flipped 1 left 0] [dict create zero 1 flipped 1 left 0] \
        [dict create zero 1 flipped 0 left 0] [dict create zero 0 flipped 0 left 0]]
} -result 3

test qcrit-upsets-left {a pulse that leaves one storage node over counts though Q holds, and none left does not} -body {
    list [dose::qcrit::upsets [list [dict create zero 0 flipped 0 left 1]]] \
        [dose::qcrit::upsets [list [dict create zero 0 flipped 0 left 0]]]
} -result {1 0}

test qcrit-pulse-outcome-left {a count of nodes left over that is no whole number is refused} -body {
    lmap wrong {2 -1 0.5 {}} {
        set values [dict create zero 0 pulse 0 injected 1e-14 wrong $wrong level 1.8]
        if {[catch {dose::qcrit::pulse_outcome $values 1e-14 1.8 M 0 demo} entry]} {
            set entry
        } else {
            dict get $entry left
        }
    }
} -result {2 {qcrit: demo: the count of storage nodes left over is -1, not a whole number} {qcrit: demo: the count of storage nodes left over is 0.5, not a whole number} {qcrit: demo: the count of storage nodes left over is , not a whole number}}

test qcrit-nets {the nets of a subcircuit come from its ports and each element's nodes} -body {
    dose::qcrit::Nets {D Q VGND} {
        {X0 m D VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15}
        {Cw0 m qi 1e-17}
        {E1 out VGND qi VGND 1}
        {* comment here}
        {.param unused=1}
    }
} -result {D Q VGND VNB m out qi}

# the injected charge, on the extracted latch
test qcrit-charge {the integral of the current in ngspice is the charge within 1 %, both ways} -body {
    set result {}
    set latch [dict create name dose_dlxtp_st_1 netlist $netlist pins {Q GATE D} storage {M QI}]
    foreach charge {2e-14 1e-12} {
        puts "running ngspice: $charge C at M and QI with 0 and 1 stored"
        set entries [dose::qcrit::pulses $latch $charge [dose::spice::header tt 25] 1.8 \
            [file join [temporaryDirectory] qcrit-charge-$charge]]
        foreach entry $entries {
            set error [expr {100 * ([dict get $entry carried] - $charge) / $charge}]
            puts [format "  %s with %s stored, %s: %.3f %%" [dict get $entry node] [dict get $entry value] \
                [expr {[dict get $entry holds] ? "discharged" : "charged"}] $error]
            lappend result [expr {abs($error) <= 1.0}]
        }
    }
    set result
} -cleanup {
    foreach charge {2e-14 1e-12} {
        file delete -force [file join [temporaryDirectory] qcrit-charge-$charge]
    }
} -result {1 1 1 1 1 1 1 1}

# the command on the extracted latch, against the hand deck
set latch_rows {}
test qcrit-latch {dose_dlxtp_st_1 at tt: M holds the inverse of the stored value and QI holds it} -body {
    set folder [file join [temporaryDirectory] qcrit-latch]
    puts "running dose.tcl qcrit -cell dose_dlxtp_st_1 at tt"
    lassign [dose qcrit -cell dose_dlxtp_st_1 -folder $folder] status output
    puts $output
    set latch_rows [rows $output]
    list $status [lmap row $latch_rows {lrange $row 0 2}] \
        [llength [lsearch -all -regexp [lmap row $latch_rows {lindex $row 3}] { fC$}]] \
        [regexp {Qcrit of dose_dlxtp_st_1: [0-9.]+ fC, at (M|QI) with [01] stored} $output]
} -result {0 {{M 0 1} {M 1 0} {QI 0 0} {QI 1 1}} 4 1}

test qcrit-hand {Q 5 % above the figure at M with 0 stored flips the hand deck, and 5 % below does not} -body {
    set row [lsearch -inline -index 0 [lsearch -all -inline -index 1 $latch_rows 0] M]
    regexp {^([0-9.]+) fC$} [lindex $row 3] -> figure
    set result {}
    foreach scale {1.05 0.95} {
        set charge [expr {$scale * $figure * 1e-15}]
        set folder [file join [temporaryDirectory] qcrit-hand-$scale]
        file delete -force $folder
        file mkdir $folder
        foreach {name text} [list deck.sp [dose::spice::Slurp [file join $cases hand_st.sp]] \
                header.sp [join [dose::spice::header tt 25] \n] netlist.sp ".include $netlist" \
                charge.sp ".param charge=[format %.6g $charge]" .spiceinit "set num_threads=1"] {
            set channel [open [file join $folder $name] w]
            puts $channel $text
            close $channel
        }
        puts [format "running ngspice: hand deck at %.4g fC (%s of %s fC)" [expr {$charge * 1e15}] $scale $figure]
        set here [pwd]
        cd $folder
        try {
            set log [exec ngspice -b deck.sp 2>@1]
        } finally {
            cd $here
            file delete -force $folder
        }
        set values [dose::spice::parse [join [lmap line [split $log \n] {
            if {![regexp {^(q|m|carried)\s+=\s+(\S+)} $line -> name value]} continue
            string cat "$name = $value"
        }] \n] {q m carried}]
        puts [format "  Q %.3f V, M %.3f V before the pulse, carried %.4g fC" [dict get $values q] \
            [dict get $values m] [expr {[dict get $values carried] * 1e15}]]
        lappend result [expr {[dict get $values q] > 0.9}] [expr {[dict get $values m] > 1.62}] \
            [expr {abs([dict get $values carried] - $charge) <= 0.01 * $charge}]
    }
    set result
} -result {1 1 1 0 1 1}

test qcrit-reference {dlxtp_1 at tt: a_592_149 holds the stored value and a_386_326 its inverse} -body {
    set folder [file join [temporaryDirectory] qcrit-reference]
    puts "running dose.tcl qcrit -cell dose_dlxtp_st_1 -reference 1 at tt"
    lassign [dose qcrit -cell dose_dlxtp_st_1 -reference 1 -folder $folder] status output
    puts $output
    set rows [rows $output]
    list $status [lmap row $rows {lrange $row 0 2}] \
        [llength [lsearch -all -regexp [lmap row $rows {lindex $row 3}] { fC$}]] \
        [regexp {Qcrit of sky130_fd_sc_hs__dlxtp_1: [0-9.]+ fC, at a_[0-9_]+ with [01] stored} $output]
} -cleanup {
    file delete -force $folder
} -result {0 {{a_592_149 0 0} {a_592_149 1 1} {a_386_326 0 1} {a_386_326 1 0}} 4 1}

# the ends of the bisection, on stub latches
test qcrit-stub-above {a latch that 1 pC does not flip is reported as above 1 pC} -body {
    puts "running ngspice: stub_firm"
    set entries [dict get [dose::qcrit::measure [list [stub stub_firm]] {} 1.8 \
        [file join [temporaryDirectory] qcrit-firm]] stub_firm]
    set lines [dose::qcrit::lines stub_firm $entries]
    puts [join $lines \n]
    list [lmap entry $entries {dict get $entry qcrit}] [lmap row [rows [join $lines \n]] {lindex $row 3}] \
        [lindex $lines end]
} -cleanup {
    file delete -force [file join [temporaryDirectory] qcrit-firm]
} -result {{above above} {{above 1 pC} {above 1 pC}} {Qcrit of stub_firm: above 1 pC at every node and stored value}}

test qcrit-stub-zero {a latch that flips without a pulse is reported as such} -body {
    puts "running ngspice: stub_leaky"
    set entries [dict get [dose::qcrit::measure [list [stub stub_leaky]] {} 1.8 \
        [file join [temporaryDirectory] qcrit-leaky]] stub_leaky]
    set lines [dose::qcrit::lines stub_leaky $entries]
    puts [join $lines \n]
    list [lmap entry $entries {dict get $entry qcrit}] [lmap row [rows [join $lines \n]] {lindex $row 3}] \
        [lindex $lines end]
} -cleanup {
    file delete -force [file join [temporaryDirectory] qcrit-leaky]
} -result {{zero zero} {{flips at 0} {flips at 0}} {Qcrit of stub_leaky: none, because it flips without a pulse at S with 0 stored, so it does not hold 0}}

# pulses at the judged latch's Qcrit
test qcrit-upset {stub_soft's least Qcrit flips its own 0 but not its 1, nor stub_firm, and stub_leaky holds nothing} -body {
    set result {}
    foreach name {stub_soft stub_firm stub_leaky} {
        puts "running ngspice: $name pulsed at the Qcrit of stub_soft"
        lappend result [dose::qcrit::upset [stub $name] [stub stub_soft] {} 1.8 \
            [file join [temporaryDirectory] qcrit-upset-$name] "1.8 V"]
    }
    set result
} -cleanup {
    foreach name {stub_soft stub_firm stub_leaky} {
        file delete -force [file join [temporaryDirectory] qcrit-upset-$name]
    }
} -result {1 0 2}

test qcrit-upset-unjudged {a judged latch above 1 pC or flipping at 0 fails with a message} -body {
    set result {}
    foreach name {stub_firm stub_leaky} {
        puts "running ngspice: stub_soft judged against $name"
        lappend result [catch {dose::qcrit::upset [stub stub_soft] [stub $name] {} 1.8 \
            [file join [temporaryDirectory] qcrit-unjudged-$name] "1.8 V"} message] $message
    }
    set result
} -cleanup {
    foreach name {stub_firm stub_leaky} {
        file delete -force [file join [temporaryDirectory] qcrit-unjudged-$name]
    }
} -result {1 {qcrit: stub_firm has no Qcrit to pulse with: above 1 pC at every node and stored value} 1 {qcrit: stub_leaky has no Qcrit to pulse with: it flips without a pulse at S with 0 stored}}

# failures of the command
test qcrit-missing-node {a netlist without the storage nodes exits 2 and names the node} -body {
    lassign [dose qcrit -cell dose_dlxtp_st_1 -netlist [file join $cases renamed.spice] \
        -folder [file join [temporaryDirectory] qcrit-renamed]] status output
    list $status [lindex [split $output \n] end]
} -result [list 2 "qcrit: storage node M is not a net of dose_dlxtp_st_1 in [file join $cases renamed.spice]"]

test qcrit-missing-netlist {a missing netlist exits 2 and names it} -body {
    dose qcrit -cell dose_dlxtp_st_1 -netlist /nonexistent/dose_dlxtp_st_1.spice
} -result {2 {qcrit: netlist /nonexistent/dose_dlxtp_st_1.spice of dose_dlxtp_st_1 does not exist}}

test qcrit-failed-simulation {a simulation that fails exits 2 with the run folder named} -body {
    set folder [file join [temporaryDirectory] qcrit-broken]
    lassign [dose qcrit -cell dose_dlxtp_st_1 -netlist [file join $cases broken.spice] -folder $folder] status output
    list $status [regexp {qcrit-broken/dose_dlxtp_st_1/M-0: ngspice exited with status} $output]
} -cleanup {
    file delete -force [file join [temporaryDirectory] qcrit-broken]
} -result {2 1}

test qcrit-not-latch {a gate exits 2} -body {
    dose qcrit -cell dose_stinv_1
} -result {2 {qcrit: dose_stinv_1 is not a latch}}

test qcrit-signoff-corner {under signoff the corner comes from SIGNOFF_HEADER, so -corner exits 2} -body {
    set env(SIGNOFF_HEADER) /nonexistent/header.spice
    dose qcrit -cell dose_dlxtp_st_1 -corner ss
} -cleanup {
    unset env(SIGNOFF_HEADER)
} -result {2 {qcrit: under signoff the corner and temperature come from SIGNOFF_HEADER}}

test qcrit-signoff-netlist {under signoff the netlist is SIGNOFF_NETLIST} -body {
    array set env {SIGNOFF_HEADER /nonexistent/header.spice SIGNOFF_CORNER tt SIGNOFF_TEMP 25
        SIGNOFF_VDD 1.8 SIGNOFF_NETLIST /nonexistent/signoff.spice SIGNOFF_DIR /nonexistent/run}
    dose qcrit -cell dose_dlxtp_st_1
} -cleanup {
    foreach name {HEADER CORNER TEMP VDD NETLIST DIR} {
        unset env(SIGNOFF_$name)
    }
} -result {2 {qcrit: netlist /nonexistent/signoff.spice of dose_dlxtp_st_1 does not exist}}

# A DICE latch without XNS1, the nfet through which S2 pulls S1 down: with
# 1 stored, a pulse on S0 leaves S0 low and S1 high while Q holds, so the
# pulse counts as an upset.
test qcrit-upset-node-left {the DICE latch without XNS1 keeps Q at ss but leaves nodes over, and that is an upset} -body {
    set folder [file join [temporaryDirectory] qcrit_no_xns1]
    file delete -force $folder
    file mkdir $folder
    set extracted [file join $::root build extracted]
    file copy [file join $extracted dose_dlxtp_st_1.spice] $folder
    set channel [open [file join $extracted dose_dlxtp_dice_1.spice] r]
    set text [read $channel]
    close $channel
    set cut 0
    set lines {}
    foreach line [split $text \n] {
        set fields [split $line " "]
        if {[string match X* $line] && [lindex $fields 2] eq "s2" &&
                [lsort [list [lindex $fields 1] [lindex $fields 3]]] eq {VGND s1}} {
            lset fields 2 VGND
            set line [join $fields " "]
            incr cut
        }
        lappend lines $line
    }
    set channel [open [file join $folder dose_dlxtp_dice_1.spice] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    puts "running dose.tcl qcrit on dose_dlxtp_dice_1 without XNS1 at ss"
    lassign [dose qcrit -cell dose_dlxtp_dice_1 -corner ss -temp 125 -vdd 1.6 \
        -netlist [file join $folder dose_dlxtp_dice_1.spice] -folder [file join $folder run]] status output
    list $cut $status [regexp -line {^\| S0 \| 1 \| 1 \| discharge \| \S+ fC \| no \| [1-9] \|$} $output] \
        [regexp -line {^upsets = [1-9]$} $output]
} -result {1 0 1 1}

# Under signoff the judged latch comes from signoff extract into the run folder
proc signoff_upset {args} {
    set folder [file join [temporaryDirectory] qcrit_signoff]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel [join [dose::spice::header tt 25] \n]
    close $channel
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_CORNER tt SIGNOFF_TEMP 25 SIGNOFF_VDD 1.8 \
        SIGNOFF_NETLIST [file join $::root build extracted dose_dlxtp_dice_1.spice] SIGNOFF_DIR $folder]
    try {
        puts "running dose.tcl qcrit -cell dose_dlxtp_dice_1 $args under a stand-in signoff"
        return [dose qcrit -cell dose_dlxtp_dice_1 {*}$args]
    } finally {
        foreach name {HEADER CORNER TEMP VDD NETLIST DIR} {
            unset ::env(SIGNOFF_$name)
        }
    }
}

test qcrit-signoff-upset {under signoff dose_dlxtp_st_1 is extracted into the run folder and the DICE latch takes its pulses} -body {
    lassign [signoff_upset] status output
    list $status [regexp {running signoff extract signoff/dose.toml dose_dlxtp_st_1} $output] \
        [regexp -line {^upsets = 0$} $output] \
        [file isfile [file join [temporaryDirectory] qcrit_signoff extracted dose_dlxtp_st_1.spice]]
} -result {0 1 1 1}

test qcrit-signoff-config {a configuration that signoff extract cannot read exits 2} -body {
    signoff_upset -config nokit.toml
} -match glob -result {2 {*qcrit: signoff extract nokit.toml dose_dlxtp_st_1 failed:*}}

test qcrit-signoff-missing {under signoff a missing SIGNOFF_TEMP exits 2} -body {
    array set env {SIGNOFF_HEADER /nonexistent/header.spice SIGNOFF_CORNER tt}
    dose qcrit -cell dose_dlxtp_st_1
} -cleanup {
    foreach name {HEADER CORNER} {
        unset env(SIGNOFF_$name)
    }
} -result {2 {qcrit: SIGNOFF_TEMP is not set, though SIGNOFF_HEADER is}}

file delete -force [file join [temporaryDirectory] qcrit-latch]
cleanupTests
