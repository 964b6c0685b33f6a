# Sizing of the comparator preamplifier on sg13g2

Written by `abbrix size` from the gm/ID tables; regenerate it, do not edit it.

## Devices

| device | w (um) | l (um) | fingers |
| --- | --- | --- | --- |
| EQP | 1.580 | 0.130 | 1 |
| EQX | 3.160 | 0.130 | 2 |
| IAMPN | 9.450 | 0.130 | 5 |
| IAMPP | 18.900 | 0.130 | 10 |
| IAZEN | 3.500 | 0.130 | 2 |
| IAZEP | 7.000 | 0.130 | 4 |
| IAZN | 0.600 | 0.130 | 1 |
| IAZP | 1.200 | 0.130 | 1 |
| IAZPN | 27.860 | 0.130 | 14 |
| IAZPP | 55.720 | 0.130 | 28 |
| IPDN | 0.600 | 0.130 | 1 |
| IPDP | 1.200 | 0.130 | 1 |
| ITAPN | 14.720 | 0.130 | 8 |
| ITAPP | 29.550 | 0.130 | 15 |
| M1 | 16.020 | 0.130 | 9 |
| M2 | 16.020 | 0.130 | 9 |
| M3 | 10.920 | 0.130 | 6 |
| M4 | 10.920 | 0.130 | 6 |
| MB0 | 29.250 | 0.500 | 15 |
| MB1 | 29.250 | 0.500 | 15 |
| ML1 | 25.610 | 0.130 | 13 |
| ML2 | 25.610 | 0.130 | 13 |
| MLC | 5.670 | 0.500 | 3 |
| MLD | 5.670 | 0.500 | 3 |
| MN1 | 0.570 | 0.180 | 1 |
| MN2 | 0.570 | 0.180 | 1 |
| MP0 | 10.560 | 0.500 | 6 |
| MP1 | 10.560 | 0.500 | 6 |
| MP2 | 10.560 | 0.500 | 6 |
| MP3 | 10.560 | 0.500 | 6 |
| MR1 | 3.380 | 0.130 | 2 |
| MRA | 2.200 | 0.500 | 2 |
| MRB | 13.300 | 0.500 | 7 |
| MRT | 58.500 | 0.500 | 30 |
| MT | 278.000 | 0.500 | 139 |
| MX1 | 22.000 | 0.130 | 11 |
| MX2 | 22.000 | 0.130 | 11 |
| MY1 | 0.430 | 0.180 | 1 |
| MY2 | 0.430 | 0.180 | 1 |
| NTA | 7.560 | 0.130 | 4 |
| NTB | 7.560 | 0.130 | 4 |
| PTA | 30.240 | 0.130 | 16 |
| PTB | 30.240 | 0.130 | 16 |
| S1 | 1.820 | 0.130 | 1 |
| S2 | 1.820 | 0.130 | 1 |
| SI1N | 7.600 | 0.130 | 4 |
| SI1P | 42.680 | 0.130 | 22 |
| SI2N | 7.600 | 0.130 | 4 |
| SI2P | 42.680 | 0.130 | 22 |
| SL1 | 1.000 | 0.130 | 1 |
| SL2 | 1.000 | 0.130 | 1 |
| SR1N | 11.820 | 0.130 | 6 |
| SR1P | 66.300 | 0.130 | 34 |
| SR2N | 11.820 | 0.130 | 6 |
| SR2P | 66.300 | 0.130 | 34 |
| SV1 | 125.370 | 0.130 | 63 |
| SV2 | 125.370 | 0.130 | 63 |
| SZ1 | 15.680 | 0.130 | 8 |
| SZ2 | 15.680 | 0.130 | 8 |

| capacitor | value (fF) | side (um) |
| --- | --- | --- |
| CIN1, CIN2 | 178.0 | 10.84 |
| COUT1, COUT2 | 25.0 | 4.03 |
| CRES (VCM reservoir) | 45121 | 65.50 |

Load ratios: r1 = 0.857 in stage 1, r2 = 0.765 in stage 2. Reference current 50 uA.

## Operating point and predicted figures

| corner | VDD | I tail (uA) | I stage 2 (uA) | VCM | SZ lift (mV) | V(TAIL) | V(X) | V(P) | A1 | A2 | gate node (fF) | divider | gain (dB) | half M3, M4 (dB) | tau1 (ps) | tau2 (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.20 | 431 | 100 | 0.796 | 41 | 0.230 | 0.688 | 0.670 | 4.39 | 6.83 | 80.6 | 0.688 | 26.29 | 24.80 | 264 | 239 |
| ss_hot | 1.08 | 444 | 93 | 0.847 | 34 | 0.247 | 0.558 | 0.695 | 3.94 | 6.45 | 76.3 | 0.720 | 25.24 | 23.91 | 252 | 281 |
| ff_cold | 1.32 | 431 | 115 | 0.746 | 49 | 0.222 | 0.836 | 0.648 | 4.57 | 7.17 | 83.2 | 0.658 | 26.67 | 25.15 | 266 | 201 |
| sf_low | 1.08 | 418 | 90 | 0.824 | 39 | 0.225 | 0.603 | 0.684 | 4.35 | 6.58 | 80.6 | 0.688 | 25.88 | 24.49 | 264 | 252 |
| fs_low | 1.08 | 433 | 92 | 0.761 | 36 | 0.211 | 0.532 | 0.629 | 4.15 | 6.55 | 80.9 | 0.688 | 25.44 | 24.04 | 245 | 244 |
| ss_hot_bcs | 1.08 | 445 | 93 | 0.847 | 40 | 0.251 | 0.558 | 0.696 | 3.92 | 6.45 | 76.2 | 0.678 | 24.68 | 23.35 | 250 | 280 |
| ss_cold | 1.08 | 382 | 71 | 0.863 | 36 | 0.204 | 0.474 | 0.704 | 4.17 | 6.78 | 80.8 | 0.688 | 25.78 |  | 252 | 267 |
| ff_hot_low | 1.08 | 486 | 118 | 0.716 | 38 | 0.247 | 0.695 | 0.614 | 4.05 | 6.48 | 78.0 | 0.695 | 25.22 |  | 251 | 236 |

The least predicted gain among the specification's corners is at ss_hot_bcs. The crossings (ss_cold, ff_hot_low) are solved with the same widths. The checks that protect the circuit hold at them too, except the reset and input-switch checks, whose misses there are listed below, and the predicted rows are judged at the specification's corners only. The SZ lift is the charge that SZ leaves on the gates as it opens, over the gate node.

## Checks

| check | bound | worst corner | worst value | state |
| --- | --- | --- | --- | --- |
| saturation | >= 50 mV | ff_hot_low | 103 mV (MT) | met |
| reset, plates from VREF | <= 1 mV | fs_low, threshold 32 | 0.249 mV | met |
| reset, gates from VCM | <= 20 mV | fs_low, threshold 1 | 0.18 mV | met |
| input switch, 1% of the step | <= 1040 ps amplify window | fs_low, threshold 32 | 1016 ps | met |
| reset, plates from VREF, crossings | <= 1 mV | ss_cold, threshold 32 | 32.841 mV | misses |
| reset, gates from VCM, crossings | <= 20 mV | ss_cold, threshold 32 | 2.39 mV | met |
| input switch, 1% of the step, crossings | <= 1040 ps amplify window | ss_cold, threshold 32 | 3746 ps | misses |
| offset range | <= 100% of the linear range on one side | ff_cold | 97% | met |
| stage-1 loop gain, 4 sigma | <= 0.9 | ff_cold | 0.605 | met |
| VCM droop | <= 20 mV | ss_cold | 8.5 mV | met |
| phase order | in order | slowest |  | met |
| conversion in the period | end <= 1.80 ns | slowest | 3.728 ns | misses |
| gain (prediction) | >= 24 dB | ss_hot_bcs | 24.68 dB | met |
| fault (prediction) | < 24 dB | ss_hot_bcs | 23.35 dB | met |
| settling, power-on (prediction) | <= 0.4 ns | slowest | 3.017 ns | predicted miss |
| energy (prediction) | <= 1.20 pJ (20% under 1.5 pJ) | tt | 4.214 pJ | predicted miss |
| powered-down current (prediction) | <= 1 uA | tt | 0.286 uA | met |

## Phase times

| phase | time (ns) |
| --- | --- |
| t_tap | 0.485 |
| t_aze | 1.830 |
| t_az | 1.905 |
| t_amp | 1.980 |
| t_lat | 3.020 |
| t_pd | 3.080 |
| t_latf | 3.140 |
| t_on90 | 3.017 |
| t_down | 0.208 |
| t_equal | 0.636 |
| t_back | 0.648 |

## Energy per conversion at the typical corner

| part | pJ |
| --- | --- |
| static | 1.962 |
| recharge | 0.424 |
| nodes | 0.218 |
| switches | 1.610 |
| total | 4.214 |

## Confirmation by simulation

The gain bench runs on the sized schematic at the worst corner, clean and with M3 and M4 at half width, and the gain target of the sizing moves by the simulated error.

| pass | target margin (dB) | predicted (dB) | simulated (dB) | simulated, half M3 and M4 (dB) |
| --- | --- | --- | --- | --- |
| 1 | 0.68 | 24.68 | 24.55 | 23.32 |

## Predicted misses

- phases: the conversion ends at 3.728 ns, past 1.800 ns (10% spare in a period of 2 ns)
- power-on predicted at 3.017 ns against 0.4 ns
- energy predicted at 4.21 pJ, without the 20% spare under 1.5 pJ
- at a crossing, reset: at ss_cold and threshold 32 the plates are 32.84 mV from VREF and the gates 2.4 mV from VCM when AZE falls
- at a crossing, input switch: at ss_cold and threshold 32 the VIN step needs 3746 ps to settle to 1%, and the amplify window is 1040 ps
