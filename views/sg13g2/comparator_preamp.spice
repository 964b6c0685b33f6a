* comparator_preamp, written by abbrix from the sizing; edit the sizing, not this file
.subckt comparator_preamp VDD VSS INP INN VBN VCM VCML PD AZ AZE P N LP LN
XM1 X GP T VSS sg13_lv_nmos w=13.720u l=0.130u ng=7
XM2 Y GN T VSS sg13_lv_nmos w=13.720u l=0.130u ng=7
XMT T VBN VSS VSS sg13_lv_nmos w=82.000u l=0.500u ng=41
XML1 X X VDD VDD sg13_lv_pmos w=12.000u l=0.130u ng=6
XML2 Y Y VDD VDD sg13_lv_pmos w=12.000u l=0.130u ng=6
XMX1 X Y VDD VDD sg13_lv_pmos w=10.740u l=0.130u ng=6
XMX2 Y X VDD VDD sg13_lv_pmos w=10.740u l=0.130u ng=6
XM3 P X VDD VDD sg13_lv_pmos w=29.250u l=0.130u ng=15
XM4 N Y VDD VDD sg13_lv_pmos w=29.250u l=0.130u ng=15
XMN1 P P VSS VSS sg13_lv_nmos w=1.800u l=0.130u ng=1
XMN2 N N VSS VSS sg13_lv_nmos w=1.800u l=0.130u ng=1
XMY1 P N VSS VSS sg13_lv_nmos w=1.440u l=0.130u ng=1
XMY2 N P VSS VSS sg13_lv_nmos w=1.440u l=0.130u ng=1
XS1 GP PD VSS VSS sg13_lv_nmos w=0.500u l=0.130u ng=1
XS2 GN PD VSS VSS sg13_lv_nmos w=0.500u l=0.130u ng=1
XSZ1N GP AZE VCM VSS sg13_lv_nmos w=13.720u l=0.130u ng=7
XSZ1P GP AZEB VCM VDD sg13_lv_pmos w=27.440u l=0.130u ng=14
XSZ2N GN AZE VCM VSS sg13_lv_nmos w=13.720u l=0.130u ng=7
XSZ2P GN AZEB VCM VDD sg13_lv_pmos w=27.440u l=0.130u ng=14
XSL1 LP AZB VCML VDD sg13_lv_pmos w=1.000u l=0.130u ng=1
XSL2 LN AZB VCML VDD sg13_lv_pmos w=1.000u l=0.130u ng=1
XIAZN AZB AZ VSS VSS sg13_lv_nmos w=0.600u l=0.130u ng=1
XIAZP AZB AZ VDD VDD sg13_lv_pmos w=1.200u l=0.130u ng=1
XIAZEN AZEB AZE VSS VSS sg13_lv_nmos w=4.560u l=0.130u ng=3
XIAZEP AZEB AZE VDD VDD sg13_lv_pmos w=9.150u l=0.130u ng=5
XCIN1 GP INP cap_cmim w=12.940u l=12.940u
XCIN2 GN INN cap_cmim w=12.940u l=12.940u
XCOUT1 LP P cap_cmim w=4.030u l=4.030u
XCOUT2 LN N cap_cmim w=4.030u l=4.030u
.ends comparator_preamp
