* comparator_preamp, written by abbrix from the sizing; edit the sizing, not this file
.subckt comparator_preamp VDD VSS INP INN VBN VCM VCML PD AZ AZE P N LP LN
XM1 X GP TAIL VSS sg13_lv_nmos w=36.480u l=0.130u ng=19
XM2 Y GN TAIL VSS sg13_lv_nmos w=36.480u l=0.130u ng=19
XMT TAIL VBN VSS VSS sg13_lv_nmos w=479.590u l=0.500u ng=241
XML1 X X VDD VDD sg13_lv_pmos w=32.470u l=0.130u ng=17
XML2 Y Y VDD VDD sg13_lv_pmos w=32.470u l=0.130u ng=17
XMX1 X Y VDD VDD sg13_lv_pmos w=27.720u l=0.130u ng=14
XMX2 Y X VDD VDD sg13_lv_pmos w=27.720u l=0.130u ng=14
XM3 P X VDD VDD sg13_lv_pmos w=21.230u l=0.130u ng=11
XM4 N Y VDD VDD sg13_lv_pmos w=21.230u l=0.130u ng=11
XMN1 P P VSS VSS sg13_lv_nmos w=1.210u l=0.180u ng=1
XMN2 N N VSS VSS sg13_lv_nmos w=1.210u l=0.180u ng=1
XMY1 P N VSS VSS sg13_lv_nmos w=0.970u l=0.180u ng=1
XMY2 N P VSS VSS sg13_lv_nmos w=0.970u l=0.180u ng=1
XS1 GP PD VSS VSS sg13_lv_nmos w=20.000u l=0.130u ng=10
XS2 GN PD VSS VSS sg13_lv_nmos w=20.000u l=0.130u ng=10
XSZ1N GP AZE VCM VSS sg13_lv_nmos w=41.160u l=0.130u ng=21
XSZ1P GP AZEB VCM VDD sg13_lv_pmos w=82.320u l=0.130u ng=42
XSZ2N GN AZE VCM VSS sg13_lv_nmos w=41.160u l=0.130u ng=21
XSZ2P GN AZEB VCM VDD sg13_lv_pmos w=82.320u l=0.130u ng=42
XSL1 LP AZB VCML VDD sg13_lv_pmos w=1.000u l=0.130u ng=1
XSL2 LN AZB VCML VDD sg13_lv_pmos w=1.000u l=0.130u ng=1
XIAZN AZB AZ VSS VSS sg13_lv_nmos w=0.600u l=0.130u ng=1
XIAZP AZB AZ VDD VDD sg13_lv_pmos w=1.200u l=0.130u ng=1
XIAZEN AZEB AZE VSS VSS sg13_lv_nmos w=18.300u l=0.130u ng=10
XIAZEP AZEB AZE VDD VDD sg13_lv_pmos w=36.480u l=0.130u ng=19
XCIN1 GP INP cap_cmim w=16.790u l=16.790u
XCIN2 GN INN cap_cmim w=16.790u l=16.790u
XCOUT1 LP P cap_cmim w=4.030u l=4.030u
XCOUT2 LN N cap_cmim w=4.030u l=4.030u
.ends comparator_preamp
