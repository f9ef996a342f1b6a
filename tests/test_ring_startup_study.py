# Ring start-up study: its crossing time and its deck

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ring_startup", ROOT / "studies" / "ring_startup.py")
study = importlib.util.module_from_spec(SPEC)
sys.modules["ring_startup"] = study
SPEC.loader.exec_module(study)

TIME = np.linspace(0.0, 1e-9, 1001)


def test_crossing_is_interpolated():
    # a ramp of 1 V a nanosecond reaches 0.9 V at 0.9 ns
    assert study.crossing(TIME, TIME * 1e9, 0.9, 0.0) == pytest.approx(0.9e-9, rel=1e-9)


def test_crossing_after_an_earlier_pass():
    # a wave that passes 0.5 V, falls back and passes it again is read after `after`
    wave = np.where(TIME < 0.3e-9, TIME * 2e9, np.maximum(0.0, 1.2 - TIME * 2e9))
    wave = np.where(TIME > 0.7e-9, (TIME - 0.7e-9) * 2e9, wave)
    assert study.crossing(TIME, wave, 0.5, 0.0) == pytest.approx(0.25e-9, rel=1e-6)
    assert study.crossing(TIME, wave, 0.5, 0.4e-9) == pytest.approx(0.95e-9, rel=1e-6)


def test_crossing_already_reached_at_the_first_sample():
    # a wave over the level from its first sample is read there, not interpolated from the last sample
    wave = 1.0 - TIME * 1e8
    assert study.crossing(TIME, wave, 0.5, -1.0) == 0.0
    # and the first sample after `after` is not interpolated from one before it
    assert study.crossing(TIME, TIME * 1e9, 0.2, 0.5e-9) == pytest.approx(0.501e-9, rel=1e-9)


@pytest.mark.parametrize("case", ["slow:3", "slow:three:0.4", "slow:3:low", "nokit:3:0.4"])
def test_garbled_case_fails_clearly(tmp_path, case):
    netlist = tmp_path / "ring.spice"
    netlist.write_text("* ring\n")
    with pytest.raises(SystemExit) as stop:
        study.main([str(netlist), case, "ramp", "t"])
    assert "expected CORNER:BAND:VTUNE" in str(stop.value.code)


def test_crossing_never_reached():
    assert study.crossing(TIME, TIME * 1e9, 1.5, 0.0) is None


@pytest.mark.parametrize("driver", ["ramp", "sg13g2_buf_2"])
def test_deck_drives_en(tmp_path, monkeypatch, driver):
    kit = tmp_path / "kit"
    cells = kit / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    cells.parent.mkdir(parents=True)
    cells.write_text("* cells\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    netlist = tmp_path / "ring.spice"
    netlist.write_text("* ring\n")
    text = study.deck(netlist, "slow", 3, 0.456, driver)
    enables = [line for line in text.splitlines() if line.startswith("Ven ")]
    assert len(enables) == 1
    if driver == "ramp":
        assert enables[0].startswith("Ven en 0 pulse(")
        assert "xenbuf" not in text
    else:
        assert enables[0].startswith("Ven ein 0 pulse(")
        assert "xenbuf en ein vbuf 0 sg13g2_buf_2" in text
    assert "Vtset vtset 0 0.4560" in text
    assert "xcs en vtset bhi bhi outps outns lops lons is ds copy" in text
    assert ".temp 125" in text and ".param vdd=1.08" in text
    assert " v(xcs.xring.vbg) v(xcs.xring.kickg) v(xcs.xring.enb)\n" in text
