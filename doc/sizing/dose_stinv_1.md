<!-- Written by tclsh dose.tcl size (tcl/size.tcl); rerun the command below to rewrite it. -->
# Sizing of dose_stinv_1

The run lowers the worst FoM1 of dose_stinv_1 over tt:27, ss:125 at VDD 1.8 V, one width group at a time, on its extracted layout. Each score uses the base that the family and the start gave at the start of the run.

| item | value |
|---|---|
| command | `tclsh dose.tcl size -cell dose_stinv_1 -fom fom1 -corners {tt:27 ss:125}` |
| commit | 70e5644 |
| workers | 3 processes, one core each |
| wall time | 343 s |
| evaluations | 56, the start included |
| passes | 8 of at most 48 |
| converged | yes, a pass at 0.005 um brought no gain |
| one evaluation of the start | 6.8 s on one core |
| evaluations in the descent | 55 scored, 7.5 s on average and 10.6 s at most, each on one core |
| score | 2.5407 at the start, 2.5326 at the result |

## Widths

| group | devices | floor | start | result |
|---|---|---|---|---|
| stack_p | XP0, XP1 | 0.420 um | 1.120 um | 1.170 um |
| stack_n | XN0, XN1 | 0.360 um | 0.740 um | 0.750 um |
| feedback_p | XP2 | 0.420 um | 0.420 um | 0.420 um |
| feedback_n | XN2 | 0.360 um | 0.420 um | 0.420 um |

## Accepted moves

| step | accepted moves |
|---|---|
| 0.160 um | 0 |
| 0.080 um | 0 |
| 0.040 um | 1 |
| 0.020 um | 0 |
| 0.010 um | 1 |
| 0.005 um | 0 |

| pass | step | move | score |
|---|---|---|---|
| 3 | 0.040 um | stack_p +0.040 | 2.534127 |
| 6 | 0.010 um | combined stack_p +0.010, stack_n +0.010 | 2.532554 |

## Rows

Each row is held at its line, the floor plus 3 sigmas of 30 mismatch samples of the start, with the sigma scaled by the root of the W x L ratio of the group that shrank most. The result's line takes the sigma of 30 samples of its own. Figures are in % of VDD.

| row | corner | floor | start | start sigma | start line | result | result sigma | result line | result holds its line |
|---|---|---|---|---|---|---|---|---|---|
| dose_stinv_1_hysteresis | tt | 10 | 22.54 | 1.30 | 13.91 | 22.27 | 1.18 | 13.543 | yes |
| dose_stinv_1_hysteresis | ss | 10 | 19.61 | 1.48 | 14.44 | 19.39 | 1.33 | 13.986 | yes |
| dose_stinv_1_hysteresis | ff | 10 | 23.36 | 1.15 | 13.44 | 23.08 | 1.06 | 13.177 | yes |
| dose_stinv_1_snm | tt | 45 | 60.11 | 0.77 | 47.30 | 59.98 | 0.78 | 47.353 | yes |
| dose_stinv_1_snm | ss | 45 | 57.43 | 0.49 | 46.48 | 57.27 | 0.49 | 46.477 | yes |
| dose_stinv_1_snm | ff | 45 | 59.88 | 1.09 | 48.28 | 59.77 | 1.04 | 48.135 | yes |
| dose_stinv_1_snm_0v4 | tt | 15 | 46.84 | 2.35 | 22.04 | 47.07 | 2.32 | 21.970 | yes |
| dose_stinv_1_snm_0v4 | ss | 15 | 33.67 | 2.47 | 22.40 | 33.92 | 2.54 | 22.605 | yes |
| dose_stinv_1_snm_0v4 | ff | 15 | 32.29 | 2.87 | 23.61 | 32.40 | 2.83 | 23.476 | yes |

## Start against result

Both are measured again here with the hs reference, on one base per point: the best of the three designs.

### tt, 27 C, VDD 1.8 V
period: 10 ns, 20 times the slowest FO4 delay of the switching designs, rounded up to a 1-2-5 step

| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__inv_1 | nfet_01v8_lvt, pfet_01v8 | 4.80 um2 | 663.2 mV | 36.84 | 0.0 mV | A | 62.94 ps | 4.523 uW | 284.7 aJ | 1.630 | 1.000 | 1.000 | 1.000 | 1.252 | 1.252 | 1.252 | 1.252 |
| dose_stinv_1_start | nfet_01v8, pfet_01v8 | 9.59 um2 | 1081.2 mV | 60.07 | 404.5 mV | A | 283.5 ps | 11.8 uW | 3.345 fJ | 1.000 | 2.608 | 4.505 | 11.750 | 2.534 | 2.155 | 2.913 | 7.450 |
| dose_stinv_1_sized | nfet_01v8, pfet_01v8 | 9.59 um2 | 1079.0 mV | 59.94 | 399.6 mV | A | 279.3 ps | 12 uW | 3.351 fJ | 1.002 | 2.652 | 4.438 | 11.770 | 2.528 | 2.171 | 2.885 | 7.463 |

sky130_fd_sc_hs__inv_1 is the hs reference, and its nfets are low-Vt (nfet_01v8_lvt).
ranking by FoM1: sky130_fd_sc_hs__inv_1, dose_stinv_1_sized, dose_stinv_1_start
ranking by FoM2: sky130_fd_sc_hs__inv_1, dose_stinv_1_start, dose_stinv_1_sized
ranking by FoM3: sky130_fd_sc_hs__inv_1, dose_stinv_1_sized, dose_stinv_1_start
ranking by FoM4: sky130_fd_sc_hs__inv_1, dose_stinv_1_start, dose_stinv_1_sized

### ss, 125 C, VDD 1.8 V
period: 10 ns, 20 times the slowest FO4 delay of the switching designs, rounded up to a 1-2-5 step

| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__inv_1 | nfet_01v8_lvt, pfet_01v8 | 4.80 um2 | 659.8 mV | 36.65 | 0.0 mV | A | 72 ps | 4.604 uW | 331.5 aJ | 1.559 | 1.000 | 1.000 | 1.000 | 1.224 | 1.224 | 1.224 | 1.224 |
| dose_stinv_1_start | nfet_01v8, pfet_01v8 | 9.59 um2 | 1028.6 mV | 57.15 | 331.8 mV | A | 328.8 ps | 11.83 uW | 3.889 fJ | 1.000 | 2.569 | 4.566 | 11.732 | 2.541 | 2.141 | 2.940 | 7.439 |
| dose_stinv_1_sized | nfet_01v8, pfet_01v8 | 9.59 um2 | 1025.2 mV | 56.96 | 326.7 mV | A | 323.6 ps | 12.02 uW | 3.889 fJ | 1.003 | 2.610 | 4.494 | 11.730 | 2.533 | 2.156 | 2.909 | 7.439 |

sky130_fd_sc_hs__inv_1 is the hs reference, and its nfets are low-Vt (nfet_01v8_lvt).
ranking by FoM1: sky130_fd_sc_hs__inv_1, dose_stinv_1_sized, dose_stinv_1_start
ranking by FoM2: sky130_fd_sc_hs__inv_1, dose_stinv_1_start, dose_stinv_1_sized
ranking by FoM3: sky130_fd_sc_hs__inv_1, dose_stinv_1_sized, dose_stinv_1_start
ranking by FoM4: sky130_fd_sc_hs__inv_1, dose_stinv_1_start, dose_stinv_1_sized

### worst over tt:27, ss:125

| design | FoM1 | at | FoM2 | at | FoM3 | at | FoM4 | at |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__inv_1 | 1.252 | tt:27 | 1.252 | tt:27 | 1.252 | tt:27 | 1.252 | tt:27 |
| dose_stinv_1_start | 2.541 | ss:125 | 2.155 | tt:27 | 2.940 | ss:125 | 7.450 | tt:27 |
| dose_stinv_1_sized | 2.533 | ss:125 | 2.171 | tt:27 | 2.909 | ss:125 | 7.463 | tt:27 |

## Cut-XN2 variant

The fault cut_nfb leaves XN2's source open. Its spec half is caught while the cut cell's hysteresis falls under the floor at some corner.

| design | tt | ss | ff |
|---|---|---|---|
| start | 7.59 | 7.25 | 7.21 |
| result | 7.45 | 7.15 | 7.07 |

## Misses

None.
