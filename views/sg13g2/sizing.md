# Sizing of the comparator preamplifier on sg13g2

Written by `abbrix size` from the gm/ID tables; regenerate it, do not edit it.

## Devices

| device | w (um) | l (um) | fingers |
| --- | --- | --- | --- |
| IAZEN | 4.560 | 0.130 | 3 |
| IAZEP | 9.150 | 0.130 | 5 |
| IAZN | 0.600 | 0.130 | 1 |
| IAZP | 1.200 | 0.130 | 1 |
| M1 | 13.720 | 0.130 | 7 |
| M2 | 13.720 | 0.130 | 7 |
| M3 | 29.250 | 0.130 | 15 |
| M4 | 29.250 | 0.130 | 15 |
| MB0 | 13.370 | 0.500 | 7 |
| MB1 | 13.370 | 0.500 | 7 |
| ML1 | 12.040 | 0.130 | 7 |
| ML2 | 12.040 | 0.130 | 7 |
| MLC | 5.670 | 0.500 | 3 |
| MLD | 5.670 | 0.500 | 3 |
| MN1 | 1.800 | 0.130 | 1 |
| MN2 | 1.800 | 0.130 | 1 |
| MP0 | 10.560 | 0.500 | 6 |
| MP1 | 10.560 | 0.500 | 6 |
| MP2 | 10.560 | 0.500 | 6 |
| MP3 | 10.560 | 0.500 | 6 |
| MR1 | 4.470 | 0.130 | 3 |
| MRA | 1.360 | 0.500 | 1 |
| MRB | 13.440 | 0.500 | 7 |
| MRT | 26.740 | 0.500 | 14 |
| MT | 82.000 | 0.500 | 41 |
| MX1 | 10.680 | 0.130 | 6 |
| MX2 | 10.680 | 0.130 | 6 |
| MY1 | 1.440 | 0.130 | 1 |
| MY2 | 1.440 | 0.130 | 1 |
| S1 | 0.500 | 0.130 | 1 |
| S2 | 0.500 | 0.130 | 1 |
| SL1 | 1.000 | 0.130 | 1 |
| SL2 | 1.000 | 0.130 | 1 |
| SZ1N | 13.720 | 0.130 | 7 |
| SZ1P | 27.440 | 0.130 | 14 |
| SZ2N | 13.720 | 0.130 | 7 |
| SZ2P | 27.440 | 0.130 | 14 |

| capacitor | value (fF) | side (um) |
| --- | --- | --- |
| CIN1, CIN2 | 248.2 | 12.81 |
| COUT1, COUT2 | 25.0 | 4.03 |
| CRES (VCM reservoir) | 60789 | 67.05 |

Load ratios: r1 = 0.885 in stage 1, r2 = 0.800 in stage 2. Reference current 50 uA.

## Operating point and predicted figures

| corner | VDD | I tail (uA) | I stage 2 (uA) | VCM | V(T) | V(X) | V(P) | A1 | A2 | gate node (fF) | divider | gain (dB) | half M3, M4 (dB) | tau1 (ps) | tau2 (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.20 | 279 | 346 | 0.839 | 0.251 | 0.665 | 0.718 | 5.24 | 6.54 | 123.1 | 0.668 | 27.19 | 25.85 | 526 | 107 |
| ss_hot | 1.08 | 288 | 324 | 0.908 | 0.288 | 0.531 | 0.734 | 4.30 | 5.87 | 117.0 | 0.680 | 24.70 | 23.59 | 442 | 119 |
| ff_cold | 1.32 | 277 | 387 | 0.780 | 0.228 | 0.816 | 0.702 | 5.65 | 7.07 | 126.5 | 0.662 | 28.44 | 27.09 | 568 | 94 |
| sf_low | 1.08 | 273 | 312 | 0.868 | 0.246 | 0.580 | 0.733 | 5.15 | 6.17 | 123.1 | 0.668 | 26.54 | 25.42 | 515 | 111 |
| fs_low | 1.08 | 281 | 319 | 0.805 | 0.235 | 0.510 | 0.678 | 4.85 | 6.23 | 122.8 | 0.669 | 26.12 | 24.89 | 472 | 109 |
| ss_cold | 1.08 | 254 | 249 | 0.896 | 0.217 | 0.453 | 0.758 | 5.07 | 6.42 | 124.2 | 0.666 | 26.73 |  | 500 | 120 |
| ff_hot_low | 1.08 | 309 | 402 | 0.779 | 0.290 | 0.669 | 0.647 | 4.61 | 6.04 | 119.3 | 0.675 | 25.50 |  | 473 | 102 |

The least predicted gain among the specification's corners is at ss_hot. The crossings (ss_cold, ff_hot_low) are solved with the same widths but gate nothing.

## Checks

| check | bound | worst corner | worst value | state |
| --- | --- | --- | --- | --- |
| saturation | >= 50 mV | ss_hot | 60 mV (M1) | met |
| gate reset, level | <= 20 mV | fs_low | 1.59 mV | met |
| gate reset, match | <= 0.3 mV | fs_low | 0.291 mV | met |
| offset range | <= 100% of the linear range | ff_cold | 63% | met |
| VCM droop | <= 20 mV | all | 10.0 mV | met |
| gain (prediction) | >= 24 dB | ss_hot | 24.70 dB | met |
| fault (prediction) | < 24 dB | ss_hot | 23.59 dB | met |
| settling, power-on (prediction) | <= 0.4 ns | slowest | 2.382 ns | predicted miss |
| energy (prediction) | <= 1.20 pJ (20% under 1.5 pJ) | tt | 3.136 pJ | predicted miss |
| powered-down current (prediction) | <= 1 uA | tt | 1.146 uA | predicted miss |

## Phase times

| phase | time (ns) |
| --- | --- |
| t_aze | 0.820 |
| t_az | 0.895 |
| t_amp | 0.970 |
| t_lat | 2.385 |
| t_pd | 2.535 |
| t_latf | 1.000 |
| t_on90 | 2.382 |

## Energy per conversion at the typical corner

| part | pJ |
| --- | --- |
| static | 1.902 |
| recharge | 0.748 |
| nodes | 0.282 |
| switches | 0.204 |
| total | 3.136 |

## Confirmation by simulation

The gain bench runs on the sized schematic at the worst corner, clean and with M3 and M4 at half width, and the gain target of the sizing moves by the simulated error.

| pass | target margin (dB) | predicted (dB) | simulated (dB) | simulated, half M3 and M4 (dB) |
| --- | --- | --- | --- | --- |
| 1 | 0.70 | 24.70 | 24.64 | 23.38 |

## Predicted misses

- the phases end at 2.54 ns, past the clock period of 2 ns, so a conversion does not fit the clock rate
- power-on predicted at 2.382 ns against 0.4 ns
- powered-down current predicted at 1.15 uA at tt, over 1 uA
- energy predicted at 3.14 pJ, without the 20% spare under 1.5 pJ
