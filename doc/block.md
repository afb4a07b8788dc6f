# TMR block

`block/tmr4.v` is a 4-bit triple-modular-redundant register built from DOSE cells alone. It is the block in which the library shows that its cells abut, route and time, and `signoff` judges it in its routed check.

| port | direction | function |
|---|---|---|
| D[3:0] | input | data, taken while GATE is high |
| GATE | input | latch enable, the clock of the timing constraints |
| Q[3:0] | output | each bit's majority of its three latches |
| ERR | output | high while the three latches of any bit disagree |

Each bit holds three dose_dlxtp_st_1 latches on the same D and one dose_maj3_1 that votes their outputs onto Q, so one upset latch never reaches Q. ERR is built from dose_stnand2_1, dose_stnor2_1 and dose_stinv_1: a bit disagrees when its latches are neither all ones nor all zeros, and ERR is the OR of the four bits. GATE reaches each bit through a dose_stbuf_2 of its own. The netlist is structural, so synthesis maps nothing, and the block uses every row cell of the library.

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

The flow's own `6_final.gds` is not used. On sky130hs it puts every routing and via layer on GDS layers 1 to 12, so LVS of it sees no wires. Magic instead reads the hs and DOSE cell GDS as they are, the technology LEF for the vias, and the routed DEF, and writes the top cell over the cells' own GDS. `[routed]` in `signoff/dose.toml` names the flow's `6_final.odb` and this GDS.

## Tests

| test file | what it checks |
|---|---|
| `tests/block.test` | the masking testbench `tests/cases/block/tmr4_bench.v` in Icarus Verilog on the routed netlist with the cells' Verilog models: four words written and held, each of the 12 latches forced wrong in both directions with Q unchanged and ERR high, and two latches of one bit forced wrong, which must show on Q. A stand-in block without voting must fail the bench. |
| `tests/timing.test` | OpenSTA on the routed netlist and SPEF with the tt, ss and ff Liberty, worst setup and hold slack at each corner, and one path's slack recomputed from its report |
| `tests/flow_config.test` | the configuration refusing a missing LEF, GDS or Liberty, and the don't-use list |

Icarus does not enforce the latch model's `$setup`, `$hold` and `$width`, so the testbench checks function, not timing.
