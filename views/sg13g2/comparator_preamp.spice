* comparator_preamp, written by abbrix from the sizing; edit the sizing, not this file
.subckt comparator_preamp VDD VSS VIN VREF VREFD VBN VCM VCML V0 PD AZ AZE AZP AMP P N LP LN
XM1 X GP TAIL VSS sg13_lv_nmos w=13.230u l=0.130u ng=7
XM2 Y GN TAIL VSS sg13_lv_nmos w=13.230u l=0.130u ng=7
XMT TAIL VBN VSS VSS sg13_lv_nmos w=525.360u l=0.500u ng=264
XML1 X X VDD VDD sg13_lv_pmos w=21.120u l=0.130u ng=11
XML2 Y Y VDD VDD sg13_lv_pmos w=21.120u l=0.130u ng=11
XMX1 X Y VDD VDD sg13_lv_pmos w=18.300u l=0.130u ng=10
XMX2 Y X VDD VDD sg13_lv_pmos w=18.300u l=0.130u ng=10
XM3 P X VDD VDD sg13_lv_pmos w=11.040u l=0.130u ng=6
XM4 N Y VDD VDD sg13_lv_pmos w=11.040u l=0.130u ng=6
XMN1 P P VSS VSS sg13_lv_nmos w=0.430u l=0.130u ng=1
XMN2 N N VSS VSS sg13_lv_nmos w=0.430u l=0.130u ng=1
XMY1 P N VSS VSS sg13_lv_nmos w=0.330u l=0.130u ng=1
XMY2 N P VSS VSS sg13_lv_nmos w=0.330u l=0.130u ng=1
XS1 GP PD VSS VSS sg13_lv_nmos w=1.500u l=0.130u ng=1
XS2 GN PD VSS VSS sg13_lv_nmos w=1.500u l=0.130u ng=1
XSZ1 GP AZEB VCM VDD sg13_lv_pmos w=20.350u l=0.130u ng=11
XSZ2 GN AZEB VCM VDD sg13_lv_pmos w=20.350u l=0.130u ng=11
XSL1 LP AZB VCML VDD sg13_lv_pmos w=1.000u l=0.130u ng=1
XSL2 LN AZB VCML VDD sg13_lv_pmos w=1.000u l=0.130u ng=1
XEQX X PDB Y VDD sg13_lv_pmos w=2.780u l=0.130u ng=2
XEQP P PD N VSS sg13_lv_nmos w=1.390u l=0.130u ng=1
XSV1 INP AZPB V0 VDD sg13_lv_pmos w=122.760u l=0.130u ng=62
XSR1N INP TAP VREF VSS sg13_lv_nmos w=14.880u l=0.130u ng=8
XSR1P INP TAPB VREF VDD sg13_lv_pmos w=81.180u l=0.130u ng=41
XSI1N INP AMP VIN VSS sg13_lv_nmos w=7.880u l=0.130u ng=4
XSI1P INP AMPB VIN VDD sg13_lv_pmos w=43.120u l=0.130u ng=22
XSV2 INN AZPB V0 VDD sg13_lv_pmos w=122.760u l=0.130u ng=62
XSR2N INN TAP VREFD VSS sg13_lv_nmos w=14.880u l=0.130u ng=8
XSR2P INN TAPB VREFD VDD sg13_lv_pmos w=81.180u l=0.130u ng=41
XSI2N INN AMP VREFD VSS sg13_lv_nmos w=7.880u l=0.130u ng=4
XSI2P INN AMPB VREFD VDD sg13_lv_pmos w=43.120u l=0.130u ng=22
XIAZN AZB AZ VSS VSS sg13_lv_nmos w=0.600u l=0.130u ng=1
XIAZP AZB AZ VDD VDD sg13_lv_pmos w=1.200u l=0.130u ng=1
XIAZEN AZEB AZE VSS VSS sg13_lv_nmos w=4.500u l=0.130u ng=3
XIAZEP AZEB AZE VDD VDD sg13_lv_pmos w=9.000u l=0.130u ng=5
XIAZPN AZPB AZP VSS VSS sg13_lv_nmos w=27.300u l=0.130u ng=14
XIAZPP AZPB AZP VDD VDD sg13_lv_pmos w=54.600u l=0.130u ng=28
XIAMPN AMPB AMP VSS VSS sg13_lv_nmos w=9.600u l=0.130u ng=5
XIAMPP AMPB AMP VDD VDD sg13_lv_pmos w=19.200u l=0.130u ng=10
XIPDN PDB PD VSS VSS sg13_lv_nmos w=0.600u l=0.130u ng=1
XIPDP PDB PD VDD VDD sg13_lv_pmos w=1.200u l=0.130u ng=1
XITAPN TAPB TAP VSS VSS sg13_lv_nmos w=18.000u l=0.130u ng=10
XITAPP TAPB TAP VDD VDD sg13_lv_pmos w=36.100u l=0.130u ng=19
XNTA TAP AZP VSS VSS sg13_lv_nmos w=9.300u l=0.130u ng=5
XNTB TAP AMP VSS VSS sg13_lv_nmos w=9.300u l=0.130u ng=5
XPTA TS AZP VDD VDD sg13_lv_pmos w=37.240u l=0.130u ng=19
XPTB TAP AMP TS VDD sg13_lv_pmos w=37.240u l=0.130u ng=19
XCIN1 GP INP cap_cmim w=10.720u l=10.720u
XCIN2 GN INN cap_cmim w=10.720u l=10.720u
XCOUT1 LP P cap_cmim w=4.030u l=4.030u
XCOUT2 LN N cap_cmim w=4.030u l=4.030u
.ends comparator_preamp
