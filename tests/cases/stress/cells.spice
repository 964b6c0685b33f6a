* comparator_slice, a stand-in of two transistors and a capacitor
.subckt comparator_slice VDD VSS A
XMA A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMB C A VSS
+ VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCA A C cap_cmim w=5u l=5u
Cw0 A B 1e-15
Rtie0 VSS B 1e15
.ends comparator_slice
