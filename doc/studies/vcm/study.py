"""Study harness: candidate bias cells against the array fixture and the sized slice."""
import json, sys, time
from pathlib import Path
ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from abbrix import flow, netlist, simulate

kit, spec = flow.load_spec(ROOT, "sg13g2")
sizing = flow.load_sizing(ROOT / "build/sg13g2/sizing.json")
CORNERS = {c.name: c for c in list(spec.corners) + list(spec.crossings())}

def mos(name, kind, d, g, s, b, w, l, ng=None):
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    ng = ng or max(1, round(w / 2.0 + 0.499))
    return f"XM{name} {d} {g} {s} {b} {model} w={w:.3f}u l={l:.3f}u ng={ng}"

def cap(name, top, bottom, value):
    # square MIM of the given value
    import math
    area, fringe = 1.5e-3 * 1e-12, 40e-12 * 1e-6
    count = max(1, math.ceil(value / (area * 70 ** 2)))
    each = value / count
    side = (-4 * fringe + math.sqrt(16 * fringe ** 2 + 4 * area * each)) / (2 * area)
    return "\n".join(f"XC{name}{k} {top} {bottom} cap_cmim w={side:.2f}u l={side:.2f}u" for k in range(count))

def base_bias(out_vcm):
    """The sized replica chain, its VCM node renamed."""
    text = netlist.spice(kit, netlist.bias_cell(sizing))
    lines = [l for l in text.splitlines() if not l.startswith(("*", ".subckt", ".ends", "XCRES"))]
    lines = [l.replace(" VCM ", f" {out_vcm} ") for l in lines]
    lines = [" ".join(out_vcm if w == "VCM" else w for w in l.split()) for l in lines]
    return lines

def run(corner, cell_text, bench, folder, params="", probes="v(pd)"):
    cells = flow.cells_text(kit, sizing, wiring=True)[:1] + [netlist.spice(kit, netlist.phase_driver_cell(kit))
             + netlist.array_load(kit, sizing), flow.timing_text(sizing), cell_text, f".param {params}\n" if params else ""]
    Path(folder).mkdir(parents=True, exist_ok=True)
    filled = Path(folder) / "bench.sp"
    filled.write_text(Path(bench).read_text().replace("{probes}", probes))
    text = simulate.deck(kit, spec, CORNERS[corner], filled, cells)
    started = time.time()
    simulate.run(kit, Path(folder), text, minutes=30)
    return time.time() - started
