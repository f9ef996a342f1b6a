# Start-up measurement tests

import math

import numpy as np
import pytest

from inucell.measure.startup import (
    MeasureError, envelope_agrees, envelope_cycles, startup_figures)
from inucell.measure.tune import read_wrdata

STEP = 1e-12
EDGE = 20e-12
VDD = 1.2
GHZ = 1e9
ENABLE = 0.3e-9
PULSE = 4e-9
AMPLITUDE = 0.3


def make_start(cycles, freq=4 * GHZ, growth=3.0, amplitude=AMPLITUDE, decay=0.0, pulse=PULSE,
               uneven=False, linear=False):
    """Stand-in (time, vdiff, en) of a ring that grows by `growth` a cycle from the enable until
    it reaches `amplitude` on a carrier peak `cycles` after the enable, then changes by `decay`
    a cycle. With `linear`, it ramps up from zero at the enable instead.

    The peak before that one is at most growth ** -0.25 of it, under 90% for a growth above 1.53,
    so the first half-cycle peak of 90% lies exactly `cycles` after the enable.
    """
    t_stop = ENABLE + pulse
    stop = t_stop + 0.7e-9
    if uneven:
        steps = np.random.default_rng(5).uniform(0.5, 3.0, int(stop / STEP)) * STEP
        time = np.concatenate([[0.0], np.cumsum(steps)])
        time = time[time <= stop]
    else:
        time = np.arange(int(round(stop / STEP))) * STEP

    # Shape the envelope and put a cosine carrier under it, peaking at the kink
    after = freq * (time - ENABLE) - cycles
    if linear:
        rise = np.clip(1.0 + after / cycles, 0.0, 1.0)
    else:
        rise = np.minimum(1.0, growth ** after)
    envelope = amplitude * rise * (1.0 - decay) ** np.maximum(after, 0)
    vdiff = envelope * np.cos(2 * np.pi * after)
    vdiff[(time < ENABLE) | (time > t_stop)] = 0.0

    # Shape the enable pulse
    rise = np.clip((time - ENABLE) / EDGE + 0.5, 0, 1)
    fall = np.clip((t_stop - time) / EDGE + 0.5, 0, 1)
    return time, vdiff, VDD * rise * fall


def envelope_reach(cycles, growth):
    """Cycles after the enable at which a stand-in's envelope reaches 90%."""
    return cycles - math.log(1 / 0.9) / math.log(growth)


def figure(point):
    figures, reason = startup_figures(*point)
    print(f"figures {figures}, reason {reason}")
    return figures, reason


def write_point(path, point):
    time, vdiff, en = point
    np.savetxt(path, np.column_stack([time, vdiff, time, en]))


def measure_file(path):
    time, (vdiff, en) = read_wrdata(path)
    return startup_figures(time, vdiff, en)


@pytest.mark.parametrize("freq", [4.0 * GHZ, 3.7 * GHZ])
@pytest.mark.parametrize("cycles", [1.5, 2.4])
def test_clean_start(freq, cycles):
    figures, reason = figure(make_start(cycles, freq))
    assert reason is None
    assert figures["cycles_to_90pct"] == pytest.approx(cycles, abs=0.05)
    assert figures["settled_mv"] == pytest.approx(1e3 * AMPLITUDE, rel=0.005)
    assert figures["carrier_ghz"] == pytest.approx(freq / GHZ, rel=0.005)
    assert figures["period_ps"] == pytest.approx(1e12 / freq, rel=0.005)
    assert figures["decay_pct"] == pytest.approx(0.0, abs=0.05)


def test_slow_start():
    figures, reason = figure(make_start(7.3, growth=2.0))
    assert reason is None
    assert figures["cycles_to_90pct"] == pytest.approx(7.3, abs=0.05)


def test_uneven_steps():
    figures, reason = figure(make_start(2.4, uneven=True))
    assert reason is None
    assert figures["cycles_to_90pct"] == pytest.approx(2.4, abs=0.05)
    assert figures["carrier_ghz"] == pytest.approx(4.0, rel=0.005)


@pytest.mark.parametrize("cycles", [2.9, 3.1])
def test_just_past_the_limit(cycles):
    figures, reason = figure(make_start(cycles))
    assert reason is None
    assert figures["cycles_to_90pct"] == pytest.approx(cycles, abs=0.05)
    assert (figures["cycles_to_90pct"] <= 3.0) == (cycles < 3.0)


def test_whole_half_cycles_only():
    # The last quarter runs from 3.3 ns to 4.3 ns and the crossings fall at 1.0875 ns + k*125 ps,
    # so k = 18 to 25 lie inside it and bound seven whole half-cycles
    figures, _ = figure(make_start(2.9))
    assert figures["half_cycles"] == 7


@pytest.mark.parametrize("pulse, count", [(2.2e-9, 4), (2.0e-9, 3)])
def test_half_cycle_minimum(pulse, count):
    # Crossings fall at 0.6125 ns + k*125 ps. The last quarter of a 2.2 ns pulse (1.95 ns to
    # 2.5 ns) holds five of them, that of a 2.0 ns pulse (1.8 ns to 2.3 ns) four.
    figures, reason = figure(make_start(1.0, pulse=pulse))
    assert figures["half_cycles"] == count
    if count >= 4:
        assert reason is None
        assert figures["cycles_to_90pct"] == pytest.approx(1.0, abs=0.05)
    else:
        assert "cycles_to_90pct" not in figures
        assert "3 whole half-cycles" in reason


def test_decaying_ring():
    figures, reason = figure(make_start(2.4, decay=0.04))
    assert "cycles_to_90pct" not in figures
    assert figures["decay_pct"] == pytest.approx(4.0, abs=0.05)
    assert "decay of 4.00% a cycle" in reason


@pytest.mark.parametrize("decay, holds", [(0.021, False), (0.019, True), (-0.03, True)])
def test_decay_limit(decay, holds):
    figures, reason = figure(make_start(2.4, decay=decay))
    assert figures["decay_pct"] == pytest.approx(100 * decay, abs=0.05)
    assert ("cycles_to_90pct" in figures) == holds
    assert (reason is None) == holds


def test_ring_dies_within_the_pulse():
    figures, reason = figure(make_start(1.0, decay=0.3))
    assert "cycles_to_90pct" not in figures
    assert figures["settled_mv"] < 100
    assert "under the 100 mV floor" in reason
    assert "decay of 30.00% a cycle" in reason


def test_ring_stops():
    time, vdiff, en = make_start(1.0)
    vdiff[time > 2e-9] = 0.0
    figures, reason = figure((time, vdiff, en))
    assert figures == {"half_cycles": 0}
    assert "0 whole half-cycles" in reason


def test_dead_ring():
    time, _, en = make_start(1.0)
    noise = 3e-6 * np.random.default_rng(1).standard_normal(time.size)
    figures, reason = figure((time, noise, en))
    assert "cycles_to_90pct" not in figures
    assert "under the 100 mV floor" in reason
    assert envelope_cycles(time, noise, en) is None


@pytest.mark.parametrize("amplitude, holds", [(0.101, True), (0.099, False)])
def test_amplitude_floor(amplitude, holds):
    figures, reason = figure(make_start(2.4, amplitude=amplitude))
    assert figures["settled_mv"] == pytest.approx(1e3 * amplitude, rel=1e-3)
    assert ("cycles_to_90pct" in figures) == holds
    if not holds:
        assert "under the 100 mV floor" in reason


def test_kick_at_enable_counts_first():
    # A 0.3 V kick 50 ps after the enable already reaches 90%, though the ring's later peaks are
    # as high
    time, vdiff, en = make_start(2.4)
    vdiff += AMPLITUDE * np.exp(-((time - ENABLE - 50e-12) / 15e-12) ** 2)
    figures, reason = figure((time, vdiff, en))
    assert reason is None
    assert figures["cycles_to_90pct"] == pytest.approx(0.2, abs=0.02)


def test_overshoot_counts_first():
    # A 30% overshoot one cycle after the 90% peak must not move the count onto itself
    time, vdiff, en = make_start(2.4)
    bump = 4.0 * GHZ * (time - ENABLE) - 3.4
    vdiff *= 1 + 0.3 * np.exp(-bump ** 2)
    figures, reason = figure((time, vdiff, en))
    assert reason is None
    assert figures["cycles_to_90pct"] == pytest.approx(2.4, abs=0.05)


@pytest.mark.parametrize("cycles, growth", [(1.5, 3.0), (2.9, 3.0), (3.1, 3.0), (7.3, 2.0)])
def test_envelope_against_figure(cycles, growth):
    point = make_start(cycles, growth=growth)
    figures, _ = figure(point)
    envelope = envelope_cycles(*point)
    print(f"built {cycles} cycles: peaks {figures['cycles_to_90pct']:.3f}, "
          f"envelope {envelope:.3f}")
    assert envelope == pytest.approx(envelope_reach(cycles, growth), abs=0.05)
    assert abs(figures["cycles_to_90pct"] - envelope) < 0.6
    assert envelope_agrees(figures["cycles_to_90pct"], envelope)


def test_envelope_half_a_cycle_early():
    # A linear ramp over 4.8 cycles reaches 90% at 4.32 cycles, just after the peak at 4.3
    # cycles (89.6%), so the peaks read the one at 4.8 cycles, nearly half a cycle later
    point = make_start(4.8, linear=True)
    figures, _ = figure(point)
    envelope = envelope_cycles(*point)
    print(f"peaks {figures['cycles_to_90pct']:.3f}, envelope {envelope:.3f}")
    assert figures["cycles_to_90pct"] == pytest.approx(4.8, abs=0.05)
    assert envelope == pytest.approx(4.32, abs=0.05)
    assert envelope_agrees(figures["cycles_to_90pct"], envelope)


def test_envelope_at_second_frequency():
    envelope = envelope_cycles(*make_start(2.9, 3.7 * GHZ))
    assert envelope == pytest.approx(envelope_reach(2.9, 3.0), abs=0.05)


@pytest.mark.parametrize("slip", [1.0, -1.0])
def test_one_cycle_slip_is_caught(slip):
    figures, _ = figure(make_start(2.9))
    count = figures["cycles_to_90pct"]
    envelope = envelope_cycles(*make_start(2.9))
    assert envelope_agrees(count, envelope)
    assert not envelope_agrees(count + slip, envelope)

    # A ring built a cycle later or earlier gives the envelope the slip instead
    slipped = envelope_cycles(*make_start(2.9 + slip))
    print(f"peaks {count:.3f}, envelope {envelope:.3f}, slipped envelope {slipped:.3f}")
    assert not envelope_agrees(count, slipped)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="startup.dat"):
        measure_file(tmp_path / "startup.dat")


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "0 0.1 0 0\n1e-12 abc 1e-12 0\n",
    "0 0.1 0 0\n1e-12 0.2 1e-12\n",
    "0 0.1 0 0\n1e-12 0.2 1e-12 0 1e-12 0\n",
    "0 0.1 0 0\n1e-12 nan 1e-12 0\n",
])
def test_garbled_file(tmp_path, text):
    path = tmp_path / "startup.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match="startup.dat"):
        measure_file(path)


def test_file_round_trip(tmp_path):
    path = tmp_path / "startup.dat"
    write_point(path, make_start(2.9))
    figures, reason = measure_file(path)
    assert reason is None
    assert figures["cycles_to_90pct"] == pytest.approx(2.9, abs=0.05)


@pytest.mark.parametrize("level", [0.0, VDD])
def test_no_enable_edge(level):
    time, vdiff, _ = make_start(2.4)
    en = np.full_like(time, level)
    with pytest.raises(MeasureError):
        startup_figures(time, vdiff, en)
    with pytest.raises(MeasureError):
        envelope_cycles(time, vdiff, en)


def test_record_ends_inside_the_pulse():
    time, vdiff, en = make_start(2.4)
    keep = time < ENABLE + 0.5 * PULSE
    with pytest.raises(MeasureError, match="falling"):
        startup_figures(time[keep], vdiff[keep], en[keep])


@pytest.mark.parametrize("column", [1, 2])
def test_nan_in_waveform(column):
    point = [np.copy(values) for values in make_start(2.4)]
    point[column][2000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        startup_figures(*point)
    with pytest.raises(MeasureError, match="NaN"):
        envelope_cycles(*point)


def test_too_few_samples():
    with pytest.raises(MeasureError):
        startup_figures([0.0], [0.0], [0.0])
    with pytest.raises(MeasureError):
        startup_figures([0.0, 1e-9], [0.0, 0.1], [0.0, 0.0, 1.2])


def test_no_samples_in_the_last_quarter():
    time = np.array([0.0, 0.29, 0.31, 3.0, 4.29, 4.31, 5.0]) * 1e-9
    en = np.array([0.0, 0.0, VDD, VDD, VDD, 0.0, 0.0])
    with pytest.raises(MeasureError, match="last quarter"):
        startup_figures(time, np.zeros_like(time), en)
    with pytest.raises(MeasureError, match="last quarter"):
        envelope_cycles(time, np.zeros_like(time), en)


def off_zero(point, offset):
    """The stand-in moved off zero by offset inside the pulse, as a mismatched ring settles."""
    time, vdiff, en = point
    return time, np.where((time >= ENABLE) & (en > 0), vdiff + offset, 0.0), en


@pytest.mark.parametrize("lag", [0.0, 0.25, 0.5, 0.75])
@pytest.mark.parametrize("offset", [0.03, -0.03, 0.06, -0.06])
def test_settled_ring_off_zero(offset, lag):
    # the settled figures read as a centred ring's at every phase; the count may move by half a
    # cycle, because the half-cycles of one sign reach 90% first
    figures, reason = figure(off_zero(make_start(2.4 + lag), offset))
    assert reason is None
    assert figures["carrier_ghz"] == pytest.approx(4.0, rel=0.003)
    assert figures["settled_mv"] == pytest.approx(1e3 * AMPLITUDE, rel=0.003)
    assert figures["decay_pct"] == pytest.approx(0.0, abs=0.1)
    assert 2.4 + lag - 0.05 <= figures["cycles_to_90pct"] <= 2.4 + lag + 0.55


@pytest.mark.parametrize("offset", [0.0, 0.06, -0.06])
@pytest.mark.parametrize("decay, holds", [(0.021, False), (0.019, True), (0.04, False)])
def test_decay_limit_off_zero(offset, decay, holds):
    figures, reason = figure(off_zero(make_start(2.4, decay=decay), offset))
    assert figures["decay_pct"] == pytest.approx(100 * decay, abs=0.1)
    assert ("cycles_to_90pct" in figures) == holds
