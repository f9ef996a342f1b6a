# Comparator study

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("comparator_study", ROOT / "studies" / "comparator.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def test_fixed_part_worked():
    # td = 100 ps + 40 ps at s and 100 ps + 320 ps at s/8: the fixed part is 100 ps
    assert study.fixed_part(140.0, 420.0) == pytest.approx(100.0)


def test_fixed_part_swapped_slopes_differ():
    # swapping the two delays must not give the same figure
    assert study.fixed_part(420.0, 140.0) != pytest.approx(study.fixed_part(140.0, 420.0))


def test_fixed_part_of_a_pure_threshold_is_zero():
    assert study.fixed_part(50.0, 400.0) == pytest.approx(0.0)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "12"])
def test_fixed_part_rejects_a_missing_delay(bad):
    with pytest.raises(study.StudyError):
        study.fixed_part(bad, 400.0)
    with pytest.raises(study.StudyError):
        study.fixed_part(140.0, bad)


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_sigma_worked(values):
    assert study.sigma(values) == pytest.approx(math.sqrt(2))


def test_sigma_needs_two_samples():
    with pytest.raises(study.StudyError):
        study.sigma([0.4])


def test_decks_hold_every_attempt_and_the_latch():
    for name, body in study.ATTEMPTS.items():
        print(f"checking {name}")
        deck = study.delay_deck(body, 0.132e9, 1.2)
        assert ".subckt cmp inp inn out rst ibias VDD VSS" in deck
        assert "xr1n qb set" in deck and "set num_threads=1" in deck
        assert "sg13_lv_pmos w=50u l=0.5u ng=5" in deck or name == "gain_chain_small_pair"
        assert "offset_mv" in study.offset_deck(body)


def test_every_finger_is_legal():
    # no finger over 10 um in any attempt
    for body in study.ATTEMPTS.values():
        for line in (study.subckt(body)).splitlines():
            fields = dict(field.split("=") for field in line.split() if "=" in field)
            if "w" in fields and "ng" in fields:
                width = float(fields["w"].rstrip("u")) / int(fields["ng"])
                assert width <= 10.0, line


def test_an_attempt_that_never_trips_is_named():
    ran = {"td_ps": 500.0, "pre_ps": 150.0, "cin_ff": 190.0}
    silent = {"td_ps": None, "pre_ps": 150.0, "cin_ff": 190.0}
    lines, fixed = study.delays_text("slowest", ran, ran, silent, 0.132e9)
    assert fixed is None and "did not rise within the window at 4s" in lines[0]
    lines, fixed = study.delays_text("steady", ran, ran, ran, 0.132e9)
    assert fixed == pytest.approx(500.0) and "overshoot at 4s 264 mV" in lines[1]
