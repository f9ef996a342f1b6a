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
DV = 0.264
REST = 20e-6
PEAK = 2e-3


def write_run(run_dir, source_sign=-1.0):
    """Stand-in wave.dat with the study's ten vectors and figures set here."""
    time = np.arange(int(round(12e-9 / STEP))) * STEP
    edge = lambda at: VDD * (time >= at)
    ramp = np.clip((time - T_START) / RAMP, 0, None)
    shape = np.clip(np.where(ramp <= 1, ramp, 2 - ramp), 0, 1)
    env = 0.24 + DV * shape
    tail = REST + (PEAK - REST) * shape
    # the carrier peaks on the envelope's peak
    vdiff = tail * 33.3 * np.cos(2 * np.pi * 4e9 * (time - 1e-9)) * (time > 1e-9) * (time < 3.3e-9)

    # the active units deliver (E + Cp) x dv over the rising ramp
    charging = (time >= T_START) & (time <= T_START + RAMP)
    source = source_sign * charging * (ENVELOPE_F + PARASITIC_F) * DV / RAMP
    copy = 100e-6 * np.clip(time - T_START, 0, 2e-9) / ENVELOPE_F
    vectors = [vdiff, tail, env, edge(T_START), edge(T_START + RAMP), edge(1e-9) - edge(3.3e-9), source,
               copy, edge(T_START + 2 * RAMP), 0.1 + 0.5 * (env - 0.24)]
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
