* comparator_slice, written by abbrix from the sizing; edit the sizing, not this file
.subckt comparator_slice VDD VSS VIN VREF VREFD VBN VCM VCML V0 PD AZ AZE AZP AMP LAT Q QB
XM1 X GP TAIL VSS sg13_lv_nmos w=19.100u l=0.130u ng=10
XM2 Y GN TAIL VSS sg13_lv_nmos w=19.100u l=0.130u ng=10
XMT TAIL VBN VSS VSS sg13_lv_nmos w=404.000u l=0.500u ng=202
XML1 X X VDD VDD sg13_lv_pmos w=30.240u l=0.130u ng=16
XML2 Y Y VDD VDD sg13_lv_pmos w=30.240u l=0.130u ng=16
XMX1 X Y VDD VDD sg13_lv_pmos w=26.320u l=0.130u ng=14
XMX2 Y X VDD VDD sg13_lv_pmos w=26.320u l=0.130u ng=14
XM3 P X VDD VDD sg13_lv_pmos w=19.000u l=0.130u ng=10
XM4 N Y VDD VDD sg13_lv_pmos w=19.000u l=0.130u ng=10
XMN1 P P VSS VSS sg13_lv_nmos w=1.050u l=0.180u ng=1
XMN2 N N VSS VSS sg13_lv_nmos w=1.050u l=0.180u ng=1
XMY1 P N VSS VSS sg13_lv_nmos w=0.790u l=0.180u ng=1
XMY2 N P VSS VSS sg13_lv_nmos w=0.790u l=0.180u ng=1
XS1 GP PD VSS VSS sg13_lv_nmos w=3.000u l=0.130u ng=2
XS2 GN PD VSS VSS sg13_lv_nmos w=3.000u l=0.130u ng=2
XSZ1 GP AZEB VCM VDD sg13_lv_pmos w=15.040u l=0.130u ng=8
XSZ2 GN AZEB VCM VDD sg13_lv_pmos w=15.040u l=0.130u ng=8
XSL1 LP AZB VCML VDD sg13_lv_pmos w=1.000u l=0.130u ng=1
XSL2 LN AZB VCML VDD sg13_lv_pmos w=1.000u l=0.130u ng=1
XEQX X PDB Y VDD sg13_lv_pmos w=8.000u l=0.130u ng=4
XEQP P PD N VSS sg13_lv_nmos w=4.000u l=0.130u ng=2
XSV1 INP AZPB V0 VDD sg13_lv_pmos w=76.830u l=0.130u ng=39
XSR1N INP TAP VREF VSS sg13_lv_nmos w=22.800u l=0.130u ng=12
XSR1P INP TAPB VREF VDD sg13_lv_pmos w=52.920u l=0.130u ng=27
XSI1N INP AMP VIN VSS sg13_lv_nmos w=15.040u l=0.130u ng=8
XSI1P INP AMPB VIN VDD sg13_lv_pmos w=34.920u l=0.130u ng=18
XSV2 INN AZPB V0 VDD sg13_lv_pmos w=76.830u l=0.130u ng=39
XSR2N INN TAP VREFD VSS sg13_lv_nmos w=22.800u l=0.130u ng=12
XSR2P INN TAPB VREFD VDD sg13_lv_pmos w=52.920u l=0.130u ng=27
XSI2N INN AMP VREFD VSS sg13_lv_nmos w=15.040u l=0.130u ng=8
XSI2P INN AMPB VREFD VDD sg13_lv_pmos w=34.920u l=0.130u ng=18
XIAZN AZB AZ VSS VSS sg13_lv_nmos w=0.600u l=0.130u ng=1
XIAZP AZB AZ VDD VDD sg13_lv_pmos w=1.200u l=0.130u ng=1
XIAZEN AZEB AZE VSS VSS sg13_lv_nmos w=3.340u l=0.130u ng=2
XIAZEP AZEB AZE VDD VDD sg13_lv_pmos w=6.680u l=0.130u ng=4
XIAZPN AZPB AZP VSS VSS sg13_lv_nmos w=17.100u l=0.130u ng=9
XIAZPP AZPB AZP VDD VDD sg13_lv_pmos w=34.200u l=0.130u ng=18
XIAMPN AMPB AMP VSS VSS sg13_lv_nmos w=7.760u l=0.130u ng=4
XIAMPP AMPB AMP VDD VDD sg13_lv_pmos w=15.520u l=0.130u ng=8
XIPDN PDB PD VSS VSS sg13_lv_nmos w=0.890u l=0.130u ng=1
XIPDP PDB PD VDD VDD sg13_lv_pmos w=1.780u l=0.130u ng=1
XITAPN TAPB TAP VSS VSS sg13_lv_nmos w=11.760u l=0.130u ng=6
XITAPP TAPB TAP VDD VDD sg13_lv_pmos w=23.520u l=0.130u ng=12
XNTA TAP AZP VSS VSS sg13_lv_nmos w=9.000u l=0.130u ng=5
XNTB TAP AMP VSS VSS sg13_lv_nmos w=9.000u l=0.130u ng=5
XPTA TS AZP VDD VDD sg13_lv_pmos w=36.000u l=0.130u ng=18
XPTB TAP AMP TS VDD sg13_lv_pmos w=36.000u l=0.130u ng=18
XCIN1 GP INP cap_cmim w=10.900u l=10.900u
XCIN2 GN INN cap_cmim w=10.900u l=10.900u
XCOUT1 LP P cap_cmim w=4.030u l=4.030u
XCOUT2 LN N cap_cmim w=4.030u l=4.030u
XLT LS LAT VSS VSS sg13_lv_nmos w=6.120u l=0.130u ng=4
XLI1 LDP LP LS VSS sg13_lv_nmos w=3.060u l=0.130u ng=2
XLI2 LDN LN LS VSS sg13_lv_nmos w=3.060u l=0.130u ng=2
XLCN1 SN RN LDP VSS sg13_lv_nmos w=3.000u l=0.130u ng=2
XLCN2 RN SN LDN VSS sg13_lv_nmos w=3.000u l=0.130u ng=2
XLCP1 SN RN VDD VDD sg13_lv_pmos w=6.000u l=0.130u ng=3
XLCP2 RN SN VDD VDD sg13_lv_pmos w=6.000u l=0.130u ng=3
XLRS1 SN LAT VDD VDD sg13_lv_pmos w=1.500u l=0.130u ng=1
XLRS2 RN LAT VDD VDD sg13_lv_pmos w=1.500u l=0.130u ng=1
XLRD1 LDP LAT VDD VDD sg13_lv_pmos w=1.500u l=0.130u ng=1
XLRD2 LDN LAT VDD VDD sg13_lv_pmos w=1.500u l=0.130u ng=1
XQP1 Q SN VDD VDD sg13_lv_pmos w=3.000u l=0.130u ng=2
XQF1 Q QB VDD VDD sg13_lv_pmos w=3.000u l=0.130u ng=2
XQN1 Q SN QS VSS sg13_lv_nmos w=1.800u l=0.130u ng=1
XQM1 QS QB VSS VSS sg13_lv_nmos w=1.800u l=0.130u ng=1
XQP2 QB RN VDD VDD sg13_lv_pmos w=3.000u l=0.130u ng=2
XQF2 QB Q VDD VDD sg13_lv_pmos w=3.000u l=0.130u ng=2
XQN2 QB RN QBS VSS sg13_lv_nmos w=1.800u l=0.130u ng=1
XQM2 QBS Q VSS VSS sg13_lv_nmos w=1.800u l=0.130u ng=1
.ends comparator_slice
