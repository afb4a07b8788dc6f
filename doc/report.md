# Family report

`tclsh dose.tcl report -cell CELL` measures every design of the cell's family at one operating point and prints them side by side. A family is one function. It holds the hs cell that the device table names as the reference and every DOSE cell with the same truth table (or, for a latch, the same pins by role). The standard-Vt classical and OPT variants join a family with dose_inv_opt_1 later.

Every figure is taken after extraction. DOSE cells are simulated on the netlists that `signoff extract` writes into `build/extracted/` (`make lib` runs it). The hs cells have no SPICE in the PDK, so `make references` extracts them with Magic from the sky130hs GDS into `build/reference/`, with the commands of signoff's own extraction and capacitance only. Their nfets come out as nfet_01v8_lvt, while the DOSE cells use nfet_01v8, so every table names each design's devices, and the report says so under each table that has an hs row.

## Running it

    tclsh dose.tcl report -cell dose_maj3_1
    tclsh dose.tcl report -cell dose_maj3_1 -corner ss -temp 125 -vdd 1.6
    tclsh dose.tcl report -cell dose_stnand2_1 -corners {tt:27 ss:125}

| option | default | meaning |
|---|---|---|
| `-cell` | required | a cell with a table in `cells/` |
| `-corner`, `-temp`, `-vdd` | tt, 27 C, 1.8 V | the operating point; the supply must lie from 0.2 to 1.95 V |
| `-corners` | none | points as `CORNER:TEMP`, each at `-vdd`, in place of `-corner` and `-temp`; the worst point of each figure of merit follows the tables |
| `-netlists` | `build/extracted` | the DOSE netlists |
| `-references` | `build/reference` | the hs netlists |
| `-folder` | `build/report` | the run folders |

Each ngspice process runs on one thread in its own folder, and as many run at once as `nproc` gives (or `DOSE_WORKERS`). A missing netlist, a netlist without its cell, a failed simulation and a garbled waveform stop the command with exit status 2 and a message.

## What is measured

| figure | how |
|---|---|
| devices | the device models of the design's subcircuit in its netlist |
| area | the SIZE of the macro in its LEF (`lef/` for DOSE cells, the sky130hs merged LEF for hs cells) |
| SNM, hysteresis | the VTC bench of doc/bench.md on the unloaded cell, every input vector, at the ramp that it finds quasi-static |
| delay | the fan-out-of-four bench below: the mean of the 50 % rising and falling delays of the slowest input and side state, named by the output edge, taken on the last of ten cycles |
| power | the mean power drawn from the supply of the cell under test (VPWR and VPB) over ten cycles, leakage included |
| PDP | power times delay |

In the fan-out-of-four bench a pulse source drives a copy of the design, which drives the cell under test. Its output drives four copies, and each of those drives one more copy. The held inputs of every copy sit at the side state under test, so every copy switches. Each input with each side state that lets it switch the output alone is its own circuit in its own ngspice process. That is one stage for an inverter or buffer, two for a NAND2 or NOR2 and six for maj3 (each input with the other two at 0,1 and at 1,0). A latch is measured from D to Q with GATE held high. The source's edges take 1 % of the period, the run keeps one settling cycle ahead of the ten measured ones, and the time step is at most 1/200 of the period.

The period is the same for every design of the family at a point. It is 20 times the slowest FO4 delay of the designs that switch, rounded up to a 1-2-5 step, with no upper limit. To find that delay, each design first runs one cycle at 10 ns, and then at ten times the period until every one of its stages switches, for up to eight periods (10 ns to 100 ms).

A design does not switch at a point when an input edge of the cell under test is not followed by the output reaching 10 % or 90 % of VDD before the next input edge, when the VTC of one of its vectors never crosses VDD/2, or when a loop of two copies is not bistable (SNM 0). The report names the reason, prints no delay or figures of merit for the design, and leaves it out of the base. A point at which no design switches has no figures of merit.

## Figures of merit

At each operating point every parameter is normalised to the best design of the family that switches there, so that 1.0 is best and larger is worse. Power and delay move by orders of magnitude between supplies, so a base taken across supplies would leave nothing for SNM to decide.

| value | formula |
|---|---|
| nSNM | SNM_best / SNM |
| nPWR | PWR / PWR_best |
| nDLY | DLY / DLY_best |
| nPDP | PDP / PDP_best |
| FoM1 | 0.4 nSNM + 0.3 nPWR + 0.3 nDLY |
| FoM2 | 0.4 nSNM + 0.5 nPWR + 0.1 nDLY |
| FoM3 | 0.4 nSNM + 0.1 nPWR + 0.5 nDLY |
| FoM4 | 0.4 nSNM + 0.6 nPDP |

`dose::fom::figures` in `tcl/fom.tcl` computes the base and the figures, and `report`, the tests and the coming `size` all call it. `size` can pass a base of its own, fixed at the start of a run. Under each table the report ranks the designs by each figure of merit, lowest first. With `-corners` it then gives, for each design, the worst value of each figure of merit and the point where it occurs. A point at which the design does not switch counts as its worst.

## Checks of the measures

| check | test | result |
|---|---|---|
| power of an ideal-switch inverter with 100 fF on its output, at its period of 2 ns | `fanout-capacitor` | 161.99 uW against C V^2 f = 162.0 uW |
| FO4 delays of dose_stinv_1 at tt, 25 C, 1.8 V against its tt Liberty at four of its own input capacitances (23.04 fF) and the hs FO4 slew of 64.7 ps, as `tclsh dose.tcl fo4` reads it | `fanout-liberty`, within 25 % on each edge | rise 353.1 ps against 380.2 ps (-7 %), fall 213.7 ps against 179.4 ps (+19 %) |
| delay and power of synthetic waveforms with known edges and a known charge a cycle | `fanout-inverting`, `fanout-noninverting`, `fanout-power` | within 1 fs and 1 nW |
| FoM1 to FoM4 of two designs with unequal nPWR and nDLY, by hand | `fom-hand` | exact |

The two Liberty figures differ because the bench's cell under test is driven by a copy of itself, which gives a sharper input edge than the hs FO4 slew, and its load is four copies with their own wiring and loads rather than four input capacitances.

The time step was checked on dose_stinv_1 and dose_stnand2_1 at tt, 27 C, 1.8 V, with 1000 points a period against the 200 used. The delays moved by 0.3 % and 0.1 %, and the power by 1.6 % and 0.5 %.

## Run time

The report of dose_maj3_1 at tt, 27 C, 1.8 V took 87.8 s under `taskset -c 0,1` (154 s of CPU) at aeaabae. Most of it is the fan-out bench of dose_maj3_1, whose six stages each simulate ten copies of a 28-device cell. Every other family takes under 10 s at a point on four cores.

The tables below were printed by `tclsh dose.tcl report -cell CELL` at 08336d9, with `-corner ss -temp 125 -vdd 1.6` for the second point. The dose_maj3_1 family is from commit fb59041, where the voter took its second circuit (Voter circuits), and the dose_stnand2_1 family from commit 2028a86, where its n stack grew from 0.74 to 0.84 um so that its 0.4 V SNM holds over mismatch samples (doc/bench.md, Rows over mismatch samples). At 0.74 um, at commit ca8cff7, dose_stnand2_1 gave a delay of 420.2 ps, 15.34 uW and 6.447 fJ at tt. The hs rows use low-Vt nfets (nfet_01v8_lvt). A negative hysteresis means that the vectors' thresholds overlap, as they do in a plain NAND2, NOR2 and maj3.

## Latches and Qcrit

A latch family holds dose_dlxtp_st_1, dose_dlxtp_dice_1 and their hs reference dlxtp_1, and `report` adds a Qcrit table to it. These tables come from `tclsh dose.tcl report -cell dose_dlxtp_dice_1` at commit 830ac7d, once at each point. The D to Q delay is the fan-out-of-four delay with GATE held high, and the power is taken at the family's period of 10 ns.

| point | design | area | D to Q delay | rise | fall | power | PDP | Qcrit | node, stored |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | dlxtp_1 | 25.57 um2 | 243.4 ps | 277.1 ps | 209.7 ps | 10.44 uW | 2.542 fJ | 12.405 fC | a_592_149, 1 |
| | dose_dlxtp_st_1 | 30.37 um2 | 223.9 ps | 209.1 ps | 238.6 ps | 13.33 uW | 2.985 fJ | 23.563 fC | M, 0 |
| | dose_dlxtp_dice_1 | 41.56 um2 | 414.6 ps | 319.1 ps | 510 ps | 28.37 uW | 11.76 fJ | above 1 pC | |
| ss, 125 C, 1.6 V | dlxtp_1 | 25.57 um2 | 363 ps | 407.7 ps | 318.3 ps | 4.332 uW | 1.573 fJ | 9.661 fC | a_592_149, 1 |
| | dose_dlxtp_st_1 | 30.37 um2 | 348.8 ps | 333.5 ps | 364.1 ps | 5.408 uW | 1.886 fJ | 19.620 fC | M, 0 |
| | dose_dlxtp_dice_1 | 41.56 um2 | 648.6 ps | 505.1 ps | 792.1 ps | 11.83 uW | 7.673 fJ | above 1 pC | |
| ff, -40 C, 1.95 V | dlxtp_1 | 25.57 um2 | 189.3 ps | 223.4 ps | 155.2 ps | 12.31 uW | 2.33 fJ | 15.348 fC | a_592_149, 1 |
| | dose_dlxtp_st_1 | 30.37 um2 | 161.4 ps | 155.4 ps | 167.4 ps | 15.61 uW | 2.519 fJ | 27.218 fC | M, 0 |
| | dose_dlxtp_dice_1 | 41.56 um2 | 289.4 ps | 228.8 ps | 349.9 ps | 31.5 uW | 9.115 fJ | above 1 pC | |

The nfets of dlxtp_1 are low-Vt. No single pulse up to 1 pC at a storage node of the DICE latch leaves Q flipped 2 ns later. Its slow edge is Q falling, because S1 and S3 rise through storage pfets of 0.42 um, the least width, which every write must overcome. The Qcrit column covers the storage nodes alone. The clock nodes GN and GP are single points: with GATE low and D opposite the stored value, a pulse on GN flips the latch at 46.8, 56.6 and 52.0 fC at tt, ss and ff, and one on GP at 85.2, 65.9 and 105.5 fC (design review, R42).

## Voter circuits

dose_maj3_1 was first drawn as a split Schmitt majority stage and an output inverter (22 sites). Its SNM at ff, -40 C, 0.4 V missed the 3sigma row by about 10 points, and shrinking its sigma alone would have taken about 20 times its device area. The cell now holds the second circuit of the plan: a Schmitt inverter on each input ahead of a plain minority gate, X = !maj(!A, !B, !C), with 28 devices in 28 sites. Each input then switches at its own stage's thresholds, whatever the other two hold. The stages take dose_stinv_1's widths (stacks p 1.17 um and n 0.75 um, feedback 0.42 um), and the minority gate takes the stage widths, with which it shares supply contacts.

Both circuits are extracted and compared below. The split stage's figures come from commit ca8cff7, and the new circuit's from commit fb59041. The rows are in % of VDD, from `signoff sim signoff/dose.toml dose_maj3_1 --samples 30` for the new circuit and from `signoff run` in CI at commit 285b524 for the split stage (doc/bench.md). The 3sigma figure is the mean less three sigmas of `signoff`'s 30 samples.

| row | floor | split stage | new circuit |
|---|---|---|---|
| hysteresis, tt / ss / ff | 10 | 19.16 / 15.84 / 20.00 | 22.24 / 19.31 / 23.04 |
| SNM at the corner supply, tt / ss / ff | 45 | 58.57 / 56.02 / 57.32 | 60.76 / 57.62 / 59.81 |
| SNM at 0.4 V, tt / ss / ff | 15 | 33.72 / 26.09 / 19.96 | 47.36 / 34.06 / 41.62 |
| hysteresis at ss, 1.6 V, 3sigma (mean, sigma) | 10 | 12.42 (15.32, 0.97) | 13.87 (17.64, 1.26) |
| SNM at ss, 0.4 V, 3sigma (mean, sigma) | 15 | 19.62 (24.28, 1.55) | 23.11 (31.20, 2.70) |
| SNM at ff, 0.4 V, 3sigma (mean, sigma) | 15 | 5.02 (17.79, 4.26), missed | 25.66 (37.25, 3.87) |
| gain in SNM over hs maj3_1, tt / ss / ff | 0 | 21.17 / 14.47 / 23.37 | 23.37 / 16.06 / 25.86 |

The delays below are the worst over the arcs of A, B and C, at an input slew of 0.123 ns, read from each circuit's Liberty (`lib/dose__tt_025C_1v80.lib` and `lib/dose__ss_125C_1v60.lib`), in ns. hs maj3_1 is timed by OpenSTA from the kit's tt Liberty at the same points. The new circuit's table stops at its load line of 0.11 pF.

| point | load | split stage, rise / fall | new circuit, rise / fall | hs maj3_1, rise / fall |
|---|---|---|---|---|
| tt, 25 C, 1.8 V | 4 fF | 0.478 / 0.937 | 0.286 / 0.323 | 0.137 / 0.199 |
| | 20 fF | 0.592 / 1.051 | 0.469 / 0.412 | 0.217 / 0.265 |
| | 50 fF | 0.764 / 1.197 | 0.801 / 0.554 | 0.357 / 0.355 |
| | 0.11 pF | 1.090 / 1.418 | 1.458 / 0.826 | 0.635 / 0.518 |
| | 0.22 pF | 1.683 / 1.759 | | 1.141 / 0.803 |
| ss, 125 C, 1.6 V | 4 fF | 0.830 / 1.286 | 0.392 / 0.447 | |
| | 20 fF | 0.996 / 1.465 | 0.626 / 0.590 | |
| | 50 fF | 1.229 / 1.686 | 1.051 / 0.828 | |
| | 0.11 pF | 1.650 / 2.026 | 1.892 / 1.290 | |

The new circuit's worst edge is faster up to its load line at both corners, but for the rising edge at 0.11 pF and tt, which is 0.04 ns slower than the split stage's falling edge there (1.458 against 1.418 ns). Its rising edge pulls up through two pfets in series, so its rising transition at 0.11 pF is 1.763 ns at tt, against 1.898 ns for dose_stinv_1 at its own top load. The split stage's slow edge was X falling at every load, 0.94 ns even at 4 fF.

In the routed TMR block each voter drives one dose_stbuf_2 pin and its wire. OpenSTA on each circuit's routed block (`make build-block`, its netlist, SPEF and Liberty) gives the worst voter arc:

| corner | split stage, load 6.7 fF | new circuit, load 8.3 fF |
|---|---|---|
| tt, 25 C, 1.80 V | 0.977 ns, A falling | 0.371 ns, B rising |
| ss, 125 C, 1.60 V | 1.352 ns, B falling | 0.527 ns, A rising |
| ff, -40 C, 1.95 V | 0.737 ns, B falling | 0.278 ns, B rising |

The internal energy of an output edge, from the same Liberty at 6.7 fF and a 0.123 ns slew (the mean over the arcs), is 30.7 fJ rising and 43.3 fJ falling for the new circuit at tt, against 46.5 and 95.5 fJ for the split stage. The family report above gives the new circuit's self-loaded FO4 figures, where the split stage gave 932.9 ps, 16.22 uW at a 20 ns period and 15.13 fJ at tt (commit 08336d9).

| figure | split stage | new circuit |
|---|---|---|
| sites | 22 | 28 |
| area | 35.16 um2 | 44.76 um2 |
| input capacitance at tt, A / B / C | 11.8 / 12.9 / 11.3 fF | 6.05 / 5.98 / 6.02 fF |

The new circuit is kept. It holds every row and the split stage missed one, it is faster at every load up to its load line but 0.11 pF at tt, its inputs load half as much, and it takes less energy an edge. It is 6 sites wider, because each stage needs a stack island and a feedback island (three devices meet on each feedback node), and two of its three feedback islands take li1 strips for the other band's supply in the gaps beside them (README, Drawing a cell).

## Results at tt, 27 C, 1.8 V

dose_stinv_1 family, period 10 ns:

| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__inv_1 | nfet_01v8_lvt, pfet_01v8 | 4.80 um2 | 663.2 mV | 36.84 | 0.0 mV | A | 62.94 ps | 4.523 uW | 284.7 aJ | 1.630 | 1.000 | 1.000 | 1.000 | 1.252 | 1.252 | 1.252 | 1.252 |
| dose_stinv_1 | nfet_01v8, pfet_01v8 | 9.59 um2 | 1081.2 mV | 60.07 | 404.5 mV | A | 283.5 ps | 11.8 uW | 3.345 fJ | 1.000 | 2.608 | 4.505 | 11.750 | 2.534 | 2.155 | 2.913 | 7.450 |

dose_stnand2_1 family, period 10 ns (commit 2028a86):

| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__nand2_1 | nfet_01v8_lvt, pfet_01v8 | 4.80 um2 | 661.5 mV | 36.75 | -118.8 mV | B_A1 | 76.26 ps | 4.688 uW | 357.5 aJ | 1.554 | 1.000 | 1.000 | 1.000 | 1.222 | 1.222 | 1.222 | 1.222 |
| dose_stnand2_1 | nfet_01v8, pfet_01v8 | 15.98 um2 | 1028.1 mV | 57.12 | 323.3 mV | B_A1 | 402.3 ps | 15.72 uW | 6.324 fJ | 1.000 | 3.353 | 5.275 | 17.689 | 2.989 | 2.604 | 3.373 | 11.013 |

dose_stnor2_1 family, period 20 ns:

| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__nor2_1 | nfet_01v8_lvt, pfet_01v8 | 4.80 um2 | 638.0 mV | 35.44 | -84.6 mV | A_B0 | 117.4 ps | 2.503 uW | 293.9 aJ | 1.575 | 1.000 | 1.000 | 1.000 | 1.230 | 1.230 | 1.230 | 1.230 |
| dose_stnor2_1 | nfet_01v8, pfet_01v8 | 15.98 um2 | 1004.8 mV | 55.82 | 340.3 mV | B_A0 | 630 ps | 8.378 uW | 5.278 fJ | 1.000 | 3.348 | 5.364 | 17.957 | 3.014 | 2.610 | 3.417 | 11.174 |

dose_maj3_1 family, period 10 ns (commit fb59041):

| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__maj3_1 | nfet_01v8_lvt, pfet_01v8 | 12.79 um2 | 672.8 mV | 37.38 | -226.3 mV | A_B0C1 | 219.1 ps | 10.66 uW | 2.335 fJ | 1.626 | 1.000 | 1.000 | 1.000 | 1.250 | 1.250 | 1.250 | 1.250 |
| dose_maj3_1 | nfet_01v8, pfet_01v8 | 44.76 um2 | 1093.8 mV | 60.76 | 399.4 mV | A_B1C0 | 451.7 ps | 16.36 uW | 7.39 fJ | 1.000 | 1.535 | 2.062 | 3.165 | 1.479 | 1.374 | 1.585 | 2.299 |

dose_stbuf_2 family, period 5 ns:

| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__buf_2 | nfet_01v8_lvt, pfet_01v8 | 7.99 um2 | 764.7 mV | 42.49 | 0.0 mV | A | 82.11 ps | 14.09 uW | 1.157 fJ | 1.433 | 1.000 | 1.000 | 1.000 | 1.173 | 1.173 | 1.173 | 1.173 |
| dose_stbuf_2 | nfet_01v8, pfet_01v8 | 15.98 um2 | 1095.7 mV | 60.87 | 404.6 mV | A | 218.3 ps | 28.19 uW | 6.154 fJ | 1.000 | 2.000 | 2.659 | 5.318 | 1.798 | 1.666 | 1.929 | 3.591 |

dose_dlxtp_st_1 family, period 5 ns:

| design | devices | area | D to Q delay | rise | fall | power | PDP |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__dlxtp_1 | nfet_01v8_lvt, pfet_01v8 | 25.57 um2 | 222.3 ps | 257.8 ps | 186.7 ps | 20.8 uW | 4.623 fJ |
| dose_dlxtp_st_1 | nfet_01v8, pfet_01v8 | 30.37 um2 | 224.1 ps | 208.3 ps | 239.9 ps | 26.64 uW | 5.97 fJ |

## Results at ss, 125 C, 1.6 V

dose_stinv_1 family, period 10 ns:

| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__inv_1 | nfet_01v8_lvt, pfet_01v8 | 4.80 um2 | 614.8 mV | 38.43 | 0.0 mV | A | 82.71 ps | 3.591 uW | 297 aJ | 1.494 | 1.000 | 1.000 | 1.000 | 1.198 | 1.198 | 1.198 | 1.198 |
| dose_stinv_1 | nfet_01v8, pfet_01v8 | 9.59 um2 | 918.8 mV | 57.43 | 313.7 mV | A | 395.4 ps | 9.065 uW | 3.584 fJ | 1.000 | 2.525 | 4.780 | 12.067 | 2.591 | 2.140 | 3.042 | 7.640 |

dose_stnand2_1 family, period 20 ns (commit 2028a86):

| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__nand2_1 | nfet_01v8_lvt, pfet_01v8 | 4.80 um2 | 602.0 mV | 37.63 | -109.6 mV | B_A1 | 113.5 ps | 1.874 uW | 212.8 aJ | 1.399 | 1.000 | 1.000 | 1.000 | 1.159 | 1.159 | 1.159 | 1.159 |
| dose_stnand2_1 | nfet_01v8, pfet_01v8 | 15.98 um2 | 842.0 mV | 52.62 | 234.1 mV | B_A1 | 598.5 ps | 6.043 uW | 3.617 fJ | 1.000 | 3.224 | 5.273 | 17.002 | 2.949 | 2.539 | 3.359 | 10.601 |

dose_stnor2_1 family, period 20 ns:

| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__nor2_1 | nfet_01v8_lvt, pfet_01v8 | 4.80 um2 | 608.9 mV | 38.06 | -86.4 mV | A_B0 | 153.8 ps | 1.97 uW | 303 aJ | 1.487 | 1.000 | 1.000 | 1.000 | 1.195 | 1.195 | 1.195 | 1.195 |
| dose_stnor2_1 | nfet_01v8, pfet_01v8 | 15.98 um2 | 905.7 mV | 56.60 | 250.7 mV | A_B0 | 864.2 ps | 6.31 uW | 5.453 fJ | 1.000 | 3.203 | 5.618 | 17.997 | 3.046 | 2.563 | 3.529 | 11.198 |

dose_maj3_1 family, period 20 ns (commit fb59041):

| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__maj3_1 | nfet_01v8_lvt, pfet_01v8 | 12.79 um2 | 665.0 mV | 41.56 | -222.6 mV | A_B0C1 | 323 ps | 4.352 uW | 1.406 fJ | 1.386 | 1.000 | 1.000 | 1.000 | 1.155 | 1.155 | 1.155 | 1.155 |
| dose_maj3_1 | nfet_01v8, pfet_01v8 | 44.76 um2 | 922.0 mV | 57.62 | 309.0 mV | A_B0C1 | 651.5 ps | 6.526 uW | 4.252 fJ | 1.000 | 1.500 | 2.017 | 3.024 | 1.455 | 1.351 | 1.558 | 2.215 |

dose_stbuf_2 family, period 10 ns:

| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__buf_2 | nfet_01v8_lvt, pfet_01v8 | 7.99 um2 | 756.9 mV | 47.30 | 0.0 mV | A | 121.4 ps | 5.676 uW | 689 aJ | 1.222 | 1.000 | 1.000 | 1.000 | 1.089 | 1.089 | 1.089 | 1.089 |
| dose_stbuf_2 | nfet_01v8, pfet_01v8 | 15.98 um2 | 925.2 mV | 57.82 | 313.7 mV | A | 316.3 ps | 11.13 uW | 3.522 fJ | 1.000 | 1.961 | 2.606 | 5.112 | 1.770 | 1.641 | 1.899 | 3.467 |

dose_dlxtp_st_1 family, period 10 ns:

| design | devices | area | D to Q delay | rise | fall | power | PDP |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__dlxtp_1 | nfet_01v8_lvt, pfet_01v8 | 25.57 um2 | 335.2 ps | 373.8 ps | 296.6 ps | 8.464 uW | 2.837 fJ |
| dose_dlxtp_st_1 | nfet_01v8, pfet_01v8 | 30.37 um2 | 338 ps | 318.2 ps | 357.8 ps | 10.72 uW | 3.622 fJ |
