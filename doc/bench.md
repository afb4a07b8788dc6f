# VTC bench

A Schmitt cell is worth its hysteresis and its static noise margin (SNM). `tclsh dose.tcl bench` measures both on the cell's extracted netlist. For every input vector it ramps the switching inputs slowly from 0 to VDD and back, with the other inputs held at the level that lets them decide, and reads where the output crosses VDD/2. `signoff run` calls it as the `[[bench]]` named after each cell, at every corner and at 0.4 V, and the locked rows of the specification judge what it prints.

Run it by hand from the repository root on the netlist that `signoff extract signoff/dose.toml CELL` wrote to `build/extracted/`:

    tclsh dose.tcl bench -cell dose_maj3_1 -corner ss -temp 125 -vdd 1.6

`-netlist` takes another netlist (the committed CDL, for example), `-folder` another run folder, and `-ramp` another first ramp. Under `signoff` the corner, temperature, supply, netlist and folder come from its `SIGNOFF_*` variables, and the model lines from its header.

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

The SNM of a vector is the side of the largest square in each lobe of the butterfly of two copies of the gate in a loop, and the smaller of the two lobes. For an inverting vector the low-input lobe lies between the rising VTC and the mirror of the falling VTC, and the high-input lobe between the falling VTC and the mirror of the rising one. For a non-inverting vector (every maj3 vector) both gates of the loop move on the same branch, so each lobe lies between a VTC and its own mirror. The square's diagonal lies on a 45-degree line, so its side is the x distance between the two curves along that line. A lobe runs from its outer corner to the next crossing of its two curves. A pair that never opens a lobe or never closes it is not bistable, and its SNM is 0 with that reason. A direction that never crosses VDD/2 leaves no threshold and an SNM of 0, and is printed as not switching, so the hysteresis is left out and its spec row fails.

The bench writes the curves of the settled ramp to `vtc/` in its run folder, as `VECTOR.rising.dat` and `VECTOR.falling.dat` (input and output in V, in sweep order), with `vtc/vectors.txt` holding its own thresholds and SNM. `tests/snm_check.py` reads those files, computes every SNM again with numpy, and fails on a difference of more than 2 mV. `make test` runs it on dose_stinv_1 and dose_maj3_1 at tt after the sign-off.

## Results

The figures come from `signoff run` in CI on a clean clone of commit 0629c5a under `taskset -c 0,1`, on the extracted netlists. Hysteresis and SNM are in % of VDD, at the corner supply and at 0.4 V. The locked rows ask for at least 10 % hysteresis and 45 % SNM at the corner supply, and 15 % SNM at 0.4 V, and every one is met. The specification has no hysteresis row at 0.4 V.

| cell | corner | hysteresis | SNM | ramp | hysteresis at 0.4 V | SNM at 0.4 V | ramp at 0.4 V |
|---|---|---|---|---|---|---|---|
| dose_stinv_1 | tt | 22.54 | 60.11 | 1 ms | 15.72 | 46.84 | 1 s |
| dose_stinv_1 | ss | 19.61 | 57.43 | 1 ms | 10.43 | 33.67 | 1 s |
| dose_stinv_1 | ff | 23.36 | 59.88 | 1 ms | 2.00 | 32.29 | 10 s |
| dose_stnand2_1 | tt | 19.01 | 57.22 | 1 ms | 8.54 | 39.36 | 1 s |
| dose_stnand2_1 | ss | 15.39 | 52.45 | 1 ms | 3.86 | 24.78 | 1 s |
| dose_stnand2_1 | ff | 19.92 | 59.07 | 1 ms | -12.19 | 25.32 | 10 s |
| dose_stnor2_1 | tt | 18.97 | 55.82 | 1 ms | 7.85 | 45.60 | 1 s |
| dose_stnor2_1 | ss | 15.67 | 56.60 | 1 ms | 1.43 | 33.74 | 1 s |
| dose_stnor2_1 | ff | 20.05 | 54.60 | 1 ms | -12.61 | 26.57 | 10 s |
| dose_maj3_1 | tt | 19.16 | 58.57 | 10 ms | -1.78 | 33.72 | 10 s |
| dose_maj3_1 | ss | 15.84 | 56.02 | 1 ms | -3.00 | 26.09 | 1 s |
| dose_maj3_1 | ff | 20.00 | 57.32 | 10 ms | -34.13 | 19.96 | 10 s |

The worst pair of dose_maj3_1 is AB with C = 1 rising against AB or AC with the third input at 0 falling, at every corner and supply. At ff, -40 C, 0.4 V the feedback devices have almost stopped working. Each vector's own loop of dose_stnand2_1 and dose_maj3_1 is under 3 mV wide there, while the thresholds of the vectors lie up to 137 mV apart, so the worst pair is negative. Every vector still switches and keeps its lobes, so the SNM rows hold.

In the same run `tests/snm_check.py` agreed with every SNM of dose_stinv_1 and of the 13 vectors of dose_maj3_1 at tt within 0.03 mV. The hysteresis of dose_stinv_1 at tt, 25 C, 1.8 V on the committed schematic is 405.8 mV on the settled ramp against 406.0 mV from a DC sweep up and down (`bench-dc-tt`).

## Run time

The spec check of that run took 88 s, with the whole sign-off at 94 s. Each cell's bench alone, run by `signoff sim signoff/dose.toml CELL` on the same clone under `taskset -c 0,1`, took:

| cell | three corners at their supply | three corners at 0.4 V |
|---|---|---|
| dose_stinv_1 | 3.2 s | 2.4 s |
| dose_stnand2_1 | 6.6 s | 4.4 s |
| dose_stnor2_1 | 5.8 s | 4.1 s |
| dose_maj3_1 | 74.8 s | 38.4 s |

dose_maj3_1 costs the most, because its 13 vectors share each process and its ramp settles at 10 ms at tt and ff, which takes a third run on the vector that moved most.
