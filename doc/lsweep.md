# Channel length

The lengths of every DOSE cell come from `lsweep`, which follows step i of "Reliability and performance of optimised Schmitt trigger gates" (Section 3). A device fails at a low input when its Vth is too close to the noise on the gate, and at a high input when its Vth is too close to VDD less that noise. Both failures are equally likely when the mean Vth sits at VDD/2, so `lsweep` looks for the L at which it does.

Run it from the repository root:

    tclsh dose.tcl lsweep -dev nfet_01v8 -corner tt -temp 27
    tclsh dose.tcl lsweep -dev pfet_01v8 -corner tt -temp 27

## Method

Vth is the gate voltage at which the drain current reaches 100 nA x W/L, with |Vds| = VDD and the bulk on the source. The gate is swept in 1 mV steps from 0 to 2 V (or to VDD where that is higher), and the crossing is interpolated. The device is 1 um wide unless you give `-w`.

| figure | how it is found |
|---|---|
| Vth | the device with the kit's mismatch switched off, which is the centre of the mismatch distribution |
| sigma | the sample standard deviation over `-samples` devices (100) of the kit's `_mm` corner, drawn with ngspice seed `-seed` (1) |
| low-input margin | (Vth - Vnoise) / sigma for the nfet, (VDD - Vnoise - Vth) / sigma for the pfet |
| high-input margin | (VDD - Vnoise - Vth) / sigma for the nfet, (Vth - Vnoise) / sigma for the pfet |
| P fail | the normal tail beyond each margin, printed below the range of a double where it has to be |
| BSIM vth | the model's own vth of the nominal device, at \|Vgs\| = VDD/2 and \|Vds\| = VDD |

Vth is printed as a magnitude for both types. A low input turns the pfet on, so its two margins swap against the nfet's.

The balanced L is the first crossing of VDD/2 along the sweep, interpolated and rounded to 0.005 um. Where the mean Vth never crosses VDD/2, the result is unbalanced, and the closest L is chosen. Any L within 5 mV of the closest counts as equally close, and the shortest of them wins. An unbalanced result is normal and exits 0. A bad argument or a failed simulation exits 2.

Each length runs in its own ngspice process, and one more process holds the nominal devices. They run on a pool of single-thread workers, one folder each under `build/lsweep/`.

## Results at tt, 27 C

The tables below were printed by commit 1eac9ee with the commands shown, at 100 samples and seed 1. `tclsh dose.tcl lsweep -dev DEVICE -corner tt -temp 27 -vdd VDD` gives each of them.

### nfet_01v8 at 1.8 V

| L (um) | Vth (V) | sigma (mV) | 2 x Vth (V) | low-input margin | high-input margin | P fail, low | P fail, high | BSIM vth (V) |
|---|---|---|---|---|---|---|---|---|
| 0.15 | 0.5979 | 19.35 | 1.196 | 28.3 | 59.6 | 9.00e-177 | 5.84e-773 | 0.7699 |
| 0.18 | 0.5962 | 16.02 | 1.192 | 34.1 | 72.0 | 4.63e-255 | 5.47e-1129 | 0.7427 |
| 0.25 | 0.6024 | 11.71 | 1.205 | 47.2 | 98.0 | 5.71e-486 | 2.89e-2088 | 0.7128 |
| 0.35 | 0.5769 | 8.77 | 1.154 | 60.1 | 133.7 | 3.05e-786 | 1.39e-3886 | 0.6534 |
| 0.5 | 0.5745 | 6.68 | 1.149 | 78.5 | 176.0 | 8.91e-1342 | 6.50e-6727 | 0.6343 |
| 0.75 | 0.5472 | 5.09 | 1.094 | 97.7 | 236.4 | 3.61e-2077 | 4.21e-12143 | 0.6229 |
| 1.0 | 0.5334 | 4.25 | 1.067 | 113.8 | 286.3 | 6.40e-2814 | 6.75e-17805 | 0.6154 |
| 1.5 | 0.5240 | 3.34 | 1.048 | 141.8 | 366.7 | 4.92e-4367 | 8.23e-29199 | 0.5904 |
| 2.0 | 0.5197 | 2.84 | 1.039 | 165.3 | 433.0 | 1.75e-5934 | 2.48e-40707 | 0.5775 |

The run ends with `result: nfet_01v8 unbalanced, closest L = 0.15 um (Vth 0.598 V)`.

### pfet_01v8 at 1.8 V

| L (um) | Vth (V) | sigma (mV) | 2 x Vth (V) | low-input margin | high-input margin | P fail, low | P fail, high | BSIM vth (V) |
|---|---|---|---|---|---|---|---|---|
| 0.15 | 0.5151 | 12.92 | 1.030 | 95.6 | 36.0 | 1.36e-1987 | 4.17e-284 | 0.5129 |
| 0.18 | 0.6736 | 12.13 | 1.347 | 88.8 | 51.4 | 5.14e-1714 | 5.53e-577 | 0.6869 |
| 0.25 | 0.7812 | 10.82 | 1.562 | 89.5 | 67.6 | 1.37e-1742 | 4.87e-994 | 0.8424 |
| 0.35 | 0.8611 | 9.26 | 1.722 | 96.0 | 87.6 | 1.48e-2003 | 6.00e-1669 | 0.8943 |
| 0.5 | 0.8951 | 7.79 | 1.790 | 109.7 | 108.5 | 2.69e-2618 | 4.25e-2558 | 0.9179 |
| 0.75 | 0.9219 | 6.39 | 1.844 | 129.5 | 136.4 | 5.31e-3646 | 6.88e-4042 | 0.9489 |
| 1.0 | 0.9313 | 5.55 | 1.863 | 147.6 | 158.9 | 6.36e-4733 | 1.24e-5484 | 0.9601 |
| 1.5 | 0.9428 | 4.52 | 1.886 | 178.6 | 197.5 | 4.42e-6926 | 1.41e-8473 | 0.9660 |
| 2.0 | 0.9487 | 3.91 | 1.897 | 204.9 | 229.8 | 4.40e-9118 | 4.77e-11471 | 0.9690 |

The run ends with `result: pfet_01v8 balanced at L = 0.545 um`.

### nfet_01v8 at 0.8 V

| L (um) | Vth (V) | sigma (mV) | 2 x Vth (V) | low-input margin | high-input margin | P fail, low | P fail, high | BSIM vth (V) |
|---|---|---|---|---|---|---|---|---|
| 0.15 | 0.6299 | 19.35 | 1.260 | 30.0 | 6.2 | 1.31e-197 | 2.71e-10 | 0.7694 |
| 0.18 | 0.6236 | 16.03 | 1.247 | 35.8 | 7.9 | 8.28e-281 | 1.60e-15 | 0.7422 |
| 0.25 | 0.6206 | 11.71 | 1.241 | 48.7 | 11.1 | 3.56e-518 | 1.09e-28 | 0.7123 |
| 0.35 | 0.5903 | 8.78 | 1.181 | 61.6 | 18.2 | 7.91e-826 | 2.52e-74 | 0.6590 |
| 0.5 | 0.5824 | 6.68 | 1.165 | 79.7 | 25.1 | 1.33e-1381 | 4.48e-139 | 0.6382 |
| 0.75 | 0.5542 | 5.09 | 1.108 | 99.1 | 38.5 | 1.86e-2135 | 1.74e-324 | 0.6229 |
| 1.0 | 0.5414 | 4.25 | 1.083 | 115.6 | 49.1 | 7.89e-2907 | 3.04e-526 | 0.6152 |
| 1.5 | 0.5310 | 3.34 | 1.062 | 143.8 | 65.5 | 6.80e-4496 | 1.05e-934 | 0.5902 |
| 2.0 | 0.5262 | 2.84 | 1.052 | 167.6 | 78.7 | 1.57e-6100 | 1.59e-1349 | 0.5773 |

The run ends with `result: nfet_01v8 unbalanced, closest L = 1.5 um (Vth 0.531 V)`.

### pfet_01v8 at 0.8 V

| L (um) | Vth (V) | sigma (mV) | 2 x Vth (V) | low-input margin | high-input margin | P fail, low | P fail, high | BSIM vth (V) |
|---|---|---|---|---|---|---|---|---|
| 0.15 | 0.6356 | 13.04 | 1.271 | 8.8 | 44.9 | 8.27e-19 | 6.00e-441 | 0.6371 |
| 0.18 | 0.7304 | 12.21 | 1.461 | 1.6 | 55.7 | 0.054 | 2.40e-677 | 0.7384 |
| 0.25 | 0.8096 | 10.84 | 1.619 | -5.5 | 70.1 | 1 | 1.38e-1069 | 0.8442 |
| 0.35 | 0.8728 | 9.26 | 1.746 | -13.3 | 88.8 | 1 | 1.08e-1715 | 0.8964 |
| 0.5 | 0.9003 | 7.79 | 1.801 | -19.3 | 109.1 | 1 | 5.98e-2589 | 0.9203 |
| 0.75 | 0.9235 | 6.39 | 1.847 | -27.1 | 136.6 | 1 | 1.23e-4056 | 0.9489 |
| 1.0 | 0.9324 | 5.55 | 1.865 | -32.9 | 159.1 | 1 | 9.95e-5498 | 0.9601 |
| 1.5 | 0.9436 | 4.52 | 1.887 | -42.8 | 197.7 | 1 | 6.35e-8488 | 0.9660 |
| 2.0 | 0.9494 | 3.91 | 1.899 | -51.0 | 230.0 | 1 | 7.03e-11488 | 0.9690 |

The run ends with `result: pfet_01v8 unbalanced, closest L = 0.15 um (Vth 0.636 V)`.

Note that the nfet's Vth peaks near 0.25 um and then falls with L, so it never reaches 0.9 V. At 1.8 V its Vth at 0.15 um lies 4.5 mV below the peak, which is inside the tie band, so 0.15 um is chosen. At 0.8 V the longer lengths come closest, and 1.5 um ties with 2 um. The pfet crosses 0.9 V between 0.5 and 0.75 um at 1.8 V, and at 0.8 V every length is already above 0.4 V.

The failure probabilities are far below anything a circuit could show, because sigma of a 1 um wide device is 3 to 19 mV in this kit. The margins in sigma are the figures to compare.

BSIM's vth agrees with the pfet's Vth within 8 % at every length. For the nfet it lies 50 to 172 mV higher, most at short L, and 10 to 11 % higher at 2 um. The tests compare the two at 2 um, where a factor of 2 or a sign error would show.

## Lengths in the cells

The cells use the choice at tt, 27 C and 1.8 V: pfet_01v8 at 0.545 um and nfet_01v8 at 0.15 um. The 0.8 V results are not used.

A pfet at its 1.8 V balance point has an |Vth| near 0.9 V, so it conducts very little at low supplies. The DC switching thresholds of the dose_stinv_1 schematic show the cost. They come from `tclsh dose.tcl thresholds -cell dose_stinv_1 -corner tt -temp 27 -vdd VDD -lengths LENGTHS` at commit 1eac9ee, which sweeps the input up and then down in 1 mV steps and reads where Y crosses VDD/2.

| VDD | pfet L 0.545 um: rising | falling | hysteresis | pfet L 0.15 um: rising | falling | hysteresis |
|---|---|---|---|---|---|---|
| 0.2 V | does not switch | does not switch | none | 0.1704 V | 0.1625 V | 7.8 mV |
| 0.4 V | 0.1049 V | 0.1049 V | 0.0 mV | 0.2924 V | 0.2345 V | 57.9 mV |
| 0.8 V | 0.4015 V | 0.2145 V | 186.9 mV | 0.5435 V | 0.3745 V | 169.0 mV |
| 1.8 V | 1.0465 V | 0.5805 V | 466.0 mV | 1.1015 V | 0.7195 V | 382.0 mV |

At the chosen lengths dose_stinv_1 no longer switches at 0.2 V. Y stays between 0.005 and 0.098 V on both sweeps, because the pfet cannot lift it to VDD/2. At 0.4 V it switches at 0.105 V in both directions and has no hysteresis. From 0.8 V up it switches with more hysteresis than at 0.15 um. With 0.15 um pfets the same cell still switches at 0.2 V with 7.8 mV of hysteresis. These are schematic figures at tt, 27 C only. The SNM rows of the specification at 0.4 V will judge the extracted cell once the bench exists, and the two low-supply cases stand as listed misses of `tests/thresholds.test`.
