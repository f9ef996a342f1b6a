# Ramp crossing times

import numpy as np

from inucell.measure.pulse import _number, _waveform, edge_time
from inucell.measure.tune import MeasureError


def crossing_time(time, values, level):
    """Time at which values first rise through level, interpolated between samples.

    A waveform that starts at or above level has not crossed it there; its first rise from below
    counts.
    """
    return edge_time(time, values, rising=True, level=level)


def value_at(time, values, instant):
    """values at instant, interpolated; raises when instant is off the time axis."""
    time, values = _waveform(time, values)
    instant = _number("instant", instant)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.6g} s is off the time axis ({time[0]:.6g} s to {time[-1]:.6g} s)")
    return float(np.interp(instant, time, values))


def level_of(name, values, tolerance=1e-9):
    """The value of a waveform that must hold still, such as a level source's."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds no finite values")
    if np.ptp(values) > tolerance:
        raise MeasureError(f"{name} moves by {np.ptp(values):.3g} V; it should hold still")
    return float(values[0])


def ramp_capacitance(current, seconds, step):
    """Capacitance (F) that a constant current charges by step (V) in seconds."""
    current, seconds, step = (_number(name, value) for name, value in
                              (("current", current), ("ramp time", seconds), ("ramp height", step)))
    if current <= 0 or seconds <= 0 or step <= 0:
        raise MeasureError(f"a ramp of {step:.4g} V in {seconds:.4g} s at {current:.4g} A has no capacitance")
    return current * seconds / step


def ratio_error_pct(t_envelope, t_reference, k):
    """100*(k*t_envelope/t_reference - 1)."""
    t_envelope, t_reference = _number("t_env", t_envelope), _number("t_ref", t_reference)
    if t_envelope <= 0 or t_reference <= 0:
        raise MeasureError(f"ramp times {t_envelope:.4g} s and {t_reference:.4g} s must both be positive")
    return 100 * (k * t_envelope / t_reference - 1)
