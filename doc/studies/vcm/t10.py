"""Two OTAs on one line: a narrow, high-gain pair drives the fine push-pull path onto small devices, a wide-range
pair drives the boost push-pull path with a dead zone onto large devices."""
import sys
from study import run, mos
from t6 import base, U, UP
from t8 import local_bias, v0_reference
PD, ND_ = 30e-6, 60e-6
def pair(x, out, ref, it, we, le=0.13, vdd="VDDB", keep=0.0):
    wl, wn = 2 * it / PD, 2 * it / ND_
    kept = [mos(x + "KA", "n", x + "DA", "NB", "VSS", "VSS", U * keep, 0.5),
            mos(x + "KB", "n", x + "DB", "NB", "VSS", "VSS", U * keep, 0.5)] if keep > 0 else []
    return kept + [mos(x + "ET", "n", x + "ET", "NB", "VSS", "VSS", U * it, 0.5),
            mos(x + "EA", "n", x + "DA", out, x + "ET", "VSS", we, le),
            mos(x + "EB", "n", x + "DB", ref, x + "ET", "VSS", we, le),
            mos(x + "LA", "p", x + "DA", x + "DA", vdd, vdd, wl, 0.13),
            mos(x + "LB", "p", x + "DB", x + "DB", vdd, vdd, wl, 0.13),
            mos(x + "LB2", "p", x + "DN", x + "DB", vdd, vdd, wl, 0.13),
            mos(x + "ND", "n", x + "DN", x + "DN", "VSS", "VSS", wn, 0.13)]
def path(x, node, kind, ratio, offset, wpass, n, out, it, vdd="VDDB"):
    """Diode at node fed by ratio times the pair's difference, plus offset (positive: standing current into the
    diode, negative: dead zone); the PMOS diode sources, the NMOS diode sinks."""
    wl, wn = 2 * it / PD, 2 * it / ND_
    lines = [mos(node + "QA", "p", node, x + "DA", vdd, vdd, ratio * wl, 0.13),
             mos(node + "QB", "n", node, x + "DN", "VSS", "VSS", ratio * wn, 0.13)]
    if kind == "p":
        if offset > 0:
            lines.append(mos(node + "QS", "n", node, "NB", "VSS", "VSS", U * offset, 0.5))
        elif offset < 0:
            lines.append(mos(node + "QS", "p", node, "PB", vdd, vdd, UP * -offset, 0.5))
        lines += [mos(node + "QD", "p", node, node, vdd, vdd, wpass / n, 0.13),
                  mos(node + "QP", "p", out, node, vdd, vdd, wpass, 0.13)]
    else:
        if offset > 0:
            lines.append(mos(node + "QS", "p", node, "PB", vdd, vdd, UP * offset, 0.5))
        elif offset < 0:
            lines.append(mos(node + "QS", "n", node, "NB", "VSS", "VSS", U * -offset, 0.5))
        lines += [mos(node + "QD", "n", node, node, "VSS", "VSS", wpass / n, 0.13),
                  mos(node + "QN", "n", out, node, "VSS", "VSS", wpass, 0.13)]
    return lines
def driver(p, out, ref, x, v0=False):
    it, itb = p["it"], p["itb"]
    dz = -p["dz"] * p["bb"] * itb / 2
    lines = pair(x + "F", out, ref, it, p.get("we0", p["we"]) if v0 else p["we"], keep=p.get("keep", 0) * it)
    lines += path(x + "F", x + "GP", "p", p.get("bv", p["b"]) if v0 else p["b"], p["is"], p["wfp"], p["n"], out, it)
    if p.get("pp", 1) > 0:
        lines += path(x + "F", x + "GN", "n", p.get("bvs", p["b"]) if v0 else p.get("bs", p["b"]), p["is"], p["wfn"], p["n"], out, it)
    else:
        lines.append(mos(x + "BL", "n", out, "NB", "VSS", "VSS", U * p["is"] * p["n"] * p.get("bleed", 1), 0.5))
    if itb > 0:
        lines += pair(x + "K", out, ref, itb, p.get("web0", p["web"]) if v0 else p["web"], p.get("leb", 0.13), keep=p.get("keep", 0) * itb)
        if not v0 or p.get("kp0", 1) > 0:
            lines += path(x + "K", x + "KP", "p", p["bb"], dz, p["wbp"], p["nb"], out, itb)
        if v0 or p.get("ks", 1) > 0:
            lines += path(x + "K", x + "KN", "n", p["bb"], dz, p["wbn"], p["nb"], out, itb)
    return lines
def cell(p, v0=True):
    lines = [".subckt comparator_bias VDDB VSS VBN VCM VCML V0", *base(p), *local_bias(p), *driver(p, "VCM", "VCMF", "C"),
             f"CRES VCM VSS {p['cres']}"]
    if v0:
        lines += [*v0_reference(p), *driver(p, "V0", "V0F", "V", v0=True), f"CRV0 V0 VSS {p['cres0']}"]
    else:
        lines.append("VV0 V0 VSS 0.6")
    lines.append(".ends comparator_bias")
    return "\n".join(lines) + "\n"
DEFAULT = dict(it=0.3e-3, b=4, n=8, we=75, **{"is": 0.125e-3}, wfp=75, wfn=40,
               itb=0.5e-3, bb=2, nb=45, web=10, dz=0.3, wbp=600, wbn=300,
               cres=47e-12, cres0=47e-12, i0=10e-6, d0=2e-6)
def params(items):
    p = dict(DEFAULT)
    for item in items:
        k, v = item.split("="); p[k] = float(v)
    return p
if __name__ == "__main__":
    corner, folder = sys.argv[1], sys.argv[2]
    bench = "dc.sp" if folder.endswith("dc") else "array.sp"
    p = params(sys.argv[3:])
    pr = "v(xbias.cgp) v(xbias.vcmf)" + (" v(xbias.ckp)" if p["itb"] > 0 else "") + (" v(xbias.cgn)" if p.get("pp", 1) > 0 else "") + (" v(xbias.vgp) v(xbias.vgn) v(xbias.vkn) v(xbias.v0f)" if p.get("v0", 1) > 0 else "")
    print(run(corner, cell(p, v0=p.get("v0", 1) > 0), bench, folder, probes=pr))
