# Stage-gain study measurement tests

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from inucell.measure.tune import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ring_gain", ROOT / "studies" / "ring_gain.py")
ring_gain = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ring_gain)

SWEEP = np.arange(-20, 21) * 1e-3


def test_straight_line():
    assert ring_gain.slope_at_zero(SWEEP, 2.5 * SWEEP + 0.01) == pytest.approx(2.5, rel=1e-9)


@pytest.mark.parametrize("gain", [2.4, 2.6])
def test_hand_value_of_a_limiting_stage(gain):
    # A * tanh(g * x / A) has slope g at zero; the fit over +-2 mV stays within 0.1% of it
    amplitude = 0.35
    vout = amplitude * np.tanh(gain * SWEEP / amplitude)
    assert ring_gain.slope_at_zero(SWEEP, vout) == pytest.approx(gain, rel=1e-3)


def test_inverting_stage_reads_negative():
    assert ring_gain.slope_at_zero(SWEEP, -2.5 * SWEEP) == pytest.approx(-2.5, rel=1e-9)


@pytest.mark.parametrize("vin", [
    np.array([-0.02, 0.0, 0.02]),          # one point near zero
    np.arange(0, 21) * 1e-3,               # nothing below zero
    np.arange(-20, 1) * 1e-3,              # nothing above zero
])
def test_too_few_points_around_zero(vin):
    with pytest.raises(MeasureError):
        ring_gain.slope_at_zero(vin, 2.5 * vin)


def test_garbled_values():
    vout = 2.5 * SWEEP
    vout[20] = np.nan
    with pytest.raises(MeasureError):
        ring_gain.slope_at_zero(SWEEP, vout)
    with pytest.raises(MeasureError):
        ring_gain.slope_at_zero(SWEEP, vout[:-1])


def test_missing_and_garbled_sweep_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "sweep.dat", vectors=1)
    (tmp_path / "sweep.dat").write_text("-0.02 -0.05\n-0.019 x\n")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "sweep.dat", vectors=1)


def test_deck_follows_the_record():
    text = ring_gain.deck("slow")
    side = ring_gain.rec.RING.pair.side
    assert f"w={side.w}u l={side.l}u ng={side.fingers}" in text
    assert "mos_ss" in text and "res_wcs" in text and ".temp 125" in text


def test_unknown_corner():
    with pytest.raises(KeyError):
        ring_gain.deck("no_such_corner")


@pytest.mark.parametrize("root", [None, "/nonexistent/nokit"])
def test_missing_kit_stops_the_study(monkeypatch, root):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", root)
    with pytest.raises(SystemExit, match="PDK_ROOT"):
        ring_gain.gain("tt")


def test_headroom_line(tmp_path):
    path = tmp_path / "headroom.txt"
    path.write_text("headroom vb 0.985 cs 0.147 out 0.73 pair_vgs 0.583 pair_vdss 0.193 pair_vds 0.676 "
                    "tail_vdss 0.384 tail_ma 1.097e-3\n")
    stack = ring_gain.read_headroom(path)
    assert stack["cs"] == pytest.approx(0.147)
    assert stack["tail_ma"] == pytest.approx(1.097)
    assert stack["cs"] - stack["tail_vdss"] == pytest.approx(-0.237)


@pytest.mark.parametrize("text", ["", "headroom vb 0.985 cs\n", "headroom vb x cs 0.1 out 0.7 pair_vgs 0.5 pair_vdss 0.2 pair_vds 0.6 tail_vdss 0.3 tail_ma 1e-3\n"])
def test_headroom_garbled(tmp_path, text):
    path = tmp_path / "headroom.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        ring_gain.read_headroom(path)


def test_headroom_missing(tmp_path):
    with pytest.raises(MeasureError):
        ring_gain.read_headroom(tmp_path / "headroom.txt")
