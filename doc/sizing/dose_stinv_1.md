<!-- Written by tclsh dose.tcl size (tcl/size.tcl); rerun the command below to rewrite it. -->
# Sizing of dose_stinv_1

The run lowers the worst FoM1 of dose_stinv_1 over tt:27, ss:125 at VDD 1.8 V, one width group at a time, on its extracted layout. Each score uses the base that the family and the start gave at the start of the run.

| item | value |
|---|---|
| command | `tclsh dose.tcl size -cell dose_stinv_1 -fom fom1 -corners {tt:27 ss:125}` |
| commit | 15cd327 |
| workers | 2 processes, one core each |
| wall time | 404 s |
| evaluations | 41, the start included |
| passes | 6 of at most 48 |
| converged | yes, a pass at 0.005 um brought no gain |
| one evaluation of the start | 8.3 s on one core |
| evaluations in the descent | 40 scored, 8.7 s on average and 13.0 s at most, each on one core |
| score | 2.5312 at the start, 2.5312 at the result |

## Widths

| group | devices | floor | start | result |
|---|---|---|---|---|
| stack_p | XP0, XP1 | 0.420 um | 1.170 um | 1.170 um |
| stack_n | XN0, XN1 | 0.360 um | 0.750 um | 0.750 um |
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
| dose_stinv_1_hysteresis | tt | 10 | 22.27 | 22.13 | 1.18 | 13.69 | 22.27 | 22.13 | 1.18 | 13.69 | yes |
| dose_stinv_1_hysteresis | ss | 10 | 19.39 | 19.22 | 1.33 | 14.16 | 19.39 | 19.22 | 1.33 | 14.16 | yes |
| dose_stinv_1_hysteresis | ff | 10 | 23.08 | 22.91 | 1.06 | 13.34 | 23.08 | 22.91 | 1.06 | 13.34 | yes |
| dose_stinv_1_snm | tt | 45 | 59.98 | 59.75 | 0.78 | 47.59 | 59.98 | 59.75 | 0.78 | 47.59 | yes |
| dose_stinv_1_snm | ss | 45 | 57.27 | 57.11 | 0.49 | 46.64 | 57.27 | 57.11 | 0.49 | 46.64 | yes |
| dose_stinv_1_snm | ff | 45 | 59.77 | 59.63 | 1.04 | 48.28 | 59.77 | 59.63 | 1.04 | 48.28 | yes |
| dose_stinv_1_snm_0v4 | tt | 15 | 47.07 | 46.51 | 2.32 | 22.53 | 47.07 | 46.51 | 2.32 | 22.53 | yes |
| dose_stinv_1_snm_0v4 | ss | 15 | 33.92 | 33.67 | 2.54 | 22.86 | 33.92 | 33.67 | 2.54 | 22.86 | yes |
| dose_stinv_1_snm_0v4 | ff | 15 | 32.40 | 31.98 | 2.83 | 23.90 | 32.40 | 31.98 | 2.83 | 23.90 | yes |

## Rows over mismatch samples

`signoff sim` judges these rows on a one-cell configuration with `--samples 30`, with its own draws and statistic, for the start and for the result. Mean and sigma come from the two figures that it writes at each point, the mean less and plus three sigmas. Figures are in % of VDD.

| row | point | start mean | start sigma | start mean less three sigmas | result mean | result sigma | result mean less three sigmas | row at the result |
|---|---|---|---|---|---|---|---|---|
| dose_stinv_1_hysteresis_3sigma | ss, 3sigma of 30 samples | 19.03 | 1.25 | 15.29 | 19.03 | 1.25 | 15.29 | met |
| dose_stinv_1_snm_0v4_3sigma | ss vdd=0.4, 3sigma of 30 samples | 33.47 | 2.82 | 25.01 | 33.47 | 2.82 | 25.01 | met |
| dose_stinv_1_snm_0v4_3sigma | ff vdd=0.4, 3sigma of 30 samples | 31.40 | 2.92 | 22.62 | 31.40 | 2.92 | 22.62 | met |

## Start against result

Both are measured again here with the hs reference, on one base per point: the best of the three designs.

### tt, 27 C, VDD 1.8 V
period: 10 ns, 20 times the slowest FO4 delay of the switching designs, rounded up to a 1-2-5 step

| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__inv_1 | nfet_01v8_lvt, pfet_01v8 | 4.80 um2 | 663.2 mV | 36.84 | 0.0 mV | A | 62.94 ps | 4.523 uW | 284.7 aJ | 1.627 | 1.000 | 1.000 | 1.000 | 1.251 | 1.251 | 1.251 | 1.251 |
| dose_stinv_1_start | nfet_01v8, pfet_01v8 | 9.59 um2 | 1079.0 mV | 59.94 | 399.6 mV | A | 279.3 ps | 12 uW | 3.351 fJ | 1.000 | 2.652 | 4.438 | 11.770 | 2.527 | 2.170 | 2.884 | 7.462 |
| dose_stinv_1_sized | nfet_01v8, pfet_01v8 | 9.59 um2 | 1079.0 mV | 59.94 | 399.6 mV | A | 279.3 ps | 12 uW | 3.351 fJ | 1.000 | 2.652 | 4.438 | 11.770 | 2.527 | 2.170 | 2.884 | 7.462 |

sky130_fd_sc_hs__inv_1 is the hs reference, and its nfets are low-Vt (nfet_01v8_lvt).
ranking by FoM1: sky130_fd_sc_hs__inv_1, dose_stinv_1_sized, dose_stinv_1_start
ranking by FoM2: sky130_fd_sc_hs__inv_1, dose_stinv_1_sized, dose_stinv_1_start
ranking by FoM3: sky130_fd_sc_hs__inv_1, dose_stinv_1_sized, dose_stinv_1_start
ranking by FoM4: sky130_fd_sc_hs__inv_1, dose_stinv_1_sized, dose_stinv_1_start

### ss, 125 C, VDD 1.8 V
period: 10 ns, 20 times the slowest FO4 delay of the switching designs, rounded up to a 1-2-5 step

| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__inv_1 | nfet_01v8_lvt, pfet_01v8 | 4.80 um2 | 659.8 mV | 36.65 | 0.0 mV | A | 72 ps | 4.604 uW | 331.5 aJ | 1.554 | 1.000 | 1.000 | 1.000 | 1.222 | 1.222 | 1.222 | 1.222 |
| dose_stinv_1_start | nfet_01v8, pfet_01v8 | 9.59 um2 | 1025.2 mV | 56.96 | 326.7 mV | A | 323.6 ps | 12.02 uW | 3.889 fJ | 1.000 | 2.610 | 4.494 | 11.730 | 2.531 | 2.155 | 2.908 | 7.438 |
| dose_stinv_1_sized | nfet_01v8, pfet_01v8 | 9.59 um2 | 1025.2 mV | 56.96 | 326.7 mV | A | 323.6 ps | 12.02 uW | 3.889 fJ | 1.000 | 2.610 | 4.494 | 11.730 | 2.531 | 2.155 | 2.908 | 7.438 |

sky130_fd_sc_hs__inv_1 is the hs reference, and its nfets are low-Vt (nfet_01v8_lvt).
ranking by FoM1: sky130_fd_sc_hs__inv_1, dose_stinv_1_sized, dose_stinv_1_start
ranking by FoM2: sky130_fd_sc_hs__inv_1, dose_stinv_1_sized, dose_stinv_1_start
ranking by FoM3: sky130_fd_sc_hs__inv_1, dose_stinv_1_sized, dose_stinv_1_start
ranking by FoM4: sky130_fd_sc_hs__inv_1, dose_stinv_1_sized, dose_stinv_1_start

### worst over tt:27, ss:125

| design | FoM1 | at | FoM2 | at | FoM3 | at | FoM4 | at |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__inv_1 | 1.251 | tt:27 | 1.251 | tt:27 | 1.251 | tt:27 | 1.251 | tt:27 |
| dose_stinv_1_start | 2.531 | ss:125 | 2.170 | tt:27 | 2.908 | ss:125 | 7.462 | tt:27 |
| dose_stinv_1_sized | 2.531 | ss:125 | 2.170 | tt:27 | 2.908 | ss:125 | 7.462 | tt:27 |

## Cut-XN2 variant

The fault cut_nfb leaves XN2's source open. Its spec half is caught while the cut cell's hysteresis falls under the floor at some corner.

| design | tt | ss | ff |
|---|---|---|---|
| start | 7.45 | 7.15 | 7.07 |
| result | 7.45 | 7.15 | 7.07 |

## Misses

None.
