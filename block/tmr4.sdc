# Timing constraints of the 4-bit TMR register (block/tmr4.v)
#
# GATE is the clock: each latch is open while GATE is high. The figures
# come from the ss library (lib/dose__ss_125C_1v60.lib, 125 C, 1.60 V),
# the slowest signed-off corner, as printed by
# `tclsh dose.tcl fo4 -liberty lib/dose__ss_125C_1v60.lib` at an input
# slew of 0.0647 ns and a load of four of each cell's own inputs:
#   GATE buffer, dose_stbuf_2                   0.37 ns
#   latch GATE to Q, dose_dlxtp_st_1            0.44 ns
#   voter, dose_maj3_1 (commit 8a1f860)         0.65 ns
#   ERR: NOR2, INV, NOR2, NOR2, NOR2, NAND2     6.2 ns with every NOR2 rising
#   latch setup 0.18 ns, GATE high pulse 0.25 ns
# GATE's rise reaches ERR in about 7 ns. A 20 ns period (50 MHz), with
# GATE high for the first half, leaves room for the input and output
# delays below and for the routed wires.
set period 20.0
create_clock -name gate -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports GATE]

# The sensor front end's register and wires take a fifth of the period
# before D arrives, and the reader of Q and ERR takes a fifth after.
set boundary [expr {$period * 0.2}]
set_input_delay $boundary -clock gate [get_ports {D[*]}]
set_output_delay $boundary -clock gate [get_ports {Q[*] ERR}]

# D and GATE are driven as by the library's own buffer, and each output
# loads about four hs inputs and their wire.
set_driving_cell -lib_cell dose_stbuf_2 -pin X [get_ports {D[*] GATE}]
set_load 0.010 [get_ports {Q[*] ERR}]
