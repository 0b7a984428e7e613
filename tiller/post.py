"""Post scripts of the benches: read what a deck wrote in $SIGNOFF_DIR and print `name = value` figures.

Usage: python -m tiller.post BENCH
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, pv
from .pv import MeasurementError

CLOCK_S = 2e-6
VOTE_S = 8 * CLOCK_S
CODE_BITS = [f"code{bit}" for bit in range(7)]


def parameter(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        raise MeasurementError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_{name.upper()} = {value!r} is not a number") from None


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def show(name, value):
    print(f"{name} = {measure.finite(name, float(value)):.6g}")


def sense():
    columns = ["vin", "dv", "di", "vref", "sample", "blank1", "blank2", "di_sum", "vdda_diff",
               "rf1_amps", "rf2_amps", "cs1_amps", "cs2_amps", "release_gain"]
    data = measure.read_wrdata(folder() / "sense.dat", columns)
    vdd = parameter("vdd")
    time = data["time"]
    # the holds open at the fall of sample; D_V and D_I are released at the falls of their parks
    instants = measure.crossings(time, data["sample"], 0.5 * vdd, "fall")
    releases_dv = measure.crossings(time, data["blank1"], 0.5 * vdd, "fall")
    releases_di = measure.crossings(time, data["blank2"], 0.5 * vdd, "fall")
    cycles = []
    for instant in instants:
        dv_release = releases_dv[(releases_dv < instant) & (releases_dv > instant - 4e-6)]
        di_release = releases_di[(releases_di < instant) & (releases_di > instant - 4e-6)]
        if dv_release.size != 1 or di_release.size != 1:
            continue
        cycles.append((dv_release[0], di_release[0], instant))
    if len(cycles) < 8:
        raise MeasurementError(f"only {len(cycles)} whole sensing cycles in the run")

    def at(name, instant):
        return float(np.interp(instant, time, data[name]))

    # tau of this run's corner, from the R_F and C_S copies (0.1 V across R_F, 40 mV/us on C_S)
    tau_d1 = measure.copy_tau(time, 0.1, data["rf1_amps"], data["cs1_amps"], 40e3, 12e-6, 18e-6)
    tau_d2 = measure.copy_tau(time, 0.1, data["rf2_amps"], data["cs2_amps"], 40e3, 12e-6, 18e-6)
    # 1 + C_S/C_FB of D_I, a deck constant that linearize can round in its last digits
    release_gain = float(np.median(data["release_gain"]))
    if not np.allclose(data["release_gain"], release_gain, rtol=1e-6) or not release_gain > 1:
        raise MeasurementError("the release_gain column is not a constant above 1")

    iph = pv.photocurrent(parameter("light_uw"))
    v_mpp, _ = pv.mpp(iph)
    di_levels = [at("di", instant) - at("vref", instant) for _, _, instant in cycles]
    worst = dict.fromkeys(["dv", "di", "ref", "slope", "pull", "sum", "curve", "step", "rail"], 0.0)
    # judge the converged cycles only
    for dv_release, di_release, instant in cycles[-6:]:
        # the slope from a fit of the undisturbed ramp, the curvature from the cell current
        slope, _ = measure.sensed_derivatives(time, data["vin"], dv_release, instant)
        curvature = measure.cell_curvature(at("vin", instant), slope, iph)
        dv = at("dv", instant) - at("vref", instant)
        di = at("di", instant) - at("vref", instant)
        ideal_dv = tau_d1 * slope
        ideal_di = -tau_d1 * tau_d2 * curvature
        worst["dv"] = max(worst["dv"], measure.error_pct(dv, ideal_dv), key=abs)
        worst["di"] = max(worst["di"], measure.error_pct(di, ideal_di), key=abs)
        worst["ref"] = max(worst["ref"], measure.excursion(time, data["vref"], dv_release, instant))

        # D_V's slope when D_I is released, against tau_D1 d2V_IN/dt2 there. The fit ends 30 ns
        # early, so that the switch edges of the release itself stay out of it.
        dv_slope, _ = measure.derivatives(time, data["dv"], di_release - 30e-9, 0.3e-6)
        release_slope, _ = measure.sensed_derivatives(time, data["vin"], dv_release, di_release)
        ideal_slope = tau_d1 * measure.cell_curvature(at("vin", di_release), release_slope, iph)
        worst["slope"] = max(worst["slope"], -tau_d2 * (dv_slope - ideal_slope), key=abs)

        # deterministic errors at D_I
        worst["pull"] = max(worst["pull"], measure.dip(time, data["dv"], di_release, 0.4e-6, 0.5e-6), key=abs)
        worst["sum"] = max(worst["sum"], at("di_sum", instant) - at("vref", instant), key=abs)
        _, vref_curvature = measure.derivatives(time, data["vref"], instant, instant - di_release, order=2)
        worst["curve"] = max(worst["curve"], tau_d1 * tau_d2 * vref_curvature, key=abs)
        # the summing node's jump over the first 50 ns after release, before the loop answers
        step = at("di_sum", di_release + 50e-9) - at("di_sum", di_release - 10e-9)
        worst["step"] = max(worst["step"], step * release_gain, key=abs)
        worst["rail"] = max(worst["rail"], measure.excursion(time, data["vdda_diff"], di_release, instant))
        print(f"* at {instant * 1e6:.3f} us: D_V {dv * 1e3:.2f} mV against {ideal_dv * 1e3:.2f} mV, "
              f"D_I {di * 1e3:.2f} mV against {ideal_di * 1e3:.2f} mV, D_V slope at D_I release "
              f"{dv_slope * 1e-3:.3f} mV/us against {ideal_slope * 1e-3:.3f} mV/us")
    v_in = measure.window_mean(time, data["vin"], cycles[-6][2], cycles[-1][2])
    show("dv_err_pct", worst["dv"])
    show("di_err_pct", worst["di"])
    show("vref_excursion_uv", worst["ref"] * 1e6)
    show("dv_slope_mv_us", dv_slope * 1e-3)
    show("dv_slope_ideal_mv_us", ideal_slope * 1e-3)
    show("di_cycles_90", measure.cycles_to_settle(di_levels))
    show("tau_d1_us", tau_d1 * 1e6)
    show("tau_d2_us", tau_d2 * 1e6)
    show("vin_mpp_err_pct", measure.error_pct(v_in, v_mpp))
    show("dv_mv", dv * 1e3)
    show("di_mv", di * 1e3)
    # each deterministic error referred to D_I, and the dip of D_V itself, in mV
    show("di_from_dv_slope_mv", worst["slope"] * 1e3)
    show("dv_pull_mv", worst["pull"] * 1e3)
    show("di_sum_off_mv", worst["sum"] * 1e3)
    show("di_from_vref_mv", worst["curve"] * 1e3)
    show("di_release_step_mv", worst["step"] * 1e3)
    show("rail_step_mv", worst["rail"] * 1e3)

    # D_I with its park node forced 1 mV above V_REF: only the 1 mV itself may pass
    park = measure.read_wrdata(folder() / "park.dat", ["di", "vref", "sample"])
    forced = measure.crossings(park["time"], park["sample"], 0.5 * vdd, "fall")
    forced = forced[forced > park["time"][-1] - 16.5e-6]
    if forced.size < 3:
        raise MeasurementError("the forced-park run holds fewer than 3 samples in its last 16 us")
    shifts = [float(np.interp(instant, park["time"], park["di"] - park["vref"]))
              - (at("di", instant) - at("vref", instant)) for instant in forced]
    show("park_shift_mv", 1e3 * max(shifts, key=abs))


def logic_waveforms(name, extra=()):
    data = measure.read_wrdata(folder() / f"{name}.dat", ["vcell", "valid", "taken", "decision", "pd", *CODE_BITS, *extra])
    data["code"] = measure.decode_code(np.array([data[bit] for bit in CODE_BITS]), parameter("vdd"))
    return data


def first_valid(data):
    rises = measure.crossings(data["time"], data["valid"], 0.5 * parameter("vdd"), "rise")
    if rises.size == 0:
        raise MeasurementError("VALID never rises")
    return rises[0]


def steer():
    data = logic_waveforms("steer")
    side = int(parameter("side"))
    # read the code 1 us after each pair start so that no update edge is caught
    steps = measure.code_steps(data["time"], data["code"], first_valid(data) + CLOCK_S / 2, VOTE_S, 4)
    print(f"* code steps {list(steps)} from side {side:+d}, V_cell {data['vcell'][np.searchsorted(data['time'], first_valid(data))]:.4f} V at VALID")
    show("steps_toward", measure.steps_toward(steps, side))


def deck_constant(data, name):
    """A deck parameter that the deck wrote as a constant column of its waveform file."""
    values = data[name]
    if np.ptp(values) != 0:
        raise MeasurementError(f"the {name} column is not constant")
    return float(values[0])


def settle():
    # the track rows set no light level, so the deck writes its own into the waveform file
    data = logic_waveforms("settle", ["light_uw"])
    light_uw = deck_constant(data, "light_uw")
    iph = pv.photocurrent(light_uw)
    _, p_mpp = pv.mpp(iph)
    release = measure.crossings(data["time"], data["pd"], 0.5 * parameter("vdd"), "fall")
    if release.size == 0:
        raise MeasurementError("PD is never released")
    # every vote period from the one that ends at clock 100 to the end of the run, the worst counts
    stop = release[0] + 100 * CLOCK_S
    track = measure.worst_track(data["time"], data["vcell"], pv.current(data["vcell"], iph), p_mpp,
                                stop, VOTE_S, 1 + SETTLED_VOTES)
    # codes read 1 us after each vote's pair start, so that no update edge is caught
    marks = first_valid(data) + CLOCK_S / 2 + VOTE_S * np.arange(int((data["time"][-1] - first_valid(data)) / VOTE_S))
    codes = data["code"][np.searchsorted(data["time"], marks, side="right") - 1]
    print(f"* code every vote from VALID: {[int(code) for code in codes]}")
    print(f"* worst P_IN/P_MPP from clock 100 on: {track:.2f}%")
    # a loop that still steps one way at the end of the run has not settled, whatever it tracks now
    last = measure.code_steps(data["time"], data["code"], marks[-1] - WALK_VOTES * VOTE_S, VOTE_S, WALK_VOTES)
    if measure.walking(last):
        raise MeasurementError(f"the code still steps one way in each of the last {WALK_VOTES} votes "
                               f"({list(last)}), so the loop has not settled")
    show("track_pct", track)
    show("final_code", codes[-1])


# the settle deck runs six votes past clock 100; four steps the same way mean a walking loop
SETTLED_VOTES, WALK_VOTES = 6, 4


def wake():
    data = logic_waveforms("wake", ["divider_v", "divider_i"])
    vdd, side = parameter("vdd"), int(parameter("side"))
    seconds, decision = measure.wake(data["time"], data["pd"], data["taken"], data["decision"], vdd)
    release = measure.crossings(data["time"], data["pd"], 0.5 * vdd, "fall")[0]
    v_mpp, _ = pv.mpp(pv.photocurrent(parameter("light_uw")))
    first = release + seconds
    v_at = measure.window_mean(data["time"], data["vcell"], first - 2 * CLOCK_S, first)
    print(f"* V_IN {measure.error_pct(v_at, v_mpp):+.1f}% of V_MPP over the cycle before the first decision, decision {decision}")
    # a divider has started when it has reached half of where it sits over the last two pump cycles
    settled_from = data["time"][-1] - 4 * CLOCK_S
    show("wake_us", seconds * 1e6)
    show("first_right", int(decision == (side > 0)))
    show("divider_v_up", measure.started(data["time"], data["divider_v"], first, settled_from))
    show("divider_i_up", measure.started(data["time"], data["divider_i"], first, settled_from))
    show("vin_off_pct", measure.error_pct(v_at, v_mpp))


def decisions(time, phase, above, vdd):
    """(capture times, decisions) as mppt_ctrl takes them: at the CLK fall that ends a high phase.
    The decision is read just before that fall, since phase itself arrives a few ns after it."""
    captures = measure.crossings(time, phase, 0.5 * vdd, "fall") - 20e-9
    return captures, np.interp(captures, time, above) > 0.5 * vdd


def code_sweep(data, vdd, steps, step_s, settle_s, lead_s):
    """(cycle-mean V_IN, share of "above") for each code step, after it has settled. The first
    step is lead_s longer than the others."""
    captures, above = decisions(data["time"], data["phase"], data["above"], vdd)
    v_in, share = [], []
    for step in range(steps):
        start, stop = lead_s + step * step_s + settle_s, lead_s + (step + 1) * step_s
        inside = (captures > start) & (captures <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"step {step} holds {np.count_nonzero(inside)} decisions")
        # a decision rests on the window sensed two pump cycles before it is taken
        v_in.append(measure.window_mean(data["time"], data["vcell"], start - 8e-6, stop - 8e-6))
        share.append(float(np.mean(above[inside])))
    return np.array(v_in), np.array(share)


# the decks step the code 200 ns after a pair's CLK rise: at 41.2, 65.2 and 89.2 us
STEPS, STEP_S, SETTLE_S, LEAD_S = 4, 24e-6, 12e-6, 17.2e-6


def swept_threshold(data, label=""):
    """Threshold of one macro in a code sweep, as V_IN, with its points printed as comments."""
    v_mpp, _ = pv.mpp(pv.photocurrent(parameter("light_uw")))
    v_in, share = code_sweep(data, parameter("vdd"), STEPS, STEP_S, SETTLE_S, LEAD_S)
    for volts, part in zip(v_in, share):
        print(f"* {label}V_IN {volts:.4f} V ({measure.error_pct(volts, v_mpp):+.2f}%), above in {part:.2f} of decisions")
    return measure.threshold(v_in, share), v_mpp


def thresh():
    data = measure.read_wrdata(folder() / "thresh.dat", ["vcell", "above", "phase"])
    volts, v_mpp = swept_threshold(data)
    show("error_pct", measure.error_pct(volts, v_mpp))


def ripple():
    names = ["vcell", "above", "phase"]
    clean, v_mpp = swept_threshold(measure.read_wrdata(folder() / "ripple_clean.dat", names), "clean: ")
    rippled, _ = swept_threshold(measure.read_wrdata(folder() / "ripple.dat", names), "ripple: ")
    show("shift_pct", abs(100.0 * (rippled - clean) / v_mpp))


BENCHES = {"sense": sense, "steer": steer, "settle": settle, "wake": wake, "thresh": thresh, "ripple": ripple}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m tiller.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except MeasurementError as error:
        print(f"Error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
