"""The sizing report, a small committed view."""

from __future__ import annotations

from . import latch as latches
from .latch import LATCH_SPARE
from .sizing import (ENERGY_SPARE, GATE_RESET_LEVEL, INPUT_SETTLED, LOOP_GAIN_MAX, OFFSET_SIGMAS, PERIOD_SPARE,
                     OFFSET_BUDGET, PLATE_RESET_LEVEL, SATURATION_MARGIN, SLICES, VCM_BACK, VCM_DROOP, Sizing,
                     array_gaps, array_taps, check_period, check_phase_order, conversion_end, greatest, input_time,
                     least, mim_capacitance, offset_budget, reset_gap, thresholds, vcm_recovery, vcm_sag)


def _row(*cells) -> str:
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def _state(met: bool, miss: str = "predicted miss") -> str:
    """A comparison with a figure that is not a number is false, so it reads as a miss."""
    return "met" if met else miss


def _mims(kit, sizing, name):
    side, count = sizing.caps[name]
    return count * mim_capacitance(kit, side)


def _latch(sizing: Sizing) -> list[str]:
    if "scale" not in sizing.latch:
        return ["## Latch", "", "The sizing gives no figures of the latch, so its check fails.", ""]
    hold, window = latches.windows(sizing.phases)
    lines = ["## Latch", "",
             f"The StrongARM latch and the SR latch are drawn at {sizing.latch['scale']:g} times the kit's unit widths, the "
             f"least that sets both latch outputs past half the supply within {1 - LATCH_SPARE:.0%} of the "
             f"{hold * 1e12:.0f} ps from LAT to PD, and holds Q within {1 - LATCH_SPARE:.0%} of the "
             f"{window * 1e12:.0f} ps from LAT rising to LAT falling, at every corner and crossing. The latch input step "
             "is the predicted gain times a quarter LSB, 90% settled, through COUT onto the latch input.", "",
             _row("corner", "input step (mV)", "pair current (uA)", "integration (ps)", "tau (ps)", "outputs set (ps)",
                  "SR latch (ps)", "Q held (ps)", "state"), _row(*["---"] * 9)]
    for name, figures in latches.by_corner(sizing.latch).items():
        met = not latches.check({name: figures}, hold, window)
        lines.append(_row(name, f"{figures['step'] * 1e3:.1f}", f"{figures['current'] * 1e6:.0f}",
                          f"{figures['t_int'] * 1e12:.0f}", f"{figures['tau'] * 1e12:.0f}",
                          f"{figures['t_set'] * 1e12:.0f}", f"{figures['t_sr'] * 1e12:.0f}",
                          f"{figures['t_decide'] * 1e12:.0f}", _state(met, "fails")))
    return lines + [""]


def sizing_report(kit, spec, sizing: Sizing) -> str:
    lines = [f"# Sizing of the comparator slice on {kit.name}", "",
             "Written by `abbrix size` from the gm/ID tables; regenerate it, do not edit it.", ""]

    # devices
    lines += ["## Devices", "", _row("device", "w (um)", "l (um)", "fingers"), _row("---", "---", "---", "---")]
    lines += [_row(name, f"{w:.3f}", f"{l:.3f}", fingers) for name, (w, l, fingers) in sorted(sizing.devices.items())]
    lines += ["", _row("capacitor", "value (fF)", "side (um)"), _row("---", "---", "---"),
              _row("CIN1, CIN2", f"{sizing.cin * 1e15:.1f}", f"{sizing.cin_side:.2f}"),
              _row("COUT1, COUT2", f"{sizing.cout * 1e15:.1f}", f"{sizing.cout_side:.2f}"),
              _row("CRES (VCM reservoir)", f"{sizing.reservoir * 1e15:.0f}", f"{sizing.reservoir_side:.2f}"),
              *[_row(f"{name} ({what})", f"{_mims(kit, sizing, name) * 1e15:.0f}", f"{sizing.caps[name][0]:.2f}")
                for name, what in (("CRV0", "V0 reservoir"), ("CFC", "VCM reference filter"),
                                   ("CFV", "V0 reference filter"), ("CNB", "drivers' bias line"),
                                   ("CPB", "PMOS mirror line")) if name in sizing.caps], "",
              f"Load ratios: r1 = {sizing.r1:.3f} in stage 1, r2 = {sizing.r2:.3f} in stage 2. "
              f"Reference current {sizing.iref * 1e6:.0f} uA.", ""]

    # operating points
    lines += ["## Operating point and predicted figures", "",
              _row("corner", "VDD", "I tail (uA)", "I stage 2 (uA)", "VCM", "V0", "SZ lift (mV)", "V(TAIL)", "V(X)", "V(P)",
                   "A1", "A2", "gate node (fF)", "divider", "gain (dB)", "half M3, M4 (dB)", "tau1 (ps)", "tau2 (ps)"),
              _row(*["---"] * 18)]
    for name, point in sizing.points.items():
        fault = sizing.fault_db.get(name)
        lines.append(_row(name, f"{point.vdd:.2f}", f"{point.itail * 1e6:.0f}", f"{point.istage2 * 1e6:.0f}",
                          f"{point.vcm:.3f}", f"{point.v0_reference:.3f}", f"{point.injection * 1e3:.0f}", f"{point.vtail:.3f}", f"{point.vx:.3f}",
                          f"{point.vp:.3f}",
                          f"{point.a1:.2f}", f"{point.a2:.2f}", f"{point.gate_cap * 1e15:.1f}", f"{point.divider:.3f}",
                          f"{point.gain_db:.2f}", "" if fault is None else f"{fault:.2f}",
                          f"{point.tau1 * 1e12:.0f}", f"{point.tau2 * 1e12:.0f}"))
    lines += ["", f"The least predicted gain among the corners that set the sizing is at {sizing.worst}. "
              "The crossings (ss_cold, ff_hot_low) are solved with the same widths and set no phase. ss_cold is also a "
              "corner of the specification, where sign-off runs the benches, but the sizing does not set its "
              "phases for it, because the plain transmission gates are nearly off there and would stretch the "
              "conversion several times over. The checks that protect the circuit hold at the crossings too, except "
              "the reset and input-switch checks, whose misses there are listed below, and the predicted rows are "
              "judged at the other corners only. The SZ lift is "
              "the charge that SZ leaves on the gates as it opens, over the gate node.", ""]

    # checks
    lines += ["## Checks", "", _row("check", "bound", "worst corner", "worst value", "state"), _row(*["---"] * 5)]
    names = list(sizing.points)
    margins = {(name, device): margin for name, point in sizing.points.items()
               for device, margin in point.saturation.items()}
    corner, device = least(margins, list(margins))
    lines.append(_row("saturation", f">= {SATURATION_MARGIN * 1e3:.0f} mV", corner,
                      f"{margins[corner, device] * 1e3:.0f} mV ({device})",
                      _state(margins[corner, device] >= SATURATION_MARGIN, "fails")))
    taps = thresholds(spec)
    listed = [corner.name for corner in spec.sized if corner.name in sizing.points]
    crossings = [name for name in names if name not in listed]
    window = sizing.phases["t_lat"] - sizing.phases["t_amp"]
    judged = [("", listed, "fails")] + ([(", crossings", crossings, "misses")] if crossings else [])
    for label, chosen, miss in judged:
        gaps = {(name, k): reset_gap(sizing.points[name], k, vref, sizing.tap_ohms, sizing.v0, sizing.phases["t_tap"],
                                     sizing.phases["t_aze"])
                for name in chosen for k, vref in taps.items()}
        keys = list(gaps)
        for what, index, bound, unit, digits in (("plates", 0, PLATE_RESET_LEVEL, "VREF", 3),
                                                 ("gates", 1, GATE_RESET_LEVEL, "VCM", 2)):
            corner, k = greatest({key: gap[index] for key, gap in gaps.items()}, keys)
            lines.append(_row(f"reset, {what} from {unit}{label}", f"<= {bound * 1e3:g} mV", f"{corner}, threshold {k}",
                              f"{gaps[corner, k][index] * 1e3:.{digits}f} mV", _state(gaps[corner, k][index] <= bound, miss)))
        needs = {(name, k): input_time(sizing.points[name], k, sizing.tap_ohms) for name in chosen for k in taps}
        corner, k = greatest(needs, list(needs))
        lines.append(_row(f"input switch, {INPUT_SETTLED:.0%} of the step{label}", f"<= {window * 1e12:.0f} ps amplify window",
                          f"{corner}, threshold {k}", f"{needs[corner, k] * 1e12:.0f} ps",
                          _state(needs[corner, k] <= window, miss)))
    held = {name: OFFSET_SIGMAS * point.offset_sigma * point.a1 * point.a2 / point.output_range
            for name, point in sizing.points.items()}
    worst_held = greatest(held, names)
    lines.append(_row("offset range", "<= 100% of the linear range on one side", worst_held,
                      f"{held[worst_held] * 100:.0f}%", _state(held[worst_held] <= 1, "fails")))
    loops = {name: point.loop_gain for name, point in sizing.points.items()}
    worst_loop = greatest(loops, names)
    lines.append(_row(f"stage-1 loop gain, {OFFSET_SIGMAS:g} sigma", f"<= {LOOP_GAIN_MAX:g}", worst_loop,
                      f"{loops[worst_loop]:.3f}", _state(loops[worst_loop] <= LOOP_GAIN_MAX, "fails")))
    sags = {name: vcm_sag(point, sizing.reservoir) for name, point in sizing.points.items()}
    worst_sag = greatest(sags, names)
    lines.append(_row("VCM droop", f"<= {VCM_DROOP * 1e3:.0f} mV with {SLICES} slices", worst_sag,
                      f"{sags[worst_sag] * 1e3:.1f} mV", _state(sags[worst_sag] <= VCM_DROOP, "misses")))
    backs = {name: vcm_recovery(point, sizing.reservoir) for name, point in sizing.points.items()}
    worst_back = greatest(backs, names)
    lines.append(_row("VCM droop, back within {:g} mV".format(VCM_BACK * 1e3), f"<= {spec.period * 1e9:g} ns (the period)",
                      worst_back, f"{backs[worst_back] * 1e9:.2f} ns", _state(backs[worst_back] <= spec.period, "misses")))
    end, room = conversion_end(sizing.phases), (1 - PERIOD_SPARE) * spec.period
    lines.append(_row("phase order", "in order", "slowest", "", _state(not check_phase_order(sizing.phases), "fails")))
    lines.append(_row("conversion in the period", f"end <= {room * 1e9:.2f} ns", "slowest", f"{end * 1e9:.3f} ns",
                      _state(not check_period(sizing.phases, spec.period), "misses")))
    listed = [corner.name for corner in spec.sized if corner.name in sizing.points]
    gaps = {(name, k): gap[0] for name in listed
            for k, gap in array_gaps(sizing.points[name], sizing.phases, spec, sizing.tap_ohms, sizing.v0).items()}
    corner, k = greatest(gaps, list(gaps))
    lines.append(_row("reset, plates from the ideal tap on the loaded ladder", f"<= {PLATE_RESET_LEVEL * 1e3:g} mV",
                      f"{corner}, threshold {k}", f"{gaps[corner, k] * 1e3:.2f} mV",
                      _state(gaps[corner, k] <= PLATE_RESET_LEVEL, "misses")))
    budgets = {name: offset_budget(sizing.points[name], sizing.phases, spec, sizing.tap_ohms, sizing.v0)
               for name in listed}
    worst_budget = greatest({name: parts["total"] for name, parts in budgets.items()}, listed)
    lines.append(_row("offset budget", f"<= {OFFSET_BUDGET * 1e3:g} mV", worst_budget,
                      f"{budgets[worst_budget]['total'] * 1e3:.2f} mV",
                      _state(budgets[worst_budget]["total"] <= OFFSET_BUDGET, "misses")))

    limit = spec.row("gain").min
    gain = sizing.points[sizing.worst].gain_db
    lines.append(_row("gain (prediction)", f">= {limit:g} dB", sizing.worst, f"{gain:.2f} dB", _state(gain >= limit)))
    listed = list(sizing.fault_db)
    fault_corner = least(sizing.fault_db, listed)
    fault = sizing.fault_db[fault_corner]
    lines.append(_row("fault (prediction)", f"< {limit:g} dB", fault_corner, f"{fault:.2f} dB", _state(fault < limit)))
    on, bound = sizing.phases["t_on90"], spec.row("power_on").max
    lines.append(_row("settling, power-on (prediction)", f"<= {bound:g} ns", "slowest", f"{on * 1e9:.3f} ns",
                      _state(on <= bound * 1e-9)))
    energy, bound = sizing.energy["total"], spec.row("energy").max
    spared = (1 - ENERGY_SPARE) * bound
    lines.append(_row("energy (prediction)", f"<= {spared:.2f} pJ ({ENERGY_SPARE:.0%} under {bound:g} pJ)",
                      spec.nominal.name, f"{energy * 1e12:.3f} pJ", _state(energy <= spared * 1e-12)))
    standby, bound = sizing.points[spec.nominal.name].standby_current, spec.row("powerdown_current").max
    lines.append(_row("powered-down current (prediction)", f"<= {bound:g} uA", spec.nominal.name,
                      f"{standby * 1e6:.3f} uA", _state(standby <= bound * 1e-6)))
    lines.append("")

    # offset budget, by part
    lines += ["## Offset budget", "",
              "Input-referred, in mV. The first three parts are random and add in quadrature, the last two are "
              "systematic and add linearly. The tap's deviation is the worst of thresholds 1, 32 and 63 at LAT, with "
              "every slice of the array switching on the 64-segment ladder.", "",
              _row("corner", "unstored raw offset", "reset residue", "SZ injection", "previous decision",
                   "tap at LAT", "total"), _row(*["---"] * 7)]
    for name, parts in budgets.items():
        lines.append(_row(name, *(f"{parts[key] * 1e3:.3f}" for key in ("unstored", "residue", "injection", "previous",
                                                                        "tap", "total"))))
    worst_taps = {name: float(abs(array_taps(sizing.points[name], sizing.phases, spec, [sizing.phases["t_lat"]],
                                             sizing.tap_ohms, sizing.v0)).max()) for name in listed}
    corner = greatest(worst_taps, listed)
    lines += ["", f"Over all 63 taps, the largest deviation at LAT is {worst_taps[corner] * 1e3:.1f} mV, at {corner}.", ""]

    # phases and energy
    lines += _latch(sizing)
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
