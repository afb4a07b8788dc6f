# Characterisation

The characteriser writes one Liberty file per signed-off corner for the Schmitt gates, dose_stbuf_2 and the latches dose_dlxtp_st_1 and dose_dlxtp_dice_1. It simulates each cell on the netlist that `signoff extract` writes, with the kit's combined models, so the tables describe exactly the netlist that `signoff` simulates again in its liberty and arcs checks.

| corner | process | VDD | temperature | library |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | lib/dose__tt_025C_1v80.lib |
| ss | ss | 1.60 V | 125 C | lib/dose__ss_125C_1v60.lib |
| ff | ff | 1.95 V | -40 C | lib/dose__ff_n40C_1v95.lib |

## Running it

Run `make lib` from the repository root. It rebuilds the views, extracts dose_stinv_1, dose_stnand2_1, dose_stnor2_1, dose_maj3_1, dose_stbuf_2, dose_dlxtp_st_1 and dose_dlxtp_dice_1, characterises them at the three corners into `build/lib/`, copies the libraries to `lib/` and rewrites the views, so that the Verilog specify delays follow the new tt library. Commit `lib/` and `verilog/` together.

To characterise by hand, extract first and then run the command:

    signoff extract signoff/dose.toml dose_stinv_1
    tclsh dose.tcl characterise -cells dose_stinv_1 -corners tt -out build/lib

`tclsh dose.tcl characterise -help` lists the options. The command reads `build/extracted/CELL.spice` unless you give `-netlists`, and it writes no Liberty file at all if any netlist is missing, holds no subcircuit of its cell, or fails in ngspice. `make test` runs `make build-lib` in its lib stage, and `signoff run` then compares `lib/` with `build/lib/` (figures within 1 %).

## Method

Each input of a gate has one arc to the output. An arc runs in one ngspice process per corner, so that the models load once for all its points. The process takes each side state in turn, with the other inputs on sources of their own, and loops over the 49 grid points, with one transient per point in which the input rises and then falls as a straight ramp. Both edges therefore come from one transient, and the Liberty rise and fall tables of an arc come from the same runs.

| figure | definition |
|---|---|
| delay | input at 50 % of VDD to output at 50 % |
| transition | output from 20 % to 80 % of VDD, or from 80 % to 20 % |
| input slew | the ramp's time from 20 % to 80 %, so the full ramp lasts slew / 0.6 |
| internal energy | energy drawn from VPWR over the edge's window, less leakage over the window and, on a rising output, the load's C VDD^2 |
| pin capacitance | charge drawn from the input source over the edge's window, over VDD, at the middle point of the grid (0.123 ns and one eighth of the top load) |
| leakage | VDD times the supply current in every input state, from one operating point per corner in which each state is a separate copy of the cell |

After each ramp the transient waits for the output to settle before the next edge, for 2.5 ns plus 9 ns times the load's share of the top load. A point whose output is not within 1 % of its rail at the end of the wait is an error.

**Side states.** A side state is a level of the other inputs at which the arc's input switches the output. dose_stinv_1 has none, the NAND2 and NOR2 arcs have one each, and each arc of dose_maj3_1 has two (for input A, B = 0 with C = 1, and B = 1 with C = 0). The characteriser runs every side state and keeps, at each grid point and for each output edge, the delay of the slower one together with its transition and energy. The pin capacitance is the larger over the side states. Liberty gets no `when` on the arcs.

**Time step.** The largest time step is 10 ps. It was measured once, on dose_stinv_1 at tt over the whole grid, by characterising at each step and at half of it:

| step | largest delay move when halved | table, slew and load of that delay |
|---|---|---|
| 40 ps | 4.69 ps | cell_fall, 0.123 ns, 1.9 fF |
| 20 ps | 1.10 ps | cell_rise, 0.023 ns, 7.5 fF |
| 10 ps | 0.49 ps | cell_rise, 0.01 ns, 1.9 fF |

10 ps is the largest step whose half moves no delay by more than 0.5 ps. At the same halving the transitions moved by up to 0.90 ps.

## Latch

Each latch gets a latch group (IQ follows D while GATE is high) and these entries:

| entry | how it is measured |
|---|---|
| D to Q, positive_unate | as a gate arc with GATE held high, 7 by 7 |
| GATE to Q, rising_edge | one transient a grid point: GATE closes, D moves, and the measured GATE edge opens the latch, once for Q rising and once for Q falling, 7 by 7 |
| setup_falling and hold_falling of D, rise and fall | 3 by 3 over the slews of D and GATE (0.01, 0.123 and 1.5 ns), each point a bisection inside ngspice |
| min_pulse_width_high of GATE | the larger of two bisections, writing a 1 and writing a 0, at a GATE slew of 0.01 ns |
| pin capacitance | D from the D to Q grid, GATE from the GATE to Q grid, both charge over swing at the middle point |
| leakage | each of the four input states; a closed latch holds the value of its data |

Each constraint table runs in one ngspice process. A bisection takes 14 steps over -1 to 1 ns, which resolves 0.12 ps. Both ends of the range are simulated first, and a range whose ends do not pass and fail as expected is an error, never a number. A setup passes when Q ends at the new level of D. A hold passes when Q stands at the old level, that is, when it never moves by half the swing, even if it recovers. The constraint and pulse decks load Q with the smallest load of the grid, where a disturbed storage node moves Q furthest. A first run at one eighth of the top load gave a hold at ff at which `signoff` still saw Q move by half its swing.

Either stored value solves the operating point of a closed latch, so the leakage deck holds each closed latch's storage nodes (its table's `storage` line) at the open solution with the same D while the operating point is solved, and reads every supply current at the end of a 1 ns transient. The state D = 1 with GATE low of dose_dlxtp_st_1 once settled halfway and drew 57 uW, and an operating point with every net as a nodeset, after gmin stepping, put the closed dose_dlxtp_dice_1 on its equilibrium with every storage node at mid-rail, where it drew 36.8 uA at tt against about 0.1 nA held (`make build-lib` on the cell of commit b48461e).

## A simulator quirk

ngspice 45 sometimes gives up a transient with "Timestep too small" 1e-23 s short of its stop time, after a long run of largest steps, and then exits with status 1 although the waveform is whole. Every transient therefore stops half a step past a whole number of steps and after the end of its measured windows, and every source's PWL ends at that stop time. The runner lets through an abort within 1e-15 s of one of the deck's stop times and nothing else, and the measures still check that the waveform covers each window.

## Grid

The input slews are the same for every cell, 7 points from 0.01 to 1.5 ns, which is the range of the hs tables: 0.01, 0.023, 0.053, 0.123, 0.283, 0.652 and 1.5 ns.

The loads are 1/64, 1/32, 1/16, 1/8, 1/4, 1/2 and 1 times a top load that each cell's device table gives in its `load` line. The top load follows the cell's drive. It is the top load of the hs reference's own tables, scaled by the drive of the output stage against that reference. The output stack of a 6T or 10T Schmitt gate has twice the devices in series of its hs reference at the same widths, so it gets half the hs range. dose_maj3_1 drives from its minority gate, whose output pulls up through two pfets in series where maj3_1 drives through an output inverter, so it gets half the range too. The top load is also each output's `max_capacitance`.

| cell | hs reference | its top load | top load |
|---|---|---|---|
| dose_stinv_1 | inv_1 | 0.238 pF | 0.12 pF |
| dose_stnand2_1 | nand2_1 | 0.225 pF | 0.11 pF |
| dose_stnor2_1 | nor2_1 | 0.118 pF | 0.06 pF |
| dose_maj3_1 | maj3_1 | 0.217 pF | 0.11 pF |
| dose_stbuf_2 | buf_2 | 0.355 pF | 0.35 pF |
| dose_dlxtp_st_1 | dlxtp_1 | 0.226 pF | 0.23 pF |
| dose_dlxtp_dice_1 | dlxtp_1 | 0.226 pF | 0.23 pF |

dose_stbuf_2 and the latches drive through an output inverter with the widths of their references, so they get the full range.

## Verilog delays

`make views` writes a specify block into each cell's Verilog from `lib/dose__tt_025C_1v80.lib`. Each path gets the cell_rise and cell_fall of its arc at the middle of the table, 0.123 ns and one eighth of the top load, in ns. A cell that the tt library does not hold gets no specify block.

## FO4-like delays

`tclsh dose.tcl fo4` reads the DOSE tt library and the hs tt library of the sky130hs platform. For every arc it looks up the delay at a load of four times the arc's own input capacitance and keeps the slowest rise and fall. The hs library sets no default input slew, so the slew is the fixed point of sky130_fd_sc_hs__inv_1 driving four of its own inputs, 0.0647 ns, which is the slew that an hs FO4 chain settles at. The hs cells use low-Vt nfets and DOSE uses nfet_01v8.

| cell | load | rise | fall | hs reference | its load | rise | fall | DOSE over hs, mean of rise and fall |
|---|---|---|---|---|---|---|---|---|
| dose_stinv_1 | 23.04 fF | 0.380 ns | 0.179 ns | inv_1 | 11.80 fF | 0.084 ns | 0.060 ns | 3.88 |
| dose_stnand2_1 | 26.33 fF | 0.447 ns | 0.378 ns | nand2_1 | 11.44 fF | 0.091 ns | 0.078 ns | 4.90 |
| dose_stnor2_1 | 26.01 fF | 0.982 ns | 0.207 ns | nor2_1 | 12.12 fF | 0.159 ns | 0.066 ns | 5.29 |
| dose_maj3_1 | 24.20 fF | 0.485 ns | 0.405 ns | maj3_1 | 21.56 fF | 0.208 ns | 0.251 ns | 1.94 |
| dose_stbuf_2 | 24.56 fF | 0.203 ns | 0.268 ns | buf_2 | 10.92 fF | 0.098 ns | 0.108 ns | 2.29 |
| dose_dlxtp_st_1, D to Q | 10.59 fF | 0.210 ns | 0.251 ns | dlxtp_1, D to Q | 8.40 fF | 0.260 ns | 0.214 ns | 0.97 |

For the latch the table gives the D to Q arc at four times the capacitance of D. `fo4` prints the slowest arc of each cell, which for the latch is GATE to Q, and a second table with the latch's constraints at the same slew for D and GATE, each the larger of D rising and falling:

| cell | setup | hold | GATE high pulse | hs reference | setup | hold | GATE high pulse |
|---|---|---|---|---|---|---|---|
| dose_dlxtp_st_1 | 0.123 ns | -0.006 ns | 0.167 ns | dlxtp_1 | 0.177 ns | 0.028 ns | 0.087 ns |

These tables come from `tclsh dose.tcl fo4 -liberty lib/dose__tt_025C_1v80.lib` at commit c96b6fa, at tt, 25 C, 1.8 V. The dose_maj3_1 row comes from the same command at commit 8a1f860, after the voter took its second circuit, whose inputs load half as much (doc/report.md, Voter circuits). The split stage gave 54.24 fF, 0.834 ns and 1.327 ns there. Each Schmitt gate presents about twice the input capacitance of its reference, because every input drives a device in both halves of each stack, and its output stack has twice the devices in series. Its FO4-like load is therefore twice as large and its drive about half, so the delays come out four to five times longer. The NOR2 rise is the slowest edge of the three simple gates, through four pfets in series. dose_stbuf_2 and the latch drive through output inverters with their references' widths, so they come closer. The latch's GATE pulse is twice dlxtp_1's, because its pass gate and input inverter are narrower (device table of dose_dlxtp_st_1).

## Run time

The six cells at three corners take 54 ngspice processes: 30 arc processes (one per arc and corner, the latch's GATE to Q arc among them), 12 constraint processes and 3 pulse-width processes of the latch, 3 leakage processes, and before them 3 short ones that solve the open latch. The long latch runs start first, and each run is measured as soon as it ends, while the next ones run.

Each deck takes the lines of its corner's section of the kit's model library rather than a `.lib` line (README, Setting up). Before commit a5f5f63 every process spent about 6 s of CPU reading the whole library, 54 times, which on two cores was about 160 s of the lib stage. No grid, time step, threshold or tolerance changed, and the rebuilt libraries equal the committed ones byte for byte.

| run, under `taskset -c 0,1` | c96b6fa | a5f5f63 |
|---|---|---|
| `make lib` on a clean clone | 652 s | 270.4 s |
| lib stage of `.ci/run` on a clean clone (extraction and characterisation) | | 311.4 s |

Where the CPU goes now, from one run of the characteriser at a5f5f63 under `taskset -c 2,3`, with every ngspice process timed by `/usr/bin/time` (288 s of wall time for 548 s of CPU):

| runs | processes | CPU |
|---|---|---|
| dose_maj3_1 arcs, two side states each | 9 | 209.0 s |
| dose_dlxtp_st_1 setup and hold, 9 bisections each | 12 | 154.2 s |
| dose_dlxtp_st_1 GATE to Q | 3 | 35.9 s |
| dose_dlxtp_st_1 D to Q | 3 | 25.2 s |
| dose_stnor2_1 arcs | 6 | 23.5 s |
| dose_stnand2_1 arcs | 6 | 21.9 s |
| dose_stbuf_2 arc | 3 | 11.4 s |
| dose_dlxtp_st_1 GATE pulse width | 3 | 10.5 s |
| leakage | 3 | 10.4 s |
| dose_stinv_1 arc | 3 | 7.8 s |
| open latch | 3 | 1.2 s |
| ngspice in all | 54 | 511.0 s |
| the characteriser's own measures of the waveforms, in tclsh | | 37 s |

What is left is simulation of the grid itself. The longest single process, an arc of dose_maj3_1 at ff, took 31.5 s, so two workers finish within a few seconds of each other. The settle waits (2.5 ns plus 9 ns times the load's share) are part of each point's window, and the energies integrate over it, so they stay as they are.

## Checks

`signoff run` re-simulates the tables (liberty and arcs checks). All six cells pass both at every corner, with 108 liberty items and 256 arcs items. The project's own tests read a written library back with OpenSTA, check the side-state choice with the states in both orders, check the waveform measures on synthetic edges, and compare dose_stinv_1 at tt with two transients written by hand:

| point | table | hand transient | difference |
|---|---|---|---|
| 0.123 ns, 15 fF, cell_rise | 0.3105 ns | 0.3106 ns | -0.03 % |
| 0.123 ns, 15 fF, cell_fall | 0.1714 ns | 0.1716 ns | -0.09 % |
| 0.0647 ns, 23.04 fF, cell_rise (between grid points) | 0.3802 ns | 0.3803 ns | -0.03 % |
| 0.0647 ns, 23.04 fF, cell_fall (between grid points) | 0.1794 ns | 0.1797 ns | -0.17 % |

For dose_dlxtp_st_1 at tt the same test reads the setup of D falling at a D slew of 0.123 ns and a GATE slew of 0.01 ns (0.1636 ns), and a hand-written transient checks that D falling 5 % earlier than that is stored (Q ends at 0.000 V) and 5 % later is not (Q stays at 1.800 V).
