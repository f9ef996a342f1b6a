# Ring oscillator start-up measurement

import math

import numpy as np

from inucell.measure.pulse import RESAMPLE_STEP, _waveform
from inucell.measure.tune import (
    MAX_DECAY_PER_CYCLE, MIN_HALF_CYCLES, MIN_PEAK_V, MeasureError, decay_per_cycle, pulse_window,
    whole_cycles)

__all__ = [
    "ENVELOPE_LEAD", "SETTLED_FRACTION", "SETTLED_FROM", "MeasureError", "envelope_agrees",
    "envelope_cycles", "startup_figures"]

SETTLED_FROM = 0.75
SETTLED_FRACTION = 0.9

# The envelope reaches 90% up to half a cycle before the first half-cycle peak that does, because
# peaks come only every half-cycle. The lower end leaves room for ripple at the envelope's kinks.
ENVELOPE_LEAD = (-0.1, 0.6)


def _pulse(time, vdiff, en):
    """time and vdiff as checked arrays, with the enable pulse's start and stop."""
    time, vdiff, en = _waveform(time, vdiff, en)
    t_start, t_stop = pulse_window(time, en)
    settled_from = t_start + SETTLED_FROM * (t_stop - t_start)
    if np.count_nonzero((time >= settled_from) & (time <= t_stop)) < 2:
        raise MeasureError("fewer than two samples in the last quarter of the pulse")
    return time, vdiff, t_start, t_stop


def _half_cycles(time, vdiff, t_start, t_stop):
    """Half-cycles of vdiff within [t_start, t_stop], cut at its interpolated zero crossings.

    The first runs from t_start to the first crossing; the part after the last crossing is left
    out. Returns (start, end, peak |vdiff|, time of the peak), one array entry a half-cycle.
    """
    keep = (time >= t_start) & (time <= t_stop)
    time = time[keep]
    vdiff = vdiff[keep]

    # Find the zero crossings in both directions
    positive = vdiff >= 0
    index = np.flatnonzero(positive[:-1] != positive[1:])
    fraction = -vdiff[index] / (vdiff[index + 1] - vdiff[index])
    zeros = time[index] + fraction * (time[index + 1] - time[index])

    # Read each half-cycle's peak from its own samples
    first = np.concatenate([[0], index[:-1] + 1]).astype(int)
    peaks = np.empty(index.size)
    peak_times = np.empty(index.size)
    magnitude = np.abs(vdiff)
    for k, (low, high) in enumerate(zip(first, index + 1)):
        top = low + int(np.argmax(magnitude[low:high]))
        peaks[k] = magnitude[top]
        peak_times[k] = time[top]
    starts = np.concatenate([[t_start], zeros[:-1]]) if zeros.size else zeros
    return starts, zeros, peaks, peak_times


def startup_figures(time, vdiff, en):
    """Start-up figures of a ring enabled by a pulse on en, from its differential output.

    The settled amplitude (half the mean peak-to-peak), period and decay come from whole cycles,
    each two neighbouring half-cycles in the last quarter of the enable pulse, so that an output
    sitting off zero reads them as a centred one would. cycles_to_90pct runs from the enable's
    50% rise to the first half-cycle peak of at least SETTLED_FRACTION of the settled amplitude,
    in settled periods.

    Returns (figures, reason). figures holds half_cycles and, with four or more of them,
    settled_mv, period_ps, carrier_ghz and decay_pct. cycles_to_90pct is added only when the
    settled amplitude is at least MIN_PEAK_V and decays by at most MAX_DECAY_PER_CYCLE. reason
    is None when the figure is given and says why otherwise. Raises MeasureError when the
    waveform cannot be measured.
    """
    time, vdiff, t_start, t_stop = _pulse(time, vdiff, en)
    settled_from = t_start + SETTLED_FROM * (t_stop - t_start)
    starts, ends, peaks, peak_times = _half_cycles(time, vdiff, t_start, t_stop)

    # Keep the whole half-cycles of the last quarter
    settled = starts >= settled_from
    count = int(np.count_nonzero(settled))
    figures = {"half_cycles": count}
    if count < MIN_HALF_CYCLES:
        return figures, (f"no start-up figure: {count} whole half-cycles in the last quarter "
                         f"of the pulse, {MIN_HALF_CYCLES} needed")

    # Settle the amplitude, period and decay on whole cycles
    positions, swings, periods = whole_cycles(peaks, ends - starts, settled)
    amplitude = 0.5 * float(np.mean(swings))
    period = float(np.mean(periods))
    decay = decay_per_cycle(positions, swings)
    figures.update(settled_mv=1e3 * amplitude, period_ps=1e12 * period,
                   carrier_ghz=1e-9 / period, decay_pct=100.0 * decay)

    # Check that the ring holds its amplitude
    reasons = []
    if amplitude < MIN_PEAK_V:
        reasons.append(f"settled amplitude of {1e3 * amplitude:.1f} mV, under the "
                       f"{1e3 * MIN_PEAK_V:.0f} mV floor")
    if decay > MAX_DECAY_PER_CYCLE:
        reasons.append(f"decay of {100 * decay:.2f}% a cycle, over the "
                       f"{100 * MAX_DECAY_PER_CYCLE:.0f}% limit")
    if reasons:
        return figures, "no start-up figure: " + " and ".join(reasons)

    # Count to the first peak near the settled amplitude
    first = np.flatnonzero(peaks >= SETTLED_FRACTION * amplitude)[0]
    figures["cycles_to_90pct"] = float(peak_times[first] - t_start) / period
    return figures, None


def envelope_cycles(time, vdiff, en):
    """Cycles from the enable's 50% rise until the analytic-signal envelope of vdiff first
    reaches SETTLED_FRACTION of its settled value, in periods of its settled carrier.

    A cross-check of cycles_to_90pct that shares no step with it: the envelope is settled by
    its median over the last quarter of the pulse and the carrier by the slope of the analytic
    signal's phase there. None when the settled envelope is under MIN_PEAK_V.
    """
    time, vdiff, t_start, t_stop = _pulse(time, vdiff, en)

    # Resample the pulse onto a fixed step
    count = int(math.floor((t_stop - t_start) / RESAMPLE_STEP)) + 1
    grid = t_start + RESAMPLE_STEP * np.arange(count)
    values = np.interp(grid, time, vdiff)

    # Zero the negative frequencies. Pad to twice the length first, so that the end of the pulse
    # does not wrap round onto its start.
    size = 1 << (2 * count - 1).bit_length()
    weights = np.zeros(size)
    weights[0] = weights[size // 2] = 1.0
    weights[1:size // 2] = 2.0
    analytic = np.fft.ifft(np.fft.fft(values, size) * weights)[:count]
    envelope = np.abs(analytic)

    # Settle the envelope and carrier over the last quarter
    settled = grid >= t_start + SETTLED_FROM * (t_stop - t_start)
    if np.count_nonzero(settled) < 2:
        raise MeasureError(f"enable pulse of {t_stop - t_start:.4g} s is too short to resample")
    amplitude = float(np.median(envelope[settled]))
    if amplitude < MIN_PEAK_V:
        return None
    phase = np.unwrap(np.angle(analytic[settled]))
    carrier = float(np.polyfit(grid[settled], phase, 1)[0]) / (2 * math.pi)
    if carrier <= 0:
        raise MeasureError(f"settled carrier of {carrier:.4g} Hz; expected a frequency above zero")

    # Interpolate the first reach of the level
    level = SETTLED_FRACTION * amplitude
    k = int(np.flatnonzero(envelope >= level)[0])
    if k == 0:
        t_reach = grid[0]
    else:
        fraction = (level - envelope[k - 1]) / (envelope[k] - envelope[k - 1])
        t_reach = grid[k - 1] + fraction * RESAMPLE_STEP
    return float(t_reach - t_start) * carrier


def envelope_agrees(peak_cycles, envelope):
    """Whether the envelope count leads cycles_to_90pct by an amount within ENVELOPE_LEAD.

    A slip of one cycle either way in either method falls outside it.
    """
    low, high = ENVELOPE_LEAD
    return low < peak_cycles - envelope < high
