# VTC bench

A Schmitt cell is worth its hysteresis and its static noise margin (SNM). `tclsh dose.tcl bench` measures both on the cell's extracted netlist. For every input vector it ramps the switching inputs slowly from 0 to VDD and back, with the other inputs held at the level that lets them decide, and reads where the output crosses VDD/2. `signoff run` calls it as the `[[bench]]` named after each cell, at every corner and at 0.4 V, and the locked rows of the specification judge what it prints.

Run it by hand from the repository root on the netlist that `signoff extract signoff/dose.toml CELL` wrote to `build/extracted/`:

    tclsh dose.tcl bench -cell dose_maj3_1 -corner ss -temp 125 -vdd 1.6

`-netlist` takes another netlist (the committed CDL, for example), `-folder` another run folder, `-ramp` another first ramp, and `-ramps` another table of fixed ramps (Mismatch samples). Under `signoff` the corner, temperature, supply, netlist and folder come from its `SIGNOFF_*` variables, and the model lines from its header.

The bench then runs the cell's hs reference, named on the `reference` line of its device table, on the same vectors, at the same point and with the same model lines. It reads the reference from `build/reference/`, which `make references` writes, and `-reference` takes another netlist. A missing reference netlist stops the bench before any simulation.

## Vectors

The vectors come from the cell's function in `cells/CELL.tcl`. A vector is a set of inputs that move together, with the other inputs held at a level for which the output follows them.

| cell | vectors |
|---|---|
| dose_stinv_1 | A |
| dose_stnand2_1 | A with B at 1, B with A at 1, A and B together |
| dose_stnor2_1 | A with B at 0, B with A at 0, A and B together |
| dose_maj3_1 | each input alone with the other two at 0,1 and at 1,0, each pair with the third at 0 and at 1, and all three together (13) |

A vector name lists the moving inputs, then the held ones with their levels (AB_C1 is A and B moving with C at 1). Each vector is its own copy of the cell, with only its own extracted wiring on the output, and all vectors of a cell run in one ngspice process. With one process for each vector, the 13 maj3 vectors took 29.8 s of CPU on a 10 ms ramp at tt, against 15.3 s in one process, because each process loads the models again. That was measured while a deck still named the models in a `.lib` line, which cost about 6 s a process; the README says why a deck now takes the section's lines.

## Ramps

Each ramp runs up for T and down for T, with the time step held to 2T/4000, and ngspice integrates with Gear's method. Trapezoidal steps that long ring by about 10 mV around each rail. T starts at 1 ms, or at 1 s below 0.5 V, because at 0.4 V a 1 ms ramp leaves the output lagging by hundreds of millivolts.

The first two rungs (T and 10T) run on every vector. While a ten times longer ramp still moves any threshold by 1 mV or more, the ramp is made ten times longer, on the vector that moved most between the first two rungs. The last ramp that a ten times longer one no longer moves by 1 mV is the settled ramp, and every vector is measured there. A threshold still moving between 100 s and 1000 s stops the bench with "not quasi-static" and no figures.

## Figures

| printed | meaning |
|---|---|
| rising_v | lowest rising-input threshold over all vectors |
| falling_v | highest falling-input threshold over all vectors |
| hysteresis_mv, hysteresis_pct | rising_v less falling_v, which is negative where the vectors overlap |
| snm_mv, snm_pct | smallest SNM over all vectors |
| ramp_s | the settled ramp |
| reference_rising_v, reference_falling_v, reference_hysteresis_mv, reference_hysteresis_pct, reference_snm_mv, reference_snm_pct, reference_ramp_s | the same figures of the hs reference |
| snm_gain_pct | snm_pct less reference_snm_pct, as printed |

The SNM of a vector is the side of the largest square in each lobe of the butterfly of two copies of the gate in a loop, and the smaller of the two lobes. For an inverting vector the low-input lobe lies between the rising VTC and the mirror of the falling VTC, and the high-input lobe between the falling VTC and the mirror of the rising one. For a non-inverting vector (every maj3 vector) both gates of the loop move on the same branch, so each lobe lies between a VTC and its own mirror. The square's diagonal lies on a 45-degree line, so its side is the x distance between the two curves along that line. A lobe runs from its outer corner to the next crossing of its two curves. A pair that never opens a lobe or never closes it is not bistable, and its SNM is 0 with that reason. A direction that never crosses VDD/2 leaves no threshold and an SNM of 0, and is printed as not switching, so the hysteresis is left out and its spec row fails.

The reference runs in the folder `reference/` of the run folder, and its lines come after those of the cell. An hs cell has no hysteresis of its own, so the rising and falling thresholds of each of its vectors agree within 1 mV. Its hysteresis lines are printed like those of a DOSE cell, and only where every vector switches. For a reference with several vectors the worst pair is negative, because its vectors switch at different inputs (nand2_1 at tt, 1.8 V has -117.7 mV between B with A at 1 rising and A and B together falling). The stretch row CELL_snm_vs_hs of the specification judges snm_gain_pct. Note that the hs cells use low-Vt nfets (nfet_01v8_lvt) and the DOSE cells nfet_01v8.

The bench writes the curves of the settled ramp to `vtc/` in its run folder, as `VECTOR.rising.dat` and `VECTOR.falling.dat` (input and output in V, in sweep order), with `vtc/vectors.txt` holding its own thresholds and SNM. `tests/snm_check.py` reads those files, computes every SNM again with numpy, and fails on a difference of more than 2 mV. `make test` runs it on dose_stinv_1 and dose_maj3_1 at tt after the sign-off.

## Reference netlists

`make references` reads the hs GDS of the sky130hs platform in Magic and extracts every cell named on a `reference` line of `cells/`, with the same Magic commands as the signoff extraction of a DOSE cell: capacitance, no resistance and a flat netlist. `layout/extract_reference.tcl` then writes `build/reference/CELL.spice` in the shape of the netlists in `build/extracted/`. The ports are the signal pins in alphabetical order and then VGND, VNB, VPB and VPWR, which is the pin order of the DOSE cells. Internal nets lose the characters that ngspice does not read, and each pair of nets gets one capacitor. The script fails on a missing GDS, on a cell that the GDS does not hold, on a netlist without the subcircuit, its devices or a supply port, and on any card it does not read.

| hs cell | ports | devices |
|---|---|---|
| sky130_fd_sc_hs__inv_1 | A Y VGND VNB VPB VPWR | 1 nfet_01v8_lvt, 1 pfet_01v8 |
| sky130_fd_sc_hs__nand2_1 | A B Y VGND VNB VPB VPWR | 2 nfet_01v8_lvt, 2 pfet_01v8 |
| sky130_fd_sc_hs__nor2_1 | A B Y VGND VNB VPB VPWR | 2 nfet_01v8_lvt, 2 pfet_01v8 |
| sky130_fd_sc_hs__maj3_1 | A B C X VGND VNB VPB VPWR | 7 nfet_01v8_lvt, 7 pfet_01v8 |
| sky130_fd_sc_hs__buf_2 | A X VGND VNB VPB VPWR | 3 nfet_01v8_lvt, 3 pfet_01v8 |
| sky130_fd_sc_hs__dlxtp_1 | D GATE Q VGND VNB VPB VPWR | 9 nfet_01v8_lvt, 9 pfet_01v8 |

Every device name carries the prefix sky130_fd_pr__. dlxtp_1 is extracted for later use, because the bench does not take a latch.

## Benching from a script

Another command can bench any design, a DOSE cell or an hs cell, through `dose::bench::figures NAME NETLIST VECTORS HEADER VDD FOLDER ?RAMP?`. NAME is the subcircuit, VECTORS come from `dose::bench::vectors` of a device table, HEADER is a list of deck lines (the model lines and `.temp`), and RAMP is the first ramp, which defaults as on the command line. It runs the ladder in FOLDER, writes `vtc/` there, prints the same progress lines as the command and returns a dict:

| key | value |
|---|---|
| snm | smallest SNM over the vectors, in V |
| snm_vector | the vector of that SNM |
| reason | why that SNM is 0, or empty |
| rising, falling | worst-pair thresholds in V, empty unless every vector switches |
| hysteresis | rising less falling in V, empty unless every vector switches |
| missing | each "vector direction" that never crosses VDD/2 |
| switching | 1 when every vector crosses VDD/2 both ways, else 0 |
| ramp | the settled ramp in s |
| results | each vector's thresholds, SNM and reason |
| runs | each vector's rising and falling curves at the settled ramp |

## Mismatch samples

The bench gives each vector a copy of its own, which is right for nominal figures and wrong for mismatch, because each copy would draw its own Vth offsets and the worst vector would be a minimum over several gates. A mismatch sample is therefore one instance of the cell on shared inputs, which take every vector in turn, each in a window of its own: a guard of 5 % of the ramp, in which held pins change level, then the ramp up and the ramp down.

The 3sigma rows of the specification run this form. For each sample `signoff` runs the cell's `[[bench]]` with a non-empty SIGNOFF_SEED and the kit's mismatch sections and the sample's seed in SIGNOFF_HEADER. The bench then:

- drives one instance through every vector in one ngspice run, with the header's model lines and no seed of its own;
- runs the cell alone, because the hs reference's figures serve only the nominal stretch rows;
- runs at the fixed ramp of the cell and point in `bench/ramps.txt`, with no ladder, and fails when the table has no such line;
- takes 4000 time points a ramp pair at 0.5 V and above, as the nominal bench does, and 2000 below 0.5 V, where the curves have no sharp jump;
- prints the same hysteresis and SNM lines as the nominal run, without the reference's.

`bench/ramps.txt` gives one ramp for each cell at each corner and supply that `signoff` benches. The nominal run of a point still climbs its ladder, and fails when it settles on a longer ramp than the table's for that point, so the table cannot go stale. A garbled table (a short line, a ramp that is not a number above 0, a point listed twice) fails every run of the bench.

| check | test |
|---|---|
| one instance with mismatch off against the nominal bench, every vector's thresholds within 1 mV | `bench-sample-nominal-*` in `tests/bench.test`: dose_stinv_1 and dose_maj3_1 at ss, 125 C, 1.6 V, and dose_stinv_1 at ss, 125 C, 0.4 V |
| the deck takes the header, sets no seed, holds one instance and runs no reference | `bench-sample-deck` |
| two seeds in the header give two draws | `bench-sample-draws` |
| a sample without a header, at a point without a fixed ramp, or with a `-ramp` of its own fails | `bench-sample-no-header`, `bench-sample-no-ramp`, `bench-sample-own-ramp` |
| a settled ramp longer than the table's fails the nominal run, an equal one passes | `bench-ramps-short`, `bench-ramps-equal`, `bench-stale-*` |
| a garbled, empty or missing table fails | `bench-ramps-*`, `bench-ramps-garbled-run` |

In `tests/bench.test` at commit 24b6927, on the committed schematics, the largest threshold difference between the two forms was 0.004 mV for dose_stinv_1 and 0.704 mV over the 13 vectors of dose_maj3_1 at ss, 1.6 V, and 0.087 mV for dose_stinv_1 at ss, 0.4 V. The point count below 0.5 V comes from a probe of the one-instance deck with mismatch off on the extracted netlists of commit 0eafa34 (the probe is not committed). With 2000 points a ramp pair at ss, 125 C, 0.4 V, every threshold of dose_stinv_1, dose_stnand2_1 and dose_maj3_1 lay within 0.4 mV of the 4000-point run, and halving the points halved the run time (dose_maj3_1 at ff, 0.4 V: 13.1 s against 6.0 s). At ss, 1.6 V, 2000 points moved a maj3 threshold by 0.8 mV and 1000 points by 1.4 mV, so the corner supply keeps 4000.

The sizing loop keeps a deck of its own for its estimates, `dose::mismatch::figures CELL NETLIST VECTORS CORNER TEMP VDD RAMP COUNT SEED FOLDER`, which puts COUNT instances into one deck with the corner's `_mm` section and `.option seed=SEED`. The result gives each sample's worst-pair hysteresis, SNM and the vector of that SNM, and the mean, sigma and least of each figure. A sample in which some vector does not switch counts as 0 hysteresis there, and `missing` counts such samples. With mismatch off, one instance agrees with this bench within 0.4 mV on dose_stnand2_1 at tt, 25 C, 1.8 V (`tests/mismatch.test`). Its draws differ from `signoff`'s, so `size` judges nothing with it (README, Sizing a cell).

## Results

The figures come from `signoff run` in CI on a clean clone of commit 0629c5a under `taskset -c 0,1`, on the extracted netlists. The rows of dose_stnand2_1, whose n stack has since grown to 0.84 um, and of dose_maj3_1, which has since taken its second circuit, come from `signoff run signoff/dose.toml -v` on 8 cores at commit 2028a86. Hysteresis and SNM are in % of VDD, at the corner supply and at 0.4 V. The locked rows ask for at least 10 % hysteresis and 45 % SNM at the corner supply, and 15 % SNM at 0.4 V, and every one is met. The specification has no hysteresis row at 0.4 V.

| cell | corner | hysteresis | SNM | ramp | hysteresis at 0.4 V | SNM at 0.4 V | ramp at 0.4 V |
|---|---|---|---|---|---|---|---|
| dose_stinv_1 | tt | 22.54 | 60.11 | 1 ms | 15.72 | 46.84 | 1 s |
| dose_stinv_1 | ss | 19.61 | 57.43 | 1 ms | 10.43 | 33.67 | 1 s |
| dose_stinv_1 | ff | 23.36 | 59.88 | 1 ms | 2.00 | 32.29 | 10 s |
| dose_stnand2_1 | tt | 18.07 | 57.27 | 1 ms | 8.28 | 40.06 | 1 s |
| dose_stnand2_1 | ss | 14.63 | 52.62 | 1 ms | 3.63 | 25.19 | 1 s |
| dose_stnand2_1 | ff | 18.86 | 59.08 | 1 ms | -11.00 | 27.13 | 10 s |
| dose_stnor2_1 | tt | 18.97 | 55.82 | 1 ms | 7.85 | 45.60 | 1 s |
| dose_stnor2_1 | ss | 15.67 | 56.60 | 1 ms | 1.43 | 33.74 | 1 s |
| dose_stnor2_1 | ff | 20.05 | 54.60 | 1 ms | -12.61 | 26.57 | 10 s |
| dose_maj3_1 | tt | 22.24 | 60.76 | 1 ms | 15.59 | 47.36 | 10 s |
| dose_maj3_1 | ss | 19.31 | 57.62 | 1 ms | 9.38 | 34.06 | 1 s |
| dose_maj3_1 | ff | 23.04 | 59.81 | 1 ms | 1.81 | 41.62 | 100 s |

At ff, -40 C, 0.4 V the feedback devices have almost stopped working. Each vector's own loop of dose_stnand2_1 is under 3 mV wide there, while the thresholds of its vectors lie far apart, so the worst pair is negative. Every vector still switches and keeps its lobes, so the SNM rows hold. dose_maj3_1 switches each input at its own stage's thresholds, so its vectors' thresholds lie within 0.2 mV of each other at that point and its worst pair stays positive (1.81 %). The split Schmitt majority stage that it replaced gave -34.13 % there and an SNM of 19.96 %.

In the same run `tests/snm_check.py` agreed with every SNM of dose_stinv_1 and of the 13 vectors of dose_maj3_1 at tt within 0.03 mV. The hysteresis of dose_stinv_1 at tt, 25 C, 1.8 V on the committed schematic is 405.8 mV on the settled ramp against 406.0 mV from a DC sweep up and down (`bench-dc-tt`).

The SNM of each hs reference and the gain of the DOSE cell over it come from `signoff run signoff/dose.toml --only spec` on the tree of fc25041, in % of VDD at the corner supply. The stretch rows ask for a gain of at least 0, and every one is met.

| cell | hs reference | reference SNM tt | ss | ff | gain tt | ss | ff |
|---|---|---|---|---|---|---|---|
| dose_stinv_1 | inv_1 | 36.89 | 38.43 | 34.31 | 23.22 | 19.00 | 25.57 |
| dose_stnand2_1 | nand2_1 | 36.80 | 37.63 | 34.30 | 20.42 | 14.82 | 24.77 |
| dose_stnor2_1 | nor2_1 | 35.48 | 38.06 | 32.60 | 20.34 | 18.54 | 22.00 |
| dose_maj3_1 | maj3_1 | 37.39 | 41.56 | 33.95 | 21.17 | 14.47 | 23.37 |
| dose_stbuf_2 | buf_2 | 42.46 | 47.30 | 38.96 | 18.40 | 10.52 | 20.98 |

The bench prints the gain at 0.4 V too, which no row judges. At ff, -40 C, 0.4 V it is negative for dose_stinv_1 (-4.71), dose_stnand2_1 (-9.60), dose_stnor2_1 (-10.15) and dose_maj3_1 (-18.74), where the feedback devices of the DOSE cells have almost stopped working.

## Rows over mismatch samples

The 3sigma rows of the specification hold each floor as the mean less three sigmas of 30 samples that `signoff` draws itself, one instance of the cell each (Mismatch samples). The figures come from `signoff run signoff/dose.toml -v` on 8 cores at commit 2028a86. The row is judged on the mean less three sigmas, which `signoff` prints. The mean and sigma are read from the two figures that it writes to `spec/values.csv` at each point, the mean less and plus three sigmas. Figures are in % of VDD.

| cell | row | corner | VDD | mean | sigma | mean less three sigmas | floor | met |
|---|---|---|---|---|---|---|---|---|
| dose_stinv_1 | hysteresis | ss, 125 C | 1.6 V | 19.03 | 1.25 | 15.29 | 10 | yes |
| dose_stinv_1 | SNM | ss, 125 C | 0.4 V | 33.47 | 2.82 | 25.01 | 15 | yes |
| dose_stinv_1 | SNM | ff, -40 C | 0.4 V | 31.40 | 2.92 | 22.62 | 15 | yes |
| dose_stnand2_1 | hysteresis | ss, 125 C | 1.6 V | 14.13 | 1.22 | 10.47 | 10 | yes |
| dose_stnand2_1 | SNM | ss, 125 C | 0.4 V | 24.50 | 2.21 | 17.86 | 15 | yes |
| dose_stnand2_1 | SNM | ff, -40 C | 0.4 V | 25.92 | 2.46 | 18.55 | 15 | yes |
| dose_stnor2_1 | hysteresis | ss, 125 C | 1.6 V | 15.54 | 1.50 | 11.05 | 10 | yes |
| dose_stnor2_1 | SNM | ss, 125 C | 0.4 V | 32.86 | 2.49 | 25.39 | 15 | yes |
| dose_stnor2_1 | SNM | ff, -40 C | 0.4 V | 25.43 | 2.93 | 16.65 | 15 | yes |
| dose_maj3_1 | hysteresis | ss, 125 C | 1.6 V | 17.64 | 1.26 | 13.87 | 10 | yes |
| dose_maj3_1 | SNM | ss, 125 C | 0.4 V | 31.20 | 2.70 | 23.11 | 15 | yes |
| dose_maj3_1 | SNM | ff, -40 C | 0.4 V | 37.25 | 3.87 | 25.66 | 15 | yes |
| dose_stbuf_2 | hysteresis | ss, 125 C | 1.6 V | 19.61 | 1.29 | 15.74 | 10 | yes |
| dose_stbuf_2 | SNM | ss, 125 C | 0.4 V | 33.57 | 2.69 | 25.51 | 15 | yes |
| dose_stbuf_2 | SNM | ff, -40 C | 0.4 V | 45.25 | 3.47 | 34.84 | 15 | yes |

Every row of the built cells is met. The rows of dose_stinv_2 and dose_maj3_2 wait for those cells. The rows of dose_stinv_1, dose_stnor2_1 and dose_stbuf_2 equal those of CI at commit 285b524, because their netlists and `signoff`'s seeds have not changed.

Two cells were repaired to reach these rows. CI at commit 285b524 gave these figures for them:

| cell, as it was then | row | corner | VDD | mean | sigma | mean less three sigmas | met |
|---|---|---|---|---|---|---|---|
| dose_stnand2_1, n stack 0.74 um | hysteresis | ss, 125 C | 1.6 V | 14.83 | 1.29 | 10.97 | yes |
| | SNM | ss, 125 C | 0.4 V | 24.11 | 2.33 | 17.11 | yes |
| | SNM | ff, -40 C | 0.4 V | 23.86 | 2.96 | 14.97 | no |
| dose_maj3_1, split Schmitt majority stage | hysteresis | ss, 125 C | 1.6 V | 15.32 | 0.97 | 12.42 | yes |
| | SNM | ss, 125 C | 0.4 V | 24.28 | 1.55 | 19.62 | yes |
| | SNM | ff, -40 C | 0.4 V | 17.79 | 4.26 | 5.02 | no |

The NAND2's four series nfets held its threshold above VDD/2 at ff, 0.4 V (0.253 V for A and B together, and up to 0.29 V in the worst samples). Its n stack grew from 0.74 to 0.84 um at commit 5a3de43, which lowers that threshold and the nfets' mismatch. This was the first attempt, and it met the row. The cell keeps its 10 sites (15.98 um2), and its FO4 delay at tt, 27 C, 1.8 V went from 420.2 to 402.3 ps (doc/report.md). It costs margin on the hysteresis row, 10.47 against 10.97, because its nominal hysteresis at ss, 125 C, 1.6 V fell from 15.41 to 14.63. The voter took its second circuit (doc/report.md, Voter circuits), whose nominal SNM at ff, 0.4 V is 41.62 against 19.96. It takes 28 sites (44.76 um2) against 22 (35.16 um2), and its FO4 delay at tt, 27 C, 1.8 V is 451.7 against 932.9 ps. The mean lies under the nominal value on every row but the hysteresis of dose_stbuf_2, because each sample's worst vector can be another vector.

## Run time

The spec check of that run took 88 s, with the whole sign-off at 94 s. Each cell's bench alone, run by `signoff sim signoff/dose.toml CELL` on the same clone under `taskset -c 0,1`, took:

| cell | three corners at their supply | three corners at 0.4 V |
|---|---|---|
| dose_stinv_1 | 3.2 s | 2.4 s |
| dose_stnand2_1 | 6.6 s | 4.4 s |
| dose_stnor2_1 | 5.8 s | 4.1 s |
| dose_maj3_1 | 74.8 s | 38.4 s |

dose_maj3_1 costs the most, because its 13 vectors share each process. The figures above are of the split Schmitt majority stage. The second circuit, at commit 2028a86 under `taskset -c 0,1`, took 217.0 s for `signoff sim signoff/dose.toml dose_maj3_1 --samples 0 -j 2` (every nominal row at every corner, at the corner supply and at 0.4 V) and 137.2 s for the same command with `--at vdd=0.4` (every row at 0.4 V). Its ladder at ff, -40 C, 0.4 V climbs to a 1000 s ramp before it settles on 100 s, which the mismatch samples of that point then take.

Each bench also runs its reference, which is cheaper than the cell because an hs cell settles at the first ramp. `signoff run signoff/dose.toml --only spec` under `taskset -c 0,1`, with `-j 2` and DOSE_WORKERS=2, took 277 s on the change that added the references and 246 s on the commit before it, on the same build.

The 3sigma rows add 450 sample runs, 30 at each of three points for each of the five built Schmitt cells. On 2 cores (`taskset`, `-j 2`) the spec check took:

| run | spec check | of which mismatch samples |
|---|---|---|
| `signoff run --only spec` on a clone of commit 0eafa34, before the 3sigma rows (cores 4 and 5) | 350 s | none |
| CI on a clean clone of commit 285b524 (cores 0 and 1) | 960 s | 597 s |
| CI on a clean clone of commit 6f5723a, with the repaired NAND2 and the second voter circuit (cores 0 and 1) | 1032 s | not timed apart |

Each sample run took, as wall time with two runs sharing the two cores, 0.64 s for dose_stinv_1, 1.65 s for dose_stnand2_1, 1.40 s for dose_stnor2_1, 8.56 s for dose_maj3_1 and 0.72 s for dose_stbuf_2 on average. The same rows with the nominal bench in every sample (ramp ladder and hs reference) took 2.35 s for dose_stinv_1, 6.60 s for dose_stnand2_1 and 6.19 s for dose_stnor2_1 a sample, and 97.0 s for dose_maj3_1, measured on 43 of its 90 samples before that run was stopped (`signoff run --only spec` on a clone of commit 0eafa34 with the new lock, cores 6 and 7). That puts dose_maj3_1's rows alone at about 73 minutes of the two cores.
