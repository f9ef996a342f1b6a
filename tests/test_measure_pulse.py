# Pulse bench measurement tests

import math

import numpy as np
import pytest

from inucell.measure.pulse import (
    REST_LIMIT, MeasureError, base_time, carrier_hz, edge_time, peak_current, rest_current,
    rest_fraction, rest_within_limit, shape_figure, shape_within_target, sidelobe_db,
    sidelobe_levels, spectrum, speed_figure, speed_within_target, swing_mvpp)
from inucell.measure.tune import read_wrdata

STEP = 1e-12
EDGE = 20e-12
VDD = 1.2
GHZ = 1e9
FC = 4.0 * GHZ
T_START = 1e-9
AMPLITUDE = 0.2
REST_FROM = 0.2e-9
REST_TO = 0.8e-9
RAMP = 0.5e-9
TAIL_AMPS = 2e-3
TAU = 37e-12

# Carrier phases, as cos(2*pi*FC*(t - middle) + phase) with the middle at the envelope's peak
COSINE = 0.0
SINE = -0.5 * math.pi


def phase_from_start(base):
    """Phase of a sine carrier that starts from zero at T_START: sin(2*pi*FC*(t - T_START))."""
    return math.pi * FC * base - 0.5 * math.pi


def make_pulse(base, pedestal=0.0, phase=COSINE, uneven=False):
    """Stand-in (time, vdiff, envelope) of a carrier under a triangle of `base` from T_START.

    The envelope is pedestal + (1 - pedestal) * triangle over the pulse and zero outside it.
    The axis runs on to T_START + 1.5 * base, past the speed figure's peak window.
    """
    stop = T_START + 1.5 * base + 0.5e-9
    if uneven:
        steps = np.random.default_rng(3).uniform(0.5, 1.5, int(stop / STEP) + 10) * STEP
        time = np.concatenate([[0.0], np.cumsum(steps)])
        time = time[time <= stop]
    else:
        time = np.arange(int(round(stop / STEP)) + 1) * STEP

    # Shape the envelope and put the carrier under it
    middle = T_START + 0.5 * base
    triangle = np.clip(1 - np.abs(time - middle) / (0.5 * base), 0, None)
    inside = (time >= T_START - STEP / 4) & (time <= T_START + base + STEP / 4)
    envelope = np.where(inside, pedestal + (1 - pedestal) * triangle, 0.0)
    vdiff = AMPLITUDE * envelope * np.cos(2 * np.pi * FC * (time - middle) + phase)
    return time, vdiff, envelope


def make_step(time, t_edge):
    """A logic step from 0 to VDD whose 50% crossing is at t_edge."""
    return VDD * np.clip((time - t_edge) / EDGE + 0.5, 0, 1)


def triangle_ft(f, base):
    """Spectrum of a unit triangle of `base`, centred on zero."""
    return 0.5 * base * np.sinc(0.5 * f * base) ** 2


def pedestal_ft(f, base, pedestal):
    """Spectrum of pedestal * rectangle + (1 - pedestal) * triangle over `base`, centred on zero."""
    return pedestal * base * np.sinc(f * base) + (1 - pedestal) * triangle_ft(f, base)


def closed_form_levels(envelope_ft, phase, band_base, points=200001, centre=FC):
    """(lower, upper) dB under the main lobe of a carrier at FC with both images, on a dense grid.

    cos(2*pi*FC*t + phase) under an envelope E puts E(f - FC) * exp(j*phase) and
    E(f + FC) * exp(-j*phase) into the spectrum. The main lobe and the bands are taken around
    centre, the carrier that the measurement is given.
    """
    image = np.exp(-2j * phase)

    def level(f):
        return np.abs(envelope_ft(f - FC) + image * envelope_ft(f + FC))

    main = np.linspace(centre - 2 / band_base, centre + 2 / band_base, points)[1:-1]
    lower = np.linspace(max(centre - 4 / band_base, 0.0), centre - 2 / band_base, points)
    upper = np.linspace(centre + 2 / band_base, min(centre + 4 / band_base, 2 * centre), points)
    peak = np.max(level(main))
    return (20 * np.log10(peak / np.max(level(lower[lower > 0]))),
            20 * np.log10(peak / np.max(level(upper[upper < 2 * centre]))))


def lagged_triangle(time, tau, peak=TAIL_AMPS):
    """Triangle of RAMP up and RAMP down from T_START through a first-order lag of tau.

    Steps the exact solution for an input that is linear between samples.
    """
    drive = peak * np.clip(1 - np.abs(time - T_START - RAMP) / RAMP, 0, None)
    if tau == 0:
        return drive
    out = np.zeros_like(drive)
    for n, step in enumerate(np.diff(time)):
        slope = (drive[n + 1] - drive[n]) / step
        decay = math.exp(-step / tau)
        out[n + 1] = drive[n + 1] - tau * slope + (out[n] - drive[n] + tau * slope) * decay
    return out


def lagged_speed(tau):
    """Speed figure of the lagged triangle, from the analytic solution.

    On the ramp y = t - tau*(1 - exp(-t/tau)); on the way down the peak comes
    tau*log(2 - exp(-RAMP/tau)) after the turn, at RAMP less that delay.
    """
    middle = 0.5 * RAMP - tau * (1 - math.exp(-0.5 * RAMP / tau))
    peak = RAMP - tau * math.log(2 - math.exp(-RAMP / tau))
    return middle / peak


def pulse_edges(time, base):
    """t_start and t_done read from stand-in en and envdone steps."""
    t_start = edge_time(time, make_step(time, T_START))
    t_done = edge_time(time, make_step(time, T_START + 0.5 * base), after=t_start)
    return t_start, t_done


@pytest.mark.parametrize("base, swing", [(1e-9, 350.0), (4e-9, 387.5)])
def test_ideal_triangle(base, swing):
    # The crest is A at the middle; the trough is -A times the envelope 125 ps off it, 0.75 at
    # 1 ns and 0.9375 at 4 ns (it sits a little inside, so the swing reads up to 0.3% high)
    time, vdiff, envelope = make_pulse(base)
    t_start, t_done = pulse_edges(time, base)
    assert base_time(t_start, t_done) == pytest.approx(base, abs=1e-13)

    t_end = 2 * t_done - t_start
    assert swing_mvpp(time, vdiff, t_start, t_end) == pytest.approx(swing, rel=0.005)
    assert carrier_hz(time, vdiff, t_start, t_end) == pytest.approx(FC, rel=0.005)
    speed = speed_figure(time, envelope, t_start, t_done, REST_FROM, REST_TO)
    assert speed == pytest.approx(0.5, abs=1e-3)


def test_edge_direction():
    time = np.arange(4001) * STEP
    en = make_step(time, 1e-9) - make_step(time, 3e-9)
    assert edge_time(time, en) == pytest.approx(1e-9, abs=1e-15)
    assert edge_time(time, en, rising=False) == pytest.approx(3e-9, abs=1e-15)
    assert edge_time(time, en, level=0.9 * VDD) == pytest.approx(1.008e-9, abs=1e-15)
    with pytest.raises(MeasureError, match="no rising"):
        edge_time(time, en, after=1.5e-9)


def test_closed_form_values():
    # Triangle alone, min of (lower, upper):
    #   T = 1 ns, cosine phase: 24.12, 25.94 -> 24.12 dB
    #   T = 1 ns, sine phase:   29.56, 27.15 -> 27.15 dB
    #   T = 4 ns, cosine phase: 26.44, 26.46 -> 26.44 dB
    #   T = 4 ns, sine phase:   26.61, 26.58 -> 26.58 dB
    cases = [(1e-9, COSINE, 24.12, 25.94), (1e-9, SINE, 29.56, 27.15),
             (4e-9, COSINE, 26.44, 26.46), (4e-9, SINE, 26.61, 26.58)]
    for base, phase, lower, upper in cases:
        levels = closed_form_levels(lambda f: triangle_ft(f, base), phase, base)
        assert levels == pytest.approx((lower, upper), abs=0.01)


@pytest.mark.parametrize("base, phase", [
    (1e-9, COSINE), (1e-9, SINE), (4e-9, COSINE), (4e-9, SINE), (0.6e-9, COSINE)])
def test_sidelobe_against_closed_form(base, phase):
    # At 0.6 ns the upper band, 7.33 GHz to 10.67 GHz, is cut at 8 GHz before its sidelobe
    # (26.40 dB and 30.20 dB; FFT 26.40 dB and 30.21 dB)
    time, vdiff, _ = make_pulse(base, phase=phase)
    levels = sidelobe_levels(time, vdiff, T_START, T_START + base, base, FC)
    expected = closed_form_levels(lambda f: triangle_ft(f, base), phase, base)
    assert levels == pytest.approx(expected, abs=0.2)
    figure = sidelobe_db(time, vdiff, T_START, T_START + base, base, FC)
    assert figure == pytest.approx(min(expected), abs=0.2)


@pytest.mark.parametrize("shift", [1.5, -1.5])
def test_main_lobe_search_width(shift):
    # Given a carrier 1.5/T off the spectrum's peak, the main lobe is still found within 2/T of
    # it. A search of 1/T would miss the peak and read the lobe's flank at 0.5/T, 1.8 dB lower.
    base = 4e-9
    time, vdiff, _ = make_pulse(base)
    centre = FC + shift / base
    levels = sidelobe_levels(time, vdiff, T_START, T_START + base, base, centre)
    expected = closed_form_levels(lambda f: triangle_ft(f, base), COSINE, base, centre=centre)
    print(f"carrier given {shift:+.1f}/T off: {levels[0]:.2f}, {levels[1]:.2f} dB")
    assert levels == pytest.approx(expected, abs=0.2)
    flank = 20 * math.log10(np.sinc(0.25) ** 2)
    assert flank == pytest.approx(-1.83, abs=0.01)


def test_uneven_steps():
    # The solver's uneven steps, resampled, read as the even ones do
    even = make_pulse(1e-9)[:2]
    uneven = make_pulse(1e-9, uneven=True)[:2]
    window = (T_START, T_START + 1e-9)
    assert sidelobe_levels(*uneven, *window, 1e-9, FC) == pytest.approx(
        sidelobe_levels(*even, *window, 1e-9, FC), abs=0.02)
    assert carrier_hz(*uneven, *window) == pytest.approx(FC, rel=1e-4)


@pytest.mark.parametrize("base, figure", [(1e-9, 20.78), (4e-9, 21.85)])
def test_pedestal(base, figure):
    # 0.3 + 0.7 * triangle, cosine phase. Closed form (lower, upper):
    #   T = 1 ns: 25.36, 20.78 dB (FFT 25.40, 20.80), ideal 24.12 dB
    #   T = 4 ns: 22.90, 21.85 dB (FFT 22.90, 21.86), ideal 26.44 dB
    time, vdiff, _ = make_pulse(base, pedestal=0.3)
    levels = sidelobe_levels(time, vdiff, T_START, T_START + base, base, FC)
    expected = closed_form_levels(lambda f: pedestal_ft(f, base, 0.3), COSINE, base)
    ideal = closed_form_levels(lambda f: triangle_ft(f, base), COSINE, base)
    assert min(expected) == pytest.approx(figure, abs=0.01)
    assert levels == pytest.approx(expected, abs=0.2)
    assert min(levels) < min(ideal) - 3.0


def test_wide_code_pulse():
    # A 1.45 ns triangle on a 30% pedestal, with a sine carrier from zero at T_START (the phase
    # the design review's 22.3 dB and 28.1 dB come back with). Closed form (lower, upper):
    #   own base 1.45 ns:    22.30, 22.49 -> 22.30 dB (FFT 22.29, 22.50)
    #   nominal base 1.0 ns: 28.16, 28.21 -> 28.16 dB (FFT 28.12, 28.30)
    # With a cosine carrier on the peak it reads 21.70 and 24.79 dB instead.
    base = 1.45e-9
    phase = phase_from_start(base)
    time, vdiff, _ = make_pulse(base, pedestal=0.3, phase=phase)
    window = (T_START, T_START + base)
    own = sidelobe_levels(time, vdiff, *window, base, FC)
    nominal = sidelobe_levels(time, vdiff, *window, 1.0e-9, FC)
    assert own == pytest.approx(
        closed_form_levels(lambda f: pedestal_ft(f, base, 0.3), phase, base), abs=0.2)
    assert nominal == pytest.approx(
        closed_form_levels(lambda f: pedestal_ft(f, base, 0.3), phase, 1.0e-9), abs=0.2)
    assert min(own) == pytest.approx(22.29, abs=0.05)
    assert min(nominal) == pytest.approx(28.12, abs=0.05)
    assert min(own) < min(nominal) - 5.0


@pytest.mark.parametrize("side", [0, 1])
def test_unequal_sidelobes(side):
    # A tone 3/T below or above the carrier, under a Hann window over the pulse, at 0.15 of the
    # carrier's amplitude. The ideal 4 ns triangle reads 26.44 dB and 26.46 dB; with the tone
    # below it reads 19.02 dB and 26.48 dB, with the tone above 26.42 dB and 14.13 dB.
    base = 4e-9
    time, vdiff, _ = make_pulse(base)
    window = (T_START, T_START + base)
    hann = np.where((time >= window[0]) & (time <= window[1]),
                    0.5 - 0.5 * np.cos(2 * np.pi * (time - T_START) / base), 0.0)
    tone = FC + (3 / base if side else -3 / base)
    vdiff = vdiff + 0.15 * AMPLITUDE * hann * np.sin(2 * np.pi * tone * time)

    levels = sidelobe_levels(time, vdiff, *window, base, FC)
    ideal = closed_form_levels(lambda f: triangle_ft(f, base), COSINE, base)
    assert levels[side] == pytest.approx((19.02, 14.13)[side], abs=0.05)
    assert levels[side] < levels[1 - side] - 3.0
    assert levels[1 - side] == pytest.approx(ideal[1 - side], abs=0.3)
    assert sidelobe_db(time, vdiff, *window, base, FC) == levels[side]


def test_lagged_tail():
    time = np.arange(3001) * STEP
    expected = lagged_speed(TAU)
    assert expected == pytest.approx(0.4491, abs=1e-4)
    current = lagged_triangle(time, TAU)
    args = (T_START, T_START + RAMP, REST_FROM, REST_TO)
    assert speed_figure(time, current, *args) == pytest.approx(expected, abs=0.005)
    assert speed_figure(time, lagged_triangle(time, 0), *args) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("fraction, passes", [(0.02, True), (0.0201, False), (0.0199, True)])
def test_rest_limit(fraction, passes):
    # A rest current under the lagged tail that makes `fraction` of the peak
    time = np.arange(3001) * STEP
    tail = lagged_triangle(time, TAU)
    current = fraction / (1 - fraction) * np.max(tail) + tail
    i_rest = rest_current(time, current, REST_FROM, REST_TO)
    i_peak = peak_current(time, current, T_START, T_START + RAMP)
    assert rest_fraction(i_rest, i_peak) == pytest.approx(fraction, rel=1e-9)
    assert rest_within_limit(i_rest, i_peak) == passes


def test_rest_limit_hand_value():
    assert rest_fraction(0.05e-3, 2.5e-3) == pytest.approx(REST_LIMIT)
    assert rest_within_limit(0.02, 1.0)
    assert not rest_within_limit(0.0201, 1.0)
    with pytest.raises(MeasureError):
        rest_fraction(0.02, 0.0)


def test_rest_current_removed():
    time = np.arange(3001) * STEP
    tail = lagged_triangle(time, TAU)
    rest = 0.3 / 0.7 * np.max(tail)
    args = (T_START, T_START + RAMP, REST_FROM, REST_TO)
    assert rest_current(time, rest + tail, REST_FROM, REST_TO) == pytest.approx(rest, rel=1e-12)
    assert speed_figure(time, rest + tail, *args) == pytest.approx(
        speed_figure(time, tail, *args), abs=1e-12)


@pytest.mark.parametrize("figure, passes", [
    (0.45, True), (0.55, True), (0.5, True), (0.4499, False), (0.5501, False)])
def test_speed_target(figure, passes):
    assert speed_within_target(figure) == passes


def test_carrier_crossing_minimum():
    # Zero crossings of the cosine carrier fall 62.5 ps and 187.5 ps either side of the middle
    time, vdiff, _ = make_pulse(1e-9)
    middle = T_START + 0.5e-9
    assert carrier_hz(time, vdiff, middle - 0.2e-9, middle + 0.2e-9) == pytest.approx(FC, rel=1e-3)
    with pytest.raises(MeasureError, match="3 zero crossings"):
        carrier_hz(time, vdiff, middle - 0.2e-9, middle + 0.1e-9)


def test_flat_edge():
    time = np.arange(100) * STEP
    with pytest.raises(MeasureError, match="flat"):
        edge_time(time, np.full_like(time, VDD))


@pytest.mark.parametrize("t_start, t_done", [
    (1e-9, 1e-9), (1.5e-9, 1e-9), (np.nan, 1e-9), (1e-9, np.inf), (None, 1e-9)])
def test_base_time_bad(t_start, t_done):
    with pytest.raises(MeasureError):
        base_time(t_start, t_done)


@pytest.mark.parametrize("base_s, carrier", [(0.4e-9, FC), (0.0, FC), (np.nan, FC), (1e-9, -FC)])
def test_sidelobe_bad_bands(base_s, carrier):
    # At 0.4 ns neither band holds a bin: the lower one ends under 0 Hz, the upper starts past 2*fc
    time, vdiff, _ = make_pulse(1e-9)
    with pytest.raises(MeasureError):
        sidelobe_levels(time, vdiff, T_START, T_START + 1e-9, base_s, carrier)


def test_sidelobe_without_signal():
    time, vdiff, _ = make_pulse(1e-9)
    with pytest.raises(MeasureError, match="main lobe"):
        sidelobe_db(time, np.zeros_like(vdiff), T_START, T_START + 1e-9, 1e-9, FC)


def test_speed_without_rise():
    time = np.arange(3001) * STEP
    with pytest.raises(MeasureError, match="not above the rest"):
        speed_figure(time, np.full_like(time, 1e-3), T_START, T_START + RAMP, REST_FROM, REST_TO)
    with pytest.raises(MeasureError, match="rest window"):
        speed_figure(time, lagged_triangle(time, TAU), T_START, T_START + RAMP, REST_FROM, 1.1e-9)


# Each measure as (time, signal, t_from, t_to), with a window it reads well
MEASURES = [
    pytest.param(swing_mvpp, (T_START, T_START + 1e-9), id="swing_mvpp"),
    pytest.param(carrier_hz, (T_START, T_START + 1e-9), id="carrier_hz"),
    pytest.param(spectrum, (T_START, T_START + 1e-9), id="spectrum"),
    pytest.param(lambda *args: sidelobe_levels(*args, 1e-9, FC), (T_START, T_START + 1e-9),
                 id="sidelobe_levels"),
    pytest.param(lambda *args: sidelobe_db(*args, 1e-9, FC), (T_START, T_START + 1e-9),
                 id="sidelobe_db"),
    pytest.param(rest_current, (REST_FROM, REST_TO), id="rest_current"),
    pytest.param(peak_current, (T_START, T_START + 0.5e-9), id="peak_current"),
    pytest.param(lambda time, signal, t_from, t_to: speed_figure(
        time, signal, T_START, T_START + 0.5e-9, t_from, t_to), (REST_FROM, REST_TO),
                 id="speed_figure"),
]

BAD_WINDOWS = [
    pytest.param((T_START - 0.4e-12, T_START - 0.1e-12), id="between-samples"),
    pytest.param((T_START, T_START), id="no-length"),
    pytest.param((T_START, REST_FROM), id="reversed"),
    pytest.param((-1e-9, 0.5e-9), id="off-the-axis"),
    pytest.param((np.nan, REST_TO), id="nan-edge"),
]


def tail_current(time):
    """The lagged tail on a rest current of 0.1 mA."""
    return 1e-4 + lagged_triangle(time, TAU)


# Lagged tail's peak: the ramp's top less the lag's undershoot, tau*log(2 - exp(-RAMP/tau))
TAIL_PEAK = 1e-4 + TAIL_AMPS * (RAMP - TAU * math.log(2 - math.exp(-RAMP / TAU))) / RAMP

# Each measure's reading on its stand-in: the triangle of make_pulse(1 ns) or the lagged tail
READS = [
    pytest.param(swing_mvpp, "pulse", 350.0, 0.005, id="swing_mvpp"),
    pytest.param(carrier_hz, "pulse", FC, 0.005, id="carrier_hz"),
    pytest.param(lambda *args: float(np.max(spectrum(*args)[1])), "pulse", 0.5 * AMPLITUDE * 0.5e-9, 0.01,
                 id="spectrum"),
    pytest.param(lambda *args: sidelobe_levels(*args, 1e-9, FC)[0], "pulse", 24.12, 0.01,
                 id="sidelobe_levels"),
    pytest.param(lambda *args: sidelobe_db(*args, 1e-9, FC), "pulse", 24.12, 0.01, id="sidelobe_db"),
    pytest.param(rest_current, "tail", 1e-4, 1e-9, id="rest_current"),
    pytest.param(peak_current, "tail", TAIL_PEAK, 0.002, id="peak_current"),
    pytest.param(lambda time, signal, *_: speed_figure(time, signal, T_START, T_START + RAMP, REST_FROM, REST_TO),
                 "tail", lagged_speed(TAU), 0.01, id="speed_figure"),
]


@pytest.mark.parametrize("measure, stand_in, expected, tolerance", READS)
def test_measures_read(measure, stand_in, expected, tolerance):
    # The spectrum's peak is the carrier's half amplitude times the triangle's area, T/2
    if stand_in == "pulse":
        time, signal, _ = make_pulse(1e-9)
        window = (T_START, T_START + 1e-9)
    else:
        time = np.arange(3001) * STEP
        signal = tail_current(time)
        window = (REST_FROM, REST_TO) if measure is rest_current else (T_START, T_START + RAMP)
    value = measure(time, signal, *window)
    print(f"read {value:.6g}, expected {expected:.6g}")
    assert value == pytest.approx(expected, rel=tolerance)


@pytest.mark.parametrize("window", BAD_WINDOWS)
@pytest.mark.parametrize("measure, good", MEASURES)
def test_empty_window(measure, good, window):
    time, vdiff, _ = make_pulse(1e-9)
    with pytest.raises(MeasureError):
        measure(time, vdiff, *window)


EDGE_MEASURE = pytest.param(lambda time, signal, *_: edge_time(time, signal), (None, None),
                            id="edge_time")


def garble(kind, time, **signals):
    """Copies of time and the named signals with one fault: nan-NAME or inf-NAME (one bad sample),
    short-NAME (one sample short), nan-time, or time-back (time running backwards once)."""
    time = time.copy()
    signals = {name: signal.copy() for name, signal in signals.items()}
    fault, _, name = kind.partition("-")
    if kind == "nan-time":
        time[1200] = np.nan
    elif kind == "time-back":
        time[1200] = time[1198]
    elif fault in ("nan", "inf"):
        signals[name][1200] = np.nan if fault == "nan" else np.inf
    elif fault == "short":
        signals[name] = signals[name][:-1]
    else:
        raise ValueError(f"unknown fault {kind!r}")
    return time, signals


@pytest.mark.parametrize("broken", ["nan-vdiff", "inf-vdiff", "nan-time", "short-vdiff", "time-back"])
@pytest.mark.parametrize("measure, window", MEASURES + [EDGE_MEASURE])
def test_bad_arrays(measure, window, broken):
    time, vdiff, _ = make_pulse(1e-9)
    time, signals = garble(broken, time, vdiff=vdiff)
    with pytest.raises(MeasureError):
        measure(time, signals["vdiff"], *window)


def test_read_pulse_file(tmp_path):
    # vdiff and envdone, written and read back as the bench's files are
    base = 1e-9
    time, vdiff, _ = make_pulse(base)
    envdone = make_step(time, T_START + 0.5 * base)
    path = tmp_path / "pulse_0.dat"
    np.savetxt(path, np.column_stack([time, vdiff, time, envdone]))
    time, (vdiff, envdone) = read_wrdata(path)
    t_done = edge_time(time, envdone)
    t_end = 2 * t_done - T_START
    assert base_time(T_START, t_done) == pytest.approx(base, abs=1e-13)
    assert carrier_hz(time, vdiff, T_START, t_end) == pytest.approx(FC, rel=0.005)
    assert sidelobe_db(time, vdiff, T_START, t_end, base, FC) == pytest.approx(24.12, abs=0.2)


def ramp_envelope(time):
    """The envelope: 0.3 V under a 0.2 V triangle of RAMP up and RAMP down from T_START."""
    return 0.3 + 0.2 * lagged_triangle(time, 0, peak=1.0)


SHAPE_DELAY = 155e-12
SHAPE_ARGS = (T_START, T_START + RAMP, REST_FROM, REST_TO)

# Tail stand-ins for the shape figure, each on the time axis
SHAPE_TAILS = {
    "delay": lambda time: lagged_triangle(time - SHAPE_DELAY, 0),
    "single-pole": lambda time: lagged_triangle(time, SHAPE_DELAY),
    "power-1.5": lambda time: TAIL_AMPS * (lagged_triangle(time, 0) / TAIL_AMPS) ** 1.5,
    "square": lambda time: TAIL_AMPS * (lagged_triangle(time, 0) / TAIL_AMPS) ** 2,
}


@pytest.mark.parametrize("kind, expected, passes", [
    ("delay", 0.500, True), ("single-pole", 0.505, True), ("power-1.5", 0.538, True),
    ("square", 0.624, False)])
def test_shape_reference(kind, expected, passes):
    time = np.arange(3001) * STEP
    figure, delay, residual = shape_figure(
        time, SHAPE_TAILS[kind](time), ramp_envelope(time), *SHAPE_ARGS)
    print(f"{kind}: figure {figure:.4f}, delay {delay * 1e12:.1f} ps, residual {residual:.4f}")
    assert figure == pytest.approx(expected, abs=0.002)
    assert shape_within_target(figure) == passes


@pytest.mark.parametrize("delay", [-100e-12, 0.0, 155.4e-12, 300e-12])
def test_shape_delay(delay):
    # Lead and lag both, so a swapped sign or a factor of two shows
    time = np.arange(3001) * STEP
    tail = lagged_triangle(time - delay, 0)
    figure, fitted, residual = shape_figure(time, tail, ramp_envelope(time), *SHAPE_ARGS)
    print(f"set {delay * 1e12:.1f} ps, fitted {fitted * 1e12:.2f} ps")
    assert fitted == pytest.approx(delay, abs=2e-12)
    assert figure == pytest.approx(0.5, abs=1e-3)
    assert residual < 1e-3


def test_shape_beside_speed():
    # Behind a 155 ps delay the speed figure reads 0.5 - 155/500 = 0.19, the shape figure 0.5
    time = np.arange(3001) * STEP
    tail = SHAPE_TAILS["delay"](time)
    speed = speed_figure(time, tail, *SHAPE_ARGS)
    figure = shape_figure(time, tail, ramp_envelope(time), *SHAPE_ARGS)[0]
    print(f"speed {speed:.4f}, shape {figure:.4f}")
    assert speed == pytest.approx(0.19, abs=0.002)
    assert figure - speed == pytest.approx(0.31, abs=0.003)
    assert not speed_within_target(speed) and shape_within_target(figure)


@pytest.mark.parametrize("low, high", [(1e-4, 5e-4), (5e-4, 1e-4)])
def test_shape_rest_removed(low, high):
    time = np.arange(3001) * STEP
    tail = SHAPE_TAILS["single-pole"](time)
    envelope = ramp_envelope(time)
    bare = shape_figure(time, tail, envelope, *SHAPE_ARGS)
    assert shape_figure(time, low + tail, envelope, *SHAPE_ARGS) == pytest.approx(bare, abs=1e-9)
    assert shape_figure(time, high + tail, envelope, *SHAPE_ARGS) == pytest.approx(
        shape_figure(time, low + tail, envelope, *SHAPE_ARGS), abs=1e-9)


def test_shape_uneven_steps():
    steps = np.random.default_rng(5).uniform(0.5, 1.5, 3100) * STEP
    uneven = np.concatenate([[0.0], np.cumsum(steps)])
    uneven = uneven[uneven <= 3e-9]
    even = np.arange(3001) * STEP
    readings = [shape_figure(time, SHAPE_TAILS["single-pole"](time), ramp_envelope(time),
                             *SHAPE_ARGS) for time in (even, uneven)]
    assert readings[1][0] == pytest.approx(readings[0][0], abs=0.002)
    assert readings[1][1] == pytest.approx(readings[0][1], abs=1e-12)


@pytest.mark.parametrize("current", ["flat", "falling"])
def test_shape_without_rise(current):
    # A falling tail has its rest above its peak
    time = np.arange(3001) * STEP
    tail = np.full_like(time, 1e-3)
    if current == "falling":
        tail = 3e-3 - SHAPE_TAILS["delay"](time)
    with pytest.raises(MeasureError, match="not above the rest"):
        shape_figure(time, tail, ramp_envelope(time), *SHAPE_ARGS)


@pytest.mark.parametrize("envelope", ["flat", "falling"])
def test_shape_envelope_without_rise(envelope):
    time = np.arange(3001) * STEP
    values = np.full_like(time, 0.3)
    if envelope == "falling":
        values = 0.6 - ramp_envelope(time)
    with pytest.raises(MeasureError, match="does not rise"):
        shape_figure(time, SHAPE_TAILS["delay"](time), values, *SHAPE_ARGS)


@pytest.mark.parametrize("delay", [-300e-12, 600e-12])
def test_shape_undecided_delay(delay):
    # Delays searched run from -250 ps to 500 ps; the rest window ends before the early tail
    time = np.arange(3001) * STEP
    tail = lagged_triangle(time - delay, 0)
    with pytest.raises(MeasureError, match="edge"):
        shape_figure(time, tail, ramp_envelope(time), T_START, T_START + RAMP, REST_FROM, 0.6e-9)


def test_shape_rest_window_late():
    time = np.arange(3001) * STEP
    with pytest.raises(MeasureError, match="rest window"):
        shape_figure(time, SHAPE_TAILS["delay"](time), ramp_envelope(time),
                     T_START, T_START + RAMP, REST_FROM, 1.1e-9)


@pytest.mark.parametrize("broken", [
    "nan-tail", "nan-envelope", "nan-time", "short-tail", "short-envelope", "time-back", "no-array"])
def test_shape_bad_arrays(broken):
    time = np.arange(3001) * STEP
    tail = SHAPE_TAILS["delay"](time)
    envelope = ramp_envelope(time)
    if broken == "no-array":
        envelope = None
    else:
        time, signals = garble(broken, time, tail=tail, envelope=envelope)
        tail, envelope = signals["tail"], signals["envelope"]
    with pytest.raises(MeasureError):
        shape_figure(time, tail, envelope, *SHAPE_ARGS)


@pytest.mark.parametrize("figure, passes", [
    (0.45, True), (0.55, True), (0.5, True), (0.4499, False), (0.5501, False)])
def test_shape_target(figure, passes):
    assert shape_within_target(figure) == passes
