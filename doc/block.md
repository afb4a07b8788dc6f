# TMR block

`block/tmr4.v` is a 4-bit triple-modular-redundant register built from DOSE cells alone. It is the block in which the library shows that its cells abut, route and time, and `signoff` judges it in its routed check.

| port | direction | function |
|---|---|---|
| D[3:0] | input | data, taken while GATE is high |
| GATE | input | latch enable, the clock of the timing constraints |
| Q[3:0] | output | each bit's majority of its three latches |
| ERR | output | high while the three latches of any bit disagree |

Each bit holds three latches on the same D and one dose_maj3_1 that votes their outputs onto Q, so one upset latch never reaches Q. Bits 0 and 1 hold dose_dlxtp_st_1 and bits 2 and 3 the DICE latch dose_dlxtp_dice_1. ERR is built from dose_stnand2_1, dose_stnor2_1 and dose_stinv_1: a bit disagrees when its latches are neither all ones nor all zeros, and ERR is the OR of the four bits. GATE reaches each bit through a dose_stbuf_2 of its own. The netlist is structural, so synthesis maps nothing, and the block uses every row cell of the library.

## Running it

Run `make block` from the repository root. It builds the views, and the tt Liberty if `build/lib/` lacks it, runs the OpenROAD flow of `$FLOW_HOME` on the sky130hs platform into `build/block/`, and streams the routed DEF out with Magic into `build/block/tmr4.gds`. `make test` runs the same flow in its block stage, after the lib stage and before the unit tests and `signoff run`.

| file | contents |
|---|---|
| `block/tmr4.v` | the structural netlist |
| `block/tmr4.sdc` | the timing constraints and their reasons |
| `block/config.mk` | the flow's configuration |
| `block/dont_touch.tcl` | keeps the four GATE buffers, run before the floorplan |
| `block/gds.tcl` | the Magic stream-out |
| `block/timing.tcl` | OpenSTA at tt, ss and ff on the routed netlist and its parasitics |

## Flow configuration

The flow reads the library's own LEF and GDS from `build/views/` and `build/gds/`, and the tt Liberty from `build/lib/`. A missing file stops it at once with its path and the target that makes it. Every hs cell with Liberty is don't-use, so the block holds DOSE cells and only the hs tap (sky130_fd_sc_hs__tapvpwrvgnd_1) and fill cells (fill_1 to fill_8), which carry no devices. No tie cell is placed, because the block has no constants.

dose_stbuf_2 is the only buffer, so the flow uses it for the port buffers, repair and the clock tree. The four structural GATE buffers are don't-touch, because the flow's buffer removal before placement would otherwise take them out. The flow's `global_connect` skips don't-touch instances, so `block/dont_touch.tcl` joins their supply pins first. The clock tree starts at each bit's buffered GATE (`CTS_ARGS`), because a tree from the GATE port would have to rewire the inputs of the don't-touch buffers, which OpenROAD refuses (ODB-0370).

The core is 100 um on a side, 10 um inside the die, which the met4 and met5 straps of the platform's power grid need. OpenROAD warns that the DOSE LEF's VNB and VPB pins use layers (pwell, nwell) that the hs technology LEF does not define, and ignores those pins, which is harmless.

The flow's own `6_final.gds` is not used. On sky130hs it puts every routing and via layer on GDS layers 1 to 12, so LVS of it sees no wires. Magic instead reads the hs and DOSE cell GDS as they are, the technology LEF for the vias, and the routed DEF, and writes the top cell over the cells' own GDS. It writes no interaction shapes of its own in the top cell (`cif *hier write disable`): with them, Magic's nsdm left a sliver beside the psdm of a tap that sat next to dose_stbuf_2 over a flipped dose_dlxtp_dice_1, which KLayout's DRC found (nsdm.1), while the cells' own GDS abut cleanly. `[routed]` in `signoff/dose.toml` names the flow's `6_final.odb` and this GDS.

## Tests

| test file | what it checks |
|---|---|
| `tests/block.test` | the masking testbench `tests/cases/block/tmr4_bench.v` in Icarus Verilog on the routed netlist with the cells' Verilog models: four words written and held, each of the 12 latches forced wrong in both directions with Q unchanged and ERR high, and two latches of one bit forced wrong, which must show on Q. A stand-in block without voting must fail the bench. |
| `tests/timing.test` | OpenSTA on the routed netlist and SPEF with the tt, ss and ff Liberty, worst setup and hold slack at each corner, and one path's slack recomputed from its report |
| `tests/flow_config.test` | the configuration refusing a missing LEF, GDS or Liberty, and the don't-use list |

Icarus does not enforce the latch model's `$setup`, `$hold` and `$width`, so the testbench checks function, not timing.

## Results

These figures come from `make build-block` at commit 2028a86, after `make lib`, on 8 cores, which took 106.4 s. There dose_maj3_1 is the second voter circuit (28 sites, against 22 for the split Schmitt majority stage) and dose_stnand2_1 has its 0.84 um n stack. The flow at commit 0f2b988, with the split stage, gave a cell area of 1707 um2, 1477 um of wire, 370 vias and worst setup slacks of 6.358, 6.460 and 6.279 ns at tt, ss and ff. At commit 32352fd, before bits 2 and 3 took the DICE latch, it gave 1560 um2, 1381 um of wire and 369 vias.

| figure | value |
|---|---|
| die | 120 by 120 um |
| core | 99.84 by 96.57 um (208 sites, 29 rows), 9641.6 um2 |
| cell area, taps included, fill excluded | 1745 um2, 18.1 % of the core |
| wire length after detailed routing | 1407 um (met1 333, met2 668, met3 299, met4 107) |
| vias | 353 |
| detailed-route violations | 0 |

| cell | count | where from |
|---|---|---|
| dose_dlxtp_st_1 | 6 | the netlist, bits 0 and 1 |
| dose_dlxtp_dice_1 | 6 | the netlist, bits 2 and 3 |
| dose_maj3_1 | 4 | the netlist |
| dose_stnand2_1 | 5 | the netlist |
| dose_stnor2_1 | 18 | the netlist |
| dose_stinv_1 | 12 | 8 in the netlist, 4 dummy loads that the clock tree adds at its leaves |
| dose_stbuf_2 | 25 | 4 GATE buffers in the netlist, 9 port buffers, 12 clock-tree buffers |
| sky130_fd_sc_hs__tapvpwrvgnd_1 | 108 | taps |
| sky130_fd_sc_hs__fill_1, fill_2, fill_4, fill_8 | 104, 46, 74, 556 | fill |

OpenSTA on the routed netlist and its SPEF, with the clock propagated through the GATE buffers and the clock tree (`sta -no_init -no_splash -exit block/timing.tcl` on the same build), gives these worst slacks. A latch whose D arrives while GATE is high borrows time, and OpenSTA then reports a slack of 0 at its D pin. The setup figure of such a path is therefore its margin to the closing GATE edge: the slack plus the largest borrow that the latch allows, less the borrow that the path takes.

| corner | worst setup slack | path | worst hold slack | path |
|---|---|---|---|---|
| tt, 25 C, 1.80 V | 6.381 ns | D[3] to latch2_bit3/D | 5.516 ns | latch2_bit0/GATE to Q[0] |
| ss, 125 C, 1.60 V | 6.496 ns | D[3] to latch2_bit3/D | 6.199 ns | latch2_bit0/GATE to Q[0] |
| ff, -40 C, 1.95 V | 6.296 ns | D[3] to latch2_bit3/D | 5.110 ns | latch2_bit0/GATE to Q[0] |

The worst setup path ends at a DICE latch. No slack is negative. The hold paths run from a latch through the voter to Q, and the new voter, faster at the block's load (doc/report.md, Voter circuits), takes 0.14 to 0.44 ns off their slack. The worst setup margin is larger at ss than at tt because the slow GATE buffers and clock tree delay the closing edge more than they delay D. The GATE pulse width and unconstrained paths are not checked.

The routed check of `signoff run` passes: every row cell is used as now drawn, Magic's and KLayout's DRC find nothing in `build/block/tmr4.gds`, and LVS matches 928 devices (`signoff run` at commit 0f2b988).
