# Sizing of the comparator preamplifier on sg13g2

Written by `abbrix size` from the gm/ID tables; regenerate it, do not edit it.

## Devices

| device | w (um) | l (um) | fingers |
| --- | --- | --- | --- |
| EQP | 1.390 | 0.130 | 1 |
| EQX | 2.780 | 0.130 | 2 |
| IAMPN | 9.600 | 0.130 | 5 |
| IAMPP | 19.200 | 0.130 | 10 |
| IAZEN | 4.500 | 0.130 | 3 |
| IAZEP | 9.000 | 0.130 | 5 |
| IAZN | 0.600 | 0.130 | 1 |
| IAZP | 1.200 | 0.130 | 1 |
| IAZPN | 27.300 | 0.130 | 14 |
| IAZPP | 54.600 | 0.130 | 28 |
| IPDN | 0.600 | 0.130 | 1 |
| IPDP | 1.200 | 0.130 | 1 |
| ITAPN | 18.000 | 0.130 | 10 |
| ITAPP | 36.100 | 0.130 | 19 |
| M1 | 13.230 | 0.130 | 7 |
| M2 | 13.230 | 0.130 | 7 |
| M3 | 11.040 | 0.130 | 6 |
| M4 | 11.040 | 0.130 | 6 |
| MB0 | 66.980 | 0.500 | 34 |
| MB1 | 66.980 | 0.500 | 34 |
| ML1 | 21.120 | 0.130 | 11 |
| ML2 | 21.120 | 0.130 | 11 |
| MLC | 5.670 | 0.500 | 3 |
| MLD | 5.670 | 0.500 | 3 |
| MN1 | 0.430 | 0.130 | 1 |
| MN2 | 0.430 | 0.130 | 1 |
| MP0 | 10.560 | 0.500 | 6 |
| MP1 | 10.560 | 0.500 | 6 |
| MP2 | 10.560 | 0.500 | 6 |
| MP3 | 10.560 | 0.500 | 6 |
| MR1 | 3.360 | 0.130 | 2 |
| MRA | 2.600 | 0.500 | 2 |
| MRB | 13.230 | 0.500 | 7 |
| MRT | 134.000 | 0.500 | 67 |
| MT | 525.360 | 0.500 | 264 |
| MX1 | 18.300 | 0.130 | 10 |
| MX2 | 18.300 | 0.130 | 10 |
| MY1 | 0.330 | 0.130 | 1 |
| MY2 | 0.330 | 0.130 | 1 |
| NTA | 9.300 | 0.130 | 5 |
| NTB | 9.300 | 0.130 | 5 |
| PTA | 37.240 | 0.130 | 19 |
| PTB | 37.240 | 0.130 | 19 |
| S1 | 1.500 | 0.130 | 1 |
| S2 | 1.500 | 0.130 | 1 |
| SI1N | 7.880 | 0.130 | 4 |
| SI1P | 43.120 | 0.130 | 22 |
| SI2N | 7.880 | 0.130 | 4 |
| SI2P | 43.120 | 0.130 | 22 |
| SL1 | 1.000 | 0.130 | 1 |
| SL2 | 1.000 | 0.130 | 1 |
| SR1N | 14.880 | 0.130 | 8 |
| SR1P | 81.180 | 0.130 | 41 |
| SR2N | 14.880 | 0.130 | 8 |
| SR2P | 81.180 | 0.130 | 41 |
| SV1 | 122.760 | 0.130 | 62 |
| SV2 | 122.760 | 0.130 | 62 |
| SZ1 | 20.350 | 0.130 | 11 |
| SZ2 | 20.350 | 0.130 | 11 |

| capacitor | value (fF) | side (um) |
| --- | --- | --- |
| CIN1, CIN2 | 174.0 | 10.72 |
| COUT1, COUT2 | 25.0 | 4.03 |
| CRES (VCM reservoir) | 42556 | 68.71 |

Load ratios: r1 = 0.864 in stage 1, r2 = 0.771 in stage 2. Reference current 50 uA.

## Operating point and predicted figures

| corner | VDD | I tail (uA) | I stage 2 (uA) | VCM | SZ lift (mV) | V(TAIL) | V(X) | V(P) | A1 | A2 | gate node (fF) | divider | gain (dB) | half M3, M4 (dB) | tau1 (ps) | tau2 (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.20 | 361 | 97 | 0.775 | 53 | 0.222 | 0.687 | 0.743 | 4.49 | 6.90 | 73.4 | 0.703 | 26.77 | 25.44 | 296 | 240 |
| ss_hot | 1.08 | 374 | 90 | 0.818 | 44 | 0.230 | 0.556 | 0.762 | 4.06 | 6.21 | 70.1 | 0.732 | 25.32 | 24.24 | 280 | 270 |
| ff_cold | 1.32 | 361 | 110 | 0.729 | 64 | 0.220 | 0.835 | 0.728 | 4.67 | 7.44 | 75.3 | 0.675 | 27.40 | 26.07 | 300 | 207 |
| sf_low | 1.08 | 348 | 86 | 0.805 | 51 | 0.218 | 0.603 | 0.755 | 4.45 | 6.50 | 73.5 | 0.703 | 26.16 | 25.05 | 296 | 251 |
| fs_low | 1.08 | 362 | 89 | 0.740 | 46 | 0.201 | 0.531 | 0.701 | 4.26 | 6.56 | 73.7 | 0.702 | 25.85 | 24.66 | 274 | 244 |
| ss_hot_bcs | 1.08 | 376 | 91 | 0.818 | 52 | 0.236 | 0.556 | 0.763 | 4.03 | 6.21 | 70.0 | 0.691 | 24.76 | 23.68 | 277 | 268 |
| ss_cold | 1.08 | 312 | 65 | 0.848 | 47 | 0.202 | 0.474 | 0.771 | 4.27 | 6.83 | 73.7 | 0.702 | 26.23 |  | 287 | 277 |
| ff_hot_low | 1.08 | 419 | 118 | 0.684 | 50 | 0.226 | 0.691 | 0.685 | 4.16 | 6.34 | 71.3 | 0.709 | 25.44 |  | 275 | 224 |

The least predicted gain among the specification's corners is at ss_hot_bcs. The crossings (ss_cold, ff_hot_low) are solved with the same widths. The checks that protect the circuit hold at them too, except the reset and input-switch checks, whose misses there are listed below, and the predicted rows are judged at the specification's corners only. The SZ lift is the charge that SZ leaves on the gates as it opens, over the gate node.

## Checks

| check | bound | worst corner | worst value | state |
| --- | --- | --- | --- | --- |
| saturation | >= 50 mV | ff_hot_low | 108 mV (MT) | met |
| reset, plates from VREF | <= 1 mV | ss_hot, threshold 1 | 0.248 mV | met |
| reset, gates from VCM | <= 20 mV | fs_low, threshold 1 | 0.18 mV | met |
| input switch, 1% of the step | <= 1070 ps amplify window | fs_low, threshold 32 | 1030 ps | met |
| reset, plates from VREF, crossings | <= 1 mV | ss_cold, threshold 32 | 31.763 mV | misses |
| reset, gates from VCM, crossings | <= 20 mV | ss_cold, threshold 32 | 2.21 mV | met |
| input switch, 1% of the step, crossings | <= 1070 ps amplify window | ss_cold, threshold 32 | 3795 ps | misses |
| offset range | <= 100% of the linear range on one side | ff_cold | 96% | met |
| stage-1 loop gain, 4 sigma | <= 0.9 | ff_cold | 0.622 | met |
| VCM droop | <= 20 mV | ss_cold | 8.7 mV | met |
| phase order | in order | slowest |  | met |
| conversion in the period | end <= 1.80 ns | slowest | 3.602 ns | misses |
| gain (prediction) | >= 24 dB | ss_hot_bcs | 24.76 dB | met |
| fault (prediction) | < 24 dB | ss_hot_bcs | 23.68 dB | met |
| settling, power-on (prediction) | <= 0.4 ns | slowest | 2.869 ns | predicted miss |
| energy (prediction) | <= 1.20 pJ (20% under 1.5 pJ) | tt | 3.965 pJ | predicted miss |
| powered-down current (prediction) | <= 1 uA | tt | 0.284 uA | met |

## Phase times

| phase | time (ns) |
| --- | --- |
| t_tap | 0.430 |
| t_aze | 1.650 |
| t_az | 1.725 |
| t_amp | 1.800 |
| t_lat | 2.870 |
| t_pd | 2.930 |
| t_latf | 2.990 |
| t_on90 | 2.869 |
| t_down | 0.246 |
| t_equal | 0.658 |
| t_back | 0.672 |

## Energy per conversion at the typical corner

| part | pJ |
| --- | --- |
| static | 1.609 |
| recharge | 0.403 |
| nodes | 0.205 |
| switches | 1.748 |
| total | 3.965 |

## Confirmation by simulation

The gain bench runs on the sized schematic at the worst corner, clean and with M3 and M4 at half width, and the gain target of the sizing moves by the simulated error.

| pass | target margin (dB) | predicted (dB) | simulated (dB) | simulated, half M3 and M4 (dB) |
| --- | --- | --- | --- | --- |
| 1 | 0.42 | 24.42 | 24.08 | 23.32 |
| 2 | 0.76 | 24.76 | 24.46 | 23.69 |

## Predicted misses

- phases: the conversion ends at 3.602 ns, past 1.800 ns (10% spare in a period of 2 ns)
- power-on predicted at 2.869 ns against 0.4 ns
- energy predicted at 3.96 pJ, without the 20% spare under 1.5 pJ
- at a crossing, reset: at ss_cold and threshold 32 the plates are 31.76 mV from VREF and the gates 2.2 mV from VCM when AZE falls
- at a crossing, input switch: at ss_cold and threshold 32 the VIN step needs 3795 ps to settle to 1%, and the amplify window is 1070 ps
