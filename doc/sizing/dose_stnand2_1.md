<!-- Written by tclsh dose.tcl size (tcl/size.tcl); rerun the command below to rewrite it. -->
# Sizing of dose_stnand2_1

The run lowers the worst FoM1 of dose_stnand2_1 over tt:27, ss:125 at VDD 1.8 V, one width group at a time, on its extracted layout. Each score uses the base that the family and the start gave at the start of the run.

| item | value |
|---|---|
| command | `tclsh dose.tcl size -cell dose_stnand2_1 -fom fom1 -corners {tt:27 ss:125}` |
| commit | e0c0c46 |
| workers | 2 processes, one core each |
| wall time | 1297 s |
| evaluations | 44, the start included |
| passes | 6 of at most 48 |
| converged | yes, a pass at 0.005 um brought no gain |
| one evaluation of the start | 24.3 s on one core |
| evaluations in the descent | 43 scored, 22.5 s on average and 34.8 s at most, each on one core |
| score | 3.0349 at the start, 3.0349 at the result |

## Widths

| group | devices | floor | start | result |
|---|---|---|---|---|
| stack_p | XP0A, XP0B, XP1A, XP1B | 0.420 um | 1.140 um | 1.140 um |
| stack_n | XN0A, XN0B, XN1A, XN1B | 0.360 um | 0.740 um | 0.740 um |
| feedback_p | XP2 | 0.420 um | 0.420 um | 0.420 um |
| feedback_n | XN2 | 0.360 um | 0.420 um | 0.420 um |

## Accepted moves

| step | accepted moves |
|---|---|
| 0.160 um | 0 |
| 0.080 um | 0 |
| 0.040 um | 0 |
| 0.020 um | 0 |
| 0.010 um | 0 |
| 0.005 um | 0 |

| pass | step | move | score |
|---|---|---|---|

## Rows

Each nominal row is held at its line: the floor, plus 3 sigmas of 30 instances of the start in the loop's own mismatch deck, plus the start's nominal value less its sample mean. The sigma is scaled by the root of the W x L ratio of the group that shrank most. On a row that the current design misses, a candidate must keep the current margin, nominal less line. The result's line takes the mean and sigma of 30 instances of its own. These sigmas only steer the descent. Figures are in % of VDD.

| row | corner | floor | start | start mean | start sigma | start line | result | result mean | result sigma | result line | result holds its line |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dose_stnand2_1_hysteresis | tt | 10 | 18.96 | 18.89 | 1.61 | 14.91 | 18.96 | 18.89 | 1.61 | 14.91 | yes |
| dose_stnand2_1_hysteresis | ss | 10 | 15.41 | 15.21 | 1.80 | 15.60 | 15.41 | 15.21 | 1.80 | 15.60 | no |
| dose_stnand2_1_hysteresis | ff | 10 | 19.77 | 19.81 | 1.48 | 14.41 | 19.77 | 19.81 | 1.48 | 14.41 | yes |
| dose_stnand2_1_snm | tt | 45 | 57.13 | 57.03 | 0.44 | 46.43 | 57.13 | 57.03 | 0.44 | 46.43 | yes |
| dose_stnand2_1_snm | ss | 45 | 52.42 | 52.30 | 0.49 | 46.60 | 52.42 | 52.30 | 0.49 | 46.60 | yes |
| dose_stnand2_1_snm | ff | 45 | 58.98 | 58.83 | 0.39 | 46.31 | 58.98 | 58.83 | 0.39 | 46.31 | yes |
| dose_stnand2_1_snm_0v4 | tt | 15 | 39.44 | 38.33 | 2.29 | 23.00 | 39.44 | 38.33 | 2.29 | 23.00 | yes |
| dose_stnand2_1_snm_0v4 | ss | 15 | 24.89 | 24.16 | 2.25 | 22.48 | 24.89 | 24.16 | 2.25 | 22.48 | yes |
| dose_stnand2_1_snm_0v4 | ff | 15 | 25.30 | 23.97 | 2.71 | 24.47 | 25.30 | 23.97 | 2.71 | 24.47 | yes |

## Rows over mismatch samples

`signoff sim` judges these rows on a one-cell configuration with `--samples 30`, with its own draws and statistic, for the start and for the result. Mean and sigma come from the two figures that it writes at each point, the mean less and plus three sigmas. Figures are in % of VDD.

| row | point | start mean | start sigma | start mean less three sigmas | result mean | result sigma | result mean less three sigmas | row at the result |
|---|---|---|---|---|---|---|---|---|
| dose_stnand2_1_hysteresis_3sigma | ss, 3sigma of 30 samples | 14.83 | 1.29 | 10.97 | 14.83 | 1.29 | 10.97 | met |
| dose_stnand2_1_snm_0v4_3sigma | ss vdd=0.4, 3sigma of 30 samples | 24.11 | 2.33 | 17.11 | 24.11 | 2.33 | 17.11 | missed |
| dose_stnand2_1_snm_0v4_3sigma | ff vdd=0.4, 3sigma of 30 samples | 23.86 | 2.96 | 14.97 | 23.86 | 2.96 | 14.97 | missed |

## Start against result

Both are measured again here with the hs reference, on one base per point: the best of the three designs.

### tt, 27 C, VDD 1.8 V
period: 10 ns, 20 times the slowest FO4 delay of the switching designs, rounded up to a 1-2-5 step

| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__nand2_1 | nfet_01v8_lvt, pfet_01v8 | 4.80 um2 | 661.5 mV | 36.75 | -118.8 mV | B_A1 | 76.26 ps | 4.688 uW | 357.5 aJ | 1.551 | 1.000 | 1.000 | 1.000 | 1.221 | 1.221 | 1.221 | 1.221 |
| dose_stnand2_1_start | nfet_01v8, pfet_01v8 | 15.98 um2 | 1026.3 mV | 57.02 | 339.5 mV | B_A1 | 420.2 ps | 15.34 uW | 6.447 fJ | 1.000 | 3.273 | 5.510 | 18.033 | 3.035 | 2.587 | 3.482 | 11.220 |
| dose_stnand2_1_sized | nfet_01v8, pfet_01v8 | 15.98 um2 | 1026.3 mV | 57.02 | 339.5 mV | B_A1 | 420.2 ps | 15.34 uW | 6.447 fJ | 1.000 | 3.273 | 5.510 | 18.033 | 3.035 | 2.587 | 3.482 | 11.220 |

sky130_fd_sc_hs__nand2_1 is the hs reference, and its nfets are low-Vt (nfet_01v8_lvt).
ranking by FoM1: sky130_fd_sc_hs__nand2_1, dose_stnand2_1_sized, dose_stnand2_1_start
ranking by FoM2: sky130_fd_sc_hs__nand2_1, dose_stnand2_1_sized, dose_stnand2_1_start
ranking by FoM3: sky130_fd_sc_hs__nand2_1, dose_stnand2_1_sized, dose_stnand2_1_start
ranking by FoM4: sky130_fd_sc_hs__nand2_1, dose_stnand2_1_sized, dose_stnand2_1_start

### ss, 125 C, VDD 1.8 V
period: 20 ns, 20 times the slowest FO4 delay of the switching designs, rounded up to a 1-2-5 step

| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__nand2_1 | nfet_01v8_lvt, pfet_01v8 | 4.80 um2 | 651.3 mV | 36.19 | -145.1 mV | B_A1 | 96.91 ps | 2.466 uW | 238.9 aJ | 1.430 | 1.000 | 1.000 | 1.000 | 1.172 | 1.172 | 1.172 | 1.172 |
| dose_stnand2_1_start | nfet_01v8, pfet_01v8 | 15.98 um2 | 931.6 mV | 51.76 | 245.3 mV | B_A1 | 519.6 ps | 7.674 uW | 3.987 fJ | 1.000 | 3.112 | 5.362 | 16.687 | 2.942 | 2.492 | 3.392 | 10.412 |
| dose_stnand2_1_sized | nfet_01v8, pfet_01v8 | 15.98 um2 | 931.6 mV | 51.76 | 245.3 mV | B_A1 | 519.6 ps | 7.674 uW | 3.987 fJ | 1.000 | 3.112 | 5.362 | 16.687 | 2.942 | 2.492 | 3.392 | 10.412 |

sky130_fd_sc_hs__nand2_1 is the hs reference, and its nfets are low-Vt (nfet_01v8_lvt).
ranking by FoM1: sky130_fd_sc_hs__nand2_1, dose_stnand2_1_sized, dose_stnand2_1_start
ranking by FoM2: sky130_fd_sc_hs__nand2_1, dose_stnand2_1_sized, dose_stnand2_1_start
ranking by FoM3: sky130_fd_sc_hs__nand2_1, dose_stnand2_1_sized, dose_stnand2_1_start
ranking by FoM4: sky130_fd_sc_hs__nand2_1, dose_stnand2_1_sized, dose_stnand2_1_start

### worst over tt:27, ss:125

| design | FoM1 | at | FoM2 | at | FoM3 | at | FoM4 | at |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__nand2_1 | 1.221 | tt:27 | 1.221 | tt:27 | 1.221 | tt:27 | 1.221 | tt:27 |
| dose_stnand2_1_start | 3.035 | tt:27 | 2.587 | tt:27 | 3.482 | tt:27 | 11.220 | tt:27 |
| dose_stnand2_1_sized | 3.035 | tt:27 | 2.587 | tt:27 | 3.482 | tt:27 | 11.220 | tt:27 |

## Misses

- the start misses dose_stnand2_1_hysteresis at ss: nominal 15.41, sigma 1.80, line 15.60, short by 0.194
- the result misses dose_stnand2_1_hysteresis at ss: nominal 15.41, sigma 1.80, line 15.60, short by 0.194
- the result misses dose_stnand2_1_snm_0v4_3sigma: mean less three sigmas 14.9749 % at ff vdd=0.4, 3sigma of 30 samples against at least 15 %
