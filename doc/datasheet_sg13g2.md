# Comparator slice on sg13g2: datasheet

Written by `doc/datasheet.py` from the run `signoff run signoff/slice_sg13g2.toml` (signoff 1.6c) on commit 2bbb7aa, which ended OPEN. Regenerate it after a run; do not edit it.

## Specification rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wrong decisions at 3.9 mV overdrive, above and below the lowest, middle and highest threshold, each after a full-scale step | at most 0 | 6 |  | ss_cold | 4 | 6 | missed |
| decisions that the decision bench judged | at least 12 | 12 |  | tt | 12 | 12 | met |
| input-referred offset with auto-zero active, Monte Carlo mismatch | at most 3.9 |  | mV |  |  |  | not measured |
| static preamplifier gain from the slice input to the preamplifier output | at least 24 | 25.239 | dB | ss_hot_bcs | 25.239 | 27.089 | met |
| from the power-on edge until the preamplifier output holds 90% of its static gain times the input | at most 0.4 |  | ns |  |  |  | not measured |
| supply current while powered down | at most 1 | 0.54401 | uA | tt | 0.54401 | 0.54401 | met |
| energy per decision at 500 MS/s, from the supply, bias lines and phase inputs | at most 1.5 | 7.5307 | pJ | ff_cold | 4.3622 | 7.5307 | missed |
| largest error of the predicted average power against simulation at three clock rates | at most 20 |  | % |  |  |  | not measured |
| disturbance at the input node caused by the latch decision | at most 2 |  | mV |  |  |  | not measured (stretch) |
| slice area | at most 1200 | 11772 | um2 | the bounding box of comparator_slice | 11772 | 11772 | missed (stretch) |
| largest voltage across any two terminals of any slice device, over conversions with full-scale input steps at thresholds 1 and 63, at the highest supply | at most 1.5 | 1.8024 | V | ss_cold vdd=1.32 | 1.7166 | 1.8024 | missed |

A row that is not measured has no bench yet, or, as the power-on row, sign-off judges it and gets no value at ss_cold, where the bench fails. `signoff/pending` gives the reason for each.

## Gain, predicted and measured

The prediction comes from the gm/ID tables with the full gate node and the expected wiring. The measurement is the gain bench on the extracted netlist.

| corner | predicted (dB) | measured (dB) | predicted, M3 and M4 at half width (dB) |
| --- | --- | --- | --- |
| tt | 25.87 | 26.61 | 24.35 |
| ss_hot | 24.86 | 25.72 | 23.47 |
| ff_cold | 26.22 | 27.09 | 24.68 |
| sf_low | 25.47 | 26.28 | 24.04 |
| fs_low | 25.02 | 25.96 | 23.58 |
| ss_hot_bcs | 24.25 | 25.24 | 22.87 |
| ss_cold | 25.38 | 26.82 |  |

The sizing predicts the gain with M3 and M4 at half width only at the corners that set it, not at ss_cold.

On the sized schematic at ss_hot_bcs, with the expected wiring, the gain bench gave 24.46 dB, and 23.07 dB with M3 and M4 at half width (predicted 24.25 dB).

## Planted faults

| fault | state | what sign-off saw |
| --- | --- | --- |
| open_s1_powerdown | caught | caught by spec:powerdown_current: 678.16 uA (at most 1) at tt |
| open_s1_lvs | caught | caught by lvs:comparator_slice: 44 nets in the layout, 43 in the schematic |
| vcm_short_powerdown | caught | caught by spec:powerdown_current: 1357.8 uA (at most 1) at tt |
| half_second_pair | caught | caught by spec:gain: 23.7023 dB (at least 24) at ss_hot_bcs |

## Other predicted figures

| figure | predicted | measured | row |
| --- | --- | --- | --- |
| powered-down current at tt, 20 ns after the edge | 0.41 uA | 0.54 uA | at most 1 uA |
| power-on time, AMP plus 90% settling at the slowest corner | 3.193 ns | no value at ss_cold, where the bench fails | at most 0.4 ns |
| energy per conversion at tt | 5.28 pJ | 6.17 pJ | at most 1.5 pJ |

## Power-on time by corner

The power-on bench on the extracted netlist, the worst of thresholds 1, 32 and 63, each entered from a conversion at the other end of the range. Sign-off judges the row and gets no value at ss_cold, where the bench fails, so it prints no figure for the row. The table gives the bench's own figures, which its post script wrote at each corner, and its words where it stopped.

| corner | t90 (ns) |
| --- | --- |
| tt | 10.442 |
| ss_hot | 11.185 |
| ff_cold | 10.340 |
| sf_low | 9.779 |
| fs_low | 12.314 |
| ss_hot_bcs | 10.377 |
| ss_cold | fails, no value: k32_from_top: P - N ends -361.4 mV from its value when AZ falls, against VIN 3.9 mV above VREF; k63_from_bottom: P - N ends -385.2 mV from its value when AZ falls, against VIN 3.9 mV above VREF |

## Decisions by corner

The decision bench on the extracted netlist: VIN 3.9 mV above and below thresholds 1, 32 and 63 of the loaded ladder, each trial after a conversion at the bottom and one at the top of the range, at the stretched period of 4.579 ns, because the conversion does not fit the 2 ns period of 500 MS/s (review:period_fit).

| corner | wrong decisions | decisions judged |
| --- | --- | --- |
| tt | 4 | 12 |
| ss_hot | 5 | 12 |
| ff_cold | 4 | 12 |
| sf_low | 4 | 12 |
| fs_low | 4 | 12 |
| ss_hot_bcs | 4 | 12 |
| ss_cold | 6 | 12 |

## Energy per conversion by part

The energy bench on the extracted netlist at tt and at the worst corner, ff_cold, over four conversions that follow two others, at a period of 4.579 ns. The bench stretches the period to the length of the conversion while the conversion does not fit the clock period. Each line's charge into the slice is counted at VDD, and a phase input counts while its driver pulls it up. The bias cell's standing draw of 23399 uW at tt is not part of the figure. VCM fell 2.9 mV over the measured conversions at tt.

| part | bench at tt (pJ) | bench at ff_cold (pJ) |
| --- | --- | --- |
| slice VDD | 4.921 | 6.086 |
| reset, VCM and V0 | 0.525 | 0.551 |
| VCML | -0.000 | -0.000 |
| VBN | 0.000 | -0.000 |
| phase inputs | 0.729 | 0.894 |
| total | 6.174 | 7.531 |

The slice VDD feeds both stages, the latch and the slice's own inverters that drive the switch gates, so the bench does not split it. The sizing's hand calculation at tt, which takes t_pd as the on-time, puts 3.28 pJ in the stages (2.99 pJ of static current and 0.29 pJ on the stage nodes), 1.36 pJ in the switch and inverter gates, some of which the phase inputs drive, 0.20 pJ in the latch and the SR latch, and 0.44 pJ in the recharge of the gates from VCM, 5.28 pJ in all.

## Attempts on the power-on and energy rows

Neither row holds in this topology. Three attempts were made on both, each with a different lever, and each is recorded here with its sizing, its figures at the worst corner and what limited it. The last section compares them and gives the reasons why no sizing of this topology reaches either row.

### Attempt 1: speed-first sizing

The preamplifier was resized with its input switches, the plate reset through V0 and the equalizers. The currents were chosen for settling, not from a share of the energy row, and a search on the gm/ID tables looked for the shortest conversion among the sizings that pass every check that stops the build.

| choice | value |
|---|---|
| tail and stage-2 current at tt | 516 uA and 176 uA |
| gm/ID of the pair, stage-1 loads, stage-2 loads, tail | 11, 13.3, 6.75, 19 |
| M1, M3 | 19.1 um and 19.0 um at 0.13 um |
| load ratios r1, r2 | 0.891, 0.755 |
| CIN, COUT | 180 fF, 25 fF |
| SZ, V0 switch (PMOS) | 15.0 um, 76.8 um |
| tap switch, VIN switch (NMOS / PMOS) | 22.8 / 52.9 um, 15.0 / 34.9 um |
| equalizers EQX, EQP | 8 um, 4 um |

The figures below come from the run of `signoff run signoff/slice_sg13g2.toml` on commit 12fee91, on the extracted netlist, and from the sizing report of that commit.

| figure | value | row |
|---|---|---|
| power-on time, worst corner (fs_low) | 4.08 ns | at most 0.4 ns |
| power-on time, other corners | 3.71 to 4.06 ns | |
| gain, worst corner (ss_hot_bcs) | 24.92 dB | at least 24 dB |
| energy at tt, predicted with every gate charge at VDD | 4.80 pJ (static 2.71, VCM recharge 0.44, stage nodes 0.29, switch and inverter gates 1.36) | at most 1.5 pJ |
| end of the conversion, predicted | 4.25 ns | 1.8 ns (10% spare in 2 ns) |

The first release, sized for energy without the input switches, predicted 1.675 ns to 90% and 3.91 pJ, and fitted the period exactly.

What limited it:

- CIN. With CIN at 100 fF or less, no sizing held the gain row at ss_hot_bcs, the caught fault and the offset-range check together. The small divider asks for more stage gain, and four sigma of the raw offset times that gain leaves the linear range of stage 2. CIN of about 180 fF makes the reset loop slow.
- The plate reset. Auto-zero may end only when both plates are on their taps and both gates on VCM. The loop of SZ, CIN, the tap switch and the 250 ohm tap has a time constant of about (R_SZ + R_switch + 250 ohm) times CIN, and the plates at thresholds 1 and 63 must settle a 0.49 V step. A wider switch brings its own junction onto the plate. AZE falls at 2.05 ns, almost two thirds of the way to LAT at 3.21 ns.
- The amplify settling. The two stages take about 1 ns to 90% at ss_hot_bcs (time constants of 303 and 208 ps), because the stage-1 loads and M3 must stay near gm/ID 13 for the headroom of M1 at 1.08 V.
- The return of the plates. When S1 pulls a gate down, CIN kicks its plate by most of the gate's fall. The V0 switch needs about 1 ns to bring it back, and a plate that is not back lifts its gate differently from the other half. In the first run of this attempt the power-on bench then saw conversions that started from the bottom of the range amplify the wrong way.
- The energy is the static current over the long on-time, plus the gates of wide plate switches and their drivers.

The power-on bench also shows what the offset bench will have to judge. The final value after 3.9 mV at the input depends on the conversion before it, from 14.0 dB of apparent gain at fs_low after a conversion at the bottom of the range to 32.8 dB after one at the top. That is several mV at the input. Y ends auto-zero 9.5 to 12 mV from its static level, where the plan asks for 10 mV.

### Attempt 2: the headroom budget

Here we kept the structure of attempt 1 and moved the budget of the 1.08 V stack: the inversion of the pair and the tail (gm/ID of both and the margin of VCM over the tail), the density of both stages' loads, and the split of the gain between the stages (r2, the stage-2 current and, through the gain margin, r1). The tail current, CIN, SZ, S1, the plate switches and the equalizers were free as well. A local search on the gm/ID tables solved each candidate with `Designer` and held it to the stopping checks with some spare (the offset range under 97%, the predicted half_second_pair gain under 23.7 dB). The chosen point passes the sizing as it stands. The search weighed the predicted end of the conversion against the predicted energy at tt, and the point below is the best trade it found that is shorter and cheaper than attempt 1.

| choice | value |
|---|---|
| tail and stage-2 current at tt | 431 uA and 100 uA |
| gm/ID of the pair, stage-1 loads, stage-2 loads, tail | 11, 13.3, 6.59, 17.97 |
| VCM margin over the tail's saturation voltage | 65 mV |
| M1, M3 | 16.0 um and 10.9 um at 0.13 um |
| load ratios r1, r2 | 0.857, 0.765 |
| CIN, COUT | 178 fF, 25 fF |
| SZ, V0 switch (PMOS) | 15.7 um, 125.4 um |
| tap switch, VIN switch (NMOS / PMOS) | 11.8 / 66.3 um, 7.6 / 42.7 um |
| equalizers EQX, EQP | 3.16 um, 1.58 um |
| S1 | 1.82 um |

The predicted figures come from the sizing report of commit 67342b5 and the simulated ones from `signoff sim signoff/slice_sg13g2.toml poweron --schematic` on that commit.

| figure | value | row |
|---|---|---|
| end of the conversion, predicted | 3.73 ns | 1.8 ns (10% spare in 2 ns) |
| energy at tt, predicted | 4.21 pJ (static 1.96, VCM recharge 0.42, stage nodes 0.22, switch and inverter gates 1.61) | at most 1.5 pJ |
| power-on time, predicted | 3.02 ns | at most 0.4 ns |
| power-on time, schematic, ss_hot_bcs | 3.50 ns | at most 0.4 ns |
| power-on time, schematic, fs_low | 4.15 ns | at most 0.4 ns |
| gain at ss_hot_bcs, schematic (confirmation) | 24.55 dB, and 23.32 dB with M3 and M4 at half width | at least 24 dB |

What limited it:

- The offset range. It stays at 97% of the linear range at ff_cold, and almost every move that speeds stage 1 spends it. Stage-1 loads at 15% lower gm/ID shorten the amplify step by 120 ps but put the offset at 113% of the range, and a pair at 15% lower gm/ID gives 115%. So CIN stays at 178 fF, and with it the reset loop.
- The plate reset still sets AZE, 1.35 ns after TAP. The wider tap switch and SZ bring it down from 1.49 ns.
- The amplify settling, 1.04 ns with time constants of 250 and 280 ps at ss_hot_bcs.
- The plates' return to V0. The wider V0 switch puts the predicted return at 0.65 ns (attempt 1: 0.98 ns), and most of the shorter conversion comes from it. The bench shows that the prediction is optimistic, as noted in attempt 1. At fs_low the plate is still 125 mV from V0 at the next power-on edge after a conversion at the bottom of the range, against 81 mV for attempt 1 on the same bench. The measured conversion at threshold 32 then shows 4.0 dB of apparent gain and reaches 90% only at 4.15 ns. Attempt 1 shows 23.4 dB and 3.73 ns there.
- The energy falls with the lower currents (531 uA at tt, 692 uA in attempt 1) and the shorter on-time. The wider plate switches take back part of that saving.

### Attempt 3: stage-2 loads at 0.13 um

Of the three changes of structure on offer, only a shorter stage-2 load gave the offset range more room. We tried each on the sizing of attempt 2, with everything else fixed:

| change | offset range at ff_cold | amplify step | conversion end |
|---|---|---|---|
| none (attempt 2) | 97% | 1.04 ns | 3.73 ns |
| stage-2 loads at 0.13 um | 96% (tt 78% instead of 87%) | 1.04 ns | 3.72 ns |
| stage-2 loads at 0.26 um | 100% (ff_hot_low 135%) | 1.07 ns | 3.76 ns |
| r2 down 20%, so that r1 rises to 0.975 | 100% | 1.11 ns | 3.79 ns |
| COUT at 10 fF | 97% | 1.03 ns | 3.72 ns |

Stronger positive feedback in stage 1 lengthens its time constant (266 to 394 ps) because the loads keep their width, so it trades speed for gain and uses the range as well. COUT is in series with the 3 fF latch input, so a smaller COUT moves the output node by less than 1 fF. We took the 0.13 um loads and searched again around them.

| choice | value |
|---|---|
| tail and stage-2 current at tt | 361 uA and 97 uA |
| gm/ID of the pair, stage-1 loads, stage-2 loads, tail | 11, 13.3, 6.5, 22.2 |
| VCM margin over the tail's saturation voltage | 66 mV |
| M1, M3 | 13.2 um and 11.0 um at 0.13 um |
| stage-2 loads MN1, MY1 | 0.43 um and 0.33 um at 0.13 um |
| load ratios r1, r2 | 0.864, 0.771 |
| CIN, COUT | 174 fF, 25 fF |
| SZ, V0 switch (PMOS) | 20.4 um, 122.8 um |
| tap switch, VIN switch (NMOS / PMOS) | 14.9 / 81.2 um, 7.9 / 43.1 um |
| equalizers EQX, EQP | 2.78 um, 1.39 um |
| S1 | 1.5 um |

The predicted figures come from the sizing report of commit 1be119b and the simulated ones from the power-on bench on the schematic of that commit.

| figure | value | row |
|---|---|---|
| end of the conversion, predicted | 3.60 ns | 1.8 ns (10% spare in 2 ns) |
| energy at tt, predicted | 3.96 pJ (static 1.61, VCM recharge 0.40, stage nodes 0.21, switch and inverter gates 1.75) | at most 1.5 pJ |
| power-on time, predicted | 2.87 ns | at most 0.4 ns |
| power-on time, schematic, ss_hot_bcs | 3.49 ns | at most 0.4 ns |
| power-on time, schematic, fs_low | not timed (see below) | at most 0.4 ns |
| gain at ss_hot_bcs, schematic (confirmation, second pass) | 24.46 dB, and 23.69 dB with M3 and M4 at half width | at least 24 dB |

What limited it:

- The gain prediction. With 0.13 um loads the tables put the gain 0.3 dB above the schematic (24.42 dB predicted, 24.08 dB simulated in the first pass), so the confirmation raises the target by 0.34 dB and the offset range must hold at that target. A first choice with CIN at 160 fF passed every check at its own target and then failed the range on the second pass (657 mV to hold, 627 mV linear at ff_cold). The searched margin was therefore set at 0.76 dB, and CIN ends at 174 fF.
- The caught fault. half_second_pair reads 23.69 dB on the schematic, 0.31 dB under the row. On the extracted netlist attempt 1 read 0.28 dB more than on its schematic, so this fault may escape there.
- The plates' return, as in attempt 2 (predicted 0.67 ns). At fs_low the plate is 112 mV from V0 at the edge after a conversion at the bottom of the range. That conversion at threshold 32 amplifies the 3.9 mV step to only 4.3 mV, because P - N is already 85 mV off when AZ falls. The bench refuses to time it, since the output still moves 0.08 mV in the last nanosecond.
- The energy falls with the tail current (0.46 mA in both stages at tt). The static part, 1.61 pJ, is still over the whole row.
- The same sizing with the stage-2 loads at 0.18 um fails the offset-range check (550 mV to hold, 526 mV linear at ff_cold). The gain of the structural change is this room, which the search spent on a lower tail current.

The layout generator refuses an interleaved input pair of eight fingers (the gate heads meet on the axis). M1 of 14.7 um at gm/ID 11.4 came out with eight fingers, so gm/ID of the pair was set back to 11 (seven fingers).

### The three attempts side by side

Attempt 1's schematic figures come from the power-on bench on the choices of commit f07c215, which are those of 12fee91.

| figure | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|
| lever | speed-first sizing | headroom budget | stage-2 loads at 0.13 um |
| end of the conversion, predicted | 4.25 ns | 3.73 ns | 3.60 ns |
| energy at tt, predicted | 4.80 pJ | 4.21 pJ | 3.96 pJ |
| power-on time, predicted | 3.21 ns | 3.02 ns | 2.87 ns |
| power-on time, schematic, ss_hot_bcs | 3.68 ns | 3.50 ns | 3.49 ns |
| power-on time, schematic, fs_low | 3.73 ns | 4.15 ns | not timed |
| power-on time, extracted, worst, slice alone on 250 ohm taps | 4.08 ns (fs_low) | not run | not run |
| power-on time, extracted, worst, on the loaded ladder with the array's bias | 10.92 ns (fs_low) | not run | not run |
| energy, extracted, worst (ff_cold) | 6.83 pJ | not run | not run |
| least apparent gain, power-on bench, schematic, fs_low | 23.4 dB | 4.0 dB | 0.8 dB |
| gain at ss_hot_bcs, schematic | 24.61 dB | 24.55 dB | 24.46 dB |
| half_second_pair at ss_hot_bcs, schematic | 23.24 dB | 23.32 dB | 23.69 dB |
| CIN | 180 fF | 178 fF | 174 fF |
| currents at tt, both stages | 692 uA | 531 uA | 458 uA |

Attempts 2 and 3 are shorter and cheaper on the tables and hold the gain row, the caught fault and every check that stops the build. On the bench both lose most of the gain of a conversion that follows one at the bottom of the range, because the shorter schedule gives the plates less time to return to V0. Until the plate return is modelled from the bench, the predicted end of the conversion overstates what these two attempts gain.

### Attempt 1 in the array

Attempt 1 stays the design, and it is the only one measured with the array's load. The sign-off run on commit 6a8669b puts the slice on the 64-segment ladder with the other 62 slices and takes VCM and V0 from the bias cell's drivers. On the extracted netlist the power-on time becomes 9.48 to 10.92 ns (fs_low the worst), against 3.71 to 4.08 ns for the slice alone on 250 ohm taps. At tap 32 the array's common charge moves the tap far enough that a conversion with 3.9 mV of overdrive first swings the wrong way, and the output holds 90% of its final value only once the ladder has recovered. At taps 1 and 63, near the ladder's ends, it is 4.7 to 5.9 ns at fs_low and ss_hot_bcs. The energy bench gives 4.52 to 6.83 pJ, ff_cold the worst. The gain row holds at 25.23 dB at ss_hot_bcs and half_second_pair is caught at 23.80 dB.

### Why neither row is reached

The period. The conversion must end by 1.8 ns. In attempt 3 it is made of the gate lift to TAP (0.43 ns), the plate reset to AZE (1.22 ns), the gap before VIN (0.15 ns), the amplify step (1.07 ns), the latch hold (0.06 ns) and the plates' return (0.67 ns). The plate must settle a step of up to 0.49 V to 0.25 mV, which is 7.6 time constants. Even with ideal switches, the 250 ohm tap and CIN with the plate's 22 fF of wiring give 7.6 x 250 ohm x 196 fF = 0.37 ns. The amplify step of two stages at these currents takes about 1 ns, and the gap and hold are fixed, so the conversion would be about 1.6 ns before the plates return. CIN is set by the offset range at ff_cold in all three attempts. It could only fall with a stage 2 that stays linear over a wider output swing, or with a smaller spread of gain over the corners (at ff_cold the gain is 2.6 dB above ss_hot_bcs in attempt 3).

The power-on row. It asks for 90% of the output 0.4 ns after the power-on edge, but auto-zero alone ends at 1.65 ns in the fastest attempt. No sizing of this schedule, which stores the offset after each power-on, reaches it.

The energy row. The static part alone is the stage current times VDD times the on-time, 0.458 mA x 1.2 V x 2.93 ns = 1.61 pJ in attempt 3, over the 1.5 pJ row. The gates of the plate switches and their drivers add 1.75 pJ, and they are wide because the reset and the plates' return need low resistance on CIN. A shorter conversion at the same currents lowers the static part, but the wider switches that it needs raise the other part by about as much.

## Powered-down current at the crossings

The row holds at tt only. `doc/crossings.py` runs the same bench on the extracted netlist of this run where the leakage is largest.

| crossing | process | VDD (V) | temperature (C) | measured (uA) |
| --- | --- | --- | --- | --- |
| ff_hot_low | ff | 1.08 | 125 | 2.14 |
| ff_hot_high | ff | 1.32 | 125 | 2.50 |

## Predicted misses

- phases: the conversion ends at 4.578 ns, past 1.800 ns (10% spare in a period of 2 ns)
- VCM droop: at tt 63 slices powering on pull VCM down 22.5 mV, over 20 mV
- VCM droop: at tt VCM is back within 1 mV of its level 22.84 ns after the power-on edge, past the next edge at 2 ns
- VCM droop: at ss_hot 63 slices powering on pull VCM down 23.5 mV, over 20 mV
- VCM droop: at ss_hot VCM is back within 1 mV of its level 28.36 ns after the power-on edge, past the next edge at 2 ns
- VCM droop: at ff_cold 63 slices powering on pull VCM down 21.6 mV, over 20 mV
- VCM droop: at ff_cold VCM is back within 1 mV of its level 18.81 ns after the power-on edge, past the next edge at 2 ns
- VCM droop: at sf_low 63 slices powering on pull VCM down 23.3 mV, over 20 mV
- VCM droop: at sf_low VCM is back within 1 mV of its level 22.55 ns after the power-on edge, past the next edge at 2 ns
- VCM droop: at fs_low 63 slices powering on pull VCM down 21.6 mV, over 20 mV
- VCM droop: at fs_low VCM is back within 1 mV of its level 22.56 ns after the power-on edge, past the next edge at 2 ns
- VCM droop: at ss_hot_bcs 63 slices powering on pull VCM down 24.5 mV, over 20 mV
- VCM droop: at ss_hot_bcs VCM is back within 1 mV of its level 23.54 ns after the power-on edge, past the next edge at 2 ns
- VCM droop: at ss_cold 63 slices powering on pull VCM down 24.5 mV, over 20 mV
- VCM droop: at ss_cold VCM is back within 1 mV of its level 20.47 ns after the power-on edge, past the next edge at 2 ns
- VCM droop: at ff_hot_low 63 slices powering on pull VCM down 20.2 mV, over 20 mV
- VCM droop: at ff_hot_low VCM is back within 1 mV of its level 25.70 ns after the power-on edge, past the next edge at 2 ns
- power-on predicted at 3.193 ns against 0.4 ns
- energy predicted at 5.28 pJ, without the 20% spare under 1.5 pJ
- at a crossing, reset: at ss_cold and threshold 32 the plates are 46.01 mV from VREF and the gates 3.0 mV from VCM when AZE falls
- at a crossing, input switch: at ss_cold and threshold 32 the VIN step needs 4057 ps to settle to 1%, and the amplify window is 1000 ps
- reset on the loaded ladder: at tt and threshold 1 the plates are 8.08 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at tt and threshold 32 the plates are 9.31 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at tt and threshold 63 the plates are 7.09 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at ss_hot and threshold 1 the plates are 9.09 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at ss_hot and threshold 32 the plates are 11.72 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at ss_hot and threshold 63 the plates are 7.78 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at ff_cold and threshold 1 the plates are 6.96 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at ff_cold and threshold 32 the plates are 4.02 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at ff_cold and threshold 63 the plates are 6.55 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at sf_low and threshold 1 the plates are 7.75 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at sf_low and threshold 32 the plates are 1.15 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at sf_low and threshold 63 the plates are 7.59 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at fs_low and threshold 1 the plates are 8.84 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at fs_low and threshold 32 the plates are 20.22 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at fs_low and threshold 63 the plates are 6.67 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at ss_hot_bcs and threshold 1 the plates are 7.51 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at ss_hot_bcs and threshold 32 the plates are 6.29 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at ss_hot_bcs and threshold 63 the plates are 6.82 mV from the ideal tap when AZE falls
- offset budget: at tt auto-zero leaves 24.41 mV at the input, of which the tap's deviation at LAT is 22.89 mV
- offset budget: at ss_hot auto-zero leaves 23.72 mV at the input, of which the tap's deviation at LAT is 22.42 mV
- offset budget: at ff_cold auto-zero leaves 24.28 mV at the input, of which the tap's deviation at LAT is 22.45 mV
- offset budget: at sf_low auto-zero leaves 20.35 mV at the input, of which the tap's deviation at LAT is 18.98 mV
- offset budget: at fs_low auto-zero leaves 26.28 mV at the input, of which the tap's deviation at LAT is 24.73 mV
- offset budget: at ss_hot_bcs auto-zero leaves 20.80 mV at the input, of which the tap's deviation at LAT is 19.42 mV

The full sizing, with every device, operating point and check, is in `views/sg13g2/sizing.md`.
