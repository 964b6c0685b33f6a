"""Symmetric OTA: a fine mirror onto a small pass for the loop, and dead-zone boost mirrors onto large devices."""
import sys
from study import run, mos
from t6 import base, U, UP
PD = 30e-6    # A/um, PMOS mirror devices at their greatest current
ND_ = 60e-6   # A/um, NMOS
def local_bias(p):
    return [mos("NBP", "p", "NB", "PB", "VDDB", "VDDB", 10.56, 0.5), mos("NBD", "n", "NB", "NB", "VSS", "VSS", 35.64, 0.5),
            f"CNB NB VSS {p.get('cb', 5e-12)}", f"CPB PB VDDB {p.get('cb', 5e-12)}"]
def driver(p, out, ref, x, sink=False, vdd="VDDB"):
    it, b, bb, n, nb = p["it"], p["b"], p["bb"], p["n"], p["nb"]
    wl, wn = 2 * it / PD, 2 * it / ND_          # unit mirror widths carry the whole tail at most
    lines = [mos(x + "ET", "n", x + "ET", "NB", "VSS", "VSS", U * it, 0.5),
             mos(x + "EA", "n", x + "DA", out, x + "ET", "VSS", p["we"], 0.13),
             mos(x + "EB", "n", x + "DB", ref, x + "ET", "VSS", p["we"], 0.13),
             mos(x + "LA", "p", x + "DA", x + "DA", vdd, vdd, wl, 0.13),
             mos(x + "LB", "p", x + "DB", x + "DB", vdd, vdd, wl, 0.13),
             mos(x + "LB2", "p", x + "DN", x + "DB", vdd, vdd, wl, 0.13),
             mos(x + "ND", "n", x + "DN", x + "DN", "VSS", "VSS", wn, 0.13),
             # fine source: B times (EB - EA) plus a standing sink, into the diode the pass mirrors
             mos(x + "FA", "p", x + "GP", x + "DA", vdd, vdd, b * wl, 0.13),
             mos(x + "FB", "n", x + "GP", x + "DN", "VSS", "VSS", b * wn, 0.13),
             mos(x + "FS", "n", x + "GP", "NB", "VSS", "VSS", U * p["is"], 0.5),
             mos(x + "FD", "p", x + "GP", x + "GP", vdd, vdd, p["wfp"] / n, 0.13),
             mos(x + "FP", "p", out, x + "GP", vdd, vdd, p["wfp"], 0.13),
             # boost source: BB times EB against a dead zone of DZ times the tail
             mos(x + "KB", "n", x + "KP", x + "DN", "VSS", "VSS", bb * wn, 0.13),
             mos(x + "KZ", "p", x + "KP", "PB", vdd, vdd, UP * p["dz"] * it, 0.5),
             mos(x + "KD", "p", x + "KP", x + "KP", vdd, vdd, p["wbp"] / nb, 0.13),
             mos(x + "KP", "p", out, x + "KP", vdd, vdd, p["wbp"], 0.13)]
    if sink:
        lines += [mos(x + "LA3", "p", x + "DM", x + "DA", vdd, vdd, wl, 0.13),
                  mos(x + "NM", "n", x + "DM", x + "DM", "VSS", "VSS", wn, 0.13),
                  # fine sink: B times (EA - EB) plus a standing source, into the diode the NMOS pass mirrors
                  mos(x + "SA", "p", x + "GN", x + "DA", vdd, vdd, b * wl, 0.13),
                  mos(x + "SB", "n", x + "GN", x + "DN", "VSS", "VSS", b * wn, 0.13),
                  mos(x + "SS", "p", x + "GN", "PB", vdd, vdd, UP * p["is"], 0.5),
                  mos(x + "SD", "n", x + "GN", x + "GN", "VSS", "VSS", p["wfn"] / n, 0.13),
                  mos(x + "SN", "n", out, x + "GN", "VSS", "VSS", p["wfn"], 0.13),
                  # boost sink
                  mos(x + "QA", "p", x + "KN", x + "DA", vdd, vdd, bb * wl, 0.13),
                  mos(x + "QZ", "n", x + "KN", "NB", "VSS", "VSS", U * p["dz"] * it, 0.5),
                  mos(x + "QD", "n", x + "KN", x + "KN", "VSS", "VSS", p["wbn"] / nb, 0.13),
                  mos(x + "QN", "n", out, x + "KN", "VSS", "VSS", p["wbn"], 0.13)]
    else:
        lines.append(mos(x + "BL", "n", out, "NB", "VSS", "VSS", U * p["is"] * n, 0.5))
    return lines
def v0_reference(p):
    # a PMOS diode to VSS at a set density, fed from the mirror
    i = p["i0"]
    return [mos("V0P", "p", "V0R", "PB", "VDDB", "VDDB", UP * i, 0.5),
            mos("V0D", "p", "VSS", "VSS", "V0R", "VDDB", i / p["d0"], 0.5),
            f"R0 V0R V0F {p.get('rf', 50e3)}", f"C0 V0F VSS {p.get('cf', 2e-12)}"]
def cell(p, v0=True):
    lines = [".subckt comparator_bias VDDB VSS VBN VCM VCML V0", *base(p), *local_bias(p), *driver(p, "VCM", "VCMF", "C"),
             f"CRES VCM VSS {p['cres']}"]
    if v0:
        q = dict(p, **{k[:-1]: v for k, v in p.items() if k.endswith("0") and k[:-1] in p})
        lines += [*v0_reference(p), *driver(q, "V0", "V0F", "V", sink=True), f"CRV0 V0 VSS {p['cres0']}"]
    else:
        lines.append("VV0 V0 VSS 0.6")
    lines.append(".ends comparator_bias")
    return "\n".join(lines) + "\n"
DEFAULT = dict(it=0.5e-3, b=4, bb=4, n=8, nb=60, we=125, **{"is": 0.25e-3}, wfp=150, wfn=80, dz=3, wbp=500, wbn=250,
               cres=20e-12, cres0=20e-12, i0=10e-6, d0=2e-6, wf=1)
def params(items):
    p = dict(DEFAULT)
    for item in items:
        k, v = item.split("="); p[k] = float(v)
    return p
if __name__ == "__main__":
    corner, folder = sys.argv[1], sys.argv[2]
    bench = "dc.sp" if folder.endswith("dc") else "array.sp"
    p = params(sys.argv[3:])
    print(run(corner, cell(p, v0=p.get("v0", 1) > 0), bench, folder, probes=("v(xbias.cgp) v(xbias.ckp) v(xbias.cdn) v(xbias.cet)" if bench == "dc.sp" else "v(xbias.cgp) v(xbias.ckp) v(xbias.vcmf)")))
