# Sizing of the comparator slice on sg13g2

Written by `abbrix size` from the gm/ID tables; regenerate it, do not edit it.

## Devices

| device | w (um) | l (um) | fingers |
| --- | --- | --- | --- |
| CFEA | 100.000 | 0.130 | 50 |
| CFEB | 100.000 | 0.130 | 50 |
| CFET | 286.000 | 0.500 | 143 |
| CFKA | 28.500 | 0.500 | 15 |
| CFKB | 28.500 | 0.500 | 15 |
| CFLA | 26.600 | 0.130 | 14 |
| CFLB | 26.600 | 0.130 | 14 |
| CFLC | 26.600 | 0.130 | 14 |
| CFND | 13.300 | 0.130 | 7 |
| CGNQA | 26.600 | 0.130 | 14 |
| CGNQB | 13.300 | 0.130 | 7 |
| CGNQD | 6.680 | 0.130 | 4 |
| CGNQP | 40.000 | 0.130 | 20 |
| CGNQS | 31.680 | 0.500 | 16 |
| CGPQA | 133.330 | 0.130 | 67 |
| CGPQB | 66.640 | 0.130 | 34 |
| CGPQD | 12.530 | 0.130 | 7 |
| CGPQP | 74.860 | 0.130 | 38 |
| CGPQS | 106.920 | 0.500 | 54 |
| CKPQA | 66.640 | 0.130 | 34 |
| CKPQB | 33.320 | 0.130 | 17 |
| CKPQD | 40.000 | 0.130 | 20 |
| CKPQP | 1200.000 | 0.130 | 600 |
| CSEA | 100.000 | 0.130 | 50 |
| CSEB | 50.000 | 0.130 | 25 |
| CSET | 356.210 | 0.500 | 179 |
| CSKA | 35.640 | 0.500 | 18 |
| CSKB | 35.640 | 0.500 | 18 |
| CSLA | 33.320 | 0.130 | 17 |
| CSLB | 33.320 | 0.130 | 17 |
| CSLC | 33.320 | 0.130 | 17 |
| CSND | 16.650 | 0.130 | 9 |
| EQP | 4.000 | 0.130 | 2 |
| EQX | 8.000 | 0.130 | 4 |
| FC | 0.150 | 2.000 | 1 |
| FV | 0.150 | 2.000 | 1 |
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
| LCN1 | 3.000 | 0.130 | 2 |
| LCN2 | 3.000 | 0.130 | 2 |
| LCP1 | 6.000 | 0.130 | 3 |
| LCP2 | 6.000 | 0.130 | 3 |
| LI1 | 3.060 | 0.130 | 2 |
| LI2 | 3.060 | 0.130 | 2 |
| LRD1 | 1.500 | 0.130 | 1 |
| LRD2 | 1.500 | 0.130 | 1 |
| LRS1 | 1.500 | 0.130 | 1 |
| LRS2 | 1.500 | 0.130 | 1 |
| LT | 6.120 | 0.130 | 4 |
| M1 | 19.100 | 0.130 | 10 |
| M2 | 19.100 | 0.130 | 10 |
| M3 | 19.000 | 0.130 | 10 |
| M4 | 19.000 | 0.130 | 10 |
| MB0 | 35.640 | 0.500 | 18 |
| MB1 | 35.640 | 0.500 | 18 |
| ML1 | 30.240 | 0.130 | 16 |
| ML2 | 30.240 | 0.130 | 16 |
| MLC | 3.200 | 0.500 | 2 |
| MLD | 3.200 | 0.500 | 2 |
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
| MX1 | 26.320 | 0.130 | 14 |
| MX2 | 26.320 | 0.130 | 14 |
| MY1 | 0.790 | 0.180 | 1 |
| MY2 | 0.790 | 0.180 | 1 |
| NBD | 35.640 | 0.500 | 18 |
| NBP | 10.560 | 0.500 | 6 |
| NTA | 9.000 | 0.130 | 5 |
| NTB | 9.000 | 0.130 | 5 |
| PTA | 36.000 | 0.130 | 18 |
| PTB | 36.000 | 0.130 | 18 |
| QF1 | 3.000 | 0.130 | 2 |
| QF2 | 3.000 | 0.130 | 2 |
| QM1 | 1.800 | 0.130 | 1 |
| QM2 | 1.800 | 0.130 | 1 |
| QN1 | 1.800 | 0.130 | 1 |
| QN2 | 1.800 | 0.130 | 1 |
| QP1 | 3.000 | 0.130 | 2 |
| QP2 | 3.000 | 0.130 | 2 |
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
| V0D | 4.860 | 0.500 | 3 |
| V0P | 2.120 | 0.500 | 2 |
| VFEA | 100.000 | 0.130 | 50 |
| VFEB | 100.000 | 0.130 | 50 |
| VFET | 286.000 | 0.500 | 143 |
| VFKA | 28.500 | 0.500 | 15 |
| VFKB | 28.500 | 0.500 | 15 |
| VFLA | 26.600 | 0.130 | 14 |
| VFLB | 26.600 | 0.130 | 14 |
| VFLC | 26.600 | 0.130 | 14 |
| VFND | 13.300 | 0.130 | 7 |
| VGNQA | 80.000 | 0.130 | 40 |
| VGNQB | 40.000 | 0.130 | 20 |
| VGNQD | 6.680 | 0.130 | 4 |
| VGNQP | 40.000 | 0.130 | 20 |
| VGNQS | 31.680 | 0.500 | 16 |
| VGPQA | 80.000 | 0.130 | 40 |
| VGPQB | 40.000 | 0.130 | 20 |
| VGPQD | 12.530 | 0.130 | 7 |
| VGPQP | 74.860 | 0.130 | 38 |
| VGPQS | 106.920 | 0.500 | 54 |
| VKEA | 50.000 | 0.130 | 25 |
| VKEB | 100.000 | 0.130 | 50 |
| VKET | 356.210 | 0.500 | 179 |
| VKKA | 35.640 | 0.500 | 18 |
| VKKB | 35.640 | 0.500 | 18 |
| VKLA | 33.320 | 0.130 | 17 |
| VKLB | 33.320 | 0.130 | 17 |
| VKLC | 33.320 | 0.130 | 17 |
| VKND | 16.650 | 0.130 | 9 |
| VKNQA | 66.640 | 0.130 | 34 |
| VKNQB | 33.320 | 0.130 | 17 |
| VKNQD | 20.000 | 0.130 | 10 |
| VKNQP | 600.000 | 0.130 | 300 |
| VKNQS | 4.230 | 0.500 | 3 |
| VKPQA | 66.640 | 0.130 | 34 |
| VKPQB | 33.320 | 0.130 | 17 |
| VKPQD | 40.000 | 0.130 | 20 |
| VKPQP | 1200.000 | 0.130 | 600 |
| VKPQS | 14.240 | 0.500 | 8 |
| VSEA | 100.000 | 0.130 | 50 |
| VSEB | 50.000 | 0.130 | 25 |
| VSET | 356.210 | 0.500 | 179 |
| VSKA | 35.640 | 0.500 | 18 |
| VSKB | 35.640 | 0.500 | 18 |
| VSLA | 33.320 | 0.130 | 17 |
| VSLB | 33.320 | 0.130 | 17 |
| VSLC | 33.320 | 0.130 | 17 |
| VSND | 16.650 | 0.130 | 9 |

| capacitor | value (fF) | side (um) |
| --- | --- | --- |
| CIN1, CIN2 | 180.0 | 10.90 |
| COUT1, COUT2 | 25.0 | 4.03 |
| CRES (VCM reservoir) | 999865 | 69.70 |
| CRV0 (V0 reservoir) | 999865 | 69.70 |
| CFC (VCM reference filter) | 2000 | 36.46 |
| CFV (V0 reference filter) | 2000 | 36.46 |
| CNB (drivers' bias line) | 5000 | 57.68 |
| CPB (PMOS mirror line) | 5000 | 57.68 |

Load ratios: r1 = 0.868 in stage 1, r2 = 0.755 in stage 2. Reference current 50 uA.

## Operating point and predicted figures

| corner | VDD | I tail (uA) | I stage 2 (uA) | VCM | V0 | SZ lift (mV) | V(TAIL) | V(X) | V(P) | A1 | A2 | gate node (fF) | divider | gain (dB) | half M3, M4 (dB) | tau1 (ps) | tau2 (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.20 | 516 | 176 | 0.802 | 0.600 | 38 | 0.232 | 0.687 | 0.663 | 4.54 | 6.59 | 93.7 | 0.658 | 25.87 | 24.35 | 303 | 189 |
| ss_hot | 1.08 | 533 | 163 | 0.854 | 0.593 | 32 | 0.250 | 0.557 | 0.688 | 4.04 | 6.26 | 88.0 | 0.692 | 24.86 | 23.47 | 286 | 223 |
| ff_cold | 1.32 | 515 | 201 | 0.751 | 0.583 | 46 | 0.224 | 0.836 | 0.642 | 4.74 | 6.91 | 97.1 | 0.625 | 26.22 | 24.68 | 308 | 159 |
| sf_low | 1.08 | 500 | 158 | 0.831 | 0.561 | 37 | 0.228 | 0.603 | 0.678 | 4.49 | 6.36 | 93.5 | 0.658 | 25.47 | 24.04 | 304 | 200 |
| fs_low | 1.08 | 518 | 162 | 0.767 | 0.605 | 33 | 0.213 | 0.532 | 0.622 | 4.28 | 6.33 | 93.8 | 0.657 | 25.02 | 23.58 | 280 | 194 |
| ss_hot_bcs | 1.08 | 535 | 164 | 0.854 | 0.593 | 37 | 0.254 | 0.557 | 0.688 | 4.02 | 6.25 | 87.9 | 0.648 | 24.25 | 22.87 | 285 | 221 |
| ss_cold | 1.08 | 455 | 123 | 0.869 | 0.639 | 33 | 0.207 | 0.474 | 0.698 | 4.31 | 6.56 | 93.7 | 0.658 | 25.38 |  | 291 | 213 |
| ff_hot_low | 1.08 | 587 | 208 | 0.722 | 0.503 | 36 | 0.249 | 0.693 | 0.607 | 4.17 | 6.27 | 90.4 | 0.666 | 24.81 |  | 285 | 186 |

The least predicted gain among the corners that set the sizing is at ss_hot_bcs. The crossings (ss_cold, ff_hot_low) are solved with the same widths and set no phase. ss_cold is also a corner of the specification, where sign-off runs the benches, but the sizing does not set its phases for it, because the plain transmission gates are nearly off there and would stretch the conversion several times over. The checks that protect the circuit hold at the crossings too, except the reset and input-switch checks, whose misses there are listed below, and the predicted rows are judged at the other corners only. The SZ lift is the charge that SZ leaves on the gates as it opens, over the gate node.

## Checks

| check | bound | worst corner | worst value | state |
| --- | --- | --- | --- | --- |
| saturation | >= 50 mV | ss_hot_bcs | 102 mV (M1) | met |
| reset, plates from VREF | <= 1 mV | fs_low, threshold 32 | 0.248 mV | met |
| reset, gates from VCM | <= 20 mV | fs_low, threshold 32 | 0.10 mV | met |
| input switch, 1% of the step | <= 1000 ps amplify window | fs_low, threshold 32 | 997 ps | met |
| reset, plates from VREF, crossings | <= 1 mV | ss_cold, threshold 32 | 46.006 mV | misses |
| reset, gates from VCM, crossings | <= 20 mV | ss_cold, threshold 32 | 3.02 mV | met |
| input switch, 1% of the step, crossings | <= 1000 ps amplify window | ss_cold, threshold 32 | 4057 ps | misses |
| offset range | <= 100% of the linear range on one side | ff_cold | 88% | met |
| stage-1 loop gain, 4 sigma | <= 0.9 | ff_cold | 0.613 | met |
| VCM droop | <= 20 mV with 63 slices | ss_cold | 24.5 mV | misses |
| VCM droop, back within 1 mV | <= 2 ns (the period) | ss_hot | 28.36 ns | misses |
| phase order | in order | slowest |  | met |
| conversion in the period | end <= 1.80 ns | slowest | 4.578 ns | misses |
| reset, plates from the ideal tap on the loaded ladder | <= 1 mV | fs_low, threshold 32 | 20.22 mV | misses |
| offset budget | <= 2.5 mV | fs_low | 26.28 mV | misses |
| gain (prediction) | >= 24 dB | ss_hot_bcs | 24.25 dB | met |
| fault (prediction) | < 24 dB | ss_hot_bcs | 22.87 dB | met |
| settling, power-on (prediction) | <= 0.4 ns | slowest | 3.193 ns | predicted miss |
| energy (prediction) | <= 1.20 pJ (20% under 1.5 pJ) | tt | 5.276 pJ | predicted miss |
| powered-down current (prediction) | <= 1 uA | tt | 0.415 uA | met |

## Offset budget

Input-referred, in mV. The first three parts are random and add in quadrature, the last two are systematic and add linearly. The tap's deviation is the worst of thresholds 1, 32 and 63 at LAT, with every slice of the array switching on the 64-segment ladder.

| corner | unstored raw offset | reset residue | SZ injection | previous decision | tap at LAT | total |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.014 | 0.000 | 0.511 | 1.000 | 22.895 | 24.406 |
| ss_hot | 0.013 | 0.002 | 0.303 | 1.000 | 22.421 | 23.724 |
| ff_cold | 0.013 | 0.000 | 0.833 | 1.000 | 22.446 | 24.278 |
| sf_low | 0.015 | 0.000 | 0.378 | 1.000 | 18.975 | 20.353 |
| fs_low | 0.009 | 0.007 | 0.554 | 1.000 | 24.728 | 26.282 |
| ss_hot_bcs | 0.014 | 0.001 | 0.379 | 1.000 | 19.416 | 20.795 |

Over all 63 taps, the largest deviation at LAT is 25.5 mV, at fs_low.

## Latch

The StrongARM latch and the SR latch are drawn at 3 times the kit's unit widths, the least that sets both latch outputs past half the supply within 80% of the 400 ps from LAT to PD, and holds Q within 80% of the 600 ps from LAT rising to LAT falling, at every corner and crossing. The latch input step is the predicted gain times a quarter LSB, 90% settled, through COUT onto the latch input.

| corner | input step (mV) | pair current (uA) | integration (ps) | tau (ps) | outputs set (ps) | SR latch (ps) | Q held (ps) | state |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 55.7 | 674 | 36 | 30 | 98 | 99 | 198 | met |
| ss_hot | 50.5 | 351 | 67 | 57 | 176 | 159 | 336 | met |
| ff_cold | 56.8 | 1154 | 20 | 18 | 63 | 66 | 130 | met |
| sf_low | 53.2 | 395 | 57 | 47 | 142 | 125 | 267 | met |
| fs_low | 50.5 | 522 | 50 | 50 | 140 | 120 | 260 | met |
| ss_hot_bcs | 45.3 | 351 | 67 | 57 | 183 | 159 | 342 | met |
| ss_cold | 52.7 | 319 | 94 | 172 | 315 | 149 | 464 | met |
| ff_hot_low | 49.3 | 579 | 26 | 26 | 94 | 104 | 199 | met |

## Phase times

| phase | time (ns) |
| --- | --- |
| t_tap | 0.565 |
| t_aze | 2.050 |
| t_az | 2.125 |
| t_amp | 2.200 |
| t_lat | 3.200 |
| t_pd | 3.600 |
| t_latf | 3.800 |
| t_on90 | 3.193 |
| t_down | 0.130 |
| t_equal | 0.332 |
| t_back | 0.978 |

## Energy per conversion at the typical corner

| part | pJ |
| --- | --- |
| static | 2.988 |
| recharge | 0.440 |
| nodes | 0.293 |
| switches | 1.356 |
| latch | 0.198 |
| total | 5.276 |

## Confirmation by simulation

The gain bench runs on the sized schematic at the worst corner, clean and with M3 and M4 at half width, and the gain target of the sizing moves by the simulated error.

| pass | target margin (dB) | predicted (dB) | simulated (dB) | simulated, half M3 and M4 (dB) |
| --- | --- | --- | --- | --- |
| 1 | 0.25 | 24.25 | 24.46 | 23.07 |

## Predicted misses

- phases: the conversion ends at 4.578 ns, past 1.800 ns (10% spare in a period of 2 ns)
- VCM droop: at tt 63 slices powering on pull VCM down 22.5 mV, over 20 mV
- VCM droop: at tt VCM is back within 1 mV of its level 22.84 ns after the power-on edge, past the next edge at 2 ns
- VCM droop: at ss_hot 63 slices powering on pull VCM down 23.5 mV, over 20 mV
- VCM droop: at ss_hot VCM is back within 1 mV of its level 28.36 ns after the power-on edge, past the next edge at 2 ns
- VCM droop: at ff_cold 63 slices powering on pull VCM down 21.6 mV, over 20 mV
- VCM droop: at ff_cold VCM is back within 1 mV of its level 18.81 ns after the power-on edge, past the next edge at 2 ns
- VCM droop: at sf_low 63 slices powering on pull VCM down 23.3 mV, over 20 mV
- VCM droop: at sf_low VCM is back within 1 mV of its level 22.55 ns after the power-on edge, past the next edge at 2 ns
- VCM droop: at fs_low 63 slices powering on pull VCM down 21.6 mV, over 20 mV
- VCM droop: at fs_low VCM is back within 1 mV of its level 22.56 ns after the power-on edge, past the next edge at 2 ns
- VCM droop: at ss_hot_bcs 63 slices powering on pull VCM down 24.5 mV, over 20 mV
- VCM droop: at ss_hot_bcs VCM is back within 1 mV of its level 23.54 ns after the power-on edge, past the next edge at 2 ns
- VCM droop: at ss_cold 63 slices powering on pull VCM down 24.5 mV, over 20 mV
- VCM droop: at ss_cold VCM is back within 1 mV of its level 20.47 ns after the power-on edge, past the next edge at 2 ns
- VCM droop: at ff_hot_low 63 slices powering on pull VCM down 20.2 mV, over 20 mV
- VCM droop: at ff_hot_low VCM is back within 1 mV of its level 25.70 ns after the power-on edge, past the next edge at 2 ns
- power-on predicted at 3.193 ns against 0.4 ns
- energy predicted at 5.28 pJ, without the 20% spare under 1.5 pJ
- at a crossing, reset: at ss_cold and threshold 32 the plates are 46.01 mV from VREF and the gates 3.0 mV from VCM when AZE falls
- at a crossing, input switch: at ss_cold and threshold 32 the VIN step needs 4057 ps to settle to 1%, and the amplify window is 1000 ps
- reset on the loaded ladder: at tt and threshold 1 the plates are 8.08 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at tt and threshold 32 the plates are 9.31 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at tt and threshold 63 the plates are 7.09 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at ss_hot and threshold 1 the plates are 9.09 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at ss_hot and threshold 32 the plates are 11.72 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at ss_hot and threshold 63 the plates are 7.78 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at ff_cold and threshold 1 the plates are 6.96 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at ff_cold and threshold 32 the plates are 4.02 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at ff_cold and threshold 63 the plates are 6.55 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at sf_low and threshold 1 the plates are 7.75 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at sf_low and threshold 32 the plates are 1.15 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at sf_low and threshold 63 the plates are 7.59 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at fs_low and threshold 1 the plates are 8.84 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at fs_low and threshold 32 the plates are 20.22 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at fs_low and threshold 63 the plates are 6.67 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at ss_hot_bcs and threshold 1 the plates are 7.51 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at ss_hot_bcs and threshold 32 the plates are 6.29 mV from the ideal tap when AZE falls
- reset on the loaded ladder: at ss_hot_bcs and threshold 63 the plates are 6.82 mV from the ideal tap when AZE falls
- offset budget: at tt auto-zero leaves 24.41 mV at the input, of which the tap's deviation at LAT is 22.89 mV
- offset budget: at ss_hot auto-zero leaves 23.72 mV at the input, of which the tap's deviation at LAT is 22.42 mV
- offset budget: at ff_cold auto-zero leaves 24.28 mV at the input, of which the tap's deviation at LAT is 22.45 mV
- offset budget: at sf_low auto-zero leaves 20.35 mV at the input, of which the tap's deviation at LAT is 18.98 mV
- offset budget: at fs_low auto-zero leaves 26.28 mV at the input, of which the tap's deviation at LAT is 24.73 mV
- offset budget: at ss_hot_bcs auto-zero leaves 20.80 mV at the input, of which the tap's deviation at LAT is 19.42 mV
