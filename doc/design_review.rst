Design review
=============

The plan was reviewed once, before any design work, by readers who had only the requirements and the plan. They worked concrete cases through it and reported only faults that they could show with a failing case. The table keeps each finding, its severity, the fix now in the plan and the test or run that covers it. Where that test is not written yet, the row names the part that will bring it.

Rows R11 to R13 come from a second reading of the plan against the specification. They were worked by hand on the plan's own definitions and not simulated, because the SNM measure, the sizing loop and the maj3 bench did not exist yet. Each case holds for the plan, and the plan now carries its fix.

Rows R14 to R18 come from a third reading. One more reader took the parts of the plan that had changed (the non-inverting SNM, the maj3 vectors, the quasi-static rule, the sizing loop, the locked rows and the block) and simulated each case on schematic cells in SKY130. R14 was checked with a second run.

Rows R19 to R23 come from a fourth reading, after the first cells had been drawn at the pfet's own balanced length (0.545 um) and measured after extraction (R19). The plan then moved to the gate's balance, and one reader who had only the requirements and the changed plan simulated schematic cases against it (R20 to R23).

Rows R24 to R28 come from a fifth reading. 100 mismatch samples of the extracted dose_stnand2_1 showed that its locked rows hold by a hair (R24), so the plan added a three-sigma margin to the loop's constraints. One reader who had only the requirements and the changed plan then worked cases against it (R25 to R28).

Rows R29 to R32 come from a sixth reading. The sizing runs and separate DC sweeps of mismatch samples showed that the nominal rows hide the spread of the cells, so the specification now holds each floor under ``signoff``'s own mismatch sampling. One reader who had the requirements, the plan, the proposed rows and the project's code worked cases against it. Rows R33 to R37 come from a seventh reading, of a second voter circuit. R33, R35 and R37 came with that circuit, which dose_maj3_1 now is, and R34 comes with the _2 drives. Rows R38 to R40 come from drawing and characterising dose_dlxtp_dice_1, and R41 to R43 from an eighth reading, of that cell, by one reader who had the requirements, the plan, its device table, layout and extracted netlist, and the Qcrit bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - ``lsweep -dev nfet_01v8 -corner tt -temp 27`` at 1.8 V. With equal sigma and noise on both margins, balance needs a mean Vth of 0.9 V, but the nfet's Vth lies between 0.52 and 0.60 V at every L. The command could only end as not balanced.
     - high
     - The criterion is mean Vth = VDD/2. No crossing is a normal result with exit 0. The closest L is chosen, with a tie band that prefers the shorter L (10 mV since R20), and twice the Vth is printed as the supply that would balance.
     - ``tests/lsweep.test``, which runs this exact command and the pfet one, and tests the crossing with Vth rising and falling with L, the no-crossing case and the edges of the 10 mV tie band.
   * - R2
     - Normalising over the whole VDD sweep. Power and delay span five decades there, so nSNM carried under 1e-4 of FoM1 and FoM1 to FoM3 ranked designs alike. ``size`` and ``report`` also used different bases, so the start-versus-result check depended on the base.
     - high
     - Each parameter is normalised at each operating point (corner, temperature, VDD) over the family's designs that switch there. One procedure serves ``report``, ``size`` and the tests. Start and result are compared on one common base, and a miss is listed.
     - ``tests/fom.test``: FoM1 to FoM4 worked by hand for two designs with unequal nPWR and nDLY (``fom-hand``, ``fom-hand-reversed``), the base in both orders (``fom-base-order``) and a base given from outside (``fom-given-base``). ``tests/report.test`` (``report-ranking``) holds the printed ranking of a planted pair to the FoM procedure's in both orders. The planted fault ``fom_weights`` fails ``fom-hand``. ``size-ranks-as-report`` in ``tests/size.test`` scores a planted pair as start and result in both orders and checks that ``size`` judges them as ``report`` ranks them.
   * - R3
     - ss, 125 C, VDD 0.2 V. No standard-Vt gate regenerates (the output low of an hs-sized inverter stays at 0.19 V), so thresholds, hysteresis and delay do not exist and nSNM divides by zero.
     - high
     - A defined "does not switch" result: SNM 0, no thresholds and no delay. Such a design is left out of the base and listed. No figure of merit is given where no design switches. Spec rows bind only at 1.8 V and at the measured low CI supply.
     - ``tests/bench.test`` (``bench-snm-flat``, ``bench-snm-flat-square``, ``bench-snm-lobe-missing``, ``bench-worst-missing``) and the flat, shallow and one-lobe cases of ``tests/snm_check.test``, each giving an SNM of 0 with its reason. ``tests/fom.test`` leaves a design that does not switch out of the base (``fom-not-switching``) and gives no figures at a point where none switches (``fom-none-switches``). ``tests/fanout.test`` holds the full-swing rule at 1 mV on each side of 90 % of VDD (``fanout-swing-*``) and an input that stops switching (``fanout-few-edges``). ``tests/report.test`` prints both cases with their reasons (``report-not-switching``, ``report-none-switches``).
   * - R4
     - The hs reference cells extract as nfet_01v8_lvt, while DOSE cells use nfet_01v8. An SNM floor set by the hs cell compares unlike devices.
     - medium
     - Every comparison states the Vt. The SNM row against hs is a stretch row. A standard-Vt classical inverter, painted by the dose_inv_opt_1 procedure at L = 0.15 um, separates sizing from Vt.
     - ``tclsh dose.tcl report`` gives every design's devices read from its netlist, and says under each table that the hs reference's nfets are nfet_01v8_lvt (``report-reference`` in ``tests/report.test``). The tables of doc/report.md show both. The study tables of ``make corners`` come later.
   * - R5
     - A 1 ms input ramp at ff, -40 C, 0.4 V. The 6T Schmitt inverter showed 309 mV of hysteresis against 25 mV on a 10 s ramp, and a plain inverter showed 306 mV at ss, -40 C. The numpy check agreed because it read the same lagging data.
     - high
     - The ramp is the longer of 1 ms and 1000 times the family's slowest FO4 delay at that point, with a fixed number of time points. One vector per point is rerun ten times slower, and a threshold that moves by 1 mV or more fails the point. A DC sweep up and down is the second estimate of hysteresis.
     - The ramp ladder of ``tclsh dose.tcl bench`` at every point that ``signoff run`` benches, its cases in ``tests/bench.test`` (``bench-settled-*``, ``bench-moved``, ``bench-ladder-*``), and ``bench-dc-tt``, which holds the hysteresis and both thresholds of dose_stinv_1 at tt, 25 C, 1.8 V within 5 mV of a DC sweep up and down.
   * - R6
     - The FO4 period rule (the shortest decade up to 1 ms that is at least 20 times the delay) has no answer at 0.2 and 0.3 V, where 20 times the delay is 14 to 75 ms.
     - medium
     - The period is 20 times the slowest switching delay, rounded up to a 1-2-5 step, with no cap.
     - ``tests/fom.test`` (``fom-period-*``): the rule at exact 1-2-5 values (2 ns, 1 ms, 5 ms), just past one (5 ns), past 1 ms (2 ms) and past 10 ms (20 ms), with the slowest delay first and last.
   * - R7
     - Two builds of the views give .mag files that differ only in Magic's save timestamp, so the rebuilt check would fail on every landing.
     - medium
     - The drawing script sets every timestamp to 0 after saving.
     - ``tests/rebuild.test``, which builds the views twice, compares them byte for byte and checks that every .mag timestamp is 0.
   * - R8
     - An nfet_01v8 at W = 0.36 or 0.415 um. ngspice stops with "could not find a valid modelname" because the kit's nfet_01v8 models start at 0.42 um, so the sizing loop would crash there.
     - high
     - The proposed 0.42 um floor was not taken. Inside 81/4 the kit names a narrower nfet sky130_fd_pr__special_nfet_01v8, which Magic extracts there and whose models cover 0.36 to 0.415 um at tt, ss and ff. The CDL writer names that device below 0.42 um, so the 0.36 um floor stands. Any ngspice error rejects a sizing candidate.
     - The CDL tests in ``tests/cdl.test``. ``size-nokit`` in ``tests/size.test`` scores a candidate whose nfets name the model nokit_fet and checks that it is rejected with ngspice's reason. The special device's models cover L from 0.15 to 0.18 um only, and ``tests/table.test`` checks that a narrow nfet at L = 0.185 um is refused.
   * - R9
     - CI on 2 cores. About 8,000 characterisation transients and 168 SNM bench runs over 8 supplies took 67 to 98 minutes, and over 140 minutes with three temperatures, against a limit of 60.
     - high
     - CI benches run at 1.8 V and at the low CI supply only, and the full sweep moves to ``make corners``. One bench prints SNM and hysteresis. Vectors share one ngspice process, bisections run inside ngspice, and the time step is set by measurement.
     - The stage wall times that ``.ci/run`` prints, and the spec check's time, which ``signoff run`` prints. The characteriser is not built yet. ``doc/bench.md`` gives the bench times of each cell under ``taskset -c 0,1``.
   * - R10
     - Sizing dose_maj3_1 (about 28 devices) at 12 evaluations per device needs at least 336, past the cap of 200, at 70 to 110 s each. Parallel candidates in one folder overwrote each other's .mag and netlist.
     - medium
     - One folder per candidate, one accepted move per pass, a cap of 12 times the device count plus 24, and an evaluation budget of 60 to 110 s.
     - The run of ``size`` on dose_stnand2_1 in doc/sizing/dose_stnand2_1.md, which gives its evaluations, and its run log under ``build/size/``. Each candidate is drawn and extracted in ``build/size/CELL/NNNN/``. The cap is now 8 passes per step size (R12).
   * - R11
     - A loop of two non-inverting Schmitt cells (dose_maj3_1, dose_maj3_2, dose_stbuf_2) at 1.8 V with thresholds of 1.1 V rising and 0.7 V falling. Both gates sit at the same level and move on the same branch, so each true lobe is 1.1 V. Pairing the rising VTC with the mirror of the falling one reports 0.7 V, while a plain gate switching at 0.9 V scores 0.9 V, so ``size`` would be rewarded for removing the voter's hysteresis. A numpy check of the same definition agrees with it.
     - high
     - For a non-inverting cell the low lobe is bounded by the rising VTC and its own mirror, and the high lobe by the falling VTC and its own mirror. Inverting cells keep the crossed pairing.
     - ``bench-snm-buffer`` and ``bench-snm-asymmetric`` in ``tests/bench.test``, and the buffer case of ``tests/snm_check.test``, on an ideal Schmitt buffer at 1.1 V and 0.7 V whose SNM is min(1.1, 1.8 - 0.7) = 1.1 V.
   * - R12
     - ``size`` on dose_stnand2_1 (10 devices, 20 candidates a pass). The six step sizes from 0.16 to 0.005 um each need a pass without gain, 120 evaluations against a cap of 144, so the run could accept about one move. A 24-device maj3 could accept none, and the not-worse check would still pass on a cell that was hardly sized.
     - high
     - Width groups are the variables. Each pass also tries every improving move together. The cap is 8 passes per step size, and a run that reaches it is reported as not converged and listed as a miss.
     - ``size-cap``, ``size-combined``, ``size-single`` and ``size-halve`` in ``tests/size.test``, on synthetic scores, and the runs in doc/sizing/dose_stnand2_1.md and doc/sizing/dose_stinv_1.md, which give the accepted moves at each step size and whether the run converged.
   * - R13
     - maj3 hysteresis with each pair ramped with the third input "at the value that makes the pair decide". Both 0 and 1 qualify. With C = 1 the rising threshold is lowest (for example 0.95 V), with C = 0 the falling threshold is highest (0.80 V), so the worst pair is 0.15 V, but C = 0 alone reports 0.35 V.
     - medium
     - The maj3 vectors are listed in full: each input alone with the other two at 0,1 and at 1,0, each pair with the third input at 0 and at 1, and all three together, 13 vectors.
     - ``bench-vectors-maj3`` and ``bench-worst-first``, ``bench-worst-last`` and ``bench-worst-split`` in ``tests/bench.test``. The numpy stage of ``make test`` reads the curves of all 13 vectors that the bench wrote at tt.
   * - R14
     - dose_stinv_1 at ff, -40 C, 0.4 V with four load copies. Its thresholds moved 8 mV between the 1 s and 10 s ramps and settled only near 1000 s, because a Schmitt stage leaves the region near its switching point slowly (the error falls about fourfold per decade of ramp time). The ramp ladder stopped at 10 s and failed the 0.4 V SNM row on a sound cell. In the second run the unloaded cell moved 1.2 mV from 1 s to 10 s and 0.2 mV from 10 s to 100 s.
     - high
     - The VTC benches run the cell unloaded and in its own wiring. The ramp ladder goes up to 1000 s and starts at 1 s at 0.4 V.
     - ``tests/bench.test``, which runs the ladder on dose_stinv_1 at ff, -40 C, 0.4 V and requires it to settle, and the spec rows ``dose_stinv_1_snm_0v4``, which run the bench at every corner in ``signoff run``.
   * - R15
     - The maj3 VTC bench with all 13 vectors and two levels of load copies in one ngspice process took 957 s for a single ramp. The maj3 spec rows alone would then need about 5 core-hours, against the CI limit of 60 minutes on 2 cores.
     - high
     - The VTCs are taken unloaded, as in R14. The ladder runs on the vector that moved most, and its settled ramp is used for the other vectors. The spec stage is timed for each cell under ``taskset -c 0,1``.
     - The spec check's time, which ``signoff run`` prints in CI, and the times per cell under ``taskset -c 0,1`` in ``doc/bench.md``.
   * - R16
     - The planted cut of XN2 leaves XP2 alone to give the hysteresis. With XP2 at 0.84 um the cut cell still holds 10.6 % at tt and 10.8 % at ss, above the 10 % floor, and ``size`` reaches that width in three steps. The spec half of the fault would then go unnoticed.
     - medium
     - XP2 is not capped, because a design is not made weaker to catch a fault. The size report prints the hysteresis of the cut variant. If the spec half of the fault is no longer caught, it is listed as a miss with that figure.
     - The faults check in ``signoff run``, which applies ``tests/faults/cut_nfb.patch`` and must fail both ``lvs:dose_stinv_1`` and ``spec:dose_stinv_1_hysteresis``. The cut variant's hysteresis at every corner in doc/sizing/dose_stinv_1.md, for the start and the result.
   * - R17
     - A Schmitt maj3 at the hs maj3_1 widths with 0.42 um feedback devices. At ss, 125 C, 1.6 V the AB pair rises at 0.926 V with C = 1 and falls at 0.787 V with C = 0, a worst pair of 8.6 % against the 10 % floor. ``size`` scored only the FoM at 1.8 V and did not see the locked rows.
     - medium
     - The locked rows are constraints on each accepted candidate, at every corner and at 0.4 V. A candidate that breaks a row it met is rejected, and a design that misses a row accepts only moves that improve it. The maj3 starts with wider feedback devices.
     - The feedback widths in ``cells/dose_maj3_1.tcl`` (XP2 1.0 um and XN2 0.64 um, the stage widths), whose comment gives the schematic figure of 15.9 % against 8.4 % at 0.42 um, and the spec rows ``dose_maj3_1_hysteresis`` at ss, which the bench runs. ``size-row-broken`` in ``tests/size.test``, in which a candidate that improves the score but falls under a row's line is rejected.
   * - R18
     - A ``size`` pass on dose_stnand2_1 is 12 single moves and a combined move that waits for them, which makes three rounds on 8 cores. The run takes about twice the planned 40 to 75 minutes, and one maj3 evaluation takes minutes.
     - low
     - Budgets are counted in rounds and use measured evaluation times.
     - The timing table of each size report in doc/sizing/, which gives the wall time, the worker count and the time of each evaluation on one core. The combined move is scored in the same round as the row benches of the improving single moves, so a pass takes two rounds.
   * - R19
     - The five central cells at the pfet's own balance (0.545 um) and nfet 0.15 um, extracted. At FO4, tt, 1.8 V, the four Schmitt gates took 1412 to 3607 ps, 3.4 to 5.2 times their delay with the pfet at 0.165 um in the same netlists. dose_stinv_1, dose_stnand2_1 and dose_stnor2_1 had no SNM left at 0.4 V, ff, -40 C, dose_maj3_1 missed the logic check at ss (X fell in 5.93 ns), and the 1.8 V SNM of dose_stinv_1 was no better (58.1 % against 60.1 %). The nfet limits the gate, so the longer pfet buys no margin.
     - high
     - The cells take the gate's balance. The limiting device keeps its closest L, and the other takes the shortest L whose \|Vth\| reaches the limiting Vth. At tt, 27 C, 1.8 V that is nfet 0.15 um and pfet 0.165 um, and all five cells are redrawn there.
     - The pair cases of ``tests/lsweep.test`` (``lsweep-pair-*``, ``lsweep-tt-pair``, ``lsweep-pfet-command``), and the logic check of dose_maj3_1 at ss in ``signoff run``, which passes. The SNM rows at 0.4 V of the four gates pass at every corner in ``signoff run`` (dose_stinv_1 holds 32.3 % at ff, -40 C, against 0 % at the pfet's own balance).
   * - R20
     - The nfet's closest L rested on a 5 mV tie. At tt, 27 C its 0.25 um point lies 4.5 mV above 0.15 um, and at tt, 125 C 5.1 mV above, so there the nfet would take 0.25 um, outside the 0.15 to 0.18 um model range of the special nfet that narrow nfets need.
     - medium
     - The tie band is 10 mV, under 2 % of the gate's worst margin. The CDL writer keeps refusing a narrow nfet at a longer L.
     - ``lsweep-tt-125C``, which runs lsweep at tt, 125 C and finds the nfet at 0.15 um, the tie cases 9.9 mV inside and 10.1 mV past the band, and ``table-model-special-long`` in ``tests/table.test``.
   * - R21
     - The balance holds only at the sweep's corner. At ss, 125 C, 1.6 V the pfet at 0.165 um limits the gate (\|Vth\| 0.475 V against the nfet's 0.565 V), and the reader's 10T NAND2 schematic dropped from 59.1 % to 52.5 % SNM and from 20.0 % to 15.5 % hysteresis against a pfet near 0.5 um.
     - medium
     - The cells take the lengths of tt, 27 C, 1.8 V, the requirements' corner, and the channel-length study says so. The locked rows bound the loss at every corner, and ``size`` will hold them as constraints.
     - The pair table of the channel-length study, with the gate's worst margin at ss (0.425 V at the cells' pair against 0.515 V at the ss pair). The spec rows of dose_stnand2_1 pass at ss in ``signoff run`` (15.4 % hysteresis and 52.5 % SNM).
   * - R22
     - dose_inv_opt_1, the long-L conventional reference, was "at the lsweep lengths", which are now nfet 0.15 and pfet 0.165 um. It would differ from the standard-Vt classical inverter by 15 nm of pfet, and the study could no longer tell OPT from classical sizing.
     - medium
     - dose_inv_opt_1 takes each device's own balanced L (pfet 0.545, nfet 0.15 um). lsweep prints both pairs.
     - ``lsweep-pfet-command``, which checks the ``own pair:`` line at tt, 27 C. The check of the inv_opt device table against that pair comes with the cell, which is not drawn yet and stands on the pending list.
   * - R23
     - With both devices unbalanced the result depended on the device named. At ss, 125 C, 1.6 V, ``-dev nfet_01v8`` gave a pfet of about 0.195 um and ``-dev pfet_01v8`` one of 2.0 um. At 0.4 V the two gave nfet 1.5 um and about 0.32 um.
     - medium
     - lsweep computes one pair from both sweeps. The limiting device is the one whose closest Vth lies farther from VDD/2. Both commands print the same pair.
     - ``lsweep-same-pair-ss-125C-1.6V`` and ``lsweep-same-pair-tt-27C-0.4V``, which run both commands, and the synthetic pair cases, each with the sweeps in both orders.
   * - R24
     - dose_stnand2_1 at commit 72e791a, 100 samples of the kit's mismatch, DC sweeps. At ss, 125 C, 1.6 V the hysteresis has a mean of 15.2 % of VDD, a sigma of 1.6 points and a least sample of 10.0 % against the 10 % floor. At ff, -40 C, 0.4 V the SNM has a mean of 23.5 %, a sigma of 3.0 points and a least sample of 15.9 % against the 15 % floor. A loop that holds the rows at nominal trades them down to the floor, where half of all samples miss.
     - high
     - Each row is held at its floor plus three sigmas, with the sigma taken from 30 samples of the start.
     - The row table of each size report in doc/sizing/, which gives every row's floor, nominal, sigma and line at the start, and the result's own 30-sample bench.
   * - R25
     - With the sigma from 30 samples, the line of the ff 0.4 V SNM row lands anywhere from 22.0 to 25.9 %. The NAND2 start then meets its floor and may miss its line, and the plan did not say whether "meets a row" meant the floor or the line. A start under its line froze the loop on its own widths, a false convergence.
     - high
     - A row is met when its nominal reaches its line. A candidate must meet every row, or be no worse than the current design on a row that that design does not meet. The log and the report name every row that the start misses, with corner, nominal, sigma and shortfall.
     - ``size-row-between``, ``size-row-between-run`` and ``size-row-line`` in ``tests/size.test``, and the miss lines of each size report.
   * - R26
     - The loop narrows devices, because a self-loaded FO4 delay barely moves while the power follows the widths, and the Vth sigma goes as one over the square root of W x L. The nfet from 0.74 to 0.36 um gives 1.43 times the sigma, and the pfet from 1.12 to 0.42 um 1.63 times. A result on a line taken at the start then sits only 1.8 to 2.1 sigmas above the floor.
     - high
     - Each row's sigma is scaled by the square root of the start's W x L over the candidate's, on the group that shrank most. The result is benched on 30 samples of its own before it is written back, and a row that does not hold its floor at three of those sigmas is listed.
     - ``size-scale`` in ``tests/size.test``, and the result's 30-sample columns in each size report.
   * - R27
     - One bench sample with one copy of the cell per vector draws each copy's mismatch apart, so the worst over three or thirteen vectors is a minimum over independent gates (three equal vectors: mean 0.85 sigma low, spread 0.75 sigma), and the sigma behind the line is too narrow.
     - medium
     - One sample is one instance driven through every vector in turn in one ngspice run.
     - ``tests/mismatch.test``, which checks that each sample's instance takes every vector's switching pins, and that with mismatch off one instance gives the thresholds and SNM of the VTC bench within 2 mV. Under ``signoff`` the bench's own sample form drives one instance too (``bench-sample-deck`` and ``bench-sample-nominal-*`` in ``tests/bench.test``).
   * - R28
     - Sizing a _2 cell on a self-loaded FO4 bench shrinks it to the _1 drive, so dose_stbuf_2, the block's clock and repair buffer, would end near buf_1 strength under a _2 name. Row benches that ran one candidate at a time after each pass added up to an hour to a NAND2 run.
     - medium
     - ``size`` refuses _2 cells. dose_stinv_2, dose_maj3_2 and the stage of dose_stbuf_2 take their widths from the sized _1 tables, and the output fingers of dose_stbuf_2 keep the widths of buf_2. The row benches of all improving candidates run in one parallel round, and the budget counts the mismatch bench and that round.
     - ``size-refuses-2`` in ``tests/size.test``, the ``widths dose_stinv_1`` line of ``cells/dose_stbuf_2.tcl`` with its tests in ``tests/table.test``, and the run times in each size report.
   * - R29
     - The first proposal ran each 3sigma row with the nominal bench: the ramp ladder and the hs reference in every sample. One sample of dose_maj3_1 cost 50.5 s on 2 cores, 25 minutes for 30, and the seven Schmitt cells about 59 minutes against a budget of 15.
     - high
     - No supply SNM row under mismatch, and under a mismatch sample the bench runs the cell alone, one instance through every vector, at one fixed ramp a point from ``bench/ramps.txt``. The nominal run of the point fails when its ladder settles on a longer ramp than the table's. Below 0.5 V a sample takes 2000 time points a ramp pair, which agreed with 4000 within 0.4 mV.
     - ``bench-sample-nominal-*`` (the sample form with mismatch off against the nominal bench, within 1 mV), ``bench-sample-deck``, ``bench-sample-no-header``, ``bench-ramps-short``, ``bench-ramps-equal`` and the garbled-table cases in ``tests/bench.test``, and the spec check's times on 2 cores in doc/bench.md (Run time).
   * - R30
     - On a row that the current design misses, the loop accepted a candidate with an equal nominal value and a larger sigma scale: stack_n of dose_stnand2_1 from 0.74 to 0.58 um keeps 15.39 % hysteresis and loses 0.75 points of mean less three sigmas, and the rule ratchets down to 0.36 um.
     - high
     - On a missed row a candidate must keep the current margin, nominal less line, so a narrower device must raise its nominal value by the growth of its three sigmas.
     - ``size-row-margin`` and ``size-row-margin-run`` in ``tests/size.test``, and the sizing runs of dose_stinv_1 and dose_stnand2_1 at commit 15cd327 in doc/sizing/.
   * - R31
     - The loop judged its result on 30 instances in one deck with its own seed, while ``signoff`` draws 30 seeds, one instance each. Two nearly equal NAND2 designs gave sigmas of 2.14 and 2.71 points for the ff 0.4 V SNM, so mean less three sigmas moved by 1.7 points between draws, and a result that held in the loop could fail CI. The loop also read the 3sigma rows as extra nominal rows.
     - high
     - ``signoff sim --samples 30`` on a one-cell configuration judges the start and the result, and ``size`` reports the command's figures. The loop's own deck only estimates the sigmas that steer the descent, and a row's line adds the start's nominal value less its sample mean. The row reader skips rows with samples.
     - ``size-judge``, ``size-verdicts`` and its refusal cases, ``size-limits-nominal``, ``size-line-offset`` and ``size-rows-report`` in ``tests/size.test``, and the table of rows over mismatch samples in each size report.
   * - R32
     - The rows fail at landing. dose_maj3_1's ff 0.4 V SNM has a mean of 17.9 and a sigma of 4.6 (about 4 against 15), which shrinking sigma alone would need about 20 times the device area to mend, and dose_stnand2_1's ss hysteresis lands at 9.4 to 9.8 against 10.
     - high
     - A missed row is repaired by widths, site count or structure, never by the lengths or by easing the row. Until then each unmet row stands in ``signoff/pending`` with its mean, sigma and mean less three sigmas.
     - The table of 3sigma rows in doc/bench.md. The repair widened the n stack of dose_stnand2_1 from 0.74 to 0.84 um and gave dose_maj3_1 its second circuit (R33 to R37), and every built Schmitt cell now holds its 3sigma rows.
   * - R33
     - Self-loaded FO4 loads the new voter with about 24 fF and today's with about 48 fF, because today's inputs load twice as much. At fixed loads and tt the new voter is faster to about 0.09 pF (204 against 449 ps at 4 fF) and slower beyond (1926 against 1394 ps at 0.22 pF), because its output is two 1.12 um pfets in series.
     - high
     - The two circuits are compared after extraction at fixed loads on the Liberty grid and at the block's own load, and on area in drawn sites, never by self-loaded FO4 alone.
     - The comparison in doc/report.md (Voter circuits), from the Liberty of both circuits and OpenSTA on both routed blocks.
   * - R35
     - The voter's load line of 0.22 pF (maj3_1's output widths) does not fit a series output: the new voter's rising slew passes 1.5 ns at about 0.09 pF at tt.
     - medium
     - The output's load line follows dose_stinv_1's rule for series outputs, half of the reference's top table load: ``load 0.11`` in the device table of dose_maj3_1.
     - The Liberty of dose_maj3_1 from ``make lib`` at commit 2028a86, whose worst rising transition at that top load and a 0.123 ns input slew is 1.76 ns at tt, against 1.90 ns for dose_stinv_1 at its own top load (doc/report.md, Voter circuits). No test checks the rule.
   * - R36
     - The 0.4 V mismatch row of the voters ran at ff alone, because today's voter lies 6 points higher at ss, but the second voter circuit lies least at ss (34.2 against 41.9 %).
     - medium
     - Every Schmitt cell's 0.4 V 3sigma row runs at ss and at ff, and the voters' extra samples are counted in the 15-minute budget.
     - The locked rows ``CELL_snm_0v4_3sigma`` with ``corners = ["ss", "ff"]``, and the 3sigma run times in doc/bench.md.
   * - R37
     - Three Schmitt stages at 6 sites and a minority island of 6 to 7 sites may take 24 to 25 sites against today's 22 (hs maj3_1: 8), because stages of different widths cannot share supply contacts.
     - low
     - The comparison counts drawn sites. Each stage needs a stack island and a feedback island, because three devices meet on its pfb and on its nfb. Two feedback islands take li1 strips for the other band's supply in the gaps beside them, and the cell is 28 sites.
     - ``layout-plan-maj3`` and ``layout-plan-maj3-strips`` in ``tests/layout.test``, the drawn checks of dose_maj3_1 in ``signoff run`` at commit 2028a86, and the sites table of doc/report.md (Voter circuits).
   * - R38
     - A DICE latch written through transmission gates puts GN, GP, D, DN and the four storage nets across the middle of its storage islands, eight nets against seven met1 tracks. Each storage net also changes band between its two node columns, and two nets that change band in opposite directions between the same two columns cannot both reach one track.
     - medium
     - The nodes are written through nfets alone, and the columns are ordered so that a gate of one of each such pair of nets lies between its node columns. The plan gives every net of the cell its tracks, link by link.
     - ``layout-plan-dice``, ``layout-route-*`` in ``tests/layout.test``, and drc, lvs, lef, abutment and routed of dose_dlxtp_dice_1 in ``signoff run``.
   * - R39
     - With pass devices from D to two storage nodes, D feeds the storage nfet that holds each node until the other pair turns over. Its charge at tt grew with its slew from 25 fF at 0.01 ns to 224 fF at 1.5 ns, and ``signoff``'s arcs check refused the 42.6 fF that the Liberty gave (the characteriser and ``signoff run`` on the cell of commit b48461e). A DP = !DN line in its place could not write a 0, because DN, held low through the passes, never rose.
     - high
     - Each storage node is written by a stack that only pulls it down, on GP and on D or DN, and the nodes that fall turn on the pfets that pull their partners up. D drives three gates, 6.4 fF at tt.
     - The capacitance items of dose_dlxtp_dice_1 in the arcs check of ``signoff run``, and its logic check at tt and ss.
   * - R40
     - The leakage deck solved every closed latch in one operating point with its open solution as nodesets. After gmin stepping it put the closed DICE latch on its equilibrium with every storage node at mid-rail, 36.8 uA at tt (``make build-lib`` on the cell of commit b48461e).
     - medium
     - The deck holds each closed latch's storage nodes at the open solution while the operating point is solved, and reads the currents after a 1 ns transient.
     - ``characterise-leakage-dice`` (fails on the old deck) and ``characterise-leakage-no-storage`` in ``tests/characterise.test``, and the leakage items of the arcs check.
   * - R41
     - The upset row judged a pulse by Q alone, 2 ns after it. A DICE latch without XNS1 or XNS2 passed it at every corner: at ss with 1 stored, a 19.62 fC pulse on S0 left S0 at 0.13 V and S1 at 1.60 V for at least 1 us while Q held, and a second pulse 3 ns later on S2 or S3 flipped Q (the reading's decks).
     - high
     - A pulse of the upset row also counts when any storage node stands on the other side of VDD/2 2 ns after it. The Qcrit bisection keeps the plan's criterion on Q.
     - ``qcrit-upset-node-left`` (that latch at ss gives 2 upsets), ``qcrit-upsets-left`` and ``qcrit-pulse-outcome-left`` in ``tests/qcrit.test``, and the fault dice_coupling of ``signoff run``.
   * - R42
     - The clock nodes GN and GP of the DICE latch are single points. With D opposite the stored value while GATE is low, a pulse on GN flips it at 46.8, 56.6 and 52.0 fC at tt, ss and ff, and on GP at 85.2, 65.9 and 105.5 fC. The plan's Qcrit covers storage nodes only, so the cell reports above 1 pC.
     - medium
     - None in this cell. Those charges are 1.9 to 2.9 times the Qcrit of dose_dlxtp_st_1, so the requirement holds. A GP driver of its own for each pair of write stacks would take the single clock node away.
     - None. The figures come from the reading's own decks.
   * - R43
     - A GATE pulse of 215 to 288 ps at ss, with 50 ps edges, takes Q across VDD/2 and back again without writing.
     - low
     - None needed: the ss Liberty gives the DICE latch a min_pulse_width_high of 0.337 ns, which covers it.
     - ``min_pulse_width_high`` in ``lib/dose__ss_125C_1v60.lib``. ``signoff`` does not simulate that entry.
