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
TAU_D1_S = 5e-6
TAU_D2_S = 10e-6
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
    data = measure.read_wrdata(folder() / "sense.dat", ["vin", "dv", "di", "vref", "sample"])
    vdd = parameter("vdd")
    time = data["time"]
    # the S/H holds from the fall of sample; keep instants with a whole fit window before them
    instants = measure.crossings(time, data["sample"], 0.5 * vdd, "fall")
    instants = instants[instants > time[0] + 2.6e-6]
    if instants.size == 0:
        raise MeasurementError("no sample instant with 2.6 us of waveform before it")
    worst_dv, worst_di = 0.0, 0.0
    for instant in instants:
        # fit phase 1 from 1.5 us into the cycle, well after the transfer, up to the sample
        slope, curvature = measure.derivatives(time, data["vin"], instant, 2.5e-6)
        at = np.searchsorted(time, instant)
        dv = data["dv"][at] - data["vref"][at]
        di = data["di"][at] - data["vref"][at]
        ideal_dv = TAU_D1_S * slope
        ideal_di = -TAU_D1_S * TAU_D2_S * curvature
        error_dv = measure.error_pct(dv, ideal_dv)
        error_di = measure.error_pct(di, ideal_di)
        worst_dv = error_dv if abs(error_dv) > abs(worst_dv) else worst_dv
        worst_di = error_di if abs(error_di) > abs(worst_di) else worst_di
        print(f"* at {instant * 1e6:.3f} us: D_V {dv * 1e3:.2f} mV against {ideal_dv * 1e3:.2f} mV, "
              f"D_I {di * 1e3:.2f} mV against {ideal_di * 1e3:.2f} mV")
    show("dv_err_pct", worst_dv)
    show("di_err_pct", worst_di)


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


def settle():
    data = logic_waveforms("settle")
    _, p_mpp = pv.mpp(pv.photocurrent(parameter("light_uw")))
    release = measure.crossings(data["time"], data["pd"], 0.5 * parameter("vdd"), "fall")
    if release.size == 0:
        raise MeasurementError("PD is never released")
    # the last vote period before clock 100 after release
    stop = release[0] + 100 * CLOCK_S
    iph = pv.photocurrent(parameter("light_uw"))
    track = measure.track_pct(data["time"], data["vcell"], pv.current(data["vcell"], iph), p_mpp, stop - VOTE_S, stop)
    codes = data["code"][np.searchsorted(data["time"], release[0] + CLOCK_S * np.arange(0, 101, 8))]
    print(f"* code every 8 clocks from release: {list(codes)}")
    show("track_pct", track)
    show("final_code", data["code"][np.searchsorted(data["time"], stop)])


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


def code_sweep(data, vdd, steps, step_s, settle_s):
    """(cycle-mean V_IN, share of "above") for each code step, after it has settled."""
    captures, above = decisions(data["time"], data["phase"], data["above"], vdd)
    v_in, share = [], []
    for step in range(steps):
        start, stop = step * step_s + settle_s, (step + 1) * step_s
        inside = (captures > start) & (captures <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"step {step} holds {np.count_nonzero(inside)} decisions")
        # a decision rests on the window sensed two pump cycles before it is taken
        v_in.append(measure.window_mean(data["time"], data["vcell"], start - 8e-6, stop - 8e-6))
        share.append(float(np.mean(above[inside])))
    return np.array(v_in), np.array(share)


STEPS, STEP_S, SETTLE_S = 4, 24e-6, 12e-6


def swept_threshold(data, label=""):
    """Threshold of one macro in a code sweep, as V_IN, with its points printed as comments."""
    v_mpp, _ = pv.mpp(pv.photocurrent(parameter("light_uw")))
    v_in, share = code_sweep(data, parameter("vdd"), STEPS, STEP_S, SETTLE_S)
    for volts, part in zip(v_in, share):
        print(f"* {label}V_IN {volts:.4f} V ({measure.error_pct(volts, v_mpp):+.2f}%), above in {part:.2f} of decisions")
    return measure.threshold(v_in, share), v_mpp


def thresh():
    data = measure.read_wrdata(folder() / "thresh.dat", ["vcell", "above", "phase"])
    volts, v_mpp = swept_threshold(data)
    show("error_pct", measure.error_pct(volts, v_mpp))


def ripple():
    names = ["vcell", "above", "phase"]
    data = measure.read_wrdata(folder() / "ripple.dat", names + [f"{name}_ripple" for name in names])
    clean, v_mpp = swept_threshold(data, "clean: ")
    rippled, _ = swept_threshold({"time": data["time"]} | {name: data[f"{name}_ripple"] for name in names}, "ripple: ")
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
