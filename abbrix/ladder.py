"""The reference ladder with every slice of the array switched onto it, as a linear network.

Each of the 63 taps carries one slice, two plates on their switches. The ladder itself holds no charge, so
between t_pd and the next t_tap every tap is back at its ideal level and each conversion starts afresh. From
t_tap the plates leave V0 for their taps, SZ still holding the gates, so a plate carries CIN and its own
capacitance. Once AZE falls each gate floats and the plate sees CIN in series with the gate node. When AMP
rises the positive plates leave for VIN, and the negative plates stay on their taps until t_pd.
"""

from __future__ import annotations

import math

import numpy as np

SEGMENTS = 64


def tap_levels(vrefl, lsb):
    return vrefl + lsb * np.arange(1, SEGMENTS)


def switch_ohms(point, levels, vrefl, lsb):
    """The VREF switch at each tap, interpolated between the judged thresholds."""
    known = sorted((int(k), ohms) for k, ohms in point.ref_ohms.items())
    taps = np.array([k for k, _ in known], float)
    return np.interp(np.arange(1, SEGMENTS), taps, [ohms for _, ohms in known])


def _stretch(capacitance, conductance_pp, conductance_pt, conductance_tt, start, times):
    """Plate errors after the given times, with every tap an algebraic node of the ladder."""
    reduced = conductance_pp - conductance_pt @ np.linalg.solve(conductance_tt, conductance_pt.T)
    scale = 1 / np.sqrt(capacitance)
    symmetric = scale[:, None] * reduced * scale[None, :]
    rates, vectors = np.linalg.eigh((symmetric + symmetric.T) / 2)
    weights = vectors.T @ (start / scale)
    return (scale[:, None] * (vectors @ (weights[:, None] * np.exp(-np.outer(rates, times))))).T


def array_taps(point, phases, v0, tap_ohms, vrefl, lsb, times, lift=0.0, kick=0.0):
    """Deviation of every tap from its ideal level (rows: times, columns: taps 1 to 63), with the slice's
    phases in the steady state. tap_ohms is the resistance seen from the middle tap; lift is what the gates'
    rise left on each plate at t_tap, and kick the plates' jump when SZ opens."""
    times = np.atleast_1d(np.asarray(times, float))
    needed = (point.cin, point.plate_cap, point.gate_common, tap_ohms, v0, vrefl, lsb, lift, kick,
              *(phases.get(name, math.nan) for name in ("t_tap", "t_aze", "t_amp", "t_pd")))
    if not all(math.isfinite(value) for value in needed) or not point.ref_ohms:
        return np.full((times.size, SEGMENTS - 1), math.nan)
    t_tap, t_aze, t_amp, t_pd = (phases[name] for name in ("t_tap", "t_aze", "t_amp", "t_pd"))
    if not 0 < t_tap < t_aze < t_amp < t_pd:
        return np.full((times.size, SEGMENTS - 1), math.nan)

    count = SEGMENTS - 1
    levels = tap_levels(vrefl, lsb)
    segment = 4 * tap_ohms / SEGMENTS
    ohms = np.concatenate([switch_ohms(point, levels, vrefl, lsb)] * 2)     # positive plates, then negative
    owner = np.concatenate([np.arange(count)] * 2)

    ladder = np.diag(np.full(count, 2 / segment)) - np.diag(np.full(count - 1, 1 / segment), 1) \
        - np.diag(np.full(count - 1, 1 / segment), -1)
    held = point.cin + point.plate_cap
    floating = point.plate_cap + point.cin * point.gate_common / (point.cin + point.gate_common)

    def matrices(connected):
        g = np.where(connected, 1 / ohms, 0.0)
        pt = np.zeros((2 * count, count))
        pt[np.arange(2 * count), owner] = -g
        tt = ladder + np.diag(np.bincount(owner, weights=g, minlength=count))
        return np.diag(g), pt, tt

    every = np.ones(2 * count, bool)
    negative = np.concatenate([np.zeros(count, bool), np.ones(count, bool)])
    stretches = ((t_tap, t_aze, every, held), (t_aze, t_amp, every, floating), (t_amp, t_pd, negative, floating))

    errors = np.concatenate([v0 - levels] * 2) + lift
    result = np.zeros((times.size, count))
    for begin, end, connected, capacitance in stretches:
        pp, pt, tt = matrices(connected)
        inside = (times >= begin) & (times < end)
        live = np.flatnonzero(connected)
        if inside.any():
            plates = np.tile(errors, (int(inside.sum()), 1))
            plates[:, live] = _stretch(np.full(live.size, capacitance), pp[np.ix_(live, live)], pt[live],
                                       tt, errors[live], times[inside] - begin)
            result[inside] = -np.linalg.solve(tt, pt.T @ plates.T).T
        errors = errors.copy()
        errors[live] = _stretch(np.full(live.size, capacitance), pp[np.ix_(live, live)], pt[live], tt,
                                errors[live], np.array([end - begin]))[0]
        if end == t_aze:
            errors += kick
    return result

