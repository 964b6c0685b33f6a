# Comparator preamplifier on sg13g2: datasheet

Written by `doc/datasheet.py` from the run `signoff run signoff/slice_sg13g2.toml` (signoff 1.6c) on commit 8fd9529, which ended OPEN. Regenerate it after a run; do not edit it.

## Specification rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wrong decisions at 3.9 mV overdrive, above and below the lowest, middle and highest threshold, each after a full-scale step | at most 0 |  |  |  |  |  | not measured |
| decisions that the decision bench judged | at least 12 |  |  |  |  |  | not measured |
| input-referred offset with auto-zero active, Monte Carlo mismatch | at most 3.9 |  | mV |  |  |  | not measured |
| static preamplifier gain from the slice input to the preamplifier output | at least 24 | 24.119 | dB | ss_hot_bcs | 24.119 | 26.825 | met |
| from the power-on edge until the preamplifier output holds 90% of its static gain times the input | at most 0.4 |  | ns |  |  |  | not measured |
| supply current while powered down | at most 1 | 0.49792 | uA | tt | 0.49792 | 0.49792 | met |
| energy per decision at 500 MS/s, from the supply, bias lines and phase inputs | at most 1.5 |  | pJ |  |  |  | not measured |
| largest error of the predicted average power against simulation at three clock rates | at most 20 |  | % |  |  |  | not measured |
| disturbance at the input node caused by the latch decision | at most 2 |  | mV |  |  |  | not measured (stretch) |
| slice area | at most 1200 |  | um2 |  |  |  | not measured (stretch) |

Rows that name no bench yet belong to the parts of the slice that are not built; `signoff/pending` lists them.

## Gain, predicted and measured

The prediction comes from the gm/ID tables with the full gate node and the expected wiring. The measurement is the gain bench on the extracted netlist.

| corner | predicted (dB) | measured (dB) | predicted, M3 and M4 at half width (dB) |
| --- | --- | --- | --- |
| tt | 26.69 | 26.29 | 25.26 |
| ss_hot | 25.38 | 24.89 | 24.16 |
| ff_cold | 27.21 | 26.82 | 25.75 |
| sf_low | 26.24 | 25.91 | 24.94 |
| fs_low | 25.80 | 25.54 | 24.48 |
| ss_hot_bcs | 24.70 | 24.12 | 23.49 |

On the sized schematic at ss_hot_bcs, with the expected wiring, the gain bench gave 24.54 dB, and 23.38 dB with M3 and M4 at half width (predicted 24.70 dB).

## Planted faults

| fault | state | what sign-off saw |
| --- | --- | --- |
| open_s1_powerdown | caught | caught by spec:powerdown_current: 916.94 uA (at most 1) at tt |
| open_s1_lvs | caught | caught by lvs:comparator_preamp: 22 nets in the layout, 21 in the schematic |
| vcm_short_powerdown | caught | caught by spec:powerdown_current: 64.3928 uA (at most 1) at tt |
| half_second_pair | caught | caught by spec:gain: 22.9674 dB (at least 24) at ss_hot_bcs |

## Other predicted figures

| figure | predicted | measured | row |
| --- | --- | --- | --- |
| powered-down current at tt, 20 ns after the edge | 0.53 uA | 0.50 uA | at most 1 uA |
| power-on time, AMP plus 90% settling at the slowest corner | 1.675 ns | no bench yet | at most 0.4 ns |
| energy per conversion at tt | 3.91 pJ | no bench yet | at most 1.5 pJ |

## Powered-down current at the crossings

The row holds at tt only. `doc/crossings.py` runs the same bench on the extracted netlist of this run where the leakage is largest.

| crossing | process | VDD (V) | temperature (C) | measured (uA) |
| --- | --- | --- | --- | --- |
| ff_hot_low | ff | 1.08 | 125 | 2.04 |
| ff_hot_high | ff | 1.32 | 125 | 2.34 |

## Predicted misses

- power-on predicted at 1.675 ns against 0.4 ns
- energy predicted at 3.91 pJ, without the 20% spare under 1.5 pJ

The full sizing, with every device, operating point and check, is in `views/sg13g2/sizing.md`.
