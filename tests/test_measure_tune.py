# Tune bench measurement tests


import numpy as np
import pytest

from inucell.measure.tune import (
    MAX_DECAY_PER_CYCLE, MeasureError, at_target, band_margin, bands_to_run, decay_per_cycle, frequency,
    nearest_copy, peak_to_peak, pick_band, pulse_window, read_wrdata, supply_current, tune_figures,
    whole_cycles, window_mean)

STEP = 1e-12
EDGE = 20e-12
VDD = 1.2
GHZ = 1e9
ENABLE = 0.3e-9
PULSE = 2.8e-9
RING_AMPS = 2.5e-3
IDLE_AMPS = 0.1e-3
PERIOD = 0.25e-9


def make_point(freq, amplitude, t_start=1e-9, t_stop=5e-9, first_zero=None, offset=0.0):
    """Stand-in (time, vdiff, en) with a sine of known frequency inside the pulse, offset from zero."""
    time = np.arange(int(round((t_stop + 1e-9) / STEP))) * STEP
    if first_zero is None:
        first_zero = t_start + 37e-12
    envelope = amplitude(time) if callable(amplitude) else np.full_like(time, amplitude)

    # Shape the output and the enable pulse
    vdiff = envelope * np.sin(2 * np.pi * freq * (time - first_zero)) + offset
    vdiff[(time < t_start) | (time > t_stop)] = 0.0
    rise = np.clip((time - t_start) / EDGE + 0.5, 0, 1)
    fall = np.clip((t_stop - time) / EDGE + 0.5, 0, 1)
    return time, vdiff, VDD * rise * fall


def make_ring(decay, freq=4.0 * GHZ, start=0.33, offset=0.0, phase=0.0):
    """Stand-in on the bench's pulse whose amplitude changes by `decay` a cycle from enable.

    phase moves the first zero crossing by that fraction of a cycle.
    """
    def amplitude(time):
        return start * (1.0 - decay) ** (freq * np.maximum(time - ENABLE, 0))
    first_zero = ENABLE + 37e-12 + (phase / freq if phase else 0.0)
    return make_point(freq, amplitude, t_start=ENABLE, t_stop=ENABLE + PULSE, first_zero=first_zero,
                      offset=offset)


def supply_stand_in(en, amps=RING_AMPS):
    """Supply current that follows the enable pulse from the idle current up to `amps`."""
    return IDLE_AMPS + (amps - IDLE_AMPS) * en / VDD


def measure(point):
    time, vdiff, en = point
    return frequency(time, vdiff, *pulse_window(time, en))


def write_points(folder, points, currents=None):
    """One stand-in file a point, tune_<k>.dat: two vectors, three with supply currents."""
    for k, (time, vdiff, en) in enumerate(points):
        columns = [time, vdiff, time, en]
        if currents is not None:
            columns += [time, supply_stand_in(en, currents[k])]
        np.savetxt(folder / f"tune_{k}.dat", np.column_stack(columns))


def band_figures(fmin, fmax):
    """tune_figures of a band that oscillates and rises, without waveforms."""
    return {"fmin_ghz": fmin, "fmax_ghz": fmax}


def test_pulse_window():
    time, _, en = make_point(4.3 * GHZ, 0.3)
    assert pulse_window(time, en) == pytest.approx((1e-9, 5e-9), abs=1e-13)


def test_pulse_window_without_pulse():
    time = np.arange(1000) * STEP
    with pytest.raises(MeasureError):
        pulse_window(time, np.zeros_like(time))
    with pytest.raises(MeasureError):
        pulse_window(time, np.full_like(time, VDD))


@pytest.mark.parametrize("freq", [4.3 * GHZ, 2.1 * GHZ])
def test_clean_oscillation(freq):
    value, amplitude, count, decay = measure(make_point(freq, 0.3))
    assert value == pytest.approx(freq, rel=0.005)
    assert amplitude == pytest.approx(0.3, rel=0.01)
    assert count >= 4
    assert decay == pytest.approx(0.0, abs=1e-3)


def test_decaying_oscillation():
    freq = 4.3 * GHZ
    point = make_point(freq, lambda time: 0.3 * 0.57 ** (freq * np.maximum(time - 1e-9, 0)))
    assert measure(point)[:2] == (0.0, 0.0)


def test_dead_ring():
    time, _, en = make_point(4.3 * GHZ, 0.3)
    noise = 3e-6 * np.random.default_rng(1).standard_normal(time.size)
    assert measure((time, noise, en))[0] == 0.0
    assert measure((time, np.zeros_like(time), en))[0] == 0.0

    figures = tune_figures([(time, noise, en)] * 3)
    assert figures["fmax_ghz"] == 0.0
    assert "fmin_ghz" not in figures


@pytest.mark.parametrize("amplitude, oscillates", [(0.105, True), (0.095, False)])
def test_peak_floor(amplitude, oscillates):
    assert (measure(make_point(4.3 * GHZ, amplitude))[0] > 0) == oscillates


@pytest.mark.parametrize("ratio, count", [(0.51, 7), (0.49, 2)])
def test_peak_fraction(ratio, count):
    # Zero crossings fall at 2.10 ns, 2.35 ns and so on, and the step sits on the third one.
    # A step to half amplitude also fits as a decay far past the limit, so neither side reads.
    point = make_point(2 * GHZ, lambda time: np.where(time < 2.6e-9, 0.3, 0.3 * ratio),
                       first_zero=2.1e-9)
    value, _, counted, decay = measure(point)
    assert counted == count
    assert value == 0.0
    assert (decay is not None) == (count >= 4)
    if decay is not None:
        assert decay > MAX_DECAY_PER_CYCLE


@pytest.mark.parametrize("t_stop, first_zero, count",
                         [(3.25e-9, 1.625e-9, 4), (2.75e-9, 1.5e-9, 3)])
def test_half_cycle_minimum(t_stop, first_zero, count):
    point = make_point(2 * GHZ, 0.3, t_stop=t_stop, first_zero=first_zero)
    value, _, counted, _ = measure(point)
    assert counted == count
    if count >= 4:
        assert value == pytest.approx(2 * GHZ, rel=0.005)
    else:
        assert value == 0.0


def test_decay_fit_hand_value():
    # 0.99 a cycle on half-cycle positions, with the fourth half-cycle skipped
    cycles = np.array([0, 0.5, 1.0, 2.0, 2.5, 3.0])
    assert decay_per_cycle(cycles, 0.3 * 0.99 ** cycles) == pytest.approx(0.010, abs=1e-4)
    assert decay_per_cycle(cycles, 0.3 * 1.03 ** cycles) == pytest.approx(-0.03, abs=1e-9)


@pytest.mark.parametrize("cycles, peaks", [
    ([0.0], [0.3]),
    ([1.0, 1.0], [0.3, 0.2]),
    ([0.0, 0.5, 1.0], [0.3, 0.2]),
    ([0.0, 0.5, 1.0], [0.3, 0.0, 0.2]),
    ([0.0, 0.5, 1.0], [0.3, np.nan, 0.2]),
])
def test_decay_fit_bad_input(cycles, peaks):
    with pytest.raises(MeasureError):
        decay_per_cycle(cycles, peaks)


def test_decay_of_measured_ring():
    value, _, _, decay = measure(make_ring(0.010))
    assert value == pytest.approx(4.0 * GHZ, rel=0.005)
    assert decay == pytest.approx(0.010, abs=1e-4)


@pytest.mark.parametrize("decay, holds", [
    (0.10, False), (0.04, False), (0.022, False), (0.018, True), (0.0, True), (-0.03, True)])
def test_hold_rule(decay, holds):
    value, amplitude, count, fitted = measure(make_ring(decay))
    assert count >= 4
    print(f"decay {decay:+.3f} a cycle: fitted {fitted:+.4f}, {value / GHZ:.3f} GHz")
    assert fitted == pytest.approx(decay, abs=1e-3)
    if holds:
        assert value == pytest.approx(4.0 * GHZ, rel=0.005)
        assert amplitude > 0.1
    else:
        assert (value, amplitude) == (0.0, 0.0)


def test_skipped_half_cycle_keeps_the_axis():
    # Zero crossings fall every 125 ps from 0.337 ns; the half-cycle from 1.587 ns sits below 50%
    point = make_ring(0.018)
    time, vdiff, en = point
    vdiff[(time > 1.587e-9) & (time < 1.712e-9)] *= 0.3
    value, _, count, decay = measure(point)
    assert count == 9
    assert decay == pytest.approx(0.018, abs=5e-4)
    assert value == pytest.approx(4.0 * GHZ, rel=0.005)


def test_decay_figures():
    figures = tune_figures([make_ring(0.018), make_ring(0.022), make_ring(0.0, freq=0.0)])
    assert figures["decay0_pct"] == pytest.approx(1.8, abs=0.1)
    assert figures["decay1_pct"] == pytest.approx(2.2, abs=0.1)
    assert figures["f1_ghz"] == 0.0
    assert "decay2_pct" not in figures


def test_rising_tuning():
    figures = tune_figures([make_point(f * GHZ, 0.3) for f in (3.0, 3.5, 4.2)])
    assert figures["fmin_ghz"] == pytest.approx(3.0, rel=0.005)
    assert figures["fmax_ghz"] == pytest.approx(4.2, rel=0.005)
    assert figures["tuning_ratio"] == pytest.approx(1.4, rel=0.01)
    assert figures["amp1_mv"] == pytest.approx(300, rel=0.01)


@pytest.mark.parametrize("freqs", [(4.2, 3.5, 3.0), (3.0, 4.2, 3.5)])
def test_tuning_without_fmin(freqs):
    figures = tune_figures([make_point(f * GHZ, 0.3) for f in freqs])
    assert figures["fmax_ghz"] == pytest.approx(freqs[2], rel=0.005)
    assert "fmin_ghz" not in figures
    assert "tuning_ratio" not in figures


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="tune_0.dat"):
        read_wrdata(tmp_path / "tune_0.dat")


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "0 0.1 0 0\n1e-12 abc 1e-12 0\n",
    "0 0.1 0 0\n1e-12 0.2 1e-12\n",
    "0 0.1 0 0\n1e-12 nan 1e-12 0\n",
    "0 0.1 0 0\n0 0.2 0 0\n",
])
def test_bad_file(tmp_path, text):
    path = tmp_path / "tune_0.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match="tune_0.dat"):
        read_wrdata(path)


def test_read_wrdata(tmp_path):
    write_points(tmp_path, [make_point(4.3 * GHZ, 0.3, t_stop=2e-9)])
    time, (vdiff, en) = read_wrdata(tmp_path / "tune_0.dat")
    assert time.size == vdiff.size == en.size == 3000
    assert en.max() == pytest.approx(VDD)


def test_read_wrdata_supply(tmp_path):
    write_points(tmp_path, [make_point(4.3 * GHZ, 0.3, t_stop=2e-9)], currents=[RING_AMPS])
    time, (vdiff, en, isupply) = read_wrdata(tmp_path / "tune_0.dat", vectors=3)
    assert time.size == isupply.size == 3000
    assert isupply.max() == pytest.approx(RING_AMPS)


@pytest.mark.parametrize("text", [
    "0 0.1 0 0\n1e-12 0.2 1e-12 0\n",
    "0 0.1 0 0 0 1e-3\n1e-12 0.2 1e-12 0 1e-12 abc\n",
    "0 0.1 0 0 0 1e-3\n1e-12 0.2 1e-12 0 1e-12\n",
    "0 0.1 0 0 0 1e-3\n1e-12 0.2 1e-12 0 1e-12 inf\n",
])
def test_bad_supply_file(tmp_path, text):
    path = tmp_path / "tune_0_1.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match="tune_0_1.dat"):
        read_wrdata(path, vectors=3)


def test_supply_current_constant():
    time, _, en = make_ring(0.0)
    window = pulse_window(time, en)
    assert supply_current(time, supply_stand_in(en), *window) == pytest.approx(2.5, abs=1e-6)


@pytest.mark.parametrize("amperes", [0.0, -2.5e-3])
def test_supply_current_wrong_sense(amperes):
    time, _, en = make_ring(0.0)
    with pytest.raises(MeasureError):
        supply_current(time, np.full_like(time, amperes), *pulse_window(time, en))


def test_supply_current_just_above_zero():
    time, _, en = make_ring(0.0)
    assert supply_current(time, np.full_like(time, 1e-9), *pulse_window(time, en)) == pytest.approx(1e-6)


def test_supply_current_step():
    # The window's middle half runs from 1.0 ns to 2.4 ns; the current steps at 1.7 ns
    time, _, en = make_ring(0.0)
    isupply = np.where(time < 1.7e-9, 2.0e-3, 3.0e-3)
    assert supply_current(time, isupply, *pulse_window(time, en)) == pytest.approx(2.5, abs=1e-3)


def test_supply_current_uneven_steps():
    # Fine steps in the first half must not outweigh the coarse ones in the second
    time = np.concatenate([np.arange(1.0, 3.0, 0.001), np.arange(3.0, 5.01, 0.1)]) * 1e-9
    isupply = np.where(time < 3e-9, 1.0e-3, 2.0e-3)
    assert supply_current(time, isupply, 1e-9, 5e-9) == pytest.approx(1.5, abs=0.05)


@pytest.mark.parametrize("time, window", [
    ([0.0, 1e-9, 5e-9, 6e-9], (1e-9, 5e-9)),
    ([0.0, 3e-9, 6e-9], (1e-9, 5e-9)),
    ([0.0, 1e-9, 2e-9, 3e-9], (2e-9, 2e-9)),
])
def test_supply_current_empty_window(time, window):
    time = np.array(time)
    with pytest.raises(MeasureError):
        supply_current(time, np.full_like(time, RING_AMPS), *window)


def test_supply_current_two_samples():
    time = np.array([0.0, 2.1e-9, 3.9e-9, 6e-9])
    isupply = np.array([IDLE_AMPS, 2.0e-3, 3.0e-3, IDLE_AMPS])
    assert supply_current(time, isupply, 1e-9, 5e-9) == pytest.approx(2.5, abs=1e-9)


def test_supply_current_not_finite():
    time = np.linspace(0, 6e-9, 601)
    isupply = np.full_like(time, RING_AMPS)
    isupply[300] = np.nan
    with pytest.raises(MeasureError):
        supply_current(time, isupply, 1e-9, 5e-9)


def test_band_margin_hand_value():
    # 3.6 to 4.4 GHz: 4.4/4.0 = 1.10 and 4.0/3.6 = 1.111, so 10% to spare
    assert band_margin(band_figures(3.6, 4.4)) == pytest.approx(0.10, abs=1e-9)
    assert band_margin(band_figures(4.1, 4.6)) == pytest.approx(4.0 / 4.1 - 1, abs=1e-9)
    assert band_margin({"fmax_ghz": 4.4}) is None


@pytest.mark.parametrize("order", [0, 1])
def test_pick_band_most_to_spare(order):
    bands = [band_figures(3.9, 4.3), band_figures(3.7, 4.5)]
    if order:
        bands.reverse()
    assert pick_band(dict(enumerate(bands))) == 1 - order


@pytest.mark.parametrize("fmax", [4.01, 3.99])
def test_pick_band_just_past_the_target(fmax):
    # band 0 misses 4.0 GHz by 2.5%; band 1 ends just above or just below it and is nearer
    bands = [band_figures(3.5, 3.9), band_figures(3.7, fmax)]
    assert pick_band(dict(enumerate(bands))) == 1
    assert (band_margin(bands[1]) > 0) == (fmax > 4.0)


def test_pick_band_passes_over_a_band_without_fmin():
    bands = [band_figures(3.2, 3.6), {"fmax_ghz": 4.3}, band_figures(3.9, 4.5)]
    assert pick_band(dict(enumerate(bands))) == 2


@pytest.mark.parametrize("order", [0, 1])
def test_pick_band_without_any_fmin(order):
    bands = [{"fmax_ghz": 4.2}, {"fmax_ghz": 0.0}]
    if order:
        bands.reverse()
    assert pick_band(dict(enumerate(bands))) == order


def test_pick_band_tie_goes_low():
    assert pick_band({2: band_figures(3.6, 4.4), 1: band_figures(3.6, 4.4)}) == 1


def test_pick_band_empty():
    with pytest.raises(MeasureError):
        pick_band({})


def test_window_mean_hand_value():
    time, _, en = make_point(4.0 * GHZ, 0.3)
    ramp = np.where((time > 2e-9) & (time < 4e-9), (time - 2e-9) * 1e9, 0.0)
    assert window_mean(time, ramp, 1e-9, 5e-9) == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_to_peak_takes_both_extremes(order):
    time, _, _ = make_point(4.0 * GHZ, 0.3)
    values = np.zeros_like(time)
    values[np.argmin(np.abs(time - 2.5e-9))] = 0.2 * order
    values[np.argmin(np.abs(time - 3.5e-9))] = -0.1 * order
    assert peak_to_peak(time, values, 1e-9, 5e-9) == pytest.approx(0.3)


def test_peak_to_peak_only_in_the_middle_half():
    # an excursion just before the middle half starts is not counted, one just inside is
    time, _, _ = make_point(4.0 * GHZ, 0.3)
    values = np.zeros_like(time)
    values[np.argmin(np.abs(time - 1.995e-9))] = 0.5
    assert peak_to_peak(time, values, 1e-9, 5e-9) == 0.0
    values[np.argmin(np.abs(time - 2.005e-9))] = 0.4
    assert peak_to_peak(time, values, 1e-9, 5e-9) == pytest.approx(0.4)


@pytest.mark.parametrize("function", [window_mean, peak_to_peak])
def test_window_figures_bad_input(function):
    time, vdiff, _ = make_point(4.0 * GHZ, 0.3)
    broken = vdiff.copy()
    broken[3000] = np.nan
    with pytest.raises(MeasureError):
        function(time, broken, 1e-9, 5e-9)
    with pytest.raises(MeasureError):
        function(time[:2], vdiff[:2], 1e-9, 5e-9)


def test_at_target_hand_values():
    assert at_target([3.8, 3.9, 4.4], [310, 330, 350]) == pytest.approx(334.0)
    assert at_target([3.6, 4.2, 4.6], [310, 330, 350]) == pytest.approx(310 + 20 * 4 / 6)
    assert at_target([3.6, 4.0, 4.6], [310, 330, 350]) == pytest.approx(330.0)


@pytest.mark.parametrize("values", [(300, 400), (400, 300)])
def test_at_target_both_orders(values):
    # a quarter of the way from the lower frequency, whichever value is larger
    assert at_target([3.9, 4.3], list(values)) == pytest.approx(values[0] + 0.25 * (values[1] - values[0]))


@pytest.mark.parametrize("frequencies", [(4.01, 4.2, 4.4), (3.6, 3.8, 3.99), (4.4, 4.0, 3.6), (3.6, 3.6, 4.4)])
def test_at_target_outside_or_not_rising(frequencies):
    assert at_target(list(frequencies), [1.0, 2.0, 3.0]) is None


@pytest.mark.parametrize("frequencies, values", [([3.8, 4.2], [1.0]), ([3.8], [1.0]),
                                                 ([3.8, float("nan")], [1.0, 2.0]), ([3.8, 4.2], [1.0, float("inf")])])
def test_at_target_bad_input(frequencies, values):
    with pytest.raises(MeasureError):
        at_target(frequencies, values)


# A ring sitting off zero, in the bench's own window
PHASES = [0.0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875]


@pytest.mark.parametrize("phase", PHASES)
@pytest.mark.parametrize("offset", [0.03, -0.03, 0.06, -0.06])
def test_steady_ring_off_zero(offset, phase):
    value, amplitude, count, decay = measure(make_ring(0.0, start=0.3, offset=offset, phase=phase))
    print(f"offset {1e3 * offset:+.0f} mV, phase {phase}: {value / GHZ:.4f} GHz, {count} half-cycles, "
          f"decay {decay:+.5f}")
    assert value == pytest.approx(4.0 * GHZ, rel=0.003)
    assert decay == pytest.approx(0.0, abs=1e-3)
    assert amplitude == pytest.approx(0.3, rel=0.01)


@pytest.mark.parametrize("phase", [0.0, 0.25, 0.5, 0.75])
@pytest.mark.parametrize("offset", [0.0, 0.03, -0.03, 0.06, -0.06])
def test_decaying_ring_off_zero(offset, phase):
    value, amplitude, _, decay = measure(make_ring(0.04, offset=offset, phase=phase))
    assert (value, amplitude) == (0.0, 0.0)
    assert decay == pytest.approx(0.04, abs=2e-3)


@pytest.mark.parametrize("phase", [0.0, 0.25, 0.5, 0.75])
@pytest.mark.parametrize("decay, holds", [(0.022, False), (0.018, True)])
def test_hold_rule_off_zero(decay, holds, phase):
    value, _, _, fitted = measure(make_ring(decay, offset=-0.05, phase=phase))
    assert fitted == pytest.approx(decay, abs=1e-3)
    assert (value > 0) == holds
    if holds:
        assert value == pytest.approx(4.0 * GHZ, rel=0.003)


def test_whole_cycles_hand_values():
    # half-cycles of 0.36 V and 0.24 V, 140 ps and 110 ps: a 300 mV ring 60 mV off zero
    peaks = np.array([0.36, 0.24, 0.36, 0.24, 0.36])
    durations = np.array([140, 110, 140, 110, 140]) * 1e-12
    counted = np.array([True, True, True, False, True])
    positions, swings, periods = whole_cycles(peaks, durations, counted)
    assert positions.tolist() == [0.25, 0.75]
    assert swings == pytest.approx([0.6, 0.6])
    assert periods == pytest.approx([250e-12, 250e-12])


def test_no_whole_cycle_reads_zero():
    # every other half-cycle under the 100 mV floor: no two counted ones sit side by side
    time, vdiff, en = make_point(4.0 * GHZ, 0.16, offset=0.07)
    value, _, count, decay = frequency(time, vdiff, *pulse_window(time, en))
    assert count >= 4
    assert (value, decay) == (0.0, None)


@pytest.mark.parametrize("carriers, picked", [
    ([3.86, 4.06, 4.27, 4.52], 1), ([4.52, 4.27, 4.06, 3.86], 2),
    ([3.90, 4.12], 0), ([4.12, 3.90], 1), ([3.95, 0.0, 4.03], 2), ([0.0, 4.9], 1)])
def test_nearest_copy(carriers, picked):
    # by ratio, 3.90 GHz (2.6% under) is nearer than 4.12 GHz (3.0% over)
    assert nearest_copy(carriers) == picked


def test_nearest_copy_tie():
    assert nearest_copy([3.8, 4.1, 4.1]) == 1
    assert nearest_copy([4.1, 4.1, 3.8]) == 0
    assert nearest_copy([4.0 * 1.05, 4.0 / 1.05]) == nearest_copy([4.0 * 1.05, 4.0 / 1.05])


@pytest.mark.parametrize("carriers", [[0.0, 0.0, 0.0, 0.0], [None, 0.0], []])
def test_nearest_copy_none_oscillates(carriers):
    assert nearest_copy(carriers) is None


@pytest.mark.parametrize("carriers", [[4.0, float("nan")], [-4.0, 3.9], [float("inf")]])
def test_nearest_copy_bad_carrier(carriers):
    with pytest.raises(MeasureError):
        nearest_copy(carriers)


# Band ranges as (fmin, fmax) in GHz, in the shape the drawn ring's bands have at tt
TT_BANDS = [(3.48, 3.96), (3.64, 4.18), (3.81, 4.40), (4.01, 4.66)]
TT_MIDDLES = [3.86, 4.06, 4.27, 4.52]


def settle(middles, ranges):
    """The search's bands run and its pick, on band ranges known beforehand."""
    measured, runs = {}, []
    while True:
        pending = bands_to_run(middles, measured)
        if not pending:
            return measured, runs, (pick_band(measured) if measured else None)
        assert not set(pending) & set(measured)
        runs.append(pending)
        measured.update({band: band_figures(*ranges[band]) for band in pending})


def full_pick(ranges):
    return pick_band({band: band_figures(*limits) for band, limits in enumerate(ranges)})


def test_search_at_tt():
    # band 1's middle is nearest 4.0 GHz, but band 2 has the most to spare (4.9% against 4.4%)
    measured, runs, band = settle(TT_MIDDLES, TT_BANDS)
    assert runs == [[1, 2]]
    assert band == full_pick(TT_BANDS) == 2


def test_search_widens_up():
    # band 2 is still short of room above 4.0 GHz, so band 3 runs too
    ranges = [(3.20, 3.60), (3.35, 3.78), (3.50, 3.96), (3.66, 4.15)]
    measured, runs, band = settle([3.50, 3.68, 3.86, 4.04], ranges)
    assert runs == [[2, 3]]
    assert band == full_pick(ranges) == 3

    ranges = [(3.20, 3.60), (3.35, 3.78), (3.50, 4.02), (3.90, 4.40)]
    measured, runs, band = settle([3.50, 3.70, 3.98, 4.25], ranges)
    assert runs == [[2, 3]]
    assert band == full_pick(ranges) == 3


def test_search_widens_down():
    # the middles sit low in each band: band 1's is nearest 4.0 GHz, but band 1 is short of room
    # below it (3.9%), and band 0 holds 6.25%
    ranges = [(3.40, 4.25), (3.85, 4.60), (4.05, 4.85), (4.30, 5.10)]
    measured, runs, band = settle([3.60, 4.02, 4.25, 4.50], ranges)
    assert runs == [[1, 2], [0]]
    assert band == full_pick(ranges) == 0


@pytest.mark.parametrize("shift", [0.9, 0.95, 1.0, 1.05, 1.1])
@pytest.mark.parametrize("skew", [0.85, 0.9, 0.95])
def test_search_equals_the_whole_search(shift, skew):
    # bands 5% apart whose middle sits anywhere from 0.85 to 0.95 of the way up in log frequency
    ranges, middles = [], []
    for band in range(4):
        low = 3.5 * shift * 1.05 ** band
        ranges.append((low, 1.16 * low))
        middles.append(low * 1.16 ** skew)
    measured, runs, band = settle(middles, ranges)
    print(f"shift {shift}, skew {skew}: runs {runs}, band {band}")
    assert band == full_pick(ranges)


def test_search_falls_back_without_fmin():
    # band 2 reverses its sense, so nothing can be reasoned from the others and every band runs
    ranges = [(3.48, 3.96), (3.64, 4.18), None, (4.01, 4.66)]
    measured = {}
    pending = bands_to_run(TT_MIDDLES, measured)
    measured.update({band: band_figures(*ranges[band]) if ranges[band] else {"fmax_ghz": 3.7}
                     for band in pending})
    assert bands_to_run(TT_MIDDLES, measured) == [0, 3]


def test_search_falls_back_out_of_order():
    measured = {1: band_figures(3.80, 4.30), 2: band_figures(3.70, 4.50)}
    assert bands_to_run(TT_MIDDLES, measured) == [0, 3]


def test_search_of_a_dead_ring():
    assert bands_to_run([0.0, 0.0, 0.0, 0.0], {}) == []


def test_search_at_the_top_band():
    assert bands_to_run([3.1, 3.3, 3.5, 3.9], {}) == [2, 3]
    assert bands_to_run([4.0], {}) == [0]
