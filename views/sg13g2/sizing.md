# Sizing of the comparator preamplifier on sg13g2

Written by `abbrix size` from the gm/ID tables; regenerate it, do not edit it.

## Devices

| device | w (um) | l (um) | fingers |
| --- | --- | --- | --- |
| IAZEN | 18.300 | 0.130 | 10 |
| IAZEP | 36.480 | 0.130 | 19 |
| IAZN | 0.600 | 0.130 | 1 |
| IAZP | 1.200 | 0.130 | 1 |
| M1 | 36.480 | 0.130 | 19 |
| M2 | 36.480 | 0.130 | 19 |
| M3 | 21.230 | 0.130 | 11 |
| M4 | 21.230 | 0.130 | 11 |
| MB0 | 35.640 | 0.500 | 18 |
| MB1 | 35.640 | 0.500 | 18 |
| ML1 | 32.470 | 0.130 | 17 |
| ML2 | 32.470 | 0.130 | 17 |
| MLC | 5.670 | 0.500 | 3 |
| MLD | 5.670 | 0.500 | 3 |
| MN1 | 1.210 | 0.180 | 1 |
| MN2 | 1.210 | 0.180 | 1 |
| MP0 | 10.560 | 0.500 | 6 |
| MP1 | 10.560 | 0.500 | 6 |
| MP2 | 10.560 | 0.500 | 6 |
| MP3 | 10.560 | 0.500 | 6 |
| MR1 | 5.430 | 0.130 | 3 |
| MRA | 1.700 | 0.500 | 1 |
| MRB | 13.370 | 0.500 | 7 |
| MRT | 71.280 | 0.500 | 36 |
| MT | 479.590 | 0.500 | 241 |
| MX1 | 27.720 | 0.130 | 14 |
| MX2 | 27.720 | 0.130 | 14 |
| MY1 | 0.970 | 0.180 | 1 |
| MY2 | 0.970 | 0.180 | 1 |
| S1 | 20.000 | 0.130 | 10 |
| S2 | 20.000 | 0.130 | 10 |
| SL1 | 1.000 | 0.130 | 1 |
| SL2 | 1.000 | 0.130 | 1 |
| SZ1N | 41.160 | 0.130 | 21 |
| SZ1P | 82.320 | 0.130 | 42 |
| SZ2N | 41.160 | 0.130 | 21 |
| SZ2P | 82.320 | 0.130 | 42 |

| capacitor | value (fF) | side (um) |
| --- | --- | --- |
| CIN1, CIN2 | 425.7 | 16.79 |
| COUT1, COUT2 | 25.0 | 4.03 |
| CRES (VCM reservoir) | 118028 | 67.98 |

Load ratios: r1 = 0.854 in stage 1, r2 = 0.800 in stage 2. Reference current 50 uA.

## Operating point and predicted figures

| corner | VDD | I tail (uA) | I stage 2 (uA) | VCM | SZ lift (mV) | V(TAIL) | V(X) | V(P) | A1 | A2 | gate node (fF) | divider | gain (dB) | half M3, M4 (dB) | tau1 (ps) | tau2 (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.20 | 627 | 223 | 0.790 | 37 | 0.253 | 0.678 | 0.672 | 4.78 | 7.17 | 249.4 | 0.631 | 26.69 | 25.26 | 265 | 154 |
| ss_hot | 1.08 | 651 | 208 | 0.844 | 34 | 0.277 | 0.545 | 0.700 | 4.20 | 6.69 | 239.1 | 0.662 | 25.38 | 24.16 | 243 | 178 |
| ff_cold | 1.32 | 624 | 252 | 0.738 | 43 | 0.240 | 0.827 | 0.650 | 5.08 | 7.54 | 256.2 | 0.599 | 27.21 | 25.75 | 275 | 131 |
| sf_low | 1.08 | 610 | 201 | 0.819 | 39 | 0.250 | 0.593 | 0.688 | 4.74 | 6.88 | 250.3 | 0.630 | 26.24 | 24.94 | 264 | 162 |
| fs_low | 1.08 | 630 | 205 | 0.755 | 31 | 0.233 | 0.522 | 0.632 | 4.52 | 6.85 | 250.5 | 0.630 | 25.80 | 24.48 | 245 | 157 |
| ss_hot_bcs | 1.08 | 654 | 209 | 0.844 | 39 | 0.281 | 0.545 | 0.700 | 4.17 | 6.68 | 238.9 | 0.616 | 24.70 | 23.49 | 241 | 178 |
| ss_cold | 1.08 | 553 | 157 | 0.856 | 34 | 0.224 | 0.466 | 0.706 | 4.69 | 7.06 | 253.7 | 0.627 | 26.35 |  | 259 | 173 |
| ff_hot_low | 1.08 | 717 | 263 | 0.713 | 37 | 0.277 | 0.681 | 0.619 | 4.34 | 6.75 | 242.4 | 0.637 | 25.42 |  | 245 | 149 |

The least predicted gain among the specification's corners is at ss_hot_bcs. The crossings (ss_cold, ff_hot_low) are solved with the same widths. The checks that protect the circuit hold at them too, and the predicted rows are judged at the specification's corners only. The SZ lift is the charge that SZ leaves on the gates as it opens, over the gate node.

## Checks

| check | bound | worst corner | worst value | state |
| --- | --- | --- | --- | --- |
| saturation | >= 50 mV | ss_hot_bcs | 91 mV (M1) | met |
| gate reset, level | <= 20 mV | fs_low | 2.46 mV | met |
| gate reset, match | <= 0.3 mV | fs_low | 0.293 mV | met |
| offset range | <= 100% of the linear range on one side | ff_hot_low | 81% | met |
| stage-1 loop gain, 4 sigma | <= 0.9 | ff_cold | 0.567 | met |
| VCM droop | <= 20 mV | ss_hot_bcs | 8.6 mV | met |
| phases | in order, end <= 1.80 ns | slowest | 1.800 ns | met |
| gain (prediction) | >= 24 dB | ss_hot_bcs | 24.70 dB | met |
| fault (prediction) | < 24 dB | ss_hot_bcs | 23.49 dB | met |
| settling, power-on (prediction) | <= 0.4 ns | slowest | 1.675 ns | predicted miss |
| energy (prediction) | <= 1.20 pJ (20% under 1.5 pJ) | tt | 3.914 pJ | predicted miss |
| powered-down current (prediction) | <= 1 uA | tt | 0.533 uA | met |

## Phase times

| phase | time (ns) |
| --- | --- |
| t_aze | 0.680 |
| t_az | 0.755 |
| t_amp | 0.830 |
| t_lat | 1.680 |
| t_pd | 1.740 |
| t_latf | 1.800 |
| t_on90 | 1.675 |
| t_down | 0.050 |

## Energy per conversion at the typical corner

| part | pJ |
| --- | --- |
| static | 1.775 |
| recharge | 1.108 |
| nodes | 0.333 |
| switches | 0.699 |
| total | 3.914 |

## Confirmation by simulation

The gain bench runs on the sized schematic at the worst corner, clean and with M3 and M4 at half width, and the gain target of the sizing moves by the simulated error.

| pass | target margin (dB) | predicted (dB) | simulated (dB) | simulated, half M3 and M4 (dB) |
| --- | --- | --- | --- | --- |
| 1 | 0.70 | 24.70 | 24.54 | 23.38 |

## Predicted misses

- power-on predicted at 1.675 ns against 0.4 ns
- energy predicted at 3.91 pJ, without the 20% spare under 1.5 pJ
