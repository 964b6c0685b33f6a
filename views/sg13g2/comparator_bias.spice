* comparator_bias, written by abbrix from the sizing; edit the sizing, not this file
.subckt comparator_bias VDDB VSS VBN VCM VCML
XMB0 VBN VBN VSS VSS sg13_lv_nmos w=35.640u l=0.500u ng=18
XMB1 PB VBN VSS VSS sg13_lv_nmos w=35.640u l=0.500u ng=18
XMP0 PB PB VDDB VDDB sg13_lv_pmos w=10.560u l=0.500u ng=6
XMP1 VCM PB VDDB VDDB sg13_lv_pmos w=10.560u l=0.500u ng=6
XMP2 RA PB VDDB VDDB sg13_lv_pmos w=10.560u l=0.500u ng=6
XMR1 VCM VCM TR VSS sg13_lv_nmos w=3.380u l=0.130u ng=2
XMRT TR VBN VSS VSS sg13_lv_nmos w=71.280u l=0.500u ng=36
XMRA RA RA VSS VSS sg13_lv_nmos w=2.080u l=0.500u ng=2
XMRB VDDB RA TR VSS sg13_lv_nmos w=13.300u l=0.500u ng=7
XMP3 VCML PB VDDB VDDB sg13_lv_pmos w=10.560u l=0.500u ng=6
XMLC VCML VCML LM VSS sg13_lv_nmos w=5.670u l=0.500u ng=3
XMLD LM LM VSS VSS sg13_lv_nmos w=5.670u l=0.500u ng=3
XCRES1 VCM VSS cap_cmim w=66.700u l=66.700u
XCRES2 VCM VSS cap_cmim w=66.700u l=66.700u
XCRES3 VCM VSS cap_cmim w=66.700u l=66.700u
XCRES4 VCM VSS cap_cmim w=66.700u l=66.700u
XCRES5 VCM VSS cap_cmim w=66.700u l=66.700u
XCRES6 VCM VSS cap_cmim w=66.700u l=66.700u
XCRES7 VCM VSS cap_cmim w=66.700u l=66.700u
XCRESL VCML VSS cap_cmim w=12.860u l=12.860u
.ends comparator_bias
