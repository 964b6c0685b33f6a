Design review findings
======================

This table follows each finding against the plan of the comparator slice to the test or run that closes it. The findings are those of "Design review of the architecture" beside the plan: faults at the limits (L), in ordinary operation (O) and against the budgets (B), one found before that review (E), the cases of its second round (P) and those of the review of the revised plan (R). The plan was changed for each finding. "Open" means the part that closes it is not built yet and stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Finding
     - Fix in the design
     - Test or run
     - State
   * - L1
     - Self-biased loads (diode in parallel with a cross-coupled half) in both stages; the auto-zero time comes from the two-stage response.
     - The sizing's settling check, and the power-on bench with the stage-1 level at the end of auto-zero.
     - Sizing part done: the auto-zero time is derived from the offset budget and the plate reset, and the settling margin is printed in the sizing report. The power-on bench prints X and Y at the end of auto-zero against their static levels. In the run on commit 12fee91 Y was 9.5 to 12 mV away at the six corners, over the 10 mV aim at four of them, so this stays open.
   * - L2
     - Stage 2 has no tail; M3 and M4 mirror the stage-1 diodes.
     - The sizing's saturation check at every corner and crossing, with a unit case 1 mV past the margin.
     - Done. The check holds at the five corners and both crossings (``views/sg13g2/sizing.md``); ``tests/test_sizing.py`` fails a case at 49 mV and passes one at 51 mV.
   * - L3
     - A VIN switch sized for the settling (a transmission gate, see P5); the decision and power-on benches run after conversions at both ends of the range.
     - The input-switch check, the decision bench and the power-on bench.
     - Input-switch check done: the VIN step must settle to 1% within the amplify window at thresholds 1, 32 and 63, with cases at 1.01 and 0.99 of the window, and ``input_time`` agrees with an ngspice transient of the same network within 1%. LAT now also waits for that settling where it is slower than the stages. The power-on bench enters threshold 1 from the top of the range, 63 from the bottom and 32 from both. At ss_cold, which the sizing solves as a crossing, the check misses at threshold 32, which the sizing report lists. The decision bench (``benches/decide.sp``) runs on the whole slice and enters each of its twelve trials from a conversion at the bottom or the top of the range. In the sign-off run on commit 933faf5 every trial below a threshold decided right after either entry at four corners, and the misses are the trials that R1 explains. The row stays on ``signoff/pending``.
   * - L4
     - The gain prediction includes the input divider; the fault with M3 and M4 halved is predicted and confirmed.
     - The gain bench at every corner on the extracted netlist, and the fault half_second_pair in sign-off.
     - Done for the whole slice. On the extracted netlist of the sign-off run on commit 933faf5 the gain row holds at all six corners, least 25.24 dB at ss_hot_bcs (the smallest capacitors), and half_second_pair takes ss_hot_bcs to 23.70 dB, so sign-off catches it (``doc/datasheet_sg13g2.md`` names the run).
   * - L5
     - Every bench runs the bias cell from its own supply.
     - The powered-down bench at tt and the fault open_s1_powerdown.
     - Done. The powered-down bench counts VDD and the current of every bias pin, V0 among them: 0.43 uA at tt on the extracted netlist. With S1 open it reads 681 uA, and a planted short of VCM in power-down (vcm_short_powerdown, now through the PMOS SZ) reads 65 uA.
   * - O1
     - A gate-reset check, with SZ sized to pass it and its capacitance carried into the gate node.
     - The check with unit cases just past each bound, and the gate level when AZE falls in the power-on bench.
     - Replaced by the reset check of P2 and R1, which judges both plates and gates with the plates on V0 and then on their taps. The first release's check, with its fixed 5% width skew between the halves, is gone.
   * - O2
     - A settling check for both windows at every corner; speed bought with current.
     - The settling check and the power-on bench at every corner.
     - Sizing part done: the predicted power-on time is printed as a predicted miss. The power-on bench runs at every corner on the extracted netlist and gives 3.71 to 4.08 ns, the first of three recorded attempts (``doc/datasheet_sg13g2.md``). The row stays on ``signoff/pending``.
   * - O3
     - One output node (P, N), the full gate node, a simulation of the sized schematic.
     - The prediction held to the simulation within 1 dB in pytest, and the gain bench on the extracted netlist.
     - Done (``tests/test_flow.py``); the last confirmation is in the sizing report. The sized schematic with the measured wiring gives 24.61 dB at ss_hot_bcs and the extracted netlist 24.92 dB.
   * - O4
     - A reservoir capacitor on VCM with a droop check; the charge counts in the energy.
     - The droop check, and the energy bench counting the charge on VCM.
     - Superseded by P4 for the array: the check now counts 63 slices and the driver's recovery. The energy bench counts the charge that VCM and V0 deliver to the slice, 0.45 to 0.56 pJ on the extracted netlist.
   * - B1
     - As O2, with a stage time constant near 60 ps as the budget line.
     - As O2.
     - Sizing part done. The sized stage-1 time constant is about 300 ps at every corner, five times the budget line, which the sizing report shows.
   * - B2
     - CIN sized against the full gate node; the offset-range check kept.
     - As O3, and the offset-range check with a case just past it.
     - Done, with cases at 100.1% and 99.9% of the range. The range is one-sided, as the check defines it, and an ngspice DC sweep of stage 2 holds it within 15%. The sized preamplifier uses 95% of it, at ff_cold. This check is what keeps CIN above 100 fF.
   * - B3
     - The clean and the faulted gain are confirmed by simulation and both margins stated.
     - The fault half_second_pair in sign-off and the comparison of O3.
     - Done. The sizing aims the worst corner of the sized schematic 0.25 dB above the row. In the slice's layout the gate tracks couple to the stage outputs more than in the preamplifier's, and the extraction reads about 0.8 dB above the schematic, where it read 0.35 dB above before, so the aim came down from 0.7 dB. The sized schematic gave 24.46 dB clean and 23.07 dB with M3 and M4 halved, and the extracted netlist 25.24 and 23.70 dB, so the clean worst corner clears the row by 1.24 dB and the faulted one misses it by 0.30 dB.
   * - B4
     - One real bench timed per kit and the CI sum written from it.
     - The time of each sign-off group in the closing note.
     - Done for SG13G2 in ``doc/ci_time.md``.
   * - E1
     - The self-biased loads of L1.
     - The saturation check of L2.
     - Done, as L2.
   * - P1
     - None in the design. A mismatch sample keeps its devices across ``alterparam`` and ``reset`` in the sign-off flow.
     - The offset bench prints one device parameter at its first and last step of a sample.
     - Open, with the offset bench.
   * - P2
     - The plates are held on V0 while the gates reset and go to their taps before AZE falls; the reset check judges both plates as well as the gates.
     - The reset check at thresholds 1, 32 and 63 with cases just past its bounds, and the power-on bench printing plate and gate levels when AZE falls.
     - Done at the corners that set the sizing: plates within 1 mV of VREF and gates within 20 mV of VCM when AZE falls, with cases at 1.001 and 0.999 mV and at 20.1 and 19.9 mV, the failing corner and threshold named in both orders, and the two-stretch model held to an ngspice transient within 1%. The power-on bench prints the levels (see the datasheet). At ss_cold, which the sizing solves as a crossing, a transmission gate at mid-scale is nearly off and the check misses at threshold 32, so the row stays on ``signoff/pending``.
   * - P3
     - The offset row samples 30 seeds at each of the five transistor corners.
     - The offset row at five corners in CI, and the time of one sample in ``doc/ci_time.md``.
     - The specification holds it. The bench is open.
   * - P4
     - VCM is driven for the array and its droop is checked for 63 slices at the full rate; every bench loads the bias cell with 62 more slices.
     - The droop check with 63 slices, and the energy and decision benches with the array's load.
     - Built, not met. Every bench now loads the bias cell with the fixture ``array_load``, and VCM and V0 come from class-AB drivers in the bias cell on 1 nF reservoirs, chosen by the study in ``doc/preamp.md``. The droop check with 63 slices misses at every corner (21.6 to 24.5 mV of sag, back within 1 mV only after 18.8 to 28.4 ns), with cases just past both bounds. A pre-charge from VDD in each slice, by sharing charge with a capacitor held at VDD, would leave about 4 pC for the line and is the next candidate. The row stands on ``signoff/pending``.
   * - P5
     - No device sees more than the kit's rating across any two terminals, so a bootstrap is used only with a limited gate drive.
     - The device-voltage bench at the highest supply, held by a row of the project's own configuration.
     - Bench done: ``benches/stress.sp`` runs full-scale steps at thresholds 1 and 63 at 1.32 V, and abbrix writes its probes from the netlist, every pair of terminals of every device. The row ``device_voltage`` holds the result at 1.5 V. It misses at every corner, 1.73 to 1.74 V on the extracted netlist, so the transmission gates alone do not keep the rating. A plate falls to about -0.4 V when S1 pulls its gate down before the V0 switch has closed, and a gate rises to about 1.7 V when its plate steps a full scale up, because CIN carries most of the step onto it above VCM. The row stands on ``signoff/pending``.
   * - R1
     - Both plates rest on V0 while SZ lifts the gates and go to their taps at t_tap, so each tap delivers only CIN (VREF - V0).
     - The reset check with the plates on V0 until t_tap, the ladder model of the array, and the decision bench at tap 32 on it.
     - Bench part done: the fixture ``array_load`` gives the benches a 64-segment ladder (250 ohm from the middle tap) with the other 62 slices on it, and the decision, power-on and energy benches take VREF and VREFD from it. The sizing solves the same network, and the reset check on the loaded ladder misses: the array's common charge, at t_tap and again when SZ opens, moves tap 32 by about 23 mV at LAT in the model and 44 mV in the fixture at tt, and the plates are up to 20 mV from their ideal taps when AZE falls. ``tests/test_ladder_ngspice.py`` holds the model to the fixture within 20% before AZE falls and lists the middle tap at LAT as a miss. The decision bench runs the whole slice at taps 1, 32 and 63 of the fixture. In the sign-off run on commit 933faf5 tap 32 sat 46 to 57 mV above its level at LAT, both trials 3.9 mV above it decided low at every corner, and the row missed with 4 or 5 of 12 trials wrong. The slice's own switches add to that miss, because they kick VREF and VREFD through the tap's resistance when AMP rises. ``tests/test_decide.py`` lists its wrong-side copy as a miss for the same reason (9 errors on the schematic, not 12). The misses stand on ``signoff/pending``.
   * - R3
     - Equalizers short X to Y (EQX, PMOS, since X and Y rise toward VDD once powered down) and P to N (EQP, NMOS, since P and N fall toward VSS) while PD is high.
     - The sizing's equalizer time, the power-on bench entered from a conversion at the other end of the range, and later the offset and decision benches.
     - The equalizers and their time are done. The sizing counts the time that they take to bring a full decision to 1 mV at the input into the end of the conversion. The power-on bench prints X and Y at the end of auto-zero against their static values. The decision bench enters every trial from a conversion at each end of the range, so that a latch that keeps its previous decision is counted wrong. In the sign-off run on commit 933faf5 most misses were inputs of the wrong sign at the latch, and at threshold 1 the entering conversion moved the reading by up to 9 mV (ss_hot, fs_low), so what the equalizers and the plates leave of a full-scale conversion is still seen at the input. A latch input of the right sign can be lost as well (see the latch in ``doc/preamp.md``). The offset part comes with the offset bench.
   * - R2
     - The energy is budgeted as VDD (I1 + I2) t_ON plus every gate charge and the reset charge at VDD, judged at ff_cold, with three attempts beside those of the power-on row.
     - The energy bench at every corner, and its comparison with a hand calculation within 30%.
     - Bench done: ``benches/energy.sp`` counts the slice VDD, the bias lines and the phase inputs at VDD over four conversions. On the extracted netlist it gives 4.66 to 6.82 pJ, the worst at ff_cold, against 1.5 pJ. On the schematic at tt it gives 4.99 pJ against the sizing's 4.80 pJ (``tests/test_energy.py`` holds the ratio within 30%). The row stands on ``signoff/pending`` with the attempts in the datasheet.
   * - R5
     - One offset sample per kit is timed with the array's load and the CI sum written from it; runs of both kits spread over all cores.
     - ``doc/ci_time.md`` with the measured time of each group, and CI under 60 minutes.
     - Timed for SG13G2: one sample of the draft offset bench (``benches/offset.sp``, three conversions with their entering ones) takes 55 to 64 s on the extracted netlist with the array's load, so 150 samples cost about 155 core-minutes on SG13G2 alone, and the plan does not fit 60 minutes on two cores (``doc/ci_time.md``). The offset row is not in CI yet.
   * - R4
     - No NMOS follower on VCM; a pre-charge in each slice or a regulated PMOS driver, its stability shown against the 63-slice pulse.
     - The droop check with 63 slices, and the benches with the array's load.
     - The drivers source through PMOS and sink through NMOS pass devices driven by current mirrors, so neither is a follower and neither needs a gate drive beyond VDD. Their stability is shown only by transients against the array's pulse at tt, ss_hot and ff_cold, without ringing; no loop-gain margin was computed. The droop itself misses (see P4).

