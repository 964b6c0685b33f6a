"""Fine OTA with push-pull class-AB mirrors onto small devices; boost OTAs whose pairs are skewed in width, so that
each turns its large device on only beyond a dead zone, the source below the reference and the sink above it."""
import sys
from study import run, mos
from t6 import base, U, UP
from t8 import local_bias, v0_reference
from t10 import path
PD, ND_ = 30e-6, 60e-6
def pair(x, out, ref, it, wa, wb, vdd="VDDB", keep=0.0):
    wl, wn = 2 * it / PD, 2 * it / ND_
    kept = [mos(x + "KA", "n", x + "DA", "NB", "VSS", "VSS", U * keep, 0.5),
            mos(x + "KB", "n", x + "DB", "NB", "VSS", "VSS", U * keep, 0.5)] if keep > 0 else []
    return kept + [mos(x + "ET", "n", x + "ET", "NB", "VSS", "VSS", U * it, 0.5),
                   mos(x + "EA", "n", x + "DA", out, x + "ET", "VSS", wa, 0.13),
                   mos(x + "EB", "n", x + "DB", ref, x + "ET", "VSS", wb, 0.13),
                   mos(x + "LA", "p", x + "DA", x + "DA", vdd, vdd, wl, 0.13),
                   mos(x + "LB", "p", x + "DB", x + "DB", vdd, vdd, wl, 0.13),
                   mos(x + "LB2", "p", x + "DN", x + "DB", vdd, vdd, wl, 0.13),
                   mos(x + "ND", "n", x + "DN", x + "DN", "VSS", "VSS", wn, 0.13)]
def driver(p, out, ref, x, source=True, sink=True):
    it, itb, k = p["it"], p["itb"], p["k"]
    keep = p.get("keep", 0.1)
    lines = pair(x + "F", out, ref, it, p["we"], p["we"], keep=keep * it)
    lines += path(x + "F", x + "GP", "p", p["b"] if source else p["bw"], p["is"], p["wfp"], p["n"], out, it)
    lines += path(x + "F", x + "GN", "n", p["b"] if sink else p["bw"], p["is"], p["wfn"], p["n"], out, it)
    if source:
        # the line's side k times wider: the source turns on only below the reference
        lines += pair(x + "S", out, ref, itb, k * p["web"], p["web"], keep=keep * itb)
        lines += path(x + "S", x + "KP", "p", p["bb"], p.get("isb", 0.0), p["wbp"], p["nb"], out, itb)
    if sink:
        lines += pair(x + "K", out, ref, itb, p["web"], k * p["web"], keep=keep * itb)
        lines += path(x + "K", x + "KN", "n", p["bb"], p.get("isb", 0.0), p["wbn"], p["nb"], out, itb)
    return lines
def cell(p, v0=True):
    lines = [".subckt comparator_bias VDDB VSS VBN VCM VCML V0", *base(p), *local_bias(p),
             *driver(p, "VCM", "VCMF", "C", sink=p.get("ks", 0) > 0), f"CRES VCM VSS {p['cres']}"]
    if v0:
        lines += [*v0_reference(p), *driver(p, "V0", "V0F", "V"), f"CRV0 V0 VSS {p['cres0']}"]
    else:
        lines.append("VV0 V0 VSS 0.6")
    lines.append(".ends comparator_bias")
    return "\n".join(lines) + "\n"
DEFAULT = dict(it=0.8e-3, we=200, b=5, bw=1, n=6, **{"is": 0.3e-3}, wfp=150, wfn=75,
               itb=1e-3, web=100, k=3, bb=2, nb=30, wbp=1200, wbn=600, keep=0.1,
               cres=47e-12, cres0=47e-12, i0=10e-6, d0=2e-6)
def params(items):
    p = dict(DEFAULT)
    for item in items:
        key, value = item.split("="); p[key] = float(value)
    return p
if __name__ == "__main__":
    corner, folder = sys.argv[1], sys.argv[2]
    p = params(sys.argv[3:])
    v0 = p.get("v0", 1) > 0
    pr = "v(xbias.cgp) v(xbias.cgn) v(xbias.ckp) v(xbias.vcmf)" + (" v(xbias.vgp) v(xbias.vgn) v(xbias.vkp) v(xbias.vkn) v(xbias.v0f)" if v0 else "")
    print(run(corner, cell(p, v0=v0), "array.sp", folder, probes=pr))
