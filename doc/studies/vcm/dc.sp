* dc: the bias cell with VCM forced, pass current against VCM
VDDB vddb 0 {vdd}
IREF vddb vbn {iref}
VCMF vcm 0 0.8
XBIAS vddb 0 vbn vcm vcml v0 comparator_bias
.control
dc VCMF 0.3 1.0 0.05
let ipass = -i(VCMF)
let idd = -i(VDDB)
print v(vcm) ipass idd {probes}
.endc
.end
