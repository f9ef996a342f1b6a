# Ramp crossing times

import math

import numpy as np

from inucell.measure.tune import MeasureError


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return value


def waveform(time, values):
    """time and values as float arrays; raises unless they are finite, one-dimensional, of one
    length, at least two samples long, with time rising."""
    arrays = []
    for name, samples in (("time", time), ("waveform", values)):
        try:
            samples = np.asarray(samples, dtype=float)
        except (TypeError, ValueError):
            raise MeasureError(f"{name} is not an array of numbers") from None
        if samples.ndim != 1:
            raise MeasureError(f"{name} is not one-dimensional")
        if not np.all(np.isfinite(samples)):
            raise MeasureError(f"{name} holds NaN or infinite values")
        arrays.append(samples)

    # check the lengths and the time axis
    time, values = arrays
    if time.size != values.size:
        raise MeasureError(f"time has {time.size} samples and the waveform {values.size}")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase monotonically")
    return time, values


def crossing_time(time, values, level):
    """Time at which values first rise through level, interpolated between samples.

    A waveform that starts at or above level has not crossed it there; its first rise from below
    counts.
    """
    time, values = waveform(time, values)
    level = _finite("level", level)

    # take the first rise through the level
    above = values >= level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if rises.size == 0:
        raise MeasureError(f"the waveform never rises through {level:.6g} (it spans {values.min():.6g} "
                           f"to {values.max():.6g})")
    index = rises[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def value_at(time, values, instant):
    """values at instant, interpolated; raises when instant is off the time axis."""
    time, values = waveform(time, values)
    instant = _finite("instant", instant)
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
    current, seconds, step = (_finite(name, value) for name, value in
                              (("current", current), ("ramp time", seconds), ("ramp height", step)))
    if current <= 0 or seconds <= 0 or step <= 0:
        raise MeasureError(f"a ramp of {step:.4g} V in {seconds:.4g} s at {current:.4g} A has no capacitance")
    return current * seconds / step


def ratio_error_pct(t_envelope, t_reference, k):
    """100*(k*t_envelope/t_reference - 1)."""
    t_envelope, t_reference = _finite("t_env", t_envelope), _finite("t_ref", t_reference)
    if t_envelope <= 0 or t_reference <= 0:
        raise MeasureError(f"ramp times {t_envelope:.4g} s and {t_reference:.4g} s must both be positive")
    return 100 * (k * t_envelope / t_reference - 1)
