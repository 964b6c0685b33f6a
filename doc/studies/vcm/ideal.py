"""Behavioural driver: a lagged, clipped transconductor from VDDB onto the reservoir, to set the targets."""
import sys
from study import run
def cell(cres, gm, imax, lag, level=None):
    return f"""
.subckt comparator_bias VDDB VSS VBN VCM VCML V0
* VBN and VCML as sized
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
XMLC VCML VCML LM VSS sg13_lv_nmos w=5.670u l=0.500u ng=3
XMLD LM LM VSS VSS sg13_lv_nmos w=5.670u l=0.500u ng=3
CRL VCML VSS 2p
CR VCMR VSS 2p
* error, lagged
BE G VSS V={gm}*(0.85-V(VCM))
RG G H 1k
CG H VSS {{{lag}/1e3}}
BP VDDB VCM I=min({imax}, max(0, V(H)+1m))
RB VCM VSS 100k
CRES VCM VSS {cres}
VV0 V0 VSS 0.6
.ends comparator_bias
"""
corner, cres, gm, imax, lag, folder = sys.argv[1], *sys.argv[2:6], sys.argv[6]
print(run(corner, cell(cres, gm, imax, lag), "array.sp", folder, probes="v(xbias.h) v(xbias.vcmr)"))
