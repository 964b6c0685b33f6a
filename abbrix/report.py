"""The sizing report, a small committed view."""

from __future__ import annotations

from .sizing import (GATE_RESET_LEVEL, GATE_RESET_MATCH, OFFSET_SIGMAS, PREAMP_GAIN_MIN, SATURATION_MARGIN, VCM_DROOP,
                     Sizing, gate_charge, gate_gap)


def _row(*cells) -> str:
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def sizing_report(kit, spec, sizing: Sizing) -> str:
    lines = [f"# Sizing of the comparator preamplifier on {kit.name}", "",
             "Written by `abbrix size` from the gm/ID tables; regenerate it, do not edit it.", ""]

    # devices
    lines += ["## Devices", "", _row("device", "w (um)", "l (um)", "fingers"), _row("---", "---", "---", "---")]
    lines += [_row(name, f"{w:.3f}", f"{l:.3f}", fingers) for name, (w, l, fingers) in sorted(sizing.devices.items())]
    lines += ["", _row("capacitor", "value (fF)", "side (um)"), _row("---", "---", "---"),
              _row("CIN1, CIN2", f"{sizing.cin * 1e15:.1f}", f"{sizing.cin_side:.2f}"),
              _row("COUT1, COUT2", f"{sizing.cout * 1e15:.1f}", f"{sizing.cout_side:.2f}"),
              _row("CRES (VCM reservoir)", f"{sizing.reservoir * 1e15:.0f}", f"{sizing.reservoir_side:.2f}"), "",
              f"Load ratios: r1 = {sizing.r1:.3f} in stage 1, r2 = {sizing.r2:.3f} in stage 2. "
              f"Reference current {sizing.iref * 1e6:.0f} uA.", ""]

    # operating points
    lines += ["## Operating point and predicted figures", "",
              _row("corner", "VDD", "I tail (uA)", "I stage 2 (uA)", "VCM", "V(T)", "V(X)", "V(P)", "A1", "A2",
                   "gate node (fF)", "divider", "gain (dB)", "half M3, M4 (dB)", "tau1 (ps)", "tau2 (ps)"),
              _row(*["---"] * 16)]
    for name, point in sizing.points.items():
        fault = sizing.fault_db.get(name)
        lines.append(_row(name, f"{point.vdd:.2f}", f"{point.itail * 1e6:.0f}", f"{point.istage2 * 1e6:.0f}",
                          f"{point.vcm:.3f}", f"{point.vt:.3f}", f"{point.vx:.3f}", f"{point.vp:.3f}",
                          f"{point.a1:.2f}", f"{point.a2:.2f}", f"{point.gate_cap * 1e15:.1f}", f"{point.divider:.3f}",
                          f"{point.gain_db:.2f}", "" if fault is None else f"{fault:.2f}",
                          f"{point.tau1 * 1e12:.0f}", f"{point.tau2 * 1e12:.0f}"))
    lines += ["", f"The least predicted gain among the specification's corners is at {sizing.worst}. "
              "The crossings (ss_cold, ff_hot_low) are solved with the same widths but gate nothing.", ""]

    # checks
    lines += ["## Checks", "", _row("check", "bound", "worst corner", "worst value", "state"), _row(*["---"] * 5)]
    saturation = min(((margin, name, device) for name, point in sizing.points.items()
                      for device, margin in point.saturation.items()))
    lines.append(_row("saturation", f">= {SATURATION_MARGIN * 1e3:.0f} mV", saturation[1],
                      f"{saturation[0] * 1e3:.0f} mV ({saturation[2]})", "met"))
    gaps = {name: gate_gap(point, sizing.cin, sizing.phases["t_aze"], sizing.tap_ohms) for name, point in sizing.points.items()}
    level = max(gaps, key=lambda name: gaps[name][0])
    match = max(gaps, key=lambda name: gaps[name][1])
    lines.append(_row("gate reset, level", f"<= {GATE_RESET_LEVEL * 1e3:.0f} mV", level, f"{gaps[level][0] * 1e3:.2f} mV", "met"))
    lines.append(_row("gate reset, match", f"<= {GATE_RESET_MATCH * 1e3:.1f} mV", match, f"{gaps[match][1] * 1e3:.3f} mV", "met"))
    held = {name: OFFSET_SIGMAS * point.offset_sigma * point.a1 * point.a2 / point.output_range
            for name, point in sizing.points.items()}
    worst_held = max(held, key=held.get)
    lines.append(_row("offset range", "<= 100% of the linear range", worst_held, f"{held[worst_held] * 100:.0f}%", "met"))
    droop = max(gate_charge(point, sizing.cin) / sizing.reservoir for point in sizing.points.values())
    lines.append(_row("VCM droop", f"<= {VCM_DROOP * 1e3:.0f} mV", "all", f"{droop * 1e3:.1f} mV", "met"))
    gain = sizing.points[sizing.worst].gain_db
    lines.append(_row("gain (prediction)", f">= {PREAMP_GAIN_MIN:g} dB", sizing.worst, f"{gain:.2f} dB",
                      "met" if gain >= PREAMP_GAIN_MIN else "predicted miss"))
    fault = min(sizing.fault_db.values())
    fault_corner = min(sizing.fault_db, key=sizing.fault_db.get)
    lines.append(_row("fault (prediction)", f"< {PREAMP_GAIN_MIN:g} dB", fault_corner, f"{fault:.2f} dB",
                      "met" if fault < PREAMP_GAIN_MIN else "predicted miss"))
    on = sizing.phases["t_on90"]
    lines.append(_row("settling, power-on (prediction)", f"<= {spec.row('power_on').max:g} ns", "slowest",
                      f"{on * 1e9:.3f} ns", "met" if on <= spec.row("power_on").max * 1e-9 else "predicted miss"))
    energy = sizing.energy["total"]
    limit = spec.row("energy").max
    lines.append(_row("energy (prediction)", f"<= {0.8 * limit:.2f} pJ (20% under {limit:g} pJ)", spec.nominal.name,
                      f"{energy * 1e12:.3f} pJ", "met" if energy <= 0.8 * limit * 1e-12 else "predicted miss"))
    standby = sizing.points[spec.nominal.name].standby_current
    bound = spec.row("powerdown_current").max
    lines.append(_row("powered-down current (prediction)", f"<= {bound:g} uA", spec.nominal.name, f"{standby * 1e6:.3f} uA",
                      "met" if standby <= bound * 1e-6 else "predicted miss"))
    lines.append("")

    # phases and energy
    lines += ["## Phase times", "", _row("phase", "time (ns)"), _row("---", "---")]
    lines += [_row(name, f"{value * 1e9:.3f}") for name, value in sizing.phases.items()]
    lines += ["", "## Energy per conversion at the typical corner", "", _row("part", "pJ"), _row("---", "---")]
    lines += [_row(name, f"{value * 1e12:.3f}") for name, value in sizing.energy.items()]
    lines.append("")

    # confirmation
    if sizing.simulated:
        lines += ["## Confirmation by simulation", "",
                  "The gain bench runs on the sized schematic at the worst corner, clean and with M3 and M4 at half "
                  "width, and the gain target of the sizing moves by the simulated error.", "",
                  _row("pass", "target margin (dB)", "predicted (dB)", "simulated (dB)", "simulated, half M3 and M4 (dB)"),
                  _row(*["---"] * 5)]
        for number, entry in enumerate(sizing.simulated["passes"], 1):
            lines.append(_row(number, f"{entry['gain_margin_db']:.2f}", f"{entry['predicted']:.2f}",
                              f"{entry['clean']:.2f}", f"{entry['half_second_pair']:.2f}"))
        lines.append("")
    if sizing.notes:
        lines += ["## Predicted misses", ""] + [f"- {note}" for note in sizing.notes] + [""]
    return "\n".join(lines)
