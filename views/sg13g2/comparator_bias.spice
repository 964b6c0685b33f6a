* comparator_bias, written by abbrix from the sizing; edit the sizing, not this file
.subckt comparator_bias VDDB VSS VBN VCM VCML V0
XMB0 VBN VBN VSS VSS sg13_lv_nmos w=35.640u l=0.500u ng=18
XMB1 PB VBN VSS VSS sg13_lv_nmos w=35.640u l=0.500u ng=18
XMP0 PB PB VDDB VDDB sg13_lv_pmos w=10.560u l=0.500u ng=6
XMP1 VCMR PB VDDB VDDB sg13_lv_pmos w=10.560u l=0.500u ng=6
XMP2 RA PB VDDB VDDB sg13_lv_pmos w=10.560u l=0.500u ng=6
XMR1 VCMR VCMR TR VSS sg13_lv_nmos w=3.380u l=0.130u ng=2
XMRT TR VBN VSS VSS sg13_lv_nmos w=71.280u l=0.500u ng=36
XMRA RA RA VSS VSS sg13_lv_nmos w=2.080u l=0.500u ng=2
XMRB VDDB RA TR VSS sg13_lv_nmos w=13.300u l=0.500u ng=7
XMP3 VCML PB VDDB VDDB sg13_lv_pmos w=10.560u l=0.500u ng=6
XMLC VCML VCML LM VSS sg13_lv_nmos w=3.200u l=0.500u ng=2
XMLD LM LM VSS VSS sg13_lv_nmos w=3.200u l=0.500u ng=2
XCRESL VCML VSS cap_cmim w=12.860u l=12.860u
XNBP NB PB VDDB VDDB sg13_lv_pmos w=10.560u l=0.500u ng=6
XNBD NB NB VSS VSS sg13_lv_nmos w=35.640u l=0.500u ng=18
XCNB NB VSS cap_cmim w=57.680u l=57.680u
XCPB PB VDDB cap_cmim w=57.680u l=57.680u
XV0P V0R PB VDDB VDDB sg13_lv_pmos w=2.120u l=0.500u ng=2
XV0D VSS VSS V0R VDDB sg13_lv_pmos w=4.860u l=0.500u ng=3
XFC VCMF VSS VCMR VDDB sg13_lv_pmos w=0.150u l=2.000u ng=1
XCFC VCMF VSS cap_cmim w=36.460u l=36.460u
XFV V0F VSS V0R VDDB sg13_lv_pmos w=0.150u l=2.000u ng=1
XCFV V0F VSS cap_cmim w=36.460u l=36.460u
XCFKA CFDA NB VSS VSS sg13_lv_nmos w=28.500u l=0.500u ng=15
XCFKB CFDB NB VSS VSS sg13_lv_nmos w=28.500u l=0.500u ng=15
XCFET CFET NB VSS VSS sg13_lv_nmos w=286.000u l=0.500u ng=143
XCFEA CFDA VCM CFET VSS sg13_lv_nmos w=100.000u l=0.130u ng=50
XCFEB CFDB VCMF CFET VSS sg13_lv_nmos w=100.000u l=0.130u ng=50
XCFLA CFDA CFDA VDDB VDDB sg13_lv_pmos w=26.600u l=0.130u ng=14
XCFLB CFDB CFDB VDDB VDDB sg13_lv_pmos w=26.600u l=0.130u ng=14
XCFLC CFDN CFDB VDDB VDDB sg13_lv_pmos w=26.600u l=0.130u ng=14
XCFND CFDN CFDN VSS VSS sg13_lv_nmos w=13.300u l=0.130u ng=7
XCGPQA CGP CFDA VDDB VDDB sg13_lv_pmos w=133.330u l=0.130u ng=67
XCGPQB CGP CFDN VSS VSS sg13_lv_nmos w=66.640u l=0.130u ng=34
XCGPQS CGP NB VSS VSS sg13_lv_nmos w=106.920u l=0.500u ng=54
XCGPQD CGP CGP VDDB VDDB sg13_lv_pmos w=12.530u l=0.130u ng=7
XCGPQP VCM CGP VDDB VDDB sg13_lv_pmos w=74.860u l=0.130u ng=38
XCGNQA CGN CFDA VDDB VDDB sg13_lv_pmos w=26.600u l=0.130u ng=14
XCGNQB CGN CFDN VSS VSS sg13_lv_nmos w=13.300u l=0.130u ng=7
XCGNQS CGN PB VDDB VDDB sg13_lv_pmos w=31.680u l=0.500u ng=16
XCGNQD CGN CGN VSS VSS sg13_lv_nmos w=6.680u l=0.130u ng=4
XCGNQP VCM CGN VSS VSS sg13_lv_nmos w=40.000u l=0.130u ng=20
XCSKA CSDA NB VSS VSS sg13_lv_nmos w=35.640u l=0.500u ng=18
XCSKB CSDB NB VSS VSS sg13_lv_nmos w=35.640u l=0.500u ng=18
XCSET CSET NB VSS VSS sg13_lv_nmos w=356.210u l=0.500u ng=179
XCSEA CSDA VCM CSET VSS sg13_lv_nmos w=100.000u l=0.130u ng=50
XCSEB CSDB VCMF CSET VSS sg13_lv_nmos w=50.000u l=0.130u ng=25
XCSLA CSDA CSDA VDDB VDDB sg13_lv_pmos w=33.320u l=0.130u ng=17
XCSLB CSDB CSDB VDDB VDDB sg13_lv_pmos w=33.320u l=0.130u ng=17
XCSLC CSDN CSDB VDDB VDDB sg13_lv_pmos w=33.320u l=0.130u ng=17
XCSND CSDN CSDN VSS VSS sg13_lv_nmos w=16.650u l=0.130u ng=9
XCKPQA CKP CSDA VDDB VDDB sg13_lv_pmos w=66.640u l=0.130u ng=34
XCKPQB CKP CSDN VSS VSS sg13_lv_nmos w=33.320u l=0.130u ng=17
XCKPQD CKP CKP VDDB VDDB sg13_lv_pmos w=40.000u l=0.130u ng=20
XCKPQP VCM CKP VDDB VDDB sg13_lv_pmos w=1200.000u l=0.130u ng=600
XVFKA VFDA NB VSS VSS sg13_lv_nmos w=28.500u l=0.500u ng=15
XVFKB VFDB NB VSS VSS sg13_lv_nmos w=28.500u l=0.500u ng=15
XVFET VFET NB VSS VSS sg13_lv_nmos w=286.000u l=0.500u ng=143
XVFEA VFDA V0 VFET VSS sg13_lv_nmos w=100.000u l=0.130u ng=50
XVFEB VFDB V0F VFET VSS sg13_lv_nmos w=100.000u l=0.130u ng=50
XVFLA VFDA VFDA VDDB VDDB sg13_lv_pmos w=26.600u l=0.130u ng=14
XVFLB VFDB VFDB VDDB VDDB sg13_lv_pmos w=26.600u l=0.130u ng=14
XVFLC VFDN VFDB VDDB VDDB sg13_lv_pmos w=26.600u l=0.130u ng=14
XVFND VFDN VFDN VSS VSS sg13_lv_nmos w=13.300u l=0.130u ng=7
XVGPQA VGP VFDA VDDB VDDB sg13_lv_pmos w=80.000u l=0.130u ng=40
XVGPQB VGP VFDN VSS VSS sg13_lv_nmos w=40.000u l=0.130u ng=20
XVGPQS VGP NB VSS VSS sg13_lv_nmos w=106.920u l=0.500u ng=54
XVGPQD VGP VGP VDDB VDDB sg13_lv_pmos w=12.530u l=0.130u ng=7
XVGPQP V0 VGP VDDB VDDB sg13_lv_pmos w=74.860u l=0.130u ng=38
XVGNQA VGN VFDA VDDB VDDB sg13_lv_pmos w=80.000u l=0.130u ng=40
XVGNQB VGN VFDN VSS VSS sg13_lv_nmos w=40.000u l=0.130u ng=20
XVGNQS VGN PB VDDB VDDB sg13_lv_pmos w=31.680u l=0.500u ng=16
XVGNQD VGN VGN VSS VSS sg13_lv_nmos w=6.680u l=0.130u ng=4
XVGNQP V0 VGN VSS VSS sg13_lv_nmos w=40.000u l=0.130u ng=20
XVSKA VSDA NB VSS VSS sg13_lv_nmos w=35.640u l=0.500u ng=18
XVSKB VSDB NB VSS VSS sg13_lv_nmos w=35.640u l=0.500u ng=18
XVSET VSET NB VSS VSS sg13_lv_nmos w=356.210u l=0.500u ng=179
XVSEA VSDA V0 VSET VSS sg13_lv_nmos w=100.000u l=0.130u ng=50
XVSEB VSDB V0F VSET VSS sg13_lv_nmos w=50.000u l=0.130u ng=25
XVSLA VSDA VSDA VDDB VDDB sg13_lv_pmos w=33.320u l=0.130u ng=17
XVSLB VSDB VSDB VDDB VDDB sg13_lv_pmos w=33.320u l=0.130u ng=17
XVSLC VSDN VSDB VDDB VDDB sg13_lv_pmos w=33.320u l=0.130u ng=17
XVSND VSDN VSDN VSS VSS sg13_lv_nmos w=16.650u l=0.130u ng=9
XVKPQA VKP VSDA VDDB VDDB sg13_lv_pmos w=66.640u l=0.130u ng=34
XVKPQB VKP VSDN VSS VSS sg13_lv_nmos w=33.320u l=0.130u ng=17
XVKPQS VKP NB VSS VSS sg13_lv_nmos w=14.240u l=0.500u ng=8
XVKPQD VKP VKP VDDB VDDB sg13_lv_pmos w=40.000u l=0.130u ng=20
XVKPQP V0 VKP VDDB VDDB sg13_lv_pmos w=1200.000u l=0.130u ng=600
XVKKA VKDA NB VSS VSS sg13_lv_nmos w=35.640u l=0.500u ng=18
XVKKB VKDB NB VSS VSS sg13_lv_nmos w=35.640u l=0.500u ng=18
XVKET VKET NB VSS VSS sg13_lv_nmos w=356.210u l=0.500u ng=179
XVKEA VKDA V0 VKET VSS sg13_lv_nmos w=50.000u l=0.130u ng=25
XVKEB VKDB V0F VKET VSS sg13_lv_nmos w=100.000u l=0.130u ng=50
XVKLA VKDA VKDA VDDB VDDB sg13_lv_pmos w=33.320u l=0.130u ng=17
XVKLB VKDB VKDB VDDB VDDB sg13_lv_pmos w=33.320u l=0.130u ng=17
XVKLC VKDN VKDB VDDB VDDB sg13_lv_pmos w=33.320u l=0.130u ng=17
XVKND VKDN VKDN VSS VSS sg13_lv_nmos w=16.650u l=0.130u ng=9
XVKNQA VKN VKDA VDDB VDDB sg13_lv_pmos w=66.640u l=0.130u ng=34
XVKNQB VKN VKDN VSS VSS sg13_lv_nmos w=33.320u l=0.130u ng=17
XVKNQS VKN PB VDDB VDDB sg13_lv_pmos w=4.230u l=0.500u ng=3
XVKNQD VKN VKN VSS VSS sg13_lv_nmos w=20.000u l=0.130u ng=10
XVKNQP V0 VKN VSS VSS sg13_lv_nmos w=600.000u l=0.130u ng=300
XCRES1 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES2 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES3 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES4 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES5 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES6 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES7 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES8 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES9 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES10 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES11 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES12 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES13 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES14 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES15 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES16 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES17 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES18 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES19 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES20 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES21 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES22 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES23 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES24 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES25 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES26 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES27 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES28 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES29 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES30 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES31 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES32 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES33 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES34 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES35 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES36 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES37 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES38 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES39 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES40 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES41 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES42 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES43 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES44 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES45 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES46 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES47 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES48 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES49 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES50 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES51 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES52 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES53 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES54 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES55 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES56 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES57 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES58 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES59 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES60 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES61 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES62 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES63 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES64 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES65 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES66 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES67 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES68 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES69 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES70 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES71 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES72 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES73 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES74 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES75 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES76 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES77 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES78 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES79 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES80 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES81 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES82 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES83 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES84 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES85 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES86 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES87 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES88 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES89 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES90 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES91 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES92 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES93 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES94 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES95 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES96 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES97 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES98 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES99 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES100 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES101 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES102 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES103 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES104 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES105 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES106 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES107 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES108 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES109 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES110 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES111 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES112 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES113 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES114 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES115 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES116 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES117 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES118 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES119 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES120 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES121 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES122 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES123 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES124 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES125 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES126 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES127 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES128 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES129 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES130 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES131 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES132 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES133 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES134 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES135 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES136 VCM VSS cap_cmim w=69.700u l=69.700u
XCRES137 VCM VSS cap_cmim w=69.700u l=69.700u
XCRV01 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV02 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV03 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV04 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV05 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV06 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV07 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV08 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV09 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV010 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV011 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV012 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV013 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV014 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV015 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV016 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV017 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV018 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV019 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV020 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV021 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV022 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV023 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV024 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV025 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV026 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV027 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV028 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV029 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV030 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV031 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV032 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV033 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV034 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV035 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV036 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV037 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV038 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV039 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV040 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV041 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV042 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV043 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV044 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV045 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV046 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV047 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV048 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV049 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV050 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV051 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV052 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV053 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV054 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV055 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV056 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV057 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV058 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV059 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV060 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV061 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV062 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV063 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV064 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV065 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV066 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV067 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV068 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV069 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV070 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV071 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV072 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV073 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV074 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV075 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV076 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV077 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV078 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV079 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV080 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV081 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV082 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV083 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV084 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV085 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV086 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV087 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV088 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV089 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV090 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV091 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV092 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV093 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV094 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV095 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV096 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV097 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV098 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV099 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0100 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0101 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0102 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0103 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0104 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0105 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0106 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0107 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0108 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0109 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0110 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0111 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0112 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0113 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0114 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0115 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0116 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0117 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0118 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0119 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0120 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0121 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0122 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0123 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0124 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0125 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0126 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0127 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0128 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0129 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0130 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0131 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0132 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0133 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0134 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0135 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0136 V0 VSS cap_cmim w=69.700u l=69.700u
XCRV0137 V0 VSS cap_cmim w=69.700u l=69.700u
.ends comparator_bias
