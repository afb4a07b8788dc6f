<!-- Written by tclsh dose.tcl size (tcl/size.tcl); rerun the command below to rewrite it. -->
# Sizing of dose_stnand2_1

The run lowers the worst FoM1 of dose_stnand2_1 over tt:27, ss:125 at VDD 1.8 V, one width group at a time, on its extracted layout. Each score uses the base that the family and the start gave at the start of the run.

| item | value |
|---|---|
| command | `tclsh dose.tcl size -cell dose_stnand2_1 -fom fom1 -corners {tt:27 ss:125}` |
| commit | 70e5644 |
| workers | 5 processes, one core each |
| wall time | 920 s |
| evaluations | 53, the start included |
| passes | 7 of at most 48 |
| converged | yes, a pass at 0.005 um brought no gain |
| one evaluation of the start | 20.6 s on one core |
| evaluations in the descent | 52 scored, 20.3 s on average and 27.2 s at most, each on one core |
| score | 3.0384 at the start, 3.0354 at the result |

## Widths

| group | devices | floor | start | result |
|---|---|---|---|---|
| stack_p | XP0A, XP0B, XP1A, XP1B | 0.420 um | 1.120 um | 1.140 um |
| stack_n | XN0A, XN0B, XN1A, XN1B | 0.360 um | 0.740 um | 0.740 um |
| feedback_p | XP2 | 0.420 um | 0.420 um | 0.420 um |
| feedback_n | XN2 | 0.360 um | 0.420 um | 0.420 um |

## Accepted moves

| step | accepted moves |
|---|---|
| 0.160 um | 0 |
| 0.080 um | 0 |
| 0.040 um | 0 |
| 0.020 um | 1 |
| 0.010 um | 0 |
| 0.005 um | 0 |

| pass | step | move | score |
|---|---|---|---|
| 4 | 0.020 um | stack_p +0.020 | 3.035405 |

## Rows

Each row is held at its line, the floor plus 3 sigmas of 30 mismatch samples of the start, with the sigma scaled by the root of the W x L ratio of the group that shrank most. The result's line takes the sigma of 30 samples of its own. Figures are in % of VDD.

| row | corner | floor | start | start sigma | start line | result | result sigma | result line | result holds its line |
|---|---|---|---|---|---|---|---|---|---|
| dose_stnand2_1_hysteresis | tt | 10 | 19.01 | 1.69 | 15.08 | 18.96 | 1.61 | 14.845 | yes |
| dose_stnand2_1_hysteresis | ss | 10 | 15.39 | 1.94 | 15.81 | 15.41 | 1.80 | 15.408 | no |
| dose_stnand2_1_hysteresis | ff | 10 | 19.92 | 1.51 | 14.52 | 19.77 | 1.48 | 14.448 | yes |
| dose_stnand2_1_snm | tt | 45 | 57.22 | 0.43 | 46.29 | 57.13 | 0.44 | 46.335 | yes |
| dose_stnand2_1_snm | ss | 45 | 52.45 | 0.49 | 46.46 | 52.42 | 0.49 | 46.475 | yes |
| dose_stnand2_1_snm | ff | 45 | 59.07 | 0.53 | 46.59 | 58.98 | 0.39 | 46.159 | yes |
| dose_stnand2_1_snm_0v4 | tt | 15 | 39.36 | 2.14 | 21.41 | 39.44 | 2.29 | 21.881 | yes |
| dose_stnand2_1_snm_0v4 | ss | 15 | 24.78 | 2.31 | 21.92 | 24.89 | 2.25 | 21.755 | yes |
| dose_stnand2_1_snm_0v4 | ff | 15 | 25.32 | 2.14 | 21.41 | 25.30 | 2.71 | 23.131 | yes |

## Start against result

Both are measured again here with the hs reference, on one base per point: the best of the three designs.

### tt, 27 C, VDD 1.8 V
period: 10 ns, 20 times the slowest FO4 delay of the switching designs, rounded up to a 1-2-5 step

| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__nand2_1 | nfet_01v8_lvt, pfet_01v8 | 4.80 um2 | 661.5 mV | 36.75 | -118.8 mV | B_A1 | 76.26 ps | 4.688 uW | 357.5 aJ | 1.554 | 1.000 | 1.000 | 1.000 | 1.221 | 1.221 | 1.221 | 1.221 |
| dose_stnand2_1_start | nfet_01v8, pfet_01v8 | 15.98 um2 | 1027.7 mV | 57.09 | 340.6 mV | B_A1 | 422.1 ps | 15.28 uW | 6.45 fJ | 1.000 | 3.260 | 5.535 | 18.043 | 3.038 | 2.583 | 3.493 | 11.226 |
| dose_stnand2_1_sized | nfet_01v8, pfet_01v8 | 15.98 um2 | 1026.3 mV | 57.02 | 339.5 mV | B_A1 | 420.2 ps | 15.34 uW | 6.447 fJ | 1.001 | 3.273 | 5.510 | 18.033 | 3.035 | 2.588 | 3.483 | 11.221 |

sky130_fd_sc_hs__nand2_1 is the hs reference, and its nfets are low-Vt (nfet_01v8_lvt).
ranking by FoM1: sky130_fd_sc_hs__nand2_1, dose_stnand2_1_sized, dose_stnand2_1_start
ranking by FoM2: sky130_fd_sc_hs__nand2_1, dose_stnand2_1_start, dose_stnand2_1_sized
ranking by FoM3: sky130_fd_sc_hs__nand2_1, dose_stnand2_1_sized, dose_stnand2_1_start
ranking by FoM4: sky130_fd_sc_hs__nand2_1, dose_stnand2_1_sized, dose_stnand2_1_start

### ss, 125 C, VDD 1.8 V
period: 20 ns, 20 times the slowest FO4 delay of the switching designs, rounded up to a 1-2-5 step

| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__nand2_1 | nfet_01v8_lvt, pfet_01v8 | 4.80 um2 | 651.3 mV | 36.19 | -145.1 mV | B_A1 | 96.91 ps | 2.466 uW | 238.9 aJ | 1.432 | 1.000 | 1.000 | 1.000 | 1.173 | 1.173 | 1.173 | 1.173 |
| dose_stnand2_1_start | nfet_01v8, pfet_01v8 | 15.98 um2 | 932.9 mV | 51.83 | 246.6 mV | B_A1 | 521.6 ps | 7.64 uW | 3.985 fJ | 1.000 | 3.098 | 5.383 | 16.678 | 2.944 | 2.487 | 3.401 | 10.407 |
| dose_stnand2_1_sized | nfet_01v8, pfet_01v8 | 15.98 um2 | 931.6 mV | 51.76 | 245.3 mV | B_A1 | 519.6 ps | 7.674 uW | 3.987 fJ | 1.001 | 3.112 | 5.362 | 16.687 | 2.943 | 2.493 | 3.393 | 10.413 |

sky130_fd_sc_hs__nand2_1 is the hs reference, and its nfets are low-Vt (nfet_01v8_lvt).
ranking by FoM1: sky130_fd_sc_hs__nand2_1, dose_stnand2_1_sized, dose_stnand2_1_start
ranking by FoM2: sky130_fd_sc_hs__nand2_1, dose_stnand2_1_start, dose_stnand2_1_sized
ranking by FoM3: sky130_fd_sc_hs__nand2_1, dose_stnand2_1_sized, dose_stnand2_1_start
ranking by FoM4: sky130_fd_sc_hs__nand2_1, dose_stnand2_1_start, dose_stnand2_1_sized

### worst over tt:27, ss:125

| design | FoM1 | at | FoM2 | at | FoM3 | at | FoM4 | at |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__nand2_1 | 1.221 | tt:27 | 1.221 | tt:27 | 1.221 | tt:27 | 1.221 | tt:27 |
| dose_stnand2_1_start | 3.038 | tt:27 | 2.583 | tt:27 | 3.493 | tt:27 | 11.226 | tt:27 |
| dose_stnand2_1_sized | 3.035 | tt:27 | 2.588 | tt:27 | 3.483 | tt:27 | 11.221 | tt:27 |

## Misses

- the start misses dose_stnand2_1_hysteresis at ss: nominal 15.39, sigma 1.94, line 15.81, short by 0.42
- row dose_stnand2_1_hysteresis/ss at the result: nominal 15.408, sigma 1.803, so its line of 15.408 over the floor 10 lies above its nominal
