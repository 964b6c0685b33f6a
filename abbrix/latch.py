"""StrongARM latch and NAND SR latch, sized for the window that the phase table leaves after LAT rises."""

from __future__ import annotations

import math

from . import AbbrixError

LATCH_SCALES = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
LATCH_SPARE = 0.20              # of each window, left after the predicted time
SETTLED_AT_LAT = 0.9            # of the amplified step, held at the preamplifier output when LAT rises
THRESHOLD_DENSITY = 1e-6        # A/um, where a device counts as turned on


def windows(phases):
    """The time from LAT rising to PD rising, and to LAT falling; a missing phase gives not a number."""
    lat = phases.get("t_lat", math.nan)
    return phases.get("t_pd", math.nan) - lat, phases.get("t_latf", math.nan) - lat


def by_corner(figures):
    """The latch's times by corner, from the sizing's latch entry, which also holds the scale."""
    return {name: times for name, times in figures.items() if name != "scale"}


def devices(choices, pair_width, scale):
    """Widths in um of the latch devices, the input pair fixed and the rest at the scale."""
    c = choices
    widths = {"LI1": pair_width, "LI2": pair_width, "LT": c.latch_tail_ratio * pair_width}
    for side in "12":
        widths |= {f"LCN{side}": c.latch_cross_n * scale, f"LCP{side}": c.latch_cross_p * scale,
                   f"LRS{side}": c.latch_reset * scale, f"LRD{side}": c.latch_reset * scale,
                   f"QP{side}": c.sr_p * scale, f"QF{side}": c.sr_p * scale,
                   f"QN{side}": c.sr_n * scale, f"QM{side}": c.sr_n * scale}
    return widths


def pair_width(designer, sl_width):
    """The input pair that fills the latch input share of COUT's load at the typical corner, beside SL's drain."""
    c, tt = designer.choices, designer.spec.nominal
    vcml = c.vcml_fraction * tt.vdd
    pair = designer.bias("nmos", tt.name, designer.lmin, tt.vdd / 2, vgs=vcml)
    switch = designer.bias("pmos", tt.name, designer.lmin, 0.05, tt.vdd - vcml, vgs=tt.vdd)
    room = c.latch_input - (switch.cdb + switch.cgd) * sl_width
    width = room / pair.cgg
    minimum = designer.kit.nmos.wmin * 1e6
    if not width >= minimum:
        raise AbbrixError(f"latch: the latch input share of {c.latch_input * 1e15:.2f} fF leaves "
                          f"{max(room, 0) * 1e15:.2f} fF for the input pair, under one of {minimum:g} um")
    return width


def decision(designer, widths, corner, gain_db):
    """Times from LAT rising at one corner, with the preamplifier's output for the overdrive on the latch inputs.

    The pair first pulls the internal nodes down a threshold, then the output nodes with them until the PMOS of
    the cross-coupled pair turn on. From there the cross-coupled inverters regenerate the difference that the
    pair built up, and the low side must reach half the supply, where the SR latch switches, before PD rises,
    because the falling stage-2 outputs then pull both latch inputs down through COUT. The SR latch takes two
    gate delays after that.
    """
    c, name, vdd, lmin = designer.choices, corner.name, corner.vdd, designer.lmin
    w = widths
    half = vdd / 2
    vcml = c.vcml_fraction * vdd
    overdrive = designer.spec.lsb / 4
    cout = c.cout * designer.kit.cap_scale(corner.cap)
    step = 10 ** (gain_db / 20) * overdrive * SETTLED_AT_LAT * cout / (cout + c.latch_input)

    vtn = designer.vgs_for("nmos", name, lmin, THRESHOLD_DENSITY, half)
    vtp = designer.vgs_for("pmos", name, lmin, THRESHOLD_DENSITY, half)
    pair = designer.bias("nmos", name, lmin, half, vgs=vcml)
    # regeneration starts with both outputs a PMOS threshold below VDD, where the NMOS of the pair carry it
    start = vdd - vtp
    cross_n = designer.bias("nmos", name, lmin, start, vgs=start)
    cross_p = designer.bias("pmos", name, lmin, vtp, vgs=vtp)
    off_n = designer.bias("nmos", name, lmin, half, vgs=0.0)
    off_p = designer.bias("pmos", name, lmin, half, vgs=0.0)

    # nodes of one side
    internal = (pair.cdb + pair.cgd) * w["LI1"] + (cross_n.cgs + cross_n.cdb) * w["LCN1"] + off_p.cdb * w["LRD1"]
    output = (cross_n.cdb + cross_p.cdb) * (w["LCN1"] + w["LCP1"]) / 2 + off_p.cdb * w["LRS1"] \
        + cross_n.cgg * w["LCN2"] + cross_p.cgg * w["LCP2"] \
        + cross_n.cgg * w["QN1"] + cross_p.cgg * w["QP1"] + c.wiring_latch
    current = pair.id * w["LI1"]
    t_int = (internal * vtn + (internal + output) * vtp) / current
    built = pair.gm_id * step * vtp

    gm = cross_n.gm * w["LCN1"] + cross_p.gm * w["LCP1"]
    tau = output / gm
    t_set = t_int + tau * math.log(max(half / built, 1.0))

    # SR latch: Q rises through one PMOS, then QB falls through the two NMOS in series
    on_p = designer.bias("pmos", name, lmin, half, vgs=vdd)
    on_n = designer.bias("nmos", name, lmin, half, vgs=vdd)
    q_node = (off_p.cdb + off_p.cgd) * (w["QP1"] + w["QF1"]) + (off_n.cdb + off_n.cgd) * w["QN1"] \
        + (cross_n.cgg * w["QM2"] + cross_p.cgg * w["QF2"]) + c.latch_load
    rise = q_node * half / (on_p.id * w["QP1"])
    fall = q_node * half / (on_n.id * min(w["QN2"], w["QM2"]) / 2)
    t_decide = t_set + rise + fall
    return {"step": step, "t_int": t_int, "tau": tau, "t_set": t_set, "t_sr": rise + fall, "t_decide": t_decide,
            "output": output, "internal": internal, "q_node": q_node, "current": current}


def energy(designer, widths, figures, vdd):
    """Charge of one decision at VDD: both outputs and internal nodes reset, the SR latch toggling every other
    decision, and the LAT gates."""
    gate = designer.bias("nmos", designer.spec.nominal.name, designer.lmin, vdd / 2, vgs=vdd / 2).cgg
    lat = sum(widths[name] for name in ("LT", "LRS1", "LRS2", "LRD1", "LRD2")) * gate
    switched = 2 * figures["output"] + 2 * figures["internal"] + figures["q_node"] / 2 + lat
    return switched * vdd ** 2


def size(designer, points, phases, sl_width):
    """The smallest scale of the latch that fits both windows with the spare at every corner and crossing.

    Returns the scale, the widths, the figures by corner and the failures, which are those of the fastest scale
    when none fits.
    """
    c = designer.choices
    width = pair_width(designer, sl_width)
    hold, window = windows(phases)
    best = None
    for scale in LATCH_SCALES:
        widths = devices(c, width, scale)
        figures = {name: decision(designer, widths, designer._corner(name), point.gain_db)
                   for name, point in points.items()}
        failures = check(figures, hold, window)
        if not failures:
            return scale, widths, figures, []
        slowest = max(figure["t_decide"] for figure in figures.values())
        if best is None or slowest < best[0]:
            best = (slowest, scale, widths, figures, failures)
    return best[1:]


def check(figures, hold, window) -> list[str]:
    """The latch sets its outputs before PD rises and holds Q before LAT falls, each with the spare."""
    failures = []
    for name, figure in figures.items():
        for key, bound, what in (("t_set", hold, "its outputs past half the supply before PD rises"),
                                 ("t_decide", window, "Q before LAT falls")):
            time = figure.get(key, math.nan)
            if not time <= (1 - LATCH_SPARE) * bound:
                failures.append(f"latch: at {name} it sets {what} only {time * 1e12:.1f} ps after LAT, past "
                                f"{(1 - LATCH_SPARE):.0%} of {bound * 1e12:.0f} ps")
    return failures
