# DOSE

DOSE is a library of Schmitt-trigger and upset-tolerant standard cells for SkyWater SKY130. The cells are drawn on 3.33 um rows that abut sky130_fd_sc_hs in any order and flip, and they share that library's taps, ties and fill. Each cell is painted by a Magic Tcl procedure that takes W and L, so the Tcl tools can size a cell, redraw it, extract it with parasitics and score it on the figures of merit of "Reliability and performance of optimised Schmitt trigger gates" (Section 5). Every figure is taken after extraction in SKY130, and the figures of that document serve as context only.

## Setting up

You need these tools on your PATH and the kit sky130A under `$PDK_ROOT`:

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | the DOSE packages, the view writers and the test suites |
| Magic 8.3 | painting, GDS output and extraction |
| Netgen | LVS, through `signoff` |
| ngspice 45 | simulation |
| OpenSTA (`sta`) | reading the written Liberty in the tests, and timing the TMR block |
| Icarus Verilog (`iverilog`, `vvp`) | the TMR block's masking testbench on its routed netlist |
| KLayout with its Python module | reading the hs LEF and GDS for the rule table, and DRC through `signoff` |
| OpenROAD flow (`$FLOW_HOME`) | the hs platform files, and the routed TMR block (`make block`) |
| `signoff` | sign-off of the library |

Run every command from the repository root.

| command | what it does |
|---|---|
| `make` | builds every view of the library from source |
| `make views` | writes `cdl/`, `mag/`, `lef/`, `verilog/` and `build/gds/`, with the Verilog specify delays taken from `lib/dose__tt_025C_1v80.lib` |
| `make references` | extracts the hs reference cell of every device table from the hs GDS with Magic into `build/reference/`, for the VTC bench (doc/bench.md) |
| `make lib` | extracts the gates and the latch, characterises them at tt, ss and ff into `lib/`, and rewrites the views (doc/characterisation.md) |
| `make block` | places and routes the 4-bit TMR register `block/tmr4.v` with the OpenROAD flow on sky130hs into `build/block/`, and streams its GDS out with Magic (doc/block.md) |
| `make test` | runs the test suites and the whole sign-off |
| `tclsh tests/all.tcl` | runs the tcltest suites alone and prints each file's wall time; `-times FILE` also writes those times, slowest first |
| `make rules` | rewrites `layout/rules.tcl` from the hs LEF and GDS |
| `tclsh dose.tcl lsweep -dev nfet_01v8 -corner tt -temp 27` | prints mean and sigma of Vth against L for both devices, each device's own balanced length and the gate's pair of lengths; a second command with the same corner, temperature, supply, width, samples and seed reuses the stored sweeps (doc/lsweep.md) |
| `tclsh dose.tcl thresholds -cell dose_stinv_1 -vdd 0.4` | prints the DC switching thresholds, up and down, of a single-input cell's schematic |
| `tclsh dose.tcl bench -cell dose_maj3_1 -corner ss -temp 125 -vdd 1.6` | ramps every input vector of a Schmitt gate up and down on its extracted netlist and prints its worst-pair hysteresis and its SNM, then does the same for its hs reference and prints the SNM gain over it; under a mismatch sample of `signoff` it runs the cell alone, one instance through every vector at the fixed ramp of `bench/ramps.txt` (doc/bench.md) |
| `tclsh dose.tcl characterise -cells dose_stinv_1 -corners tt` | writes the Liberty of the named cells at the named corners from their extracted netlists into `build/lib/` |
| `tclsh dose.tcl fo4` | prints each gate's delays at four of its own input capacitances beside those of its hs reference, from the tt libraries |
| `tclsh dose.tcl size -cell dose_stnand2_1 -fom fom1 -corners {tt:27 ss:125}` | sizes a gate's width groups by coordinate descent on its extracted layout, holds the locked rows with a mismatch margin, and writes the widths back into its table with a report in doc/sizing/ (see Sizing a cell) |
| `tclsh dose.tcl report -cell dose_maj3_1` | prints SNM, hysteresis, FO4 delay, power, PDP, area and FoM1 to FoM4 of every design of the cell's family at tt, 27 C, 1.8 V, or at `-corner`, `-temp` and `-vdd`; `-corners {tt:27 ss:125}` adds the worst point of each figure of merit (doc/report.md) |
| `tclsh dose.tcl qcrit -cell dose_dlxtp_st_1 -corner ss -temp 125 -vdd 1.6` | prints the Qcrit of every storage node of a latch's extracted netlist with 0 and with 1 stored, and the cell's Qcrit with the node that sets it; `-reference 1` runs the hs reference instead (see Qcrit) |

`tclsh dose.tcl -help` lists the commands, and `tclsh dose.tcl COMMAND -help` the options of one. A bad argument or a failed simulation exits with status 2. Each ngspice process runs on one thread in its own folder under `build/`, and as many run at once as `nproc` gives, or `DOSE_WORKERS` if you set it. A deck does not name the kit's model file in a `.lib` line. It takes the lines of its corner's section of `sky130.lib.spice` instead, with each `.include` given its full path. ngspice reads every section of a `.lib` file to find the one named. One operating point of one nfet at tt took 6.1 s with the `.lib` line and 0.31 s with the section's lines, on one core of the build machine. `tests/spice.test` runs the same devices both ways, nominal and with mismatch, and gets the same currents.

`make views` sets the timestamp line of every .mag to 0 after Magic saves it, because Magic writes the save time into the file. A rebuilt view is therefore identical to the committed one.

## Drawing a cell

dose_stinv_1 has its own drawing code. Every later cell is a column plan, which `dose::plan` in `layout/common.tcl` paints. You list the columns left to right: a node column gives the net of the p band and of the n band, a gate column gives the gate net and the device in each band, and a gap breaks the diffusion. For example, the first columns of dose_stnand2_1 are:

    {node VPWR VGND} {gate A XP0A XN0A} {node pfb n0} {gate B XP1B XN0B} ...

- **Series stack.** A run of gates whose nodes between them are used nowhere else. Those nodes are left as bare diffusion, and gates beside a bare node sit as close as poly spacing allows, both between the gates and between their poly contacts.
- **Shared diffusion.** A node column between two gates. The two devices must have equal widths there.
- **Feedback device.** A gate column whose outer node is VGND in the p band and VPWR in the n band. As the last column, VGND reaches its rail on an li1 strip along the right edge, and VPWR reaches its rail on a met1 riser. Elsewhere the two outer nodes go in the two node columns of their own island, `{node pfb VPWR} {gate Y XP2 XN2} {node VGND nfb}`, with a gap or the cell edge on each side. Each supply then reaches its rail on an li1 strip in that gap, which widens the gap by one li1 width and space (0.68 um between contact columns, against 0.56 um). dose_maj3_1 draws two of its three feedback islands this way.
- **Split gate.** A gate column whose net is a pair, `{gate {GN GP} XPT XNT}`: the p device is on the first net and the n device on the second. The poly is cut between the bands, and each half has its own poly contact beside its band. The two fingers must fit the contacts between them: p + n is at most 1.645 um.

Supplies in their own band run straight to the rail in li1. A column with one net in both bands is joined in li1. Every other net with more than one point gets one of the seven hs met1 tracks, which it reaches in li1. Where no single track reaches every point, as for GN and GP of the latch, each of which is above the other in one split gate and below it in the next, the net gets one strap from its node column to each other point. W and L come from the device table, while the wiring comes only from the plan, so LVS still compares two separate descriptions. The table's `sites` line is the most the cell may take, and a plan that needs more sites is refused. A plan can also give nets their tracks, as dose_dlxtp_dice_1 does for every net: `S3 {6 6 1}` puts the strap from S3's first point to its second on track 6, counted from 1 at the bottom, and so on from point to point. You need this where two nets each change band between the same two node columns in opposite directions, because no two straight straps can then reach both, and the greedy choice of tracks blocks the way. A route whose track is taken, or out of reach of a point's li1, is refused.

A router must be able to land an mcon and a via1 on every pin. A pin whose net has a strap already has met1 in its LEF pin. A pin without one, such as D, GATE and Q of the latch, keeps one met1 track free over its li1, and the tracks on either side free over the width of a via1 pad, because that pad is taller than the gap between two straps. The plan takes these windows before it lays any strap, so a net that would cross them takes another track, and a plan that finds none is refused. Magic 8.3.629 writes LEF without cut layers, so `dose::write_views` adds every mcon of the cell to the OBS of its LEF, as the hs LEF lists them. Without them the router once landed its own mcon 0.01 um off one of dose_maj3_1's, and KLayout's DRC of the TMR block found the merged cut too long (ct.1_b).

## Sizing a cell

The sizing variables are the `width` lines of a device table. Devices drawn in one stack with a shared contact column use one group by name in their W field, so dose_stinv_1 and dose_stnand2_1 have four variables each: the p stack, the n stack and the two feedback devices. A table can take another table's groups with `widths CELL`, as dose_stbuf_2 takes dose_stinv_1's for its Schmitt stage, so a sized dose_stinv_1 carries over to it when you rebuild the views.

`tclsh dose.tcl size -cell CELL -fom fom1 -corners {tt:27 ss:125}` starts from the table's widths. It measures the family (the hs reference and the start) once at each point, and that fixes the FO4 period and the normalisation base for the whole run. Each pass tries every group 1 step up and 1 step down, each candidate drawn, extracted by `signoff extract` and scored in its own folder `build/size/CELL/NNNN/` on one core, and then the combined move of every group that improved. The step starts at 0.16 um and halves after a pass without gain. A pass at 0.005 um without gain is convergence, and the cap is 48 passes (`-passes`). The score is the worst point's figure of merit.

A candidate is rejected, with its reason in `build/size/CELL/run.log`, when it goes under its floor (0.36 um for an nfet up to L = 0.18 um, the special nfet, else 0.42 um), needs more sites than its table's `sites` line, fails to draw or extract, makes ngspice fail, or does not switch at a scored point.

The nominal rows of the lock bind the loop. The start is benched on 30 mismatch samples at every signed-off corner, at the corner supply and at 0.4 V, in one deck of 30 instances with its own seed (dose::mismatch). Each instance is driven through every vector in turn. A row's line is its floor, plus three sigmas, plus the start's nominal value less its sample mean, because the mean of a least-lobe figure lies under its nominal value. The sigma is scaled by the square root of the start's W x L over the candidate's on the group that shrank most. A candidate must reach every line at nominal. On a row whose line the current design misses, it must instead keep the current margin, nominal less line, so a narrower device has to raise its nominal value by the growth of its three sigmas. These sigmas only steer the descent.

The 3sigma rows of the lock are `signoff`'s to judge. The start and the result are each run by `signoff sim` on a one-cell configuration (`signoff/judge.toml` in the candidate's folder) with `--samples 30`, and the report gives the command's figures for every 3sigma row. A row that the result misses is listed as a miss. At the end the result is also benched on 30 samples of the loop's own deck, and start and result are scored again beside the hs reference on one common base. `size` refuses a _2 cell with exit status 2. With `-write 0` it leaves the table and doc/sizing/ alone and writes its report only to `build/size/CELL/report.md`.

## Cells

Pin names, pin order and power pins (VGND, VNB, VPB, VPWR) follow the hs reference cell, so a netlist written for hs can swap cells by name.

| cell | function | hs reference | status |
|---|---|---|---|
| dose_stinv_1 | Y = !A, 6T Schmitt inverter | inv_1 | drawn, with CDL, .mag, LEF, Verilog with specify and Liberty at tt, ss and ff |
| dose_stnand2_1 | Y = !(A & B), 10T Schmitt NAND2 | nand2_1 | drawn, with CDL, .mag, LEF, Verilog with specify and Liberty at tt, ss and ff |
| dose_stnor2_1 | Y = !(A \| B), 10T Schmitt NOR2 | nor2_1 | drawn, with CDL, .mag, LEF, Verilog with specify and Liberty at tt, ss and ff |
| dose_maj3_1 | X = maj(A, B, C), a Schmitt inverter on each input ahead of a minority gate, 28T | maj3_1 | drawn, with CDL, .mag, LEF, Verilog with specify and Liberty at tt, ss and ff |
| dose_dlxtp_st_1 | Q follows D while GATE is high, pass-gate latch with a clocked Schmitt keeper, 20T | dlxtp_1 | drawn, with CDL, .mag, LEF, Verilog with specify and Liberty at tt, ss and ff |
| dose_stinv_2 | Y = !A | inv_2 | not drawn yet |
| dose_stbuf_2 | X = A, Schmitt inverter stage and output inverter in two fingers, 10T | buf_2 | drawn, with CDL, .mag, LEF, Verilog with specify and Liberty at tt, ss and ff; the repair and clock buffer of the TMR block |
| dose_maj3_2 | X = maj(A, B, C) | maj3_2 | not drawn yet |
| dose_dlxtp_dice_1 | Q follows D while GATE is high, DICE storage cell with a pull-down write stack on each of its four nodes, 24T | dlxtp_1 | drawn, with CDL, .mag, LEF, Verilog with specify and Liberty at tt, ss and ff |
| dose_inv_opt_1 | long-L conventional inverter | inv_1 | not drawn yet |

The device table of each cell gives its topology in a comment table, and the reasons for its starting widths. A latch has a `latch Q GATE D` line in place of a function: Q follows D while GATE is high. Its `storage` line names the nets of its loop, its `reference_storage` line names those of the hs reference's extracted netlist, and a hardened latch names the latch it is judged against in an `upset` line.

## Qcrit

`tclsh dose.tcl qcrit` writes a value into the latch through its pins, with GATE high and D set, and lowers GATE. It then injects a double-exponential current I(t) = Q / (tf - tr) x (exp(-t/tf) - exp(-t/tr)) at one storage node, with tr = 10 ps and tf = 100 ps. A node at 1 is discharged and a node at 0 is charged. The latch has flipped when Q stands on the other side of VDD/2 2 ns after the pulse starts. Each storage node and stored value runs in its own ngspice process, which bisects Q over 20 steps from 0 to 1 pC. The cell's Qcrit is the least over every node and stored value. A node that 1 pC does not flip is printed as above 1 pC, and one that flips without a pulse as flips at 0, because the latch does not hold that value.

The command takes the point from `-corner`, `-temp` and `-vdd`, else tt, 25 C and 1.8 V, and the netlist from `build/extracted/CELL.spice`. Under `signoff` it takes SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_DIR, as the VTC bench does. For a table with an `upset` line, the command first finds the Qcrit of the named latch. Outside `signoff` it reads that latch's netlist from the same folder. Under `signoff`, whose SIGNOFF_NETLIST holds the cell alone, it runs `signoff extract` on the configuration that `-config` names (`signoff/dose.toml`) into the run folder. It then pulses every storage node of the cell with exactly that charge at both stored values. A pulse is an upset when Q has flipped, or when any storage node stands on the other side of VDD/2, 2 ns after it, because a DICE latch can hold Q with one pair of its nodes wrong, and a second pulse then flips it. The command prints the count as `upsets = N`, which `signoff` reads as the figure CELL.upsets. It fails when that Qcrit is above 1 pC or the named latch does not hold a value. `report` prints the Qcrit of every latch of a latch family.

No cell has a datasheet yet. The target `make corners` does not exist yet. `signoff/pending` lists every open item.

## Repository layout

| path | contents |
|---|---|
| `dose.tcl` | the command line (`lsweep`, `thresholds`, `bench`, `characterise`, `fo4`, `qcrit`, `report`, `size`) |
| `cells/` | one device table per cell (pins, function, site count, width groups, each device with its W and L) |
| `layout/` | `rules.tcl` (written by `make_rules.py`), `common.tcl`, the drawing script `draw.tcl`, one Magic procedure file per cell, and the reference extraction `extract_reference.tcl` with its netlist writer `reference.tcl` |
| `bench/` | hand-written SPICE benches, and `ramps.txt`, the fixed ramp of each cell and point for mismatch samples |
| `block/` | the TMR register: structural Verilog, timing constraints, the flow's configuration and the scripts that it and `make block` run |
| `tcl/` | the packages dose::table, dose::cdl, dose::verilog, the ngspice runner dose::spice, dose::cli, dose::lsweep, dose::vtc, dose::thresholds, dose::bench, the Liberty writer and reader dose::liberty, dose::characterise with its latch part dose::latch, dose::fo4, the fan-out-of-four bench dose::fanout, dose::family, the figures of merit dose::fom, dose::report, the mismatch bench dose::mismatch, the Qcrit bench dose::qcrit and the sizing loop dose::size, whose candidates run in `candidate.tcl` |
| `cdl/`, `mag/`, `lef/`, `verilog/` | committed views, rebuilt by `make views` |
| `lib/` | committed Liberty, one file per corner, rebuilt by `make lib` |
| `signoff/` | `dose.toml`, `dose.limits.toml` and `pending` |
| `tests/` | tcltest suites (`all.tcl`), the numpy SNM check `snm_check.py`, own inputs in `cases/`, files taken from elsewhere in `fixtures/`, planted faults in `faults/`, and `misses`, the known failing cases, which do not fail CI |
| `doc/` | the design review, the lsweep results, the VTC bench guide, the characterisation guide, the TMR block, the family report and the sizing runs in `sizing/` |
| `.ci/run` | the CI script, which calls `make test` |
| `build/` | GDS, extractions and sign-off reports, never committed |

`layout/rules.tcl` is generated, so edit `make_rules.py` instead and run `make rules`.

## Sign-off

Sign-off is the `signoff` command. Run it from the repository root:

    signoff run signoff/dose.toml

A whole run takes minutes, so start it in the background. Its last line decides. Only SIGNOFF PASS means the library is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. It exits 0, but the library is not signed off. SIGNOFF FAIL fails CI.

`signoff/dose.toml` configures the command for kind cells on kit sky130 and includes `signoff/dose.limits.toml`. That file is the specification's locked copy and is never edited here. `signoff run` compares it with the lock and fails when they differ. It holds the corners below and, for every Schmitt cell, rows for hysteresis and SNM at the corner supply, SNM at 0.4 V and a stretch row for SNM against the hs reference, plus a single-node upset row for dose_dlxtp_dice_1. Two more rows of every Schmitt cell hold its floors under mismatch: the hysteresis at ss and the SNM at 0.4 V at ss and at ff, each met when the mean less three sigmas of 30 samples that `signoff` draws itself reaches the floor.

| corner | process | temperature | VDD |
|---|---|---|---|
| tt | tt | 25 C | 1.80 V |
| ss | ss | 125 C | 1.60 V |
| ff | ff | -40 C | 1.95 V |

To get the extracted netlist of one cell, run `signoff extract signoff/dose.toml dose_stinv_1`, which writes `build/extracted/dose_stinv_1.spice`. Characterise and simulate only this netlist.

The planted fault `tests/faults/cut_nfb.patch` cuts the XN2 feedback node of dose_stinv_1. It is planted twice, and must fail lvs and the row dose_stinv_1_hysteresis, because XP2 alone leaves too little hysteresis. The planted fault `tests/faults/swap_d_gate.patch` swaps D and GATE of dose_dlxtp_st_1 in both its device table and its layout, so LVS still passes, and must fail logic. The planted fault `tests/faults/dice_coupling.patch` removes XNS3, one cross-coupling of the DICE latch, from its device table and its layout, so LVS still passes, and must fail the row dose_dlxtp_dice_1_upset: with D at 1, nothing holds S3 at 0, and the pulse at the Qcrit of dose_dlxtp_st_1 flips it. The planted fault `tests/faults/fom_weights.patch` exchanges the nPWR and nDLY weights of the figure-of-merit procedure, and `tclsh tests/all.tcl -only fom.test` must fail on it.

`bench/dose_dlxtp_st_1_write.sp` drives the extracted latch as a user would: 1 ns GATE pulses that write a 1 and a 0, D changing while GATE is high, and D changing again after GATE falls. It prints Q after each step, and five rows of `signoff/dose.toml` (not of the locked file) judge it at every corner. By hand, run `signoff sim signoff/dose.toml dose_dlxtp_st_1_write --corner ss`.

Rows of `signoff/pending` with keys `dose:CHECK` or `dose:CHECK:ITEM` are judged by `signoff`. A row under which nothing fails makes the run fail, so remove a row as soon as its item passes. Rows with keys that start with `library:` are the project's own open work, which `signoff` does not judge. The routed check reads the TMR block that `make block` builds: the flow's final database and the GDS that Magic writes (doc/block.md). Each locked corner takes its Liberty file from `build/lib/` through a `[[corner]]` entry of the same name, and `[[rebuilt]]` compares `lib/` with it. Each Schmitt cell in the library has a `[[bench]]` of its own name that runs `tclsh dose.tcl bench` on the extracted netlist at every corner, and at 0.4 V for the SNM rows at 0.4 V. dose_dlxtp_dice_1 has a `[[bench]]` of its own name that runs `tclsh dose.tcl qcrit` at every corner, and the row dose_dlxtp_dice_1_upset reads its `upsets`. The VTC bench also runs the cell's hs reference from `build/reference/`, so run `make references` before `signoff run`, as `make test` does. For a 3sigma row `signoff` runs the same bench once a sample, with the sample's seed and the kit's mismatch sections in SIGNOFF_HEADER. The bench then drives one instance of the cell through every vector at the point's fixed ramp from `bench/ramps.txt`, without the reference, and the nominal run of each point fails when its ramp ladder settles on a longer ramp than the table's (doc/bench.md). The spec rows of cells that are not drawn yet stand on the list. The logic check compares the transistors with the Verilog model, but it runs at every locked corner, and each corner names its Liberty file. After `make views` alone, `signoff run --only logic` therefore fails every cell with "lib of corner tt: there is no file build/lib/dose__tt_025C_1v80.lib" and the same for ss and ff. So before `signoff run --only logic`, run `make build-views` and then either `make build-lib`, which characterises the cells again, or `mkdir -p build/lib && cp lib/*.lib build/lib/`, which takes the committed libraries. On a clean clone of commit 72e791a, the second way passed logic, 37 of 37 items.

## Deviations from the requirements

**Well and implant edges.** The requirements have the rail width and the well and implant edges read from the hs LEF. The hs LEF holds no well or implant layers, so `make_rules.py` reads those edges from the hs GDS and the rail width from the LEF. Both go into the one rule table, `layout/rules.tcl`.

**Narrow nfets.** The requirements allow nfets down to 0.36 um under the standard-cell area marker (81/4) and name nfet_01v8 as the device. The kit's nfet_01v8 models start at 0.42 um, and ngspice stops below that with "could not find a valid modelname". The kit's name for a narrower nfet inside 81/4 is sky130_fd_pr__special_nfet_01v8, which Magic extracts there and whose models cover it from 0.36 um at every corner. The CDL writer therefore names that device for an nfet from 0.36 to 0.415 um and refuses anything narrower, so the 0.36 um minimum holds with that device name. Note that the models of that device cover L from 0.15 to 0.18 um only, so the CDL writer also refuses an nfet under 0.42 um at a longer L. If `lsweep` chooses a longer nfet length, the nfet minimum is therefore 0.42 um.

**Threshold voltage of the references.** The hs cells use low-Vt nfets (nfet_01v8_lvt, under lvtn) while DOSE uses nfet_01v8. Every comparison with an hs cell states the Vt of each design, and the SNM row against the hs reference is a stretch row that gates nothing.

**Channel length.** The requirements have `lsweep` print the L that balances each device's failure margins. The nfet's Vth never reaches VDD/2, so it limits every gate whatever the pfet does, and the pfet's own balance (0.545 um) made the cells several times slower for no margin. The cells therefore take the gate's pair that `lsweep` prints at tt, 27 C and 1.8 V: nfet_01v8 at 0.15 um, the limiting device, and pfet_01v8 at 0.165 um, the shortest length whose |Vth| reaches the nfet's Vth. `lsweep` still prints each device's own balance, which dose_inv_opt_1 will take. The nfets stay inside the L range of the special nfet's models. doc/lsweep.md gives the pair at each signed-off corner and what the tt pair costs at ss, 125 C.

## Measured

Areas are the LEF size, from `signoff run` in CI on a clean clone of commit 9846a73 (figure area_um2). DOSE cells use nfet_01v8 at 0.15 um and pfet_01v8 at 0.165 um, where the hs cells use nfet_01v8_lvt and pfet_01v8 at 0.15 um. The last column gives each cell as it was drawn with pfets at 0.545 um (commit a451785, and fc3189b for the latch). dose_stbuf_2 came later, so its area is from the drawn checks of `signoff run` on the change that added it, and it was never drawn at 0.545 um. dose_dlxtp_st_1 grew from 18 to 19 sites when the TMR block showed that a router could not reach its D pin (doc/block.md), so its area is from `signoff run` on the change that added the block. dose_stbuf_2 grew from 10 to 12 sites when its stage took the sized widths of dose_stinv_1, because its output fingers keep the widths of buf_2 and no longer share the stage's supply column. Its area is from `signoff run` in CI on the change that sized dose_stinv_1 and dose_stnand2_1. The sized widths left dose_stinv_1 and dose_stnand2_1 at 6 and 10 sites. dose_dlxtp_dice_1 came later, so its area is from the drawn checks of `signoff run` at commit 0f2b988. dose_maj3_1 took its second circuit, a Schmitt inverter on each input ahead of a minority gate, after the split Schmitt majority stage of 22 sites (35.16 um2, and 27 sites at 0.545 um) missed its 0.4 V SNM over mismatch samples. Its area is from the drawn checks of `signoff run` at commit 2028a86 (doc/report.md, Voter circuits).

| cell | size | area | hs reference | its area | ratio | at pfet 0.545 um |
|---|---|---|---|---|---|--|---|
| dose_stinv_1 | 6 sites, 2.88 by 3.33 um | 9.59 um2 | inv_1, 3 sites | 4.80 um2 | 2.00 | 8 sites, 12.79 um2 |
| dose_stnand2_1 | 10 sites, 4.80 by 3.33 um | 15.98 um2 | nand2_1, 3 sites | 4.80 um2 | 3.33 | 12 sites, 19.18 um2 |
| dose_stnor2_1 | 10 sites, 4.80 by 3.33 um | 15.98 um2 | nor2_1, 3 sites | 4.80 um2 | 3.33 | 12 sites, 19.18 um2 |
| dose_maj3_1 | 28 sites, 13.44 by 3.33 um | 44.76 um2 | maj3_1, 8 sites | 12.79 um2 | 3.50 | |
| dose_dlxtp_st_1 | 19 sites, 9.12 by 3.33 um | 30.37 um2 | dlxtp_1, 16 sites | 25.57 um2 | 1.19 | 21 sites, 33.57 um2 |
| dose_stbuf_2 | 12 sites, 5.76 by 3.33 um | 19.18 um2 | buf_2, 5 sites | 7.99 um2 | 2.40 | |
| dose_dlxtp_dice_1 | 26 sites, 12.48 by 3.33 um | 41.56 um2 | dlxtp_1, 16 sites | 25.57 um2 | 1.63 | |

In the same run the write bench of dose_dlxtp_st_1 gave Q, in % of VDD, at each corner of the locked limits (extracted netlist, 2 fF on Q):

| step | tt | ss | ff |
|---|---|---|---|
| 0 held while D rose | 0.000003 | 0.0002 | 0.000001 |
| 1 written by a 1 ns pulse, then held | 100.0 | 100.0 | 100.0 |
| 0 written by a 1 ns pulse, then held | 0.00001 | 0.0002 | 0.000006 |
| 0 taken 1 ns before GATE fell, then held | 0.00001 | 0.0002 | 0.000007 |
| 1 taken 1 ns before GATE fell, then held | 100.0 | 100.0 | 100.0 |

By hand at ss, 125 C, 1.60 V on the netlist of the cell at commit 9846a73, a GATE pulse of 0.16 ns writes a 1 and one of 0.26 ns writes a 0, and pulses 0.01 ns shorter do not (the device table of dose_dlxtp_st_1 gives the settings; these decks are not committed, and the characteriser will measure the pulse width). So a 1 ns pulse has about 0.7 ns to spare.

`tclsh dose.tcl qcrit` gave these Qcrit figures at the locked corners at commit 2e62681, on the netlist that `signoff extract` wrote and on dlxtp_1 from `make references`. Each is the least over both storage nodes and both stored values. The nfets of dlxtp_1 are low-Vt. Under `taskset -c 0,1` with 2 workers, a run of dose_dlxtp_st_1 took 9.5 to 10.5 s and one of dlxtp_1 7.8 to 9.3 s. The upset bench of dose_dlxtp_dice_1, which finds the Qcrit of dose_dlxtp_st_1 and then sends its 8 pulses, took 12.8 to 13.1 s a corner, and `signoff sim signoff/dose.toml dose_dlxtp_dice_1` took 62.8 s for the three corners with their extractions. It counted no upset at any corner, and dose_dlxtp_dice_1 holds above 1 pC at every storage node (family report, Latches and Qcrit). A pulse on its clock node GN flips it at 46.8 fC at tt (design review, R42).

| corner | dose_dlxtp_st_1 | node, stored | dlxtp_1 | node, stored |
|---|---|---|---|---|
| tt, 25 C, 1.80 V | 23.551 fC | M, 0 | 12.395 fC | a_592_149, 1 |
| ss, 125 C, 1.60 V | 19.620 fC | M, 0 | 9.661 fC | a_592_149, 1 |
| ff, -40 C, 1.95 V | 27.218 fC | M, 0 | 15.348 fC | a_592_149, 1 |

The CI times come from `.ci/run` on a clean clone with an empty HOME, on all 8 cores of the build machine and under `taskset -c 0,1`: at commit fc3189b, which added the latch, at commit 9846a73, which moved the cells to the gate's pair and added the pair runs of `tests/lsweep.test`, at commit 0629c5a, which added the VTC bench and its spec rows, at commit ea43b46, which added the characteriser and the liberty and arcs checks of the gates, at commit a5f5f63, which gave decks their model section line by line and made lsweep reuse stored sweeps, at commit 32352fd, which added the TMR block (under `taskset -c 2,3`, while `make block` ran on cores 0 and 1), at commit 285b524, which added the 3sigma rows, at commit 079a6c9, which added dose_dlxtp_dice_1 and its upset bench, and at commit 6f5723a, which repaired dose_stnand2_1 and gave dose_maj3_1 its second circuit.

| CI stage | fc3189b, 8 cores | 9846a73, 8 cores | 9846a73, 2 cores | 0629c5a, 2 cores | ea43b46, 2 cores | a5f5f63, 2 cores | 32352fd, 2 cores | 285b524, 2 cores | 079a6c9, 2 cores | 6f5723a, 2 cores |
|---|---|---|---|---|---|---|---|---|---|---|
| rules | 0.3 s | 0.2 s | 0.1 s | 0.2 s | 0.4 s | 0.3 s | 0.4 s | 0.3 s | 0.3 s | 0.3 s |
| views | 0.8 s | 0.4 s | 0.2 s | 0.4 s | 0.8 s | 0.9 s | 0.7 s | 0.8 s | 1.0 s | 1.1 s |
| references | | | | | | | | 3.8 s | 5.5 s | 3.7 s |
| lib | | | | | 414.1 s | 311.4 s | 282.9 s | 380.7 s | 642.9 s | 646.4 s |
| block | | | | | | | 114.4 s | 174.8 s | 127.7 s | 135.4 s |
| unit | 79.6 s | 123.9 s | 220.0 s | 287.0 s | 878.8 s | 106.5 s | 97.4 s | 325.8 s | 369.0 s | 384.8 s |
| signoff | 27.1 s | 8.6 s | 15.6 s | 94.4 s | 328.7 s | 214.1 s | 209.9 s | 977.1 s | 1250.9 s | 1133.3 s |
| numpy | | | | 0.3 s | 1.2 s | 0.9 s | 0.8 s | 1.0 s | 1.4 s | 1.0 s |
| in all, with package installation | 112 s | 136 s | 238 s | 385 s | 1629 s | 638 s | 710 s | 1870 s | 2403 s | 2310 s |

Until ea43b46, most of the unit stage was `tests/lsweep.test`, which runs seven lsweep commands: both commands of the requirements at tt, 27 C, both at ss, 125 C, 1.6 V and at 0.4 V, and the nfet one at tt, 125 C. Each swept both devices (20 ngspice processes) and bisected the partner's length (up to four more). At 0629c5a most of the sign-off stage was the spec check (88 s), which runs the VTC bench of the four gates at three corners and two supplies (doc/bench.md). At ea43b46 the lib stage was the characterisation of the four gates at three corners (doc/characterisation.md), and `tests/lsweep.test` alone took 829 s on two other cores of the same machine. Each ngspice process then spent about 6 s reading the kit's model library. At a5f5f63 a deck takes only its corner's section, and the second command at each corner reuses the stored sweeps, so `tests/lsweep.test` sweeps four corners once each and took 79.8 s of the 106.5 s unit stage. At 285b524 the spec check took 960 s of the sign-off stage, 597 s of it the 450 mismatch samples of the 3sigma rows (doc/bench.md, Run time), and `tests/bench.test` and `tests/lsweep.test` (102 s each) took most of the unit stage. At 079a6c9 CI took 2403 s, within the plan's 50 minutes on 2 cores. At 6f5723a it took 2310 s. The spec check took 1032 s of the sign-off stage, where the second voter's samples at ff, 0.4 V take a 100 s ramp. The lib stage took 262 s longer with the DICE latch to characterise, 642.9 s against the plan's 10 minutes for characterisation, and the sign-off stage 274 s longer, where the latch's upset bench and its planted fault are new. The unit stage prints each test file's time, and CI prints them again, slowest first, after the stage times.
