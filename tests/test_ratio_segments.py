# Segmented reference study

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ratio_segments", ROOT / "studies" / "ratio_segments.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def test_ratio_error_worked():
    # an envelope of 2.45 ns against a reference of 16.45 ns: 8 x 2.45 / 16.45 - 1 = +19.15%
    assert study.ratio_error_pct(2.45, 16.45) == pytest.approx(100 * (19.6 / 16.45 - 1))


def test_ratio_error_of_equal_parts_is_zero():
    assert study.ratio_error_pct(2.0, 16.0) == pytest.approx(0.0)


@pytest.mark.parametrize("t_env, t_ref", [(2.0, 16.1), (16.1, 2.0)])
def test_ratio_error_swapped_times_differ(t_env, t_ref):
    assert study.ratio_error_pct(2.0, 16.1) != pytest.approx(study.ratio_error_pct(16.1, 2.0))
    assert (study.ratio_error_pct(t_env, t_ref) > 0) == (t_env > t_ref / 8)


@pytest.mark.parametrize("bad", [None, 0.0, -1.0, "2.0"])
def test_ratio_error_rejects_a_missing_time(bad):
    with pytest.raises(study.StudyError):
        study.ratio_error_pct(bad, 16.0)
    with pytest.raises(study.StudyError):
        study.ratio_error_pct(2.0, bad)


def test_deck_releases_each_segment_from_the_one_before():
    text = study.deck("tt")
    assert "xis1n helds1 go 0 0" in text
    for index in range(2, study.K + 1):
        assert f"xis{index}n helds{index} dones{index - 1} 0 0" in text
    assert text.count(" comparator\n") == study.K + 2 + 1  # the instances and the .subckt's own line
