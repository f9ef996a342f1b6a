# Pulse bench measurement

import math

import numpy as np

from inucell.measure.tune import MeasureError, _crossings, read_wrdata

__all__ = [
    "DELAY_POINTS", "FFT_POINTS", "MIN_CROSSINGS", "REST_LIMIT", "RESAMPLE_STEP", "SHAPE_TARGET",
    "SPEED_TARGET", "MeasureError", "base_time", "carrier_hz", "edge_time", "peak_current",
    "read_wrdata", "rest_current", "rest_fraction", "rest_within_limit", "shape_figure",
    "shape_within_target", "sidelobe_db", "sidelobe_levels", "spectrum", "speed_figure",
    "speed_within_target", "swing_mvpp"]

RESAMPLE_STEP = 1e-12
FFT_POINTS = 2 ** 18
MIN_CROSSINGS = 4
REST_LIMIT = 0.02
SPEED_TARGET = (0.45, 0.55)
SHAPE_TARGET = (0.45, 0.55)
DELAY_POINTS = 500

# Relative size of a difference that is only rounding: a rest fraction on the limit passes,
# and a current whose peak sits that close to its rest has no rise
ROUNDING = 1e-9


def _number(name, value):
    """value as a float; raises when it is not a finite number."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return value


def _waveform(time, *signals):
    """time and signals as float arrays; raises unless they are finite, of one length,
    at least two samples long, with time rising."""
    arrays = []
    for name, values in zip(["time"] + ["signal"] * len(signals), (time,) + signals):
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise MeasureError(f"{name} is not an array of numbers") from None
        if values.ndim != 1:
            raise MeasureError(f"{name} is not a one-dimensional array")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} contains NaN or infinite values")
        arrays.append(values)

    # Check the lengths and the time axis
    if any(values.size != arrays[0].size for values in arrays):
        sizes = ", ".join(str(values.size) for values in arrays)
        raise MeasureError(f"time and signal lengths differ ({sizes})")
    if arrays[0].size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if np.any(np.diff(arrays[0]) <= 0):
        raise MeasureError("time does not increase monotonically")
    return arrays


def _window(time, t_from, t_to):
    """Mask of the samples in [t_from, t_to]; raises when the window has no length, leaves the
    time axis or holds fewer than two samples."""
    t_from = _number("window start", t_from)
    t_to = _number("window end", t_to)
    if t_to <= t_from:
        raise MeasureError(f"window {t_from:.4g} s to {t_to:.4g} s has no length")
    if t_from < time[0] or t_to > time[-1]:
        raise MeasureError(f"window {t_from:.4g} s to {t_to:.4g} s leaves the time axis "
                           f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    keep = (time >= t_from) & (time <= t_to)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two samples in the window {t_from:.4g} s to {t_to:.4g} s")
    return keep


def edge_time(time, signal, rising=True, after=None, level=None):
    """Time of the first crossing of level after `after`, interpolated between samples.

    level defaults to the midpoint of the signal's minimum and maximum.
    """
    time, signal = _waveform(time, signal)
    low, high = float(np.min(signal)), float(np.max(signal))
    if high <= low:
        raise MeasureError("signal is flat, so it has no edge")
    level = 0.5 * (low + high) if level is None else _number("edge level", level)

    # Take the first crossing in the asked direction, past `after` when it is given
    edges = _crossings(time, signal, level, rising)
    if after is not None:
        edges = edges[edges > _number("edge search start", after)]
    if edges.size == 0:
        direction = "rising" if rising else "falling"
        where = "" if after is None else f" after {after:.4g} s"
        raise MeasureError(f"signal has no {direction} crossing of {level:.4g}{where}")
    return float(edges[0])


def base_time(t_start, t_done):
    """Base of the triangular envelope, 2*(t_done - t_start)."""
    base = 2.0 * (_number("t_done", t_done) - _number("t_start", t_start))
    if base <= 0:
        raise MeasureError(f"envelope base of {base:.4g} s; t_done must come after t_start")
    return base


def swing_mvpp(time, vdiff, t_from, t_to):
    """Peak-to-peak swing of vdiff in mV within [t_from, t_to]."""
    time, vdiff = _waveform(time, vdiff)
    values = vdiff[_window(time, t_from, t_to)]
    return 1e3 * float(np.max(values) - np.min(values))


def carrier_hz(time, vdiff, t_from, t_to):
    """Carrier frequency from the zero crossings of both directions within [t_from, t_to]."""
    time, vdiff = _waveform(time, vdiff)
    keep = _window(time, t_from, t_to)
    time = time[keep]
    vdiff = vdiff[keep]

    # n crossings span n - 1 half-cycles
    zeros = np.sort(np.concatenate([_crossings(time, vdiff, 0.0, rising=True),
                                    _crossings(time, vdiff, 0.0, rising=False)]))
    if zeros.size < MIN_CROSSINGS:
        raise MeasureError(f"{zeros.size} zero crossings in the window; "
                           f"a carrier needs {MIN_CROSSINGS} or more")
    return (zeros.size - 1) / (2.0 * float(zeros[-1] - zeros[0]))


def spectrum(time, vdiff, t_from, t_to):
    """Magnitude spectrum of vdiff within [t_from, t_to], zero outside it.

    The window is resampled linearly onto RESAMPLE_STEP, as the solver's steps are uneven, and
    padded to FFT_POINTS. Returns (frequency in Hz, magnitude in V*s).
    """
    time, vdiff = _waveform(time, vdiff)
    _window(time, t_from, t_to)

    # Resample the window onto the fixed step
    t_from = float(t_from)
    count = int(math.floor((float(t_to) - t_from) / RESAMPLE_STEP + 1e-6)) + 1
    if count > FFT_POINTS:
        raise MeasureError(f"window of {count} steps does not fit the FFT of {FFT_POINTS} points")
    values = np.interp(t_from + RESAMPLE_STEP * np.arange(count), time, vdiff)

    # Transform with the zeros past the window
    magnitude = RESAMPLE_STEP * np.abs(np.fft.rfft(values, FFT_POINTS))
    return np.fft.rfftfreq(FFT_POINTS, RESAMPLE_STEP), magnitude


def sidelobe_levels(time, vdiff, t_from, t_to, base_s, carrier_hz):
    """Levels in dB under the main lobe of the bands 2/T to 4/T below and above the carrier.

    The main lobe's peak is the highest bin within 2/T of the carrier. The lower band stops at
    0 Hz and the upper band at twice the carrier. Returns (lower dB, upper dB).
    """
    base_s = _number("envelope base", base_s)
    carrier = _number("carrier frequency", carrier_hz)
    if base_s <= 0 or carrier <= 0:
        raise MeasureError("envelope base and carrier frequency must be above zero")
    freq, magnitude = spectrum(time, vdiff, t_from, t_to)

    # Find the main lobe's peak
    main = (freq > carrier - 2 / base_s) & (freq < carrier + 2 / base_s)
    if not np.any(main):
        raise MeasureError("main lobe holds no FFT bin")
    peak = float(np.max(magnitude[main]))
    if peak <= 0:
        raise MeasureError("main lobe peak is not above zero")

    # Read the highest level in each band
    bands = {
        "lower": (freq >= carrier - 4 / base_s) & (freq <= carrier - 2 / base_s) & (freq > 0),
        "upper": (freq >= carrier + 2 / base_s) & (freq <= carrier + 4 / base_s)
        & (freq < 2 * carrier),
    }
    levels = []
    for side, band in bands.items():
        if not np.any(band):
            raise MeasureError(f"{side} sidelobe band holds no FFT bin")
        highest = float(np.max(magnitude[band]))
        if highest <= 0:
            raise MeasureError(f"{side} sidelobe band holds no signal, so it has no level")
        levels.append(20 * math.log10(peak / highest))
    return tuple(levels)


def sidelobe_db(time, vdiff, t_from, t_to, base_s, carrier_hz):
    """Sidelobe level in dB under the main lobe on the worse side."""
    return min(sidelobe_levels(time, vdiff, t_from, t_to, base_s, carrier_hz))


def rest_current(time, current, rest_from, rest_to):
    """Time-weighted mean current over [rest_from, rest_to], before the pulse."""
    time, current = _waveform(time, current)
    keep = _window(time, rest_from, rest_to)
    time = time[keep]
    current = current[keep]
    charge = float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time)))
    return charge / float(time[-1] - time[0])


def peak_current(time, current, t_start, t_done):
    """Highest current from t_start to t_start + 3*(t_done - t_start).

    The window runs a base past t_done, as the peak can lag the envelope's turn.
    """
    time, current = _waveform(time, current)
    ramp = _number("t_done", t_done) - _number("t_start", t_start)
    if ramp <= 0:
        raise MeasureError("t_done must come after t_start")
    return float(np.max(current[_window(time, t_start, t_start + 3 * ramp)]))


def _rest_and_rise(time, current, t_start, t_done, rest_from, rest_to):
    """Rest current before t_start and the rise from it to the peak; raises unless the rest
    window ends by t_start and the peak lies above the rest."""
    if _number("rest window end", rest_to) > _number("t_start", t_start):
        raise MeasureError("rest window must end by t_start")
    i_rest = rest_current(time, current, rest_from, rest_to)
    i_peak = peak_current(time, current, t_start, t_done)
    rise = i_peak - i_rest
    if rise <= ROUNDING * max(abs(i_peak), abs(i_rest)):
        raise MeasureError(
            f"current peak {i_peak:.4g} A is not above the rest current {i_rest:.4g} A")
    return i_rest, rise


def speed_figure(time, current, t_start, t_done, rest_from, rest_to):
    """Current at the middle of the rising ramp, as a fraction of the way from rest to peak.

    0.5 for a tail that follows the triangle; lower when the tail lags it.
    """
    time, current = _waveform(time, current)
    i_rest, rise = _rest_and_rise(time, current, t_start, t_done, rest_from, rest_to)

    # Read the middle of the ramp and scale it from rest to peak
    i_mid = float(np.interp(t_start + 0.5 * (t_done - t_start), time, current))
    return (i_mid - i_rest) / rise


def shape_figure(time, current, envelope, t_start, t_done, rest_from, rest_to):
    """Current at the middle of the ramp plus the tail's fitted delay, as a fraction of the way
    from rest to peak.

    The delay d and scale a minimise the time-weighted sum of squares of
    (current - rest) - a * (envelope(t - d) - envelope(t_start)) over [t_start, t_done], with
    the envelope held at its t_start value before t_start. d is searched from -ramp/2 to ramp
    in steps of ramp/DELAY_POINTS and refined by a parabola through the least sum and its
    neighbours. The delay comes from the whole rise and not from the tail's own 50% crossing,
    as a figure read there is 0.5 for any tail.

    0.5 for a tail that follows the triangle after any delay; higher when the tail bends up as
    a power law of it. Returns (figure, delay in s, largest residual as a fraction of the rise).
    """
    time, current, envelope = _waveform(time, current, envelope)
    t_start = _number("t_start", t_start)
    t_done = _number("t_done", t_done)
    i_rest, rise = _rest_and_rise(time, current, t_start, t_done, rest_from, rest_to)

    # Check the envelope's rise
    v_start, v_done = np.interp([t_start, t_done], time, envelope)
    if v_done - v_start <= ROUNDING * max(abs(v_start), abs(v_done)):
        raise MeasureError(f"envelope goes from {v_start:.4g} V to {v_done:.4g} V over the ramp; "
                           "it does not rise")

    # Weight the ramp's samples by their share of time
    keep = _window(time, t_start, t_done)
    ramp_time = time[keep]
    tail = current[keep] - i_rest
    weight = np.zeros_like(ramp_time)
    weight[:-1] += 0.5 * np.diff(ramp_time)
    weight[1:] += 0.5 * np.diff(ramp_time)

    # Fit one delay, with its scale in closed form
    def fit(delay):
        copy = np.interp(np.maximum(ramp_time - delay, t_start), time, envelope) - v_start
        energy = float(np.sum(weight * copy * copy))
        scale = float(np.sum(weight * copy * tail)) / energy if energy > 0 else 0.0
        error = tail - scale * copy
        return float(np.sum(weight * error * error)), scale, error

    # Search the delay on the grid. The grid reaches half a ramp below zero, so a tail with no
    # lag has its least sum inside the range and not on the edge, which would raise.
    ramp = t_done - t_start
    step = ramp / DELAY_POINTS
    delays = step * np.arange(-DELAY_POINTS // 2, DELAY_POINTS + 1)
    sums = np.array([fit(delay)[0] for delay in delays])
    best = int(np.argmin(sums))
    if best in (0, delays.size - 1):
        raise MeasureError(f"fitted delay of {delays[best]:.4g} s sits on the search range's edge "
                           f"({delays[0]:.4g} s to {delays[-1]:.4g} s)")

    # Refine it by a parabola
    low, middle, high = sums[best - 1:best + 2]
    bend = low - 2 * middle + high
    shift = 0.5 * (low - high) / bend if bend > 0 else 0.0
    delay = float(delays[best] + step * min(max(shift, -0.5), 0.5))
    _, scale, error = fit(delay)
    if scale <= 0:
        raise MeasureError("tail does not rise with the envelope")

    # Read the tail a delay past the middle of the ramp
    i_shape = float(np.interp(t_start + 0.5 * ramp + delay, time, current))
    return (i_shape - i_rest) / rise, delay, float(np.max(np.abs(error))) / rise


def rest_fraction(i_rest, i_peak):
    """Rest current as a fraction of the peak current."""
    i_rest = _number("rest current", i_rest)
    i_peak = _number("peak current", i_peak)
    if i_peak <= 0:
        raise MeasureError(
            f"peak current of {i_peak:.4g} A; expected the current drawn, above zero")
    return i_rest / i_peak


def rest_within_limit(i_rest, i_peak):
    """Whether the rest current is at most REST_LIMIT of the peak."""
    return rest_fraction(i_rest, i_peak) <= REST_LIMIT * (1 + ROUNDING)


def _within(name, figure, target):
    low, high = target
    return low <= _number(name, figure) <= high


def speed_within_target(figure):
    """Whether the speed figure lies in SPEED_TARGET, ends included."""
    return _within("speed figure", figure, SPEED_TARGET)


def shape_within_target(figure):
    """Whether the shape figure lies in SHAPE_TARGET, ends included."""
    return _within("shape figure", figure, SHAPE_TARGET)
