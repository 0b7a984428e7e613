import numpy as np
import pytest

from tiller import measure, pv
from tiller.pv import MeasurementError

PHOTOCURRENT = pv.photocurrent(20)


def test_mpp_of_bench_cell_matches_its_table():
    # bench cell: V_MPP 0.900, 0.957, 1.000 V at 20, 50, 100 uW
    for light, v_expected in ((20, 0.900), (50, 0.957), (100, 1.000)):
        v_mpp, p_mpp = pv.mpp(pv.photocurrent(light))
        assert v_mpp == pytest.approx(v_expected, abs=2e-3)
        assert p_mpp == pytest.approx(light * 1e-6, rel=2e-3)


def test_mpp_of_synthetic_curve_with_known_answer():
    # An ideal diode cell with no series resistance has V_MPP solving (1 + V/A) exp(V/A) = 1 + I_PH/I_0.
    slope, saturation, iph = 0.05, 1e-10, 50e-6
    v_mpp, _ = pv.mpp(iph, slope=slope, saturation=saturation, series=0.0)
    x = v_mpp / slope
    assert (1 + x) * np.exp(x) == pytest.approx(1 + iph / saturation, rel=2e-3)
    doubled, _ = pv.mpp(iph, slope=2 * slope, saturation=saturation, series=0.0)
    assert doubled > 1.5 * v_mpp


def test_unknown_light_and_bad_photocurrent_fail():
    with pytest.raises(MeasurementError):
        pv.photocurrent(30)
    with pytest.raises(MeasurementError):
        pv.mpp(0.0)


def test_worst_track_finds_the_worst_window_in_either_order():
    v_mpp, p_mpp = pv.mpp(PHOTOCURRENT)
    # the cell sits at V_MPP except for one 16 us window at 80% of it, early or late
    for low_from in (20e-6, 68e-6):
        time, volts, amps = cell_waveform(lambda t: np.where((t >= low_from) & (t < low_from + 16e-6), 0.8 * v_mpp, v_mpp))
        worst = measure.worst_track(time, volts, amps, p_mpp, 20e-6 + 16e-6, 16e-6, 4)
        low = measure.track_pct(time, volts, amps, p_mpp, low_from, low_from + 16e-6)
        assert worst == pytest.approx(low)
        assert worst < 95
    time, volts, amps = cell_waveform(lambda t: v_mpp + 0 * t)
    assert measure.worst_track(time, volts, amps, p_mpp, 36e-6, 16e-6, 4) == pytest.approx(100, abs=0.01)


def test_worst_track_needs_its_windows_inside_the_run():
    v_mpp, p_mpp = pv.mpp(PHOTOCURRENT)
    time, volts, amps = cell_waveform(lambda t: v_mpp + 0 * t)
    with pytest.raises(MeasurementError):
        measure.worst_track(time, volts, amps, p_mpp, 36e-6, 16e-6, 6)
    with pytest.raises(MeasurementError):
        measure.worst_track(time, volts, amps, p_mpp, 36e-6, 16e-6, 0)


def test_walking_tells_a_walking_code_from_a_dithering_one():
    assert measure.walking([1, 1, 1, 1])
    assert measure.walking([-1, -1, -2, -1])
    assert not measure.walking([1, -1, 1, -1])
    assert not measure.walking([-1, -1, 0, -1])
    assert not measure.walking([0, 0, 0, 0])
    with pytest.raises(MeasurementError):
        measure.walking([])


def cell_waveform(v_of_t, stop=100e-6, points=20001):
    time = np.linspace(0, stop, points)
    volts = v_of_t(time)
    return time, volts, pv.current(volts, PHOTOCURRENT)


def test_track_pct_at_and_off_the_mpp():
    v_mpp, p_mpp = pv.mpp(PHOTOCURRENT)
    time, volts, amps = cell_waveform(lambda t: np.full_like(t, v_mpp))
    assert measure.track_pct(time, volts, amps, p_mpp, 10e-6, 90e-6) == pytest.approx(100, abs=0.01)
    time, volts, amps = cell_waveform(lambda t: np.full_like(t, 0.8 * v_mpp))
    off = measure.track_pct(time, volts, amps, p_mpp, 10e-6, 90e-6)
    assert 60 < off < 99
    # a factor of 2 in P_MPP shows
    assert measure.track_pct(time, volts, amps, 2 * p_mpp, 10e-6, 90e-6) == pytest.approx(off / 2)


def test_track_pct_averages_only_its_window():
    v_mpp, p_mpp = pv.mpp(PHOTOCURRENT)
    time, volts, amps = cell_waveform(lambda t: np.where(t < 50e-6, 0.7 * v_mpp, v_mpp))
    late = measure.track_pct(time, volts, amps, p_mpp, 60e-6, 90e-6)
    early = measure.track_pct(time, volts, amps, p_mpp, 10e-6, 40e-6)
    assert late == pytest.approx(100, abs=0.01)
    assert early < late - 5


def test_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        measure.window_mean(time, time, 0.5e-6, 2e-6)
    with pytest.raises(MeasurementError):
        measure.window_mean(time, time, 0.6e-6, 0.5e-6)


def test_crossings_find_each_edge():
    time = np.linspace(0.25, 3.75, 3501)
    square = (np.sin(2 * np.pi * time) > 0).astype(float)
    rises = measure.crossings(time, square, 0.5, "rise")
    falls = measure.crossings(time, square, 0.5, "fall")
    assert rises == pytest.approx([1, 2, 3], abs=2e-3)
    assert falls == pytest.approx([0.5, 1.5, 2.5, 3.5], abs=2e-3)
    assert measure.crossings(time, square, 0.5, "both").size == 7
    with pytest.raises(ValueError):
        measure.crossings(time, square, 0.5, "up")


def test_decode_code_bit_order():
    vdd = 1.5
    bits = np.zeros((7, 3))
    bits[0, 1] = vdd  # code 1
    bits[6, 2] = vdd  # code 64
    assert list(measure.decode_code(bits, vdd)) == [0, 1, 64]
    with pytest.raises(MeasurementError):
        measure.decode_code(bits[:6], vdd)


def staircase(codes, period=16e-6, start=0.0):
    time = np.arange(0, start + period * len(codes), 0.1e-6)
    index = np.clip(((time - start) // period).astype(int), 0, len(codes) - 1)
    return time, np.asarray(codes)[index]


def test_steps_toward_counts_each_side():
    time, code = staircase([40, 41, 42, 42, 43, 43])
    steps = measure.code_steps(time, code, 1e-6, 16e-6, 4)
    assert list(steps) == [1, 1, 0, 1]
    # above V_MPP, a higher code is toward; below, a lower one
    assert measure.steps_toward(steps, +1) == 3
    assert measure.steps_toward(steps, -1) == 0
    time, code = staircase([40, 39, 40, 39, 38, 38])
    steps = measure.code_steps(time, code, 1e-6, 16e-6, 4)
    assert measure.steps_toward(steps, -1) == 3
    assert measure.steps_toward(steps, +1) == 1


def test_steps_need_the_whole_run_and_a_side():
    time, code = staircase([40, 41])
    with pytest.raises(MeasurementError):
        measure.code_steps(time, code, 1e-6, 16e-6, 4)
    with pytest.raises(MeasurementError):
        measure.steps_toward(np.array([1]), 0)


def test_threshold_interpolates_in_either_order():
    v_mpp, _ = pv.mpp(PHOTOCURRENT)
    v_in = v_mpp * np.array([0.94, 0.97, 1.00, 1.03, 1.06])
    share = np.array([0.0, 0.0, 0.5, 1.0, 1.0])
    assert measure.threshold(v_in, share) == pytest.approx(v_mpp, rel=1e-9)
    assert measure.threshold(v_in[::-1], share[::-1]) == pytest.approx(v_mpp, rel=1e-9)
    shifted = measure.threshold(v_in, np.array([0.0, 0.25, 1.0, 1.0, 1.0]))
    assert measure.error_pct(shifted, v_mpp) == pytest.approx(-3 + 3 * 0.25 / 0.75, abs=1e-6)


def test_threshold_sign_and_missing_crossing():
    v_in = np.array([0.85, 0.90, 0.95])
    assert measure.threshold(v_in, np.array([0.0, 0.0, 1.0])) > 0.90
    assert measure.threshold(v_in, np.array([0.0, 1.0, 1.0])) < 0.90
    with pytest.raises(MeasurementError):
        measure.threshold(v_in, np.array([1.0, 1.0, 1.0]))
    with pytest.raises(MeasurementError):
        measure.threshold(np.array([0.85, 0.90, 0.95, 1.0]), np.array([0.0, 1.0, 0.0, 1.0]))
    with pytest.raises(MeasurementError):
        measure.threshold(v_in[:1], np.array([1.0]))


def test_error_pct_sign():
    assert measure.error_pct(0.954, 0.9) == pytest.approx(6.0)
    assert measure.error_pct(0.846, 0.9) == pytest.approx(-6.0)


def test_wake_time_and_first_decision():
    vdd = 1.5
    time = np.arange(0, 60e-6, 0.01e-6)
    pd = np.where(time < 5e-6, vdd, 0.0)
    taken = np.where(time < 41e-6, 0.0, vdd)
    decision = np.where(time < 41e-6, 0.0, vdd)
    wake_s, first = measure.wake(time, pd, taken, decision, vdd)
    assert wake_s == pytest.approx(36e-6, abs=0.02e-6)
    assert first == 1
    wake_s, first = measure.wake(time, pd, taken, np.zeros_like(time), vdd)
    assert first == 0


def test_wake_without_release_or_decision_fails():
    vdd = 1.5
    time = np.arange(0, 10e-6, 0.01e-6)
    with pytest.raises(MeasurementError):
        measure.wake(time, np.full_like(time, vdd), np.zeros_like(time), np.zeros_like(time), vdd)
    with pytest.raises(MeasurementError):
        measure.wake(time, np.where(time < 5e-6, vdd, 0.0), np.zeros_like(time), np.zeros_like(time), vdd)


def test_derivatives_of_a_known_ramp():
    time = np.linspace(0, 4e-6, 4001)
    volts = 0.9 + 1e4 * time - 2e8 * time**2
    first, second = measure.derivatives(time, volts, 3e-6, 1.5e-6)
    assert first == pytest.approx(1e4 - 4e8 * 3e-6, rel=1e-6)
    assert second == pytest.approx(-4e8, rel=1e-6)
    with pytest.raises(MeasurementError):
        measure.derivatives(time[:3], volts[:3], 3e-6, 1.5e-6)


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.dat"
    time = np.linspace(0, 1e-6, 5)
    np.savetxt(path, np.column_stack([time, time * 2, time * 3]))
    data = measure.read_wrdata(path, ["a", "b"])
    assert data["b"] == pytest.approx(time * 3)
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, ["a", "b", "c"])
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "none.dat", ["a"])
    path.write_text("0 1 nan\n1 2 3\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, ["a", "b"])
    path.write_text("0 1 garbled\n1 2 3\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, ["a"])


def test_started_needs_half_of_the_settled_level():
    time = np.linspace(0, 60e-6, 6001)
    output = np.where(time < 40e-6, 0.0, 20e-3)
    assert measure.started(time, output, 42e-6, 52e-6) == 1
    assert measure.started(time, output, 38e-6, 52e-6) == 0
    # a dead output never counts, wherever it is read
    assert measure.started(time, np.zeros_like(time), 42e-6, 52e-6) == 0


def charged_by_the_cell(time, start=1.17e-6, v_start=0.88, capacitance=2.3e-9):
    """V_IN over one pump cycle at 20 uW: a capacitor charged by the bench cell from `start` (Euler
    steps of 0.5 ns), with a charge-sharing tail of 30 mV and 100 ns after phase 1 starts."""
    fine = np.arange(start, time[-1] + 1e-9, 0.5e-9)
    volts = np.empty_like(fine)
    volts[0] = v_start
    for k in range(1, fine.size):
        volts[k] = volts[k - 1] + 0.5e-9 * pv.current(volts[k - 1], PHOTOCURRENT) / capacitance
    ramp = np.interp(time, fine, volts)
    tail = np.where(time > start, -30e-3 * np.exp(-(time - start) / 100e-9), 0.0)
    return np.where(time < start, v_start, ramp + tail), fine, volts


def test_sensed_slope_and_cell_curvature_of_a_known_ramp():
    time = np.arange(0, 4e-6, 5e-9)
    volts, fine, exact = charged_by_the_cell(time)
    instant = 3.99e-6
    true_slope = np.interp(instant, fine[1:], np.diff(exact) / 0.5e-9)
    true_curvature = np.interp(instant, fine[2:], np.diff(exact, 2) / 0.5e-9**2)
    slope, _ = measure.sensed_derivatives(time, volts, 1.55e-6, instant)
    # the tail has not quite died at the fit start (33 uV left), which costs about 0.2% of slope
    assert slope == pytest.approx(true_slope, rel=5e-3)
    curvature = measure.cell_curvature(np.interp(instant, time, volts), slope, PHOTOCURRENT)
    assert curvature == pytest.approx(true_curvature, rel=2e-2)
    assert curvature < 0
    # a polynomial fit that starts inside the tail reads the curvature far off
    _, inside = measure.derivatives(time, volts, instant, instant - 1.2e-6)
    assert abs(inside / true_curvature - 1) > 0.5
    with pytest.raises(MeasurementError):
        measure.sensed_derivatives(time, volts, 3.8e-6, instant)
    with pytest.raises(MeasurementError):
        measure.cell_curvature(1.2, slope, PHOTOCURRENT)


def test_excursion_against_the_end_value():
    time = np.linspace(0, 4e-6, 4001)
    signal = 0.5 + np.where((time > 2e-6) & (time < 2.5e-6), 3e-6, 0.0)
    assert measure.excursion(time, signal, 1e-6, 3.9e-6) == pytest.approx(3e-6)
    assert measure.excursion(time, signal, 3e-6, 3.9e-6) == pytest.approx(0.0)
    with pytest.raises(MeasurementError):
        measure.excursion(time, signal, 5e-6, 6e-6)


def test_cycles_to_settle_counts_from_one():
    rising = 10e-3 * (1 - 0.5 ** np.arange(1, 13))
    # 1 - 0.5**k is within 10% of 1 from k = 4 on
    assert measure.cycles_to_settle(rising) == 4
    assert measure.cycles_to_settle(np.full(10, 5e-3)) == 1
    assert measure.cycles_to_settle(-rising) == 4
    with pytest.raises(MeasurementError):
        measure.cycles_to_settle(rising[:4])
    with pytest.raises(MeasurementError):
        measure.cycles_to_settle(np.zeros(10))


def test_deck_constant_reads_a_constant_column_only():
    from tiller import post
    time = np.linspace(0, 1e-6, 5)
    assert post.deck_constant({"time": time, "light_uw": np.full(5, 100.0)}, "light_uw") == 100.0
    with pytest.raises(MeasurementError):
        post.deck_constant({"time": time, "light_uw": np.array([100.0, 100.0, 20.0, 100.0, 100.0])}, "light_uw")


def test_copy_tau_of_known_parts():
    # 2.5 Mohm at 0.1 V carries 40 nA, 1 pF on a 40 mV/us ramp carries 40 nA: 2.5 us
    time = np.linspace(0, 20e-6, 201)
    resistor = np.full_like(time, -40e-9)
    capacitor = np.where(time > 10e-6, -40e-9, 0.0)
    tau = measure.copy_tau(time, 0.1, resistor, capacitor, 40e3, 12e-6, 18e-6)
    assert tau == pytest.approx(2.5e-6, rel=1e-6)
    assert measure.copy_tau(time, 0.1, resistor / 2, capacitor, 40e3, 12e-6, 18e-6) == pytest.approx(5e-6, rel=1e-6)


def test_copy_tau_without_current_or_window_fails():
    time = np.linspace(0, 20e-6, 201)
    with pytest.raises(MeasurementError):
        measure.copy_tau(time, 0.1, np.zeros_like(time), np.full_like(time, 1e-9), 40e3, 12e-6, 18e-6)
    with pytest.raises(MeasurementError):
        measure.copy_tau(time, 0.1, np.full_like(time, 1e-9), np.full_like(time, 1e-9), 40e3, 30e-6, 40e-6)


def test_dip_below_the_fitted_trend():
    # a ramp of -1 mV/us with a 2 mV notch 0.2 us after the edge; the ramp itself is no dip
    time = np.linspace(0, 2e-6, 2001)
    ramp = 0.1 - 1e3 * time
    notch = ramp - 2e-3 * np.exp(-((time - 1.2e-6) / 50e-9) ** 2)
    assert measure.dip(time, ramp, 1e-6, 0.5e-6, 0.5e-6) == pytest.approx(0.0, abs=1e-9)
    assert measure.dip(time, notch, 1e-6, 0.5e-6, 0.5e-6) == pytest.approx(2e-3, rel=1e-3)
    assert measure.dip(time, 2 * ramp - notch, 1e-6, 0.5e-6, 0.5e-6) == pytest.approx(0.0, abs=1e-9)


def test_dip_outside_the_run_fails():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasurementError):
        measure.dip(time, time, 5e-6, 0.5e-6, 0.5e-6)
