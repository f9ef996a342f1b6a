# Source array mismatch study

import importlib.util
import math
import subprocess
from pathlib import Path

import pytest

from inucell.records import INTSRC

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("source_mismatch", ROOT / "studies" / "source_mismatch.py")
source_mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(source_mismatch)


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_sigma_worked(values):
    # mean 2, deviations of 1, n - 1 = 1
    assert source_mismatch.sigma(values) == pytest.approx(math.sqrt(2))


def test_sigma_needs_two_samples():
    with pytest.raises(source_mismatch.StudyError):
        source_mismatch.sigma([0.5])


def test_figures_read_and_missing():
    run = subprocess.CompletedProcess(["ngspice"], 0, stdout="ratio_err_pct = -0.2177\nwide_err_pct = 0.0896\n", stderr="")
    assert source_mismatch.printed(run, "seed 3", ("ratio_err_pct",))["ratio_err_pct"] == pytest.approx(-0.2177)
    short = subprocess.CompletedProcess(["ngspice"], 0, stdout="ratio_err_pct = -0.2177\n", stderr="")
    with pytest.raises(source_mismatch.StudyError, match="wide_err_pct"):
        source_mismatch.printed(short, "seed 3", ("ratio_err_pct", "wide_err_pct"))


def test_pair_deck_uses_the_unit():
    deck = source_mismatch.pair_deck(7, 0.6519093)
    unit = INTSRC.unit
    print(deck)
    assert ".option seed=7" in deck and "mos_tt_mismatch" in deck
    assert "Vg vg 0 0.651909\n" in deck
    assert deck.count(f"w={unit.w}u l={unit.l}u ng={unit.fingers}") == 2


def test_sub_units_of_a_unit():
    assert source_mismatch.SUB_UNITS == 4
