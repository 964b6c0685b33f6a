"""Pre-charge sketch: the level a pulsed PMOS leaves on one gate node at each corner, and the charge VCM then
still delivers to the array, against the VCM of each corner from the sizing."""
import sys
sys.path.insert(0, ".")
from study import run, sizing, CORNERS
import re
wpc, ton = sys.argv[1], sys.argv[2]
for corner in ("tt", "ss_hot", "ff_cold", "sf_low", "fs_low", "ss_hot_bcs"):
    folder = f"runs/pc_{corner}"
    run(corner, "", "precharge.sp", folder, params=f"wpc={wpc} ton={ton}")
    level = float(re.search(r"level\s*=\s*([-\d.e+]+)", open(f"{folder}/run.log").read()).group(1))
    p = sizing.points[corner]
    node = p.cin + p.gate_common
    residual = 63 * 2 * node * (p.vcm - level)
    full = 63 * 2 * node * p.vcm
    print(f"{corner:11s} VCM {p.vcm:.3f} pre-charged {level:.3f} residual {residual*1e12:+.2f} pC of {full*1e12:.1f} pC ({residual/full:+.0%})")

# the same gates charged by sharing with a capacitor held at VDD while powered down, the ratio set at tt
tt = sizing.points["tt"]
ratio = tt.vcm / tt.vdd
for corner in ("tt", "ss_hot", "ff_cold", "sf_low", "fs_low", "ss_hot_bcs"):
    p = sizing.points[corner]
    node = p.cin + p.gate_common
    level = ratio * p.vdd
    residual = 63 * 2 * node * (p.vcm - level)
    full = 63 * 2 * node * p.vcm
    print(f"shared {corner:11s} VCM {p.vcm:.3f} pre-charged {level:.3f} residual {residual*1e12:+.2f} pC ({residual/full:+.0%})")
