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
| ML1 | 12.000 | 0.130 | 6 |
| ML2 | 12.000 | 0.130 | 6 |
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
| MX1 | 10.740 | 0.130 | 6 |
| MX2 | 10.740 | 0.130 | 6 |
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
| CIN1, CIN2 | 253.3 | 12.94 |
| COUT1, COUT2 | 25.0 | 4.03 |
| CRES (VCM reservoir) | 61990 | 67.71 |

Load ratios: r1 = 0.895 in stage 1, r2 = 0.800 in stage 2. Reference current 50 uA.

## Operating point and predicted figures

| corner | VDD | I tail (uA) | I stage 2 (uA) | VCM | V(T) | V(X) | V(P) | A1 | A2 | gate node (fF) | divider | gain (dB) | half M3, M4 (dB) | tau1 (ps) | tau2 (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.20 | 279 | 346 | 0.839 | 0.251 | 0.665 | 0.718 | 5.38 | 6.54 | 125.7 | 0.668 | 27.44 | 26.09 | 547 | 113 |
| ss_hot | 1.08 | 288 | 324 | 0.908 | 0.288 | 0.531 | 0.734 | 4.40 | 5.87 | 119.2 | 0.680 | 24.90 | 23.79 | 457 | 126 |
| ff_cold | 1.32 | 277 | 387 | 0.780 | 0.228 | 0.816 | 0.702 | 5.83 | 7.07 | 129.3 | 0.662 | 28.71 | 27.36 | 592 | 100 |
| sf_low | 1.08 | 273 | 312 | 0.868 | 0.246 | 0.580 | 0.733 | 5.29 | 6.17 | 125.6 | 0.669 | 26.77 | 25.66 | 535 | 117 |
| fs_low | 1.08 | 281 | 319 | 0.805 | 0.235 | 0.510 | 0.678 | 4.98 | 6.23 | 125.2 | 0.669 | 26.34 | 25.11 | 489 | 115 |
| ss_cold | 1.08 | 254 | 249 | 0.896 | 0.217 | 0.453 | 0.758 | 5.22 | 6.42 | 126.8 | 0.666 | 26.97 |  | 519 | 126 |
| ff_hot_low | 1.08 | 309 | 402 | 0.779 | 0.290 | 0.669 | 0.647 | 4.72 | 6.04 | 121.6 | 0.676 | 25.71 |  | 489 | 108 |

The least predicted gain among the specification's corners is at ss_hot. The crossings (ss_cold, ff_hot_low) are solved with the same widths but gate nothing.

## Checks

| check | bound | worst corner | worst value | state |
| --- | --- | --- | --- | --- |
| saturation | >= 50 mV | ss_hot | 60 mV (M1) | met |
| gate reset, level | <= 20 mV | fs_low | 1.60 mV | met |
| gate reset, match | <= 0.3 mV | fs_low | 0.294 mV | met |
| offset range | <= 100% of the linear range | ff_cold | 65% | met |
| VCM droop | <= 20 mV | all | 10.0 mV | met |
| gain (prediction) | >= 24 dB | ss_hot | 24.90 dB | met |
| fault (prediction) | < 24 dB | ss_hot | 23.79 dB | met |
| settling, power-on (prediction) | <= 0.4 ns | slowest | 2.457 ns | predicted miss |
| energy (prediction) | <= 1.20 pJ (20% under 1.5 pJ) | tt | 3.136 pJ | predicted miss |
| powered-down current (prediction) | <= 1 uA | tt | 1.166 uA | predicted miss |

## Phase times

| phase | time (ns) |
| --- | --- |
| t_aze | 0.835 |
| t_az | 0.910 |
| t_amp | 0.985 |
| t_lat | 2.460 |
| t_pd | 2.610 |
| t_latf | 1.000 |
| t_on90 | 2.457 |

## Energy per conversion at the typical corner

| part | pJ |
| --- | --- |
| static | 1.958 |
| recharge | 0.686 |
| nodes | 0.288 |
| switches | 0.204 |
| total | 3.136 |

## Confirmation by simulation

The gain bench runs on the sized schematic at the worst corner, clean and with M3 and M4 at half width, and the gain target of the sizing moves by the simulated error.

| pass | target margin (dB) | predicted (dB) | simulated (dB) | simulated, half M3 and M4 (dB) |
| --- | --- | --- | --- | --- |
| 1 | 0.90 | 24.90 | 24.81 | 23.54 |

## Predicted misses

- the phases end at 2.61 ns, past the clock period of 2 ns, so a conversion does not fit the clock rate
- power-on predicted at 2.457 ns against 0.4 ns
- powered-down current predicted at 1.17 uA at tt, over 1 uA
- energy predicted at 3.14 pJ, without the 20% spare under 1.5 pJ
