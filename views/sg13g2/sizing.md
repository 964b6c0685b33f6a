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
| ML1 | 12.460 | 0.130 | 7 |
| ML2 | 12.460 | 0.130 | 7 |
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
| MX1 | 10.260 | 0.130 | 6 |
| MX2 | 10.260 | 0.130 | 6 |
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
| CIN1, CIN2 | 238.2 | 12.55 |
| COUT1, COUT2 | 25.0 | 4.03 |
| CRES (VCM reservoir) | 57625 | 69.24 |

Load ratios: r1 = 0.823 in stage 1, r2 = 0.800 in stage 2. Reference current 50 uA.

## Operating point and predicted figures

| corner | VDD | I tail (uA) | I stage 2 (uA) | VCM | V(T) | V(X) | V(P) | A1 | A2 | gate node (fF) | divider | gain (dB) | half M3, M4 (dB) | tau1 (ps) | tau2 (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff_cold | 1.32 | 277 | 387 | 0.780 | 0.228 | 0.816 | 0.702 | 4.66 | 7.07 | 84.3 | 0.739 | 27.72 | 26.38 | 441 | 78 |
| ff_hot_low | 1.08 | 309 | 402 | 0.779 | 0.290 | 0.669 | 0.647 | 3.97 | 6.04 | 79.6 | 0.749 | 25.10 |  | 381 | 84 |
| fs_low | 1.08 | 281 | 319 | 0.805 | 0.235 | 0.510 | 0.678 | 4.14 | 6.23 | 82.4 | 0.743 | 25.64 | 24.42 | 377 | 90 |
| sf_low | 1.08 | 273 | 312 | 0.868 | 0.246 | 0.580 | 0.733 | 4.36 | 6.17 | 82.4 | 0.743 | 26.01 | 24.90 | 409 | 92 |
| ss_cold | 1.08 | 254 | 249 | 0.896 | 0.217 | 0.453 | 0.758 | 4.26 | 6.42 | 83.3 | 0.741 | 26.14 |  | 394 | 99 |
| ss_hot | 1.08 | 288 | 324 | 0.908 | 0.288 | 0.531 | 0.734 | 3.74 | 5.87 | 78.0 | 0.753 | 24.39 | 23.28 | 359 | 99 |
| tt | 1.20 | 279 | 346 | 0.839 | 0.251 | 0.665 | 0.718 | 4.41 | 6.54 | 82.2 | 0.743 | 26.63 | 25.28 | 415 | 88 |

The least predicted gain among the specification's corners is at ss_hot. The crossings (ss_cold, ff_hot_low) are solved with the same widths but gate nothing.

## Checks

| check | bound | worst corner | worst value | state |
| --- | --- | --- | --- | --- |
| saturation | >= 50 mV | ss_hot | 60 mV (M1) | met |
| gate reset, level | <= 20 mV | fs_low | 1.74 mV | met |
| gate reset, match | <= 0.3 mV | fs_low | 0.298 mV | met |
| offset range | <= 100% of the linear range | ff_cold | 52% | met |
| VCM droop | <= 20 mV | all | 10.0 mV | met |
| gain (prediction) | >= 24 dB | ss_hot | 24.39 dB | met |
| fault (prediction) | < 24 dB | ss_hot | 23.28 dB | met |
| settling, power-on (prediction) | <= 0.4 ns | slowest | 1.986 ns | predicted miss |
| energy (prediction) | <= 1.20 pJ (20% under 1.5 pJ) | tt | 2.712 pJ | predicted miss |
| powered-down current (prediction) | <= 1 uA | tt | 1.416 uA | met |

## Phase times

| phase | time (ns) |
| --- | --- |
| t_amp | 0.885 |
| t_az | 0.810 |
| t_aze | 0.735 |
| t_lat | 1.990 |
| t_latf | 1.000 |
| t_on90 | 1.986 |
| t_pd | 2.140 |

## Energy per conversion at the typical corner

| part | pJ |
| --- | --- |
| nodes | 0.258 |
| recharge | 0.645 |
| static | 1.605 |
| switches | 0.204 |
| total | 2.712 |

## Confirmation by simulation

The gain bench runs on the sized schematic at the worst corner, clean and with M3 and M4 at half width, and the gain target of the sizing moves by the simulated error.

| pass | target margin (dB) | predicted (dB) | simulated (dB) | simulated, half M3 and M4 (dB) |
| --- | --- | --- | --- | --- |
| 1 | 0.70 | 24.70 | 25.01 | 23.50 |
| 2 | 0.39 | 24.39 | 24.70 | 23.19 |

## Predicted misses

- power-on predicted at 1.986 ns against 0.4 ns
- energy predicted at 2.71 pJ, without the 20% spare under 1.5 pJ
