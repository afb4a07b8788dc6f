# Channel length

The lengths of every DOSE cell come from `lsweep`, which follows step i of "Reliability and performance of optimised Schmitt trigger gates" (Section 3). A device fails at a low input when its Vth is too close to the noise on the gate, and at a high input when its Vth is too close to VDD less that noise. A gate holds an nfet and a pfet, and either one can fail it, so `lsweep` sweeps both devices and picks one pair of lengths for the gate.

Run it from the repository root. Both commands sweep both devices and print the same pair; each ends with the length of the device that you name.

    tclsh dose.tcl lsweep -dev nfet_01v8 -corner tt -temp 27
    tclsh dose.tcl lsweep -dev pfet_01v8 -corner tt -temp 27

## Method

Vth is the gate voltage at which the drain current reaches 100 nA x W/L, with |Vds| = VDD and the bulk on the source. The gate is swept in 1 mV steps from 0 to 2 V (or to VDD where that is higher), and the crossing is interpolated. The device is 1 um wide unless you give `-w`. Each device is swept at 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5 and 2.0 um.

| figure | how it is found |
|---|---|
| Vth | the device with the kit's mismatch switched off, which is the centre of the mismatch distribution |
| sigma | the sample standard deviation over `-samples` devices (100) of the kit's `_mm` corner, drawn with ngspice seed `-seed` (1) |
| low-input margin | (Vth - Vnoise) / sigma for the nfet, (VDD - Vnoise - Vth) / sigma for the pfet |
| high-input margin | (VDD - Vnoise - Vth) / sigma for the nfet, (Vth - Vnoise) / sigma for the pfet |
| P fail | the normal tail beyond each margin, printed below the range of a double where it has to be |
| BSIM vth | the model's own vth of the nominal device, at \|Vgs\| = VDD/2 and \|Vds\| = VDD |

Vth is printed as a magnitude for both types. A low input turns the pfet on, so its two margins swap against the nfet's.

### Own balance

A device's own balanced L is the first crossing of VDD/2 along its sweep, interpolated and rounded to 0.005 um, because both margins share sigma and Vnoise and meet where the mean Vth is VDD/2. Where the mean Vth never crosses VDD/2, the device is unbalanced and its closest L is taken. Any L within 10 mV of the closest counts as equally close, and the shortest of them wins, because a longer L costs area and speed for a gain under 2 % of the gate's worst margin at 1.8 V. The own balance of both devices is the pair of dose_inv_opt_1, the long-L reference inverter.

### The gate's pair

A gate fails with a low input when its nfet conducts or its pfet does not, and with a high input when its pfet conducts or its nfet does not. In volts, its low-input margin is the smaller of Vth(n) - Vnoise and VDD - Vnoise - |Vth(p)|, and its high-input margin the smaller of VDD - Vnoise - Vth(n) and |Vth(p)| - Vnoise. The device that lies farther from VDD/2 therefore sets the gate's worst margin, whatever the other one does.

`lsweep` takes the device whose Vth at its own closest L lies farther from VDD/2 as the limiting device, and it keeps that L. The other device takes the shortest L on the 0.005 um grid at which its |Vth| comes at least as close to VDD/2. That L is found by bisection between the first sweep point that comes that close and the sweep point before it, with one ngspice run of a nominal device at each L tried, and `lsweep` prints each of those measurements. If the other device never comes that close, it keeps its own closest L. Where both devices lie equally far from VDD/2, which includes both crossing it, each keeps its own L.

The output ends with these lines:

| line | what it gives |
|---|---|
| `own balance:` | each device's own balanced or closest L |
| `own pair:` | both own lengths together |
| `limiting:` | the limiting device, its L and its distance from VDD/2 |
| `gate pair:` | both lengths of the gate, with \|Vth\| at each |
| `gate margins:` | the gate's low-input, high-input and worst margins in V |
| `result:` | the named device's L in the gate's pair |

An unbalanced device is a normal result, and `lsweep` exits 0. A bad argument, a failed simulation or a missing or garbled result exits 2.

Each device length runs in its own ngspice process, and one more process per device holds the nominal devices. They run on a pool of single-thread workers, one folder each under `build/lsweep/` (or the folder that `-folder` gives).

### Stored sweeps

Each device's sweep is stored in `build/lsweep/CORNER-TEMPC-VDDV-wW-nSAMPLES-sSEED/DEVICE.sweep`, with its key: the device, corner, temperature, supply, width, the sweep's lengths, the sample count, the seed, and the kit's model file with its size and time. A later command whose key is equal reuses the stored sweep and prints `sweep of DEVICE reused from PATH`, so the second of the two commands above costs only the bisection of the gate's pair. A key that differs in any part, or a store that is garbled or incomplete, means a fresh sweep, and `lsweep` prints which part differs or what is wrong with the store. A store is written to a new file that replaces the old one whole, so a command never reads half of one. To sweep again from nothing, delete the folder.

## Results at tt, 27 C, 1.8 V

These tables were printed by `tclsh dose.tcl lsweep -dev nfet_01v8 -corner tt -temp 27` at commit d409d22, with 100 samples and seed 1. They match the tables that commit 1eac9ee printed before the pair existed.

### nfet_01v8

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

### pfet_01v8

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

The nfet's Vth peaks near 0.25 um and then falls with L, so it never reaches 0.9 V. Its 0.15 um point lies 4.5 mV below the peak, inside the tie band, so its closest L is 0.15 um. The pfet crosses 0.9 V at 0.545 um. The nfet lies 302 mV from VDD/2 and limits the gate. The pfet reaches 0.598 V between 0.15 and 0.18 um, and the bisection measured 0.5504 V at 0.155 um, 0.5815 V at 0.16 um and 0.6089 V at 0.165 um, so the pair is nfet 0.15 um and pfet 0.165 um, with a worst margin of 0.548 V.

The failure probabilities are far below anything a circuit could show, because sigma of a 1 um wide device is 3 to 19 mV in this kit. The margins in sigma are the figures to compare. BSIM's vth agrees with the pfet's Vth within 8 % at every length. For the nfet it lies 50 to 172 mV higher, most at short L, and 10 to 11 % higher at 2 um. The tests compare the two at 2 um, where a factor of 2 or a sign error would show.

## The pair at each corner

Each row was printed by `tclsh dose.tcl lsweep -dev nfet_01v8 -corner CORNER -temp TEMP -vdd VDD` at commit d409d22, with 100 samples and seed 1. The last column takes the cells' pair from the first row. The pfet's |Vth| at 0.165 um was measured at each corner with the same nominal deck (`dose::lsweep::deck`), and those margins were worked by hand from the formulas above.

| corner | own balance, nfet / pfet (um) | limiting device | gate pair, nfet / pfet (um) | \|Vth\| at the pair, nfet / pfet (V) | worst margin (V) | worst margin at 0.15 / 0.165 um (V) |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 0.15 closest / 0.545 | nfet, 302 mV from VDD/2 | 0.15 / 0.165 | 0.598 / 0.609 | 0.548 | 0.548 |
| ss, 125 C, 1.6 V | 0.15 closest / 1.5 closest | nfet, 235 mV | 0.15 / 0.195 | 0.565 / 0.571 | 0.515 | 0.425 |
| ff, -40 C, 1.95 V | 0.18 closest / 0.385 | nfet, 357 mV | 0.18 / 0.16 | 0.618 / 0.621 | 0.568 | 0.559 |
| tt, 27 C, 0.4 V | 1.5 closest / 0.15 closest | pfet, 486 mV | 0.15 / 0.15 | 0.652 / 0.686 | -0.336 | -0.376 |
| tt, 125 C, 1.8 V | 0.15 closest / 1.5 closest | nfet, 377 mV | 0.15 / 0.205 | 0.523 / 0.533 | 0.473 | 0.324 |

At ss the nfet's highest Vth is at 0.15 um. At tt, 125 C its 0.25 um point lies 5.1 mV above the 0.15 um point, inside the tie band, so the nfet stays at 0.15 um there too, in the 0.15 to 0.18 um range of the special nfet's models. At ff the 0.15 um point lies 17 mV below the peak at 0.25 um, outside the band, and 0.18 um (7.2 mV below) is taken. At 0.4 V every Vth lies above VDD, so no length balances the gate, and the margins are negative.

## Lengths in the cells

The cells take the pair of tt, 27 C, 1.8 V, the corner of the requirements' command: nfet_01v8 at 0.15 um and pfet_01v8 at 0.165 um. The balance holds at that corner only. The pfet's |Vth| falls faster with temperature than the nfet's, so at ss, 125 C, 1.6 V the pfet at 0.165 um (0.475 V) limits the gate instead of the nfet (0.565 V). The gate's worst margin there is 0.425 V, against 0.515 V with the ss pair's pfet at 0.195 um. At tt, 125 C the same happens (0.324 V against 0.473 V). That is the cost of one set of lengths for every corner, while at ff the cells' pair loses only 9 mV. The specification's rows for hysteresis and SNM at every corner judge what it does to each extracted cell, once the bench exists.

The cells first took the pfet's own balance, 0.545 um. The DC switching thresholds of the dose_stinv_1 schematic show what the shorter pfet changes at low supplies. They come from `tclsh dose.tcl thresholds -cell dose_stinv_1 -corner tt -temp 27 -vdd VDD -lengths {pfet_01v8 L nfet_01v8 0.15}` at commit d409d22, which sweeps the input up and then down in 1 mV steps and reads where Y crosses VDD/2.

| VDD | pfet 0.545 um: rising | falling | hysteresis | pfet 0.165 um: rising | falling | hysteresis |
|---|---|---|---|---|---|---|
| 0.2 V | does not switch | does not switch | none | 0.1494 V | 0.1435 V | 5.8 mV |
| 0.4 V | 0.1049 V | 0.1049 V | 0.0 mV | 0.2745 V | 0.2125 V | 61.9 mV |
| 0.8 V | 0.4015 V | 0.2145 V | 186.9 mV | 0.5325 V | 0.3525 V | 180.0 mV |
| 1.8 V | 1.0465 V | 0.5805 V | 466.0 mV | 1.0955 V | 0.6915 V | 404.0 mV |

At 0.545 um the pfet cannot lift Y to VDD/2 at 0.2 V (Y stays between 0.005 and 0.098 V), and at 0.4 V the loop is gone. At 0.165 um the cell switches at every supply, with hysteresis at each. At 1.8 V the shorter pfet raises both thresholds, the falling one by 111 mV and the rising one by 49 mV, so the hysteresis falls by 62 mV. These are schematic figures at tt, 27 C.
