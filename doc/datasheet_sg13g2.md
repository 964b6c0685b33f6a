# Comparator preamplifier on sg13g2: datasheet

Written by `doc/datasheet.py` from the run `signoff run signoff/slice_sg13g2.toml` (signoff 1.6c) on commit 12fee91, which ended OPEN. Regenerate it after a run; do not edit it.

## Specification rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wrong decisions at 3.9 mV overdrive, above and below the lowest, middle and highest threshold, each after a full-scale step | at most 0 |  |  |  |  |  | not measured |
| decisions that the decision bench judged | at least 12 |  |  |  |  |  | not measured |
| input-referred offset with auto-zero active, Monte Carlo mismatch | at most 3.9 |  | mV |  |  |  | not measured |
| static preamplifier gain from the slice input to the preamplifier output | at least 24 | 24.925 | dB | ss_hot_bcs | 24.925 | 27.08 | met |
| from the power-on edge until the preamplifier output holds 90% of its static gain times the input | at most 0.4 | 4.0806 | ns | fs_low | 3.7064 | 4.0806 | missed |
| supply current while powered down | at most 1 | 0.43496 | uA | tt | 0.43496 | 0.43496 | met |
| energy per decision at 500 MS/s, from the supply, bias lines and phase inputs | at most 1.5 |  | pJ |  |  |  | not measured |
| largest error of the predicted average power against simulation at three clock rates | at most 20 |  | % |  |  |  | not measured |
| disturbance at the input node caused by the latch decision | at most 2 |  | mV |  |  |  | not measured (stretch) |
| slice area | at most 1200 |  | um2 |  |  |  | not measured (stretch) |

Rows that name no bench yet belong to the parts of the slice that are not built; `signoff/pending` lists them.

## Gain, predicted and measured

The prediction comes from the gm/ID tables with the full gate node and the expected wiring. The measurement is the gain bench on the extracted netlist.

| corner | predicted (dB) | measured (dB) | predicted, M3 and M4 at half width (dB) |
| --- | --- | --- | --- |
| tt | 26.39 | 26.57 | 24.87 |
| ss_hot | 25.32 | 25.47 | 23.94 |
| ff_cold | 26.78 | 27.08 | 25.23 |
| sf_low | 25.98 | 26.22 | 24.55 |
| fs_low | 25.51 | 25.79 | 24.07 |
| ss_hot_bcs | 24.70 | 24.92 | 23.32 |

On the sized schematic at ss_hot_bcs, with the expected wiring, the gain bench gave 24.61 dB, and 23.24 dB with M3 and M4 at half width (predicted 24.70 dB).

## Planted faults

| fault | state | what sign-off saw |
| --- | --- | --- |
| open_s1_lvs | caught | caught by lvs:comparator_preamp: 34 nets in the layout, 33 in the schematic |
| open_s1_powerdown | caught | caught by spec:powerdown_current: 681.055 uA (at most 1) at tt |
| vcm_short_powerdown | caught | caught by spec:powerdown_current: 65.1523 uA (at most 1) at tt |
| half_second_pair | caught | caught by spec:gain: 23.5168 dB (at least 24) at ss_hot_bcs |

## Other predicted figures

| figure | predicted | measured | row |
| --- | --- | --- | --- |
| powered-down current at tt, 20 ns after the edge | 0.41 uA | 0.43 uA | at most 1 uA |
| power-on time, AMP plus 90% settling at the slowest corner | 3.210 ns | 4.081 ns at fs_low | at most 0.4 ns |
| energy per conversion at tt | 4.80 pJ | no bench yet | at most 1.5 pJ |

## Power-on time by corner

The power-on bench on the extracted netlist, the worst of thresholds 1, 32 and 63, each entered from a conversion at the other end of the range.

| corner | t90 (ns) |
| --- | --- |
| tt | 3.809 |
| ss_hot | 4.065 |
| ff_cold | 3.706 |
| sf_low | 4.023 |
| fs_low | 4.081 |
| ss_hot_bcs | 3.975 |

## Attempts on the power-on and energy rows

Neither row holds in this topology so far. Three attempts are made on both, each with a different lever, and each is recorded here with its sizing, its figures at the worst corner and what limited it.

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

Attempts 2 (the headroom budget: tail and pair inversion, load density and the split of gain between the stages) and 3 (one change of structure within the topology) are not made yet.

## Powered-down current at the crossings

The row holds at tt only. `doc/crossings.py` runs the same bench on the extracted netlist of this run where the leakage is largest.

| crossing | process | VDD (V) | temperature (C) | measured (uA) |
| --- | --- | --- | --- | --- |
| ff_hot_low | ff | 1.08 | 125 | 2.01 |
| ff_hot_high | ff | 1.32 | 125 | 2.37 |

## Predicted misses

- phases: the conversion ends at 4.248 ns, past 1.800 ns (10% spare in a period of 2 ns)
- power-on predicted at 3.210 ns against 0.4 ns
- energy predicted at 4.80 pJ, without the 20% spare under 1.5 pJ
- at a crossing, reset: at ss_cold and threshold 32 the plates are 46.01 mV from VREF and the gates 3.0 mV from VCM when AZE falls
- at a crossing, input switch: at ss_cold and threshold 32 the VIN step needs 4086 ps to settle to 1%, and the amplify window is 1010 ps

The full sizing, with every device, operating point and check, is in `views/sg13g2/sizing.md`.
