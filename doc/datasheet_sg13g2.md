# Comparator preamplifier on sg13g2: datasheet

Written by `doc/datasheet.py` from the run `signoff run signoff/slice_sg13g2.toml` (signoff 1.6c) on commit d841b5b, which ended OPEN. Regenerate it after a run; do not edit it.

## Specification rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wrong decisions at 3.9 mV overdrive, above and below the lowest, middle and highest threshold, each after a full-scale step | at most 0 |  |  |  |  |  | not measured |
| decisions that the decision bench judged | at least 12 |  |  |  |  |  | not measured |
| input-referred offset with auto-zero active, Monte Carlo mismatch | at most 3.9 |  | mV |  |  |  | not measured |
| static preamplifier gain from the slice input to the preamplifier output | at least 24 | 24.553 | dB | ss_hot | 24.553 | 28.604 | met |
| from the power-on edge until the preamplifier output holds 90% of its static gain times the input | at most 0.4 |  | ns |  |  |  | not measured |
| supply current while powered down | at most 1 | 0.83256 | uA | tt | 0.83256 | 0.83256 | met |
| energy per decision at 500 MS/s, from the supply, bias lines and phase inputs | at most 1.5 |  | pJ |  |  |  | not measured |
| largest error of the predicted average power against simulation at three clock rates | at most 20 |  | % |  |  |  | not measured |
| disturbance at the input node caused by the latch decision | at most 2 |  | mV |  |  |  | not measured (stretch) |
| slice area | at most 1200 |  | um2 |  |  |  | not measured (stretch) |

Rows that name no bench yet belong to the parts of the slice that are not built; `signoff/pending` lists them.

## Gain, predicted and measured

The prediction comes from the gm/ID tables with the full gate node and the expected wiring. The measurement is the gain bench on the extracted netlist.

| corner | predicted (dB) | measured (dB) | predicted, M3 and M4 at half width (dB) |
| --- | --- | --- | --- |
| tt | 27.44 | 27.61 | 26.09 |
| ss_hot | 24.90 | 24.55 | 23.79 |
| ff_cold | 28.71 | 28.60 | 27.36 |
| sf_low | 26.77 | 27.11 | 25.66 |
| fs_low | 26.34 | 26.58 | 25.11 |

On the sized schematic at ss_hot, with the expected wiring, the gain bench gave 24.81 dB, and 23.54 dB with M3 and M4 at half width (predicted 24.90 dB).

## Planted faults

| fault | state | what sign-off saw |
| --- | --- | --- |
| open_s1_lvs | caught | caught by lvs:comparator_preamp: 22 nets in the layout, 21 in the schematic |
| open_s1_powerdown | caught | caught by spec:powerdown_current: 740.953 uA (at most 1) at tt |
| half_second_pair | caught | caught by spec:gain: 23.2663 dB (at least 24) at ss_hot |

## Other predicted figures

| figure | predicted | measured | row |
| --- | --- | --- | --- |
| powered-down current at tt, 20 ns after the edge | 1.17 uA | 0.83 uA | at most 1 uA |
| power-on time, AMP plus 90% settling at the slowest corner | 2.457 ns | no bench yet | at most 0.4 ns |
| energy per conversion at tt | 3.14 pJ | no bench yet |  |

## Predicted misses

- the phases end at 2.61 ns, past the clock period of 2 ns, so a conversion does not fit the clock rate
- power-on predicted at 2.457 ns against 0.4 ns
- powered-down current predicted at 1.17 uA at tt, over 1 uA
- energy predicted at 3.14 pJ, without the 20% spare under 1.5 pJ

The full sizing, with every device, operating point and check, is in `views/sg13g2/sizing.md`.
