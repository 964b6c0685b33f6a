# Sizing of the comparator preamplifier on sg13g2

Written by `abbrix size` from the gm/ID tables; regenerate it, do not edit it.

## Devices

| device | w (um) | l (um) | fingers |
| --- | --- | --- | --- |
| EQP | 4.000 | 0.130 | 2 |
| EQX | 8.000 | 0.130 | 4 |
| IAMPN | 7.760 | 0.130 | 4 |
| IAMPP | 15.520 | 0.130 | 8 |
| IAZEN | 3.340 | 0.130 | 2 |
| IAZEP | 6.680 | 0.130 | 4 |
| IAZN | 0.600 | 0.130 | 1 |
| IAZP | 1.200 | 0.130 | 1 |
| IAZPN | 17.100 | 0.130 | 9 |
| IAZPP | 34.200 | 0.130 | 18 |
| IPDN | 0.890 | 0.130 | 1 |
| IPDP | 1.780 | 0.130 | 1 |
| ITAPN | 11.760 | 0.130 | 6 |
| ITAPP | 23.520 | 0.130 | 12 |
| M1 | 19.100 | 0.130 | 10 |
| M2 | 19.100 | 0.130 | 10 |
| M3 | 19.000 | 0.130 | 10 |
| M4 | 19.000 | 0.130 | 10 |
| MB0 | 35.640 | 0.500 | 18 |
| MB1 | 35.640 | 0.500 | 18 |
| ML1 | 30.000 | 0.130 | 15 |
| ML2 | 30.000 | 0.130 | 15 |
| MLC | 5.670 | 0.500 | 3 |
| MLD | 5.670 | 0.500 | 3 |
| MN1 | 1.050 | 0.180 | 1 |
| MN2 | 1.050 | 0.180 | 1 |
| MP0 | 10.560 | 0.500 | 6 |
| MP1 | 10.560 | 0.500 | 6 |
| MP2 | 10.560 | 0.500 | 6 |
| MP3 | 10.560 | 0.500 | 6 |
| MR1 | 3.380 | 0.130 | 2 |
| MRA | 2.080 | 0.500 | 2 |
| MRB | 13.300 | 0.500 | 7 |
| MRT | 71.280 | 0.500 | 36 |
| MT | 404.000 | 0.500 | 202 |
| MX1 | 26.740 | 0.130 | 14 |
| MX2 | 26.740 | 0.130 | 14 |
| MY1 | 0.790 | 0.180 | 1 |
| MY2 | 0.790 | 0.180 | 1 |
| NTA | 9.000 | 0.130 | 5 |
| NTB | 9.000 | 0.130 | 5 |
| PTA | 36.000 | 0.130 | 18 |
| PTB | 36.000 | 0.130 | 18 |
| S1 | 3.000 | 0.130 | 2 |
| S2 | 3.000 | 0.130 | 2 |
| SI1N | 15.040 | 0.130 | 8 |
| SI1P | 34.920 | 0.130 | 18 |
| SI2N | 15.040 | 0.130 | 8 |
| SI2P | 34.920 | 0.130 | 18 |
| SL1 | 1.000 | 0.130 | 1 |
| SL2 | 1.000 | 0.130 | 1 |
| SR1N | 22.800 | 0.130 | 12 |
| SR1P | 52.920 | 0.130 | 27 |
| SR2N | 22.800 | 0.130 | 12 |
| SR2P | 52.920 | 0.130 | 27 |
| SV1 | 76.830 | 0.130 | 39 |
| SV2 | 76.830 | 0.130 | 39 |
| SZ1 | 15.040 | 0.130 | 8 |
| SZ2 | 15.040 | 0.130 | 8 |

| capacitor | value (fF) | side (um) |
| --- | --- | --- |
| CIN1, CIN2 | 180.0 | 10.90 |
| COUT1, COUT2 | 25.0 | 4.03 |
| CRES (VCM reservoir) | 46788 | 66.70 |

Load ratios: r1 = 0.891 in stage 1, r2 = 0.755 in stage 2. Reference current 50 uA.

## Operating point and predicted figures

| corner | VDD | I tail (uA) | I stage 2 (uA) | VCM | SZ lift (mV) | V(TAIL) | V(X) | V(P) | A1 | A2 | gate node (fF) | divider | gain (dB) | half M3, M4 (dB) | tau1 (ps) | tau2 (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.20 | 516 | 176 | 0.802 | 38 | 0.232 | 0.687 | 0.663 | 4.88 | 6.59 | 97.1 | 0.650 | 26.39 | 24.87 | 326 | 177 |
| ss_hot | 1.08 | 533 | 163 | 0.854 | 32 | 0.250 | 0.557 | 0.688 | 4.30 | 6.26 | 90.6 | 0.686 | 25.32 | 23.94 | 305 | 209 |
| ff_cold | 1.32 | 515 | 201 | 0.751 | 46 | 0.224 | 0.836 | 0.642 | 5.13 | 6.91 | 101.0 | 0.616 | 26.78 | 25.23 | 333 | 149 |
| sf_low | 1.08 | 500 | 158 | 0.831 | 37 | 0.228 | 0.603 | 0.678 | 4.81 | 6.36 | 96.7 | 0.650 | 25.98 | 24.55 | 326 | 187 |
| fs_low | 1.08 | 518 | 162 | 0.767 | 33 | 0.213 | 0.532 | 0.622 | 4.58 | 6.33 | 96.9 | 0.650 | 25.51 | 24.07 | 300 | 181 |
| ss_hot_bcs | 1.08 | 535 | 164 | 0.854 | 37 | 0.254 | 0.557 | 0.688 | 4.28 | 6.25 | 90.5 | 0.642 | 24.70 | 23.32 | 303 | 208 |
| ss_cold | 1.08 | 455 | 123 | 0.869 | 33 | 0.207 | 0.474 | 0.698 | 4.64 | 6.56 | 97.0 | 0.650 | 25.91 |  | 314 | 200 |
| ff_hot_low | 1.08 | 587 | 208 | 0.722 | 36 | 0.249 | 0.693 | 0.607 | 4.44 | 6.27 | 93.1 | 0.659 | 25.27 |  | 304 | 174 |

The least predicted gain among the specification's corners is at ss_hot_bcs. The crossings (ss_cold, ff_hot_low) are solved with the same widths. The checks that protect the circuit hold at them too, except the reset and input-switch checks, whose misses there are listed below, and the predicted rows are judged at the specification's corners only. The SZ lift is the charge that SZ leaves on the gates as it opens, over the gate node.

## Checks

| check | bound | worst corner | worst value | state |
| --- | --- | --- | --- | --- |
| saturation | >= 50 mV | ss_hot_bcs | 102 mV (M1) | met |
| reset, plates from VREF | <= 1 mV | fs_low, threshold 32 | 0.248 mV | met |
| reset, gates from VCM | <= 20 mV | fs_low, threshold 32 | 0.10 mV | met |
| input switch, 1% of the step | <= 1010 ps amplify window | fs_low, threshold 32 | 1004 ps | met |
| reset, plates from VREF, crossings | <= 1 mV | ss_cold, threshold 32 | 46.006 mV | misses |
| reset, gates from VCM, crossings | <= 20 mV | ss_cold, threshold 32 | 3.02 mV | met |
| input switch, 1% of the step, crossings | <= 1010 ps amplify window | ss_cold, threshold 32 | 4086 ps | misses |
| offset range | <= 100% of the linear range on one side | ff_cold | 95% | met |
| stage-1 loop gain, 4 sigma | <= 0.9 | ff_cold | 0.643 | met |
| VCM droop | <= 20 mV | ss_cold | 8.5 mV | met |
| phase order | in order | slowest |  | met |
| conversion in the period | end <= 1.80 ns | slowest | 4.248 ns | misses |
| gain (prediction) | >= 24 dB | ss_hot_bcs | 24.70 dB | met |
| fault (prediction) | < 24 dB | ss_hot_bcs | 23.32 dB | met |
| settling, power-on (prediction) | <= 0.4 ns | slowest | 3.210 ns | predicted miss |
| energy (prediction) | <= 1.20 pJ (20% under 1.5 pJ) | tt | 4.800 pJ | predicted miss |
| powered-down current (prediction) | <= 1 uA | tt | 0.415 uA | met |

## Phase times

| phase | time (ns) |
| --- | --- |
| t_tap | 0.565 |
| t_aze | 2.050 |
| t_az | 2.125 |
| t_amp | 2.200 |
| t_lat | 3.210 |
| t_pd | 3.270 |
| t_latf | 3.330 |
| t_on90 | 3.210 |
| t_down | 0.130 |
| t_equal | 0.328 |
| t_back | 0.978 |

## Energy per conversion at the typical corner

| part | pJ |
| --- | --- |
| static | 2.714 |
| recharge | 0.440 |
| nodes | 0.290 |
| switches | 1.356 |
| total | 4.800 |

## Confirmation by simulation

The gain bench runs on the sized schematic at the worst corner, clean and with M3 and M4 at half width, and the gain target of the sizing moves by the simulated error.

| pass | target margin (dB) | predicted (dB) | simulated (dB) | simulated, half M3 and M4 (dB) |
| --- | --- | --- | --- | --- |
| 1 | 0.70 | 24.70 | 24.61 | 23.24 |

## Predicted misses

- phases: the conversion ends at 4.248 ns, past 1.800 ns (10% spare in a period of 2 ns)
- power-on predicted at 3.210 ns against 0.4 ns
- energy predicted at 4.80 pJ, without the 20% spare under 1.5 pJ
- at a crossing, reset: at ss_cold and threshold 32 the plates are 46.01 mV from VREF and the gates 3.0 mV from VCM when AZE falls
- at a crossing, input switch: at ss_cold and threshold 32 the VIN step needs 4086 ps to settle to 1%, and the amplify window is 1010 ps
