"""Waveform measurements of the TILLER benches."""

import math
from pathlib import Path

import numpy as np

from .pv import MeasurementError, conductance, current, mpp


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file written with `set wr_singlescale`, as {"time": t, name: values}."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing: the deck wrote no waveform")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is not a numeric wrdata table: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 1 + len(names):
        raise MeasurementError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, "
                               f"expected time and {', '.join(names)}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not a number")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards, so it holds more than one run")
    return {"time": time} | {name: table[:, index + 1] for index, name in enumerate(names)}


def crossings(time, signal, level, edge="rise"):
    """Interpolated times where `signal` crosses `level`, rising, falling or either way."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge is rise, fall or both, not {edge!r}")
    above = np.asarray(signal) > level
    steps = np.flatnonzero(above[1:] != above[:-1])
    if edge != "both":
        steps = steps[above[steps + 1] == (edge == "rise")]
    t0, t1 = time[steps], time[steps + 1]
    s0, s1 = signal[steps], signal[steps + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def window_mean(time, signal, start, stop):
    """Time average of `signal` over [start, stop], by the trapezoid rule on its own samples."""
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def track_pct(time, v_cell, i_cell, p_mpp, start, stop):
    """Mean cell power over the window, in percent of the cell's P_MPP."""
    if not p_mpp > 0:
        raise MeasurementError(f"P_MPP must be positive, got {p_mpp!r}")
    return 100.0 * window_mean(time, np.asarray(v_cell) * np.asarray(i_cell), start, stop) / p_mpp


def decode_code(bits, vdd):
    """The 7-bit code from its bit voltages, bit 0 first, each read against half the supply."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[0] != 7:
        raise MeasurementError(f"a code needs 7 bit waveforms, got an array of shape {bits.shape}")
    weights = (1 << np.arange(7))[:, None]
    return ((bits > 0.5 * vdd) * weights).sum(axis=0)


def code_steps(time, code, start, period, count):
    """Code change over each of `count` vote periods from `start`, read at the period boundaries."""
    marks = start + period * np.arange(count + 1)
    if marks[-1] > time[-1]:
        raise MeasurementError(f"the run ends at {time[-1] * 1e6:.1f} us, before the last of {count} votes "
                               f"({marks[-1] * 1e6:.1f} us)")
    index = np.searchsorted(time, marks, side="right") - 1
    return np.diff(np.asarray(code)[index])


def worst_track(time, v_cell, i_cell, p_mpp, first_stop, period, count):
    """Lowest track_pct over `count` back-to-back windows of `period`, the first ending at first_stop."""
    if count < 1:
        raise MeasurementError(f"a worst tracking figure needs one or more windows, not {count}")
    stops = first_stop + period * np.arange(count)
    if stops[-1] > time[-1]:
        raise MeasurementError(f"the run ends at {time[-1] * 1e6:.1f} us, before the last window "
                               f"({stops[-1] * 1e6:.1f} us)")
    return min(track_pct(time, v_cell, i_cell, p_mpp, stop - period, stop) for stop in stops)


def walking(steps):
    """True when every one of the code steps moves the code, and all the same way."""
    steps = np.sign(np.asarray(steps))
    if steps.size == 0:
        raise MeasurementError("walking needs one or more code steps")
    return bool(np.all(steps == steps[0]) and steps[0] != 0)


def steps_toward(steps, side):
    """How many code steps move V_IN toward V_MPP. side = +1 starts above V_MPP, where a higher code
    (more flying capacitance) lowers V_IN; side = -1 starts below, where a lower code raises it."""
    if side not in (-1, 1):
        raise MeasurementError(f"side is -1 or +1, not {side!r}")
    return int(np.sum(np.sign(steps) == side))


def threshold(v_in, above_share):
    """V_IN at which the latched decision turns from "below" to "above", interpolated where the share of
    "above" decisions crosses one half. The points may come in any order of V_IN."""
    v_in, above_share = np.asarray(v_in, dtype=float), np.asarray(above_share, dtype=float)
    if v_in.size < 2 or v_in.size != above_share.size:
        raise MeasurementError("a threshold needs two or more points of V_IN with their decisions")
    order = np.argsort(v_in)
    v_in, above_share = v_in[order], above_share[order]
    found = np.flatnonzero((above_share[:-1] < 0.5) & (above_share[1:] >= 0.5))
    if found.size == 0:
        raise MeasurementError("the decision never turns from below to above over the sweep "
                               f"(V_IN {v_in[0]:.4f} to {v_in[-1]:.4f} V)")
    if found.size > 1:
        raise MeasurementError(f"the decision turns {found.size} times over the sweep, so no one threshold")
    k = found[0]
    return float(v_in[k] + (0.5 - above_share[k]) * (v_in[k + 1] - v_in[k]) / (above_share[k + 1] - above_share[k]))


def error_pct(value, reference):
    return 100.0 * (value - reference) / reference


def wake(time, pd, taken, decision, vdd):
    """(wake time in s, first decision) from the fall of PD to the first counted decision (a toggle of taken)."""
    releases = crossings(time, pd, 0.5 * vdd, "fall")
    if releases.size == 0:
        raise MeasurementError("PD is never released")
    release = releases[0]
    toggles = crossings(time, taken, 0.5 * vdd, "both")
    toggles = toggles[toggles > release]
    if toggles.size == 0:
        raise MeasurementError("no decision is counted after PD release")
    first = toggles[0]
    after = np.searchsorted(time, first) + 1
    if after >= time.size:
        raise MeasurementError("the run ends at the first decision")
    return float(first - release), int(decision[after] > 0.5 * vdd)


def started(time, signal, at, settled_from, floor=2e-3):
    """1 when `signal` at `at` has reached half of its mean from `settled_from` to the end of the
    run, and that mean is above `floor` (a dead divider output sits at 0 V), else 0."""
    settled = window_mean(time, signal, settled_from, time[-1])
    if settled <= floor:
        return 0
    return int(float(np.interp(at, time, signal)) >= 0.5 * settled)


def derivatives(time, signal, at, span, order=3):
    """First and second time derivatives at `at` of a polynomial fitted over [at - span, at]."""
    inside = (time >= at - span) & (time <= at)
    if np.count_nonzero(inside) < order + 2:
        raise MeasurementError(f"only {np.count_nonzero(inside)} samples in the {span * 1e6:.2f} us fit window")
    x = (time[inside] - at) / span
    poly = np.polynomial.Polynomial.fit(x, signal[inside], order, domain=[-1, 1], window=[-1, 1])
    return float(poly.deriv(1)(0.0) / span), float(poly.deriv(2)(0.0) / span**2)


def sensed_derivatives(time, v_in, release, instant, guard=0.3e-6):
    """dV/dt and d2V/dt2 of V_IN at `instant`, fitted from `guard` after the D_V release up to the
    instant, so that the fit sees only the undisturbed part of phase 1 and not the charge sharing
    before the release or the next transfer after the instant."""
    if not release + guard < instant:
        raise MeasurementError(f"the release at {release * 1e6:.3f} us leaves no fit window before {instant * 1e6:.3f} us")
    return derivatives(time, v_in, instant, instant - release - guard)


def cell_curvature(v_in, slope, iph):
    """d2V/dt2 of a capacitor charged by the bench cell alone, from its voltage and slope.
    With I = C dV/dt and C fixed, d2V/dt2 = (dI/dV) (dV/dt)^2 / I, so C drops out."""
    amps = current(v_in, iph)
    if not amps > 0:
        raise MeasurementError(f"the cell delivers no current at {v_in:.4f} V")
    return float(conductance(v_in, iph) * slope**2 / amps)


def excursion(time, signal, start, stop):
    """Largest distance of `signal` inside [start, stop] from its value at `stop`."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return float(np.max(np.abs(signal[inside] - np.interp(stop, time, signal))))


def copy_tau(time, resistor_volts, resistor_amps, capacitor_amps, ramp_v_per_s, start, stop):
    """R C of a resistor copy held at a fixed voltage and a capacitor copy driven with a fixed ramp,
    from their mean currents inside [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    resistor_mean = float(np.mean(np.abs(resistor_amps[inside])))
    capacitor_mean = float(np.mean(np.abs(capacitor_amps[inside])))
    if not (resistor_mean > 0 and capacitor_mean > 0):
        raise MeasurementError("the resistor or capacitor copy carries no current")
    return resistor_volts / resistor_mean * capacitor_mean / ramp_v_per_s


def dip(time, signal, at, before, after):
    """Largest fall of `signal` inside [at, at + after] below the straight line fitted over
    [at - before, at], in the signal's units (positive for a fall)."""
    fitted = (time >= at - before) & (time <= at)
    following = (time > at) & (time <= at + after)
    if np.count_nonzero(fitted) < 3 or np.count_nonzero(following) < 1:
        raise MeasurementError(f"too few samples around {at * 1e6:.3f} us to fit a line")
    line = np.polynomial.Polynomial.fit(time[fitted] - at, signal[fitted], 1)
    return float(np.max(line(time[following] - at) - signal[following]))


def cycles_to_settle(values, share=0.9, tail=4):
    """Index of the first of `values` (one a cycle) from which every later value lies within
    1 - share of the mean of the last `tail` values, counted from 1."""
    values = np.asarray(values, dtype=float)
    if values.size <= tail:
        raise MeasurementError(f"{values.size} cycles are too few to find a converged value")
    final = float(np.mean(values[-tail:]))
    if final == 0:
        raise MeasurementError("the converged value is zero")
    outside = np.flatnonzero(np.abs(values - final) > (1 - share) * abs(final))
    return int(outside[-1] + 2) if outside.size else 1


def cell_power_ratio(v_in, iph):
    """P_IN/P_MPP in percent for a cell held at v_in."""
    _, p_mpp = mpp(iph)
    return 100.0 * float(v_in) * float(current(v_in, iph)) / p_mpp


def finite(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not a number")
    return value
