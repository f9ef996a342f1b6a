# Ring oscillator tuning measurement

import math
from pathlib import Path

import numpy as np

MIN_PEAK_V = 0.1
PEAK_FRACTION = 0.5
MIN_HALF_CYCLES = 4
MAX_DECAY_PER_CYCLE = 0.02
TARGET_GHZ = 4.0


class MeasureError(ValueError):
    """A waveform file or waveform that cannot be measured."""


def read_wrdata(path, vectors=2):
    """Read an ngspice wrdata file holding `vectors` vectors.

    Returns the time axis and an array with one row per vector.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")

    # Parse every non-blank row
    width = 2 * vectors
    rows = []
    with path.open() as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise MeasureError(
                    f"{path}, line {number}: {len(fields)} columns, expected {width}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}, line {number}: non-numeric field") from None
    if not rows:
        raise MeasureError(f"{path}: file is empty")

    # Check the values and the time axis
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: contains NaN or infinite values")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase monotonically")
    return time, data[:, 1::2].T


def _crossings(time, values, level, rising):
    """Interpolated times where values cross level in one direction."""
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulse_window(time, en):
    """Start and stop time of the enable pulse, at 50% of its maximum."""
    level = 0.5 * float(np.max(en))
    if level <= 0:
        raise MeasureError("enable never goes high")

    # Take the first rising edge and the first falling edge after it
    rises = _crossings(time, en, level, rising=True)
    if rises.size == 0:
        raise MeasureError("enable has no rising 50% crossing")
    falls = _crossings(time, en, level, rising=False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasureError("enable has no falling 50% crossing after its rising edge")
    return float(rises[0]), float(falls[0])


def middle_half(time, t_start, t_stop):
    """Mask of the samples in the middle half of the pulse window."""
    if t_stop <= t_start:
        raise MeasureError("pulse window has no length")
    length = t_stop - t_start
    return (time >= t_start + 0.25 * length) & (time <= t_start + 0.75 * length)


def decay_per_cycle(cycles, peaks):
    """Fractional amplitude lost per cycle, from a least-squares line through log(peak).

    Negative for a growing ring.
    """
    cycles = np.asarray(cycles, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if cycles.shape != peaks.shape or np.unique(cycles).size < 2:
        raise MeasureError("a decay fit needs peaks at two or more positions")
    if not (np.all(np.isfinite(cycles)) and np.all(np.isfinite(peaks)) and np.all(peaks > 0)):
        raise MeasureError("a decay fit needs finite, positive peaks")
    slope = np.polyfit(cycles, np.log(peaks), 1)[0]
    return 1.0 - math.exp(slope)


def whole_cycles(peaks, durations, counted):
    """Whole cycles made of two neighbouring counted half-cycles, one of each sign.

    Returns (position in cycles, peak-to-peak in V, period in s) of each, overlapping pairs
    included. A ring whose output sits off zero has unequal positive and negative half-cycles,
    and a pair holds one of each, so the offset cancels in both figures.
    """
    first = np.flatnonzero(counted[:-1] & counted[1:])
    return (first + 0.5) / 2.0, peaks[first] + peaks[first + 1], durations[first] + durations[first + 1]


def frequency(time, vdiff, t_start, t_stop):
    """Oscillation frequency in the middle half of the pulse window.

    Returns (frequency in Hz, amplitude in V, counted half-cycles, decay per cycle). The
    frequency, the amplitude (half the mean peak-to-peak) and the decay come from whole cycles
    of counted half-cycles. The frequency and amplitude are 0 when fewer than four half-cycles
    count, when fewer than two whole cycles are left, and when the cycles' peak-to-peak decays
    by more than MAX_DECAY_PER_CYCLE. The decay is None when it cannot be fitted.
    """
    # Keep the middle half of the window
    keep = middle_half(time, t_start, t_stop)
    time = time[keep]
    vdiff = vdiff[keep]

    # Find the zero crossings in both directions
    positive = vdiff >= 0
    index = np.flatnonzero(positive[:-1] != positive[1:])
    if index.size < 2:
        return 0.0, 0.0, 0, None
    fraction = -vdiff[index] / (vdiff[index + 1] - vdiff[index])
    zeros = time[index] + fraction * (time[index + 1] - time[index])

    # Measure each half-cycle between neighbouring crossings
    durations = np.diff(zeros)
    peaks = np.array([np.max(np.abs(vdiff[first + 1:last + 1]))
                      for first, last in zip(index[:-1], index[1:])])

    # Count the half-cycles above the peak floors
    counted = (peaks > PEAK_FRACTION * peaks[0]) & (peaks > MIN_PEAK_V)
    count = int(np.count_nonzero(counted))
    if count < MIN_HALF_CYCLES:
        return 0.0, 0.0, count, None

    # Pair them into whole cycles, placed by their index among all half-cycles
    positions, swings, periods = whole_cycles(peaks, durations, counted)
    if np.unique(positions).size < 2:
        return 0.0, 0.0, count, None
    decay = decay_per_cycle(positions, swings)
    if decay > MAX_DECAY_PER_CYCLE:
        return 0.0, 0.0, count, decay
    return 1.0 / float(np.mean(periods)), 0.5 * float(np.mean(swings)), count, decay


def supply_current(time, isupply, t_start, t_stop):
    """Time-weighted mean supply current in mA over the middle half of the pulse window."""
    # Keep the middle half of the window
    keep = middle_half(time, t_start, t_stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("fewer than two supply current samples in the middle half of the pulse")
    time = time[keep]
    isupply = isupply[keep]
    if not np.all(np.isfinite(isupply)):
        raise MeasureError("supply current contains NaN or infinite values")

    # Integrate over the solver's uneven time steps
    charge = float(np.sum(0.5 * (isupply[1:] + isupply[:-1]) * np.diff(time)))
    mean_ma = 1e3 * charge / float(time[-1] - time[0])

    # A running ring draws current, so a mean at or under zero is a probe of the wrong sense
    if mean_ma <= 0:
        raise MeasureError(f"supply current averages {mean_ma:.4g} mA; expected the current drawn, above zero")
    return mean_ma


def window_mean(time, values, t_start, t_stop):
    """Time-weighted mean of values over the middle half of the pulse window."""
    keep = middle_half(time, t_start, t_stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("fewer than two samples in the middle half of the pulse")
    time, values = time[keep], values[keep]
    if not np.all(np.isfinite(values)):
        raise MeasureError("waveform contains NaN or infinite values")
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def peak_to_peak(time, values, t_start, t_stop):
    """Largest minus least value over the middle half of the pulse window."""
    keep = middle_half(time, t_start, t_stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("fewer than two samples in the middle half of the pulse")
    if not np.all(np.isfinite(values[keep])):
        raise MeasureError("waveform contains NaN or infinite values")
    return float(np.ptp(values[keep]))


def at_target(frequencies_ghz, values, target_ghz=TARGET_GHZ):
    """A figure at the target frequency, interpolated between the two vtune points around it.

    None when the frequencies do not rise with vtune or do not bracket the target.
    """
    if len(frequencies_ghz) != len(values) or len(values) < 2:
        raise MeasureError("interpolation needs a value at each of two or more points")
    if not all(np.isfinite(frequencies_ghz)) or not all(np.isfinite(values)):
        raise MeasureError("interpolation needs finite frequencies and values")
    if not all(low < high for low, high in zip(frequencies_ghz, frequencies_ghz[1:])):
        return None
    for k in range(len(values) - 1):
        low, high = frequencies_ghz[k], frequencies_ghz[k + 1]
        if low <= target_ghz <= high:
            share = (target_ghz - low) / (high - low)
            return values[k] + share * (values[k + 1] - values[k])
    return None


def fmin_note(frequencies_ghz):
    """Reason why fmin cannot be given, or None when it can."""
    stopped = [str(k) for k, value in enumerate(frequencies_ghz) if value <= 0]
    if stopped:
        return "no fmin: ring does not oscillate at point " + ", ".join(stopped)
    if not all(low < high for low, high in zip(frequencies_ghz, frequencies_ghz[1:])):
        listing = ", ".join(f"{value:.3f}" for value in frequencies_ghz)
        return f"no fmin: frequency does not rise with vtune ({listing} GHz)"
    return None


def tune_figures(points):
    """Figures of the tune bench from the (time, vdiff, en) of each vtune point."""
    figures = {}
    frequencies_ghz = []

    # Measure each vtune point, low end first
    for k, (time, vdiff, en) in enumerate(points):
        t_start, t_stop = pulse_window(time, en)
        value, amplitude, _, decay = frequency(time, vdiff, t_start, t_stop)
        frequencies_ghz.append(value / 1e9)
        figures[f"f{k}_ghz"] = value / 1e9
        figures[f"amp{k}_mv"] = amplitude * 1e3
        if decay is not None:
            figures[f"decay{k}_pct"] = 100.0 * decay

    # Report the range ends
    figures["fmax_ghz"] = frequencies_ghz[-1]
    if fmin_note(frequencies_ghz) is None:
        figures["fmin_ghz"] = frequencies_ghz[0]
        figures["tuning_ratio"] = frequencies_ghz[-1] / frequencies_ghz[0]
    return figures


def band_margin(figures, target_ghz=TARGET_GHZ):
    """How far 4.0 GHz sits inside one band's range, as a fraction; negative when outside.

    None when the band has no fmin (a point is not oscillating or the frequency does not rise).
    """
    if "fmin_ghz" not in figures:
        return None
    return min(figures["fmax_ghz"] / target_ghz, target_ghz / figures["fmin_ghz"]) - 1.0


def nearest_copy(carriers_ghz, target_ghz=TARGET_GHZ):
    """Index of the copy whose carrier lies nearest the target, by ratio.

    A carrier of 0 or None is a copy that does not oscillate, and is never picked. A tie goes to
    the lower index. None when no copy oscillates.
    """
    distances = {}
    for k, carrier in enumerate(carriers_ghz):
        if carrier is None or carrier == 0:
            continue
        if not math.isfinite(carrier) or carrier < 0:
            raise MeasureError(f"copy {k} has a carrier of {carrier!r} GHz")
        distances[k] = abs(math.log(carrier / target_ghz))
    if not distances:
        return None
    return min(distances, key=lambda k: (distances[k], k))


def _bottom_limited(figures, target_ghz):
    return target_ghz / figures["fmin_ghz"] <= figures["fmax_ghz"] / target_ghz


def bands_to_run(middles_ghz, measured, target_ghz=TARGET_GHZ):
    """Bands whose end points the band search must still run, lowest first; empty once it is settled.

    middles_ghz holds every band's frequency at the middle of vtune, band code 0 first (0 where
    it does not oscillate), and measured the tune_figures of each band already run at both ends.
    The first two bands run are the one whose middle lies nearest the target and the next one up.
    Both ends rise with the band code, so the spare room below the target falls and that above it
    grows, and the band with the most to spare lies where the two cross. The search goes down
    while its lowest band is short of room below, and up while its highest is short above. A band
    without fmin, or ends that do not rise with the code, leave nothing to reason from, so every
    band that is left runs.
    """
    last = len(middles_ghz) - 1
    left = [band for band in range(last + 1) if band not in measured]
    if not measured:
        first = nearest_copy(middles_ghz, target_ghz)
        if first is None:
            return []
        return [first, first + 1] if first < last else [band for band in (first - 1, first) if band >= 0]

    # Fall back to the whole search where the ordering cannot be relied on
    bands = sorted(measured)
    if any("fmin_ghz" not in measured[band] for band in bands):
        return left
    for name in ("fmin_ghz", "fmax_ghz"):
        ends = [measured[band][name] for band in bands]
        if not all(low < high for low, high in zip(ends, ends[1:])):
            return left

    # Widen towards the side where the crossing lies
    low, high = bands[0], bands[-1]
    if low > 0 and low - 1 not in measured and _bottom_limited(measured[low], target_ghz):
        return [low - 1]
    if high < last and high + 1 not in measured and not _bottom_limited(measured[high], target_ghz):
        return [high + 1]
    return []


def pick_band(bands, target_ghz=TARGET_GHZ):
    """Band code a search picks: the one that holds the target with the most to spare.

    bands maps each band code run to its tune_figures. Bands without fmin are passed over; a tie
    goes to the lower code. When no band has fmin, the band with the highest fmax is picked, so
    that the row that fails shows the best the ring reached.
    """
    if not bands:
        raise MeasureError("no band was measured")
    margins = {band: band_margin(figures, target_ghz) for band, figures in bands.items()}
    usable = [band for band, margin in margins.items() if margin is not None]
    if usable:
        return max(usable, key=lambda band: (margins[band], -band))
    return max(bands, key=lambda band: (bands[band]["fmax_ghz"], -band))


def format_figure(name, value, digits=None):
    """One `name = number` line for the sign-off tool."""
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    if digits is None:
        digits = 1 if name.endswith("_mv") else 3
    return f"{name} = {value:.{digits}f}"
