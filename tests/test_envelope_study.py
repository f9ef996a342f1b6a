# Envelope path study

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from inucell.measure.pulse import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("envelope_path", ROOT / "studies" / "envelope_path.py")
study = importlib.util.module_from_spec(SPEC)
sys.modules["envelope_path"] = study
SPEC.loader.exec_module(study)

STEP = 1e-12
VDD = 1.2
T_START = 2.0e-9
RAMP = 0.5e-9
ENVELOPE_F = 600e-15
PARASITIC_F = 150e-15
DV = 0.27
REST = 20e-6
PEAK = 2e-3
PATH = 1.3e-3
OFF = 0.5e-6
INPUT_F = 100e-15
SECOND = 30e-9


def write_run(run_dir, source_sign=1.0, pulses=1):
    """Stand-in wave.dat with the study's thirteen vectors and figures set here.

    With two pulses the second starts SECOND later, and the path draws OFF between them.
    """
    end = 12e-9 + (SECOND if pulses == 2 else 0.0)
    time = np.arange(int(round(end / STEP))) * STEP
    starts = [T_START] if pulses == 1 else [T_START, T_START + SECOND]
    release = T_START + 9e-9
    edge = lambda at: VDD * (time >= at)
    window = lambda at, to: edge(at) - edge(to)

    # each pulse: a triangle on the envelope, the tail following it, the carrier under the tail
    env = np.full_like(time, 0.24)
    tail = np.full_like(time, REST)
    vdiff = np.zeros_like(time)
    enable = np.zeros_like(time)
    start = np.zeros_like(time)
    trip = np.zeros_like(time)
    back = np.zeros_like(time)
    source = np.zeros_like(time)
    gate_current = np.zeros_like(time)
    path = np.full_like(time, OFF)
    for index, at in enumerate(starts):
        ramp = np.clip((time - at) / RAMP, 0, None)
        shape = np.clip(np.where(ramp <= 1, ramp, 2 - ramp), 0, 1)
        env += DV * shape
        tail += (PEAK - REST) * shape
        on = window(at - 1e-9, at + 1.3e-9) / VDD
        enable += VDD * on
        vdiff += (REST + (PEAK - REST) * shape) * 33.3 * np.cos(2 * np.pi * 4e9 * (time - at + 1e-9)) * on
        stop = release if index == 0 and pulses == 2 else end + 1
        start += window(at, stop)
        trip += window(at + RAMP, stop)
        back += window(at + 2 * RAMP, stop)
        path += (PATH - OFF) * on

        # the active units deliver (E + Cp) x dv over the rising ramp, the input INPUT_F x dv
        charging = (time >= at) & (time <= at + RAMP)
        source += source_sign * charging * (ENVELOPE_F + PARASITIC_F) * DV / RAMP
        gate_current += charging * INPUT_F * DV / RAMP
    copy = 100e-6 * np.clip(time - T_START, 0, 2e-9) / ENVELOPE_F
    vectors = [vdiff, tail, env, start, trip, enable, source, copy, back, 0.1 + 0.5 * (env - 0.24), path,
               0.4 + 0 * time, gate_current]
    rows = np.column_stack([column for vector in vectors for column in (time, vector)])
    run_dir.mkdir(parents=True, exist_ok=True)
    np.savetxt(run_dir / "wave.dat", rows, fmt="%.9e")
    return run_dir


def test_measure_reads_figures_set_in_the_stand_in(tmp_path):
    figures = study.measure(write_run(tmp_path / "run"), "tt")
    assert figures["base_ns"] == pytest.approx(1.0, abs=0.002)
    assert figures["envelope_ff"] == pytest.approx(600, rel=0.005)
    assert figures["cp_ff"] == pytest.approx(150, abs=3)
    assert figures["peak_ma"] == pytest.approx(2.0, rel=0.002)
    assert figures["rest_ua"] == pytest.approx(20, rel=0.01)
    assert figures["speed"] == pytest.approx(0.5, abs=0.005)
    assert figures["carrier_ghz"] == pytest.approx(4.0, rel=0.005)

    # the peak's half-cycle up, and the next one down at three quarters of the way from rest
    trough = REST + (PEAK - REST) * (1 - 0.125e-9 / RAMP)
    assert figures["attenuation"] == pytest.approx(0.5, rel=1e-3)
    assert figures["swing_mvpp"] == pytest.approx(33.3e3 * (PEAK + trough), rel=0.005)


def test_measure_takes_the_source_current_in_either_sign(tmp_path):
    figures = study.measure(write_run(tmp_path / "run", source_sign=1.0), "tt")
    assert figures["cp_ff"] == pytest.approx(150, abs=3)


def test_measure_fails_on_a_garbled_run(tmp_path):
    run_dir = write_run(tmp_path / "run")
    text = (run_dir / "wave.dat").read_text().split("\n")
    text[5] = text[5].replace("e", "x", 1)
    (run_dir / "wave.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError):
        study.measure(run_dir, "tt")


def test_measure_fails_on_a_missing_run(tmp_path):
    with pytest.raises(MeasureError):
        study.measure(tmp_path / "none", "tt")


def test_measure_fails_when_the_comparator_never_trips(tmp_path):
    run_dir = write_run(tmp_path / "run")
    data = np.loadtxt(run_dir / "wave.dat")
    data[:, 9] = 0.0  # the comparator's trip
    np.savetxt(run_dir / "wave.dat", data, fmt="%.9e")
    with pytest.raises(MeasureError):
        study.measure(run_dir, "tt")


@pytest.mark.parametrize("corner", list(study.CORNERS))
@pytest.mark.parametrize("code, units", [("narrow", 1), ("wide", 4)])
def test_deck_switches_the_code_by_units(corner, code, units):
    deck = study.deck(corner, code)
    assert deck.count(" psb vsrc VDD ") == units
    assert deck.count(" psb VDD VDD ") == 1 + 4 - units
    assert deck.count("\nxtail") == study.DESIGN["ratio"]
    assert " m=" not in deck
    assert "tran " in deck and "\nop\n" not in deck


def test_held_deck_runs_an_operating_point():
    deck = study.deck("slow", "wide", force=(0.4, True, False))
    assert "\nop\n" in deck and "tran " not in deck
    assert "Vforce env 0 0.4" in deck


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        study.main(["nokit"])


def test_coupled_converter_deck():
    design = dict(study.FIRST_GUESS, **study.ATTEMPTS["B1"])
    deck = study.deck("tt", "wide", design)
    assert deck.count("cap_cmim w=10.0u l=10.0u") == 4
    assert "xine de genv cse" in deck and "xin0 x0 gv0 cs0" in deck

    # the held point puts the envelope side's gate at its share of the ramp
    held = study.deck("tt", "wide", design, force=(0.504, True, False))
    gate = 0.25 * 1.2 + 0.41 * (0.504 - 0.24)
    assert f"Vfge genv 0 {gate}" in held
    assert "xcce" not in held


def test_offset_and_memory_are_left_out_at_zero():
    design = dict(study.DESIGN, offset_current=0.0)
    assert "xcvoff" not in study.deck("tt", "narrow", design)
    assert "xmem" not in study.deck("tt", "narrow", study.DESIGN)
    assert "xmem x hold" in study.deck("tt", "narrow", dict(study.DESIGN, memory_w=32.0))


@pytest.mark.parametrize("item", ["nokit=3", "ratio=", "ratio=eight", "ratio=8.5"])
def test_bad_trial_size_is_refused(item):
    with pytest.raises(SystemExit):
        study.main(["--set", item, "tt"])


def test_measure_reads_the_pulse_after_the_off_time(tmp_path):
    figures = study.measure(write_run(tmp_path / "run", pulses=2), "tt", which=1)
    assert figures["base_ns"] == pytest.approx(1.0, abs=0.002)
    assert figures["peak_ma"] == pytest.approx(2.0, rel=0.002)
    assert figures["shape"] == pytest.approx(0.5, abs=0.005)
    assert figures["delay_ps"] == pytest.approx(0.0, abs=2)

    # the ring stops 1.3 ns after the first start and comes back 1 ns before the second
    assert figures["off_ns"] == pytest.approx((SECOND - 2.3e-9) * 1e9, abs=0.01)
    assert figures["off_ua"] == pytest.approx((OFF + REST) * 1e6, rel=1e-3)
    assert figures["off_pc"] == pytest.approx((OFF + REST) * (SECOND - 2.3e-9) * 1e12, rel=0.01)
    window = PATH * 2.3e-9 + OFF * 2e-9 + REST * 4.3e-9 + (PEAK - REST) * RAMP
    assert figures["window_pc"] == pytest.approx(window * 1e12, rel=0.01)


def test_measure_of_the_first_pulse_has_no_off_figures(tmp_path):
    figures = study.measure(write_run(tmp_path / "run", pulses=2), "tt")
    assert "off_ua" not in figures
    assert figures["base_ns"] == pytest.approx(1.0, abs=0.002)


def test_input_charge_runs_from_v0_to_vref(tmp_path):
    figures = study.measure(write_run(tmp_path / "run"), "tt")
    vref = 0.42 * VDD
    assert figures["input_fc"] == pytest.approx(INPUT_F * (vref - 0.24) * 1e15, rel=0.01)
    assert figures["ramp_ns"] == pytest.approx(RAMP * (vref - 0.24) / DV * 1e9, rel=0.01)


def test_mos_keeps_every_finger_within_the_kit_limit():
    line = study.mos("a", "d", "g", "s", "b", "pmos", 400 * 100 / 600, 0.13)
    width = float(line.split("w=")[1].split("u")[0])
    fingers = int(line.split("ng=")[1])
    assert width == pytest.approx(66.665, abs=0.003)
    assert width / fingers <= 10.0
    assert abs(width / fingers / 0.005 - round(width / fingers / 0.005)) < 1e-6
    assert "ng=40" in study.mos("b", "d", "g", "s", "b", "pmos", 400, 0.13)
    assert "ng=8" in study.mos("c", "d", "g", "s", "b", "nmos", 64, 0.5, 2)


@pytest.mark.parametrize("attempt", list(study.ATTEMPTS))
@pytest.mark.parametrize("gating", list(study.GATINGS))
def test_every_device_of_every_attempt_is_kit_legal(attempt, gating):
    design = dict(study.FIRST_GUESS, **study.ATTEMPTS[attempt], **study.GATINGS[gating])
    for line in study.deck("slow", "wide", design, pulses=2).splitlines():
        if " sg13_lv_" not in line:
            continue
        width = float(line.split("w=")[1].split("u")[0])
        fingers = int(line.split("ng=")[1])
        assert width / fingers <= 10.0 + 1e-9, line
        assert abs(width / fingers / 0.005 - round(width / fingers / 0.005)) < 1e-6, line


def test_gated_deck_stages_the_tail_after_the_converter():
    deck = study.deck("slow", "wide", study.DESIGN, pulses=2)
    assert "xfootc fc enc 0 0 sg13_lv_nmos" in deck
    assert "xfoott ft ent 0 0 sg13_lv_nmos" in deck
    assert f"TD={study.DESIGN['tail_delay']}" in deck
    assert "Bent ent 0 V = (v(entx) > 0.54) && (v(enp) > 0.54)" in deck
    assert "Benc enc 0 V = (v(entx) > 0.54) || (v(enp) > 0.54)" in deck
    assert deck.count(" tailm x ft 0 ") == study.DESIGN["ratio"]

    # the always-on path has neither
    on = study.deck("slow", "wide", dict(study.FIRST_GUESS, **study.ATTEMPTS["B5"]), pulses=2)
    assert "xfootc" not in on and "xfoott" not in on
    assert on.count(" tailm x 0 0 ") == study.DESIGN["ratio"]


def test_second_enable_follows_the_code():
    enables, starts, release, end = study.timing(study.DESIGN, "wide", 2)
    assert enables[1] - enables[0] == pytest.approx(study.SECOND_ENABLE["wide"])
    assert starts[0] < release < enables[1] < end
    enables, _, _, _ = study.timing(dict(study.DESIGN, early=1e-9), "narrow", 1)
    assert enables == [pytest.approx(2e-9)]


def test_headroom_rows_follow_the_converter_and_the_gating():
    names = [row[0] for row in study.headroom_rows(study.DESIGN)]
    assert "converter source on the envelope side" in names
    assert "tail foot switch" in names and "converter foot switch" in names
    follower = dict(study.FIRST_GUESS, **study.ATTEMPTS["F2"])
    names = [row[0] for row in study.headroom_rows(follower)]
    assert "follower source on the envelope" in names and "tail foot switch" not in names
    kinds = {row[0]: row[-1] for row in study.headroom_rows(study.DESIGN)}
    assert kinds["tail foot switch"] == "drop" and kinds["mixer tail"] == "margin"


def test_replica_deck_ramps_over_the_given_time():
    deck = study.replica_deck("tt", study.DESIGN, 16e-9, (0.95, 0.45))
    assert "Vrr rr 0 pwl(0 0.24 1e-09 0.24 1.7e-08 0.504" in deck
    assert "xcc rr rg cap_cmim w=14.0u l=14.0u" in deck
    assert "xrep dd rg cs VDD sg13_lv_pmos w=120u" in deck
    assert "Vcs cs 0 0.95" in deck and "Vdd2 dd 0 0.45" in deck


def test_coupled_gates_get_a_strong_reset_while_the_tail_waits():
    deck = study.deck("tt", "wide", study.DESIGN, pulses=2)
    assert "xgke genv kick gbias 0 sg13_lv_nmos w=8u" in deck
    assert "Bkick kick 0 V = (v(enp) > 0.6) && (v(entx) < 0.6)" in deck
    assert "Bkick kick 0 V = (v(enp) > 0.6) && (v(start) < 0.6)" in study.deck(
        "tt", "wide", dict(study.DESIGN, kick_to_start=1))

    # the replica carries the same devices on its coupled gate, the strong reset held off
    replica = study.replica_deck("tt", study.DESIGN, 16e-9, (0.95, 0.45))
    assert "xgk rg 0 gbias 0 sg13_lv_nmos w=8u" in replica
    assert "xcs rg 0 cap_cmim w=7.0u l=7.0u" in replica


def test_held_deck_holds_every_enable_high():
    deck = study.deck("slow", "wide", study.DESIGN, force=(0.5, True, False))
    for name in ("enp", "ent", "enc"):
        assert f"V{name} {name} 0 1.08" in deck and f"V{name}b {name}b 0 0" in deck
    assert "Vkick kick 0 0" in deck
    assert 'echo "$&v(cse) $&v(de)" > nodes.txt' in deck
