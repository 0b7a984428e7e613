"""Single-diode bench cell and its maximum power point."""

import numpy as np
from scipy.optimize import brentq

SLOPE_V = 0.0715
SATURATION_A = 6.03e-12
SERIES_OHM = 5.0

PHOTOCURRENT_A = {20: 24.0e-6, 50: 56.2e-6, 100: 107.2e-6}


class MeasurementError(ValueError):
    """A waveform or table that a measurement can't use."""


def photocurrent(light_uw):
    try:
        return PHOTOCURRENT_A[int(light_uw)]
    except (KeyError, ValueError, TypeError):
        raise MeasurementError(f"no bench photocurrent for {light_uw!r} uW; known: {sorted(PHOTOCURRENT_A)}") from None


def current(volts, iph, slope=SLOPE_V, saturation=SATURATION_A, series=SERIES_OHM):
    """Terminal current of the cell at terminal voltage `volts` (series resistance solved exactly)."""
    volts = np.asarray(volts, dtype=float)
    result = np.empty_like(volts)
    for index, v in np.ndenumerate(volts):
        def balance(i):
            return iph - saturation * np.expm1((v + i * series) / slope) - i
        low, high = -1.0, iph + 1e-9
        result[index] = brentq(balance, low, high, xtol=1e-15)
    return result if result.ndim else float(result)


def conductance(volts, iph, step=1e-4):
    """dI/dV of the cell at its terminal (negative: the current falls as the voltage rises)."""
    return (current(volts + step, iph) - current(volts - step, iph)) / (2 * step)


def mpp(iph, slope=SLOPE_V, saturation=SATURATION_A, series=SERIES_OHM):
    """(V_MPP, P_MPP) of the cell, found on its power curve."""
    if not iph > 0:
        raise MeasurementError(f"photocurrent must be positive, got {iph!r}")
    v_oc = slope * np.log1p(iph / saturation)
    grid = np.linspace(0.5 * v_oc, v_oc, 4001)
    power = grid * current(grid, iph, slope, saturation, series)
    best = int(np.argmax(power))
    fine = np.linspace(grid[max(best - 2, 0)], grid[min(best + 2, grid.size - 1)], 2001)
    fine_power = fine * current(fine, iph, slope, saturation, series)
    best = int(np.argmax(fine_power))
    return float(fine[best]), float(fine_power[best])


def power_ratio(volts, iph):
    """P_IN/P_MPP of the cell held at `volts`."""
    _, p_mpp = mpp(iph)
    return np.asarray(volts) * current(volts, iph) / p_mpp
