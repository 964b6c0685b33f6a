"""Symmetric OTA into a PMOS diode that the pass mirrors N times; a PMOS follower as bleed and sink."""
import sys
from study import run, mos
U = 35.64 / 50e-6          # um of L=0.5 NMOS per A at VBN
UP = 10.56 / 50e-6         # um of L=0.5 PMOS per A at PB
def base(p):
    ifr = p.get("ifr", 10e-6) if "iq" in p else 0.0
    return [mos("B0", "n", "VBN", "VBN", "VSS", "VSS", 35.64, 0.5), mos("B1", "n", "PB", "VBN", "VSS", "VSS", 35.64, 0.5),
            mos("P0", "p", "PB", "PB", "VDDB", "VDDB", 10.56, 0.5),
            mos("P1", "p", "VCMR", "PB", "VDDB", "VDDB", UP * (50e-6 + ifr), 0.5),
            mos("P2", "p", "RA", "PB", "VDDB", "VDDB", 10.56, 0.5),
            "XMR1 VCMR VCMR TR VSS sg13_lv_nmos w=3.380u l=0.130u ng=2",
            "XMRT TR VBN VSS VSS sg13_lv_nmos w=71.280u l=0.500u ng=36",
            "XMRA RA RA VSS VSS sg13_lv_nmos w=2.080u l=0.500u ng=2",
            "XMRB VDDB RA TR VSS sg13_lv_nmos w=13.300u l=0.500u ng=7",
            "XMP3 VCML PB VDDB VDDB sg13_lv_pmos w=10.560u l=0.500u ng=6",
            "XMLC VCML VCML LM VSS sg13_lv_nmos w=5.670u l=0.500u ng=3",
            "XMLD LM LM VSS VSS sg13_lv_nmos w=5.670u l=0.500u ng=3", "CRL VCML VSS 2p",
            f"RF VCMR VCMF {p.get('rf', 50e3)}", f"CF VCMF VSS {p.get('cf', 2e-12)}"] + ([
            # follower gate: a PMOS diode below the replica at the follower's density
            mos("FR", "p", "VGR", "VGR", "VCMR", "VDDB", p["wf"] * ifr / p["iq"], 0.13),
            mos("FS", "n", "VGR", "VBN", "VSS", "VSS", U * ifr, 0.5),
            f"RG VGR VGF {p.get('rf', 50e3)}", f"CG VGF VSS {p.get('cf', 2e-12)}"] if "iq" in p else [])
def driver(p, out="VCM", ref="VCMF", gate="VGF", x="", vdd="VDDB"):
    it, iq, n, wp, b = p["it"], p["iq"], p["n"], p["wp"], p["b"]
    we, wl, wn = p["we"], p["wl"], p["wn"]     # pair, PMOS mirror unit, NMOS mirror unit
    lines = [mos(x + "ET", "n", x + "ET", "VBN", "VSS", "VSS", U * it, 0.5),
            mos(x + "EA", "n", x + "DA", out, x + "ET", "VSS", we, 0.13),
            mos(x + "EB", "n", x + "DB", ref, x + "ET", "VSS", we, 0.13),
            mos(x + "LA", "p", x + "DA", x + "DA", vdd, vdd, wl, 0.13),
            mos(x + "LB", "p", x + "DB", x + "DB", vdd, vdd, wl, 0.13),
            mos(x + "LA2", "p", x + "G", x + "DA", vdd, vdd, b * wl, 0.13),
            mos(x + "LB2", "p", x + "DN", x + "DB", vdd, vdd, wl, 0.13),
            mos(x + "ND", "n", x + "DN", x + "DN", "VSS", "VSS", wn, 0.13),
            mos(x + "NG", "n", x + "G", x + "DN", "VSS", "VSS", b * wn, 0.13),
            mos(x + "GD", "p", x + "G", x + "G", vdd, vdd, wp / n, 0.13),
            mos(x + "PS", "p", out, x + "G", vdd, vdd, wp, 0.13),
            mos(x + "FB", "p", "VSS", gate, out, vdd, p["wf"], 0.13)]
    if p.get("is", 0) > 0:
        lines.append(mos(x + "GS", "n", x + "G", "VBN", "VSS", "VSS", U * p["is"], 0.5))
    if p.get("cff", 0) > 0:
        lines.append(f"CFF{x} {out} {x}G {p['cff']}")
    return lines
def cell(p):
    lines = [".subckt comparator_bias VDDB VSS VBN VCM VCML V0", *base(p), *driver(p),
             f"CRES VCM VSS {p['cres']}", "VV0 V0 VSS 0.6", ".ends comparator_bias"]
    return "\n".join(lines) + "\n"
DEFAULT = dict(it=1e-3, b=3, we=40, wl=40, wn=20, iq=3e-3, n=5, wp=640, wf=100, cres=20e-12)
def params(items):
    p = dict(DEFAULT)
    for item in items:
        k, v = item.split("="); p[k] = float(v)
    return p
if __name__ == "__main__":
    corner, folder = sys.argv[1], sys.argv[2]
    bench = "dc.sp" if folder.endswith("dc") else "array.sp"
    print(run(corner, cell(params(sys.argv[3:])), bench, folder, probes="v(xbias.g) v(xbias.vcmf) v(xbias.vgf)"))
