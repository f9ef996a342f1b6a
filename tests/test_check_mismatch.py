# Source array mismatch check

import math
from pathlib import Path

import pytest

from inucell.checks import mismatch

OPEN_ROW = "target:intsrc:mismatch               the source array reads 0.40% sigma against 0.3%\n"
OTHER_ROW = "target:ring:area                     10731 um2 against 4000 um2\n"


def spread(sigma, count=mismatch.SAMPLES, mean=-0.1):
    """count values about mean, alternately above and below it, whose sample sigma is sigma."""
    step = sigma * math.sqrt((count - 1) / count)
    return [mean + (step if index % 2 else -step) for index in range(count)]


def write_samples(folder, ratios, wides=None, texts=None, pending=OPEN_ROW):
    """A stand-in signoff sim folder with one run.log a sample, and an open list beside it."""
    wides = wides if wides is not None else [0.5 * value for value in ratios]
    texts = texts or {}
    for number, (ratio, wide) in enumerate(zip(ratios, wides), start=1):
        sample = Path(folder) / "spec" / "intsrc" / f"tt_sample_{number}"
        sample.mkdir(parents=True, exist_ok=True)
        text = texts.get(number, f"ratio_err_pct = {ratio:.10e}\nwide_err_pct = {wide:.10e}\nie_ua = 1.0150e+02\n")
        (sample / "run.log").write_text(text)
    (Path(folder) / "pending").write_text(OTHER_ROW + pending)
    return Path(folder), Path(folder) / "pending"


def run_check(folder, pending):
    lines, failures = mismatch.check(folder, pending)
    print("\n".join(lines + failures))
    return lines, failures


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_sigma_of_unequal_values_both_orders(values):
    # mean 2, deviations of 1, 0 and 1 over n - 1 = 2
    assert mismatch.sigma(values) == pytest.approx(1.0)


def test_sigma_needs_two_samples():
    with pytest.raises(mismatch.ArrayCheckError):
        mismatch.sigma([0.4])


def test_spread_has_its_sigma():
    assert mismatch.sigma(spread(0.3)) == pytest.approx(0.3)


@pytest.mark.parametrize("sigma, pending, passes", [
    (0.3003, OPEN_ROW, True),
    (0.2997, "", True),
    (0.3003, "", False),
    (0.2997, OPEN_ROW, False),
], ids=["over_open", "under_closed", "over_without_row", "under_with_row"])
def test_target_and_open_row(tmp_path, sigma, pending, passes):
    _, failures = run_check(*write_samples(tmp_path, spread(sigma), pending=pending))
    assert (not failures) == passes
    if not passes:
        assert mismatch.ROW in failures[0]


@pytest.mark.parametrize("ratio, wide", [(0.3003, 0.2), (0.2, 0.3003)], ids=["ratio_worse", "wide_worse"])
def test_worse_sigma_decides(tmp_path, ratio, wide):
    # either figure over the target keeps the row open
    folder, pending = write_samples(tmp_path, spread(ratio), spread(wide), pending="")
    _, failures = run_check(folder, pending)
    assert len(failures) == 1 and "over the 0.3% target" in failures[0]


def test_sigmas_printed(tmp_path):
    lines, failures = run_check(*write_samples(tmp_path, spread(0.4), spread(0.25)))
    assert not failures
    assert "0.4000% sigma" in lines[0] and "0.2500% sigma" in lines[0]


def test_missing_sample_folder(tmp_path):
    folder, pending = write_samples(tmp_path, spread(0.4)[:29])
    _, failures = run_check(folder, pending)
    assert any("29 of 30 samples found" in failure and "30 missing" in failure for failure in failures)


def test_gap_in_samples(tmp_path):
    folder, pending = write_samples(tmp_path, spread(0.4))
    (folder / "spec" / "intsrc" / "tt_sample_7" / "run.log").unlink()
    (folder / "spec" / "intsrc" / "tt_sample_7").rmdir()
    _, failures = run_check(folder, pending)
    assert any("samples 7 missing" in failure for failure in failures)


def test_missing_log(tmp_path):
    folder, pending = write_samples(tmp_path, spread(0.4))
    (folder / "spec" / "intsrc" / "tt_sample_12" / "run.log").unlink()
    _, failures = run_check(folder, pending)
    assert any("tt_sample_12" in failure and "is missing" in failure for failure in failures)


def test_sample_beyond_the_count(tmp_path):
    folder, pending = write_samples(tmp_path, spread(0.4, count=31))
    _, failures = run_check(folder, pending)
    assert any("samples 31 lie beyond" in failure for failure in failures)


@pytest.mark.parametrize("text, says", [
    ("ratio_err_pct = 1.2x-01\nwide_err_pct = 0.1\n", "not a number"),
    ("ratio_err_pct = nan\nwide_err_pct = 0.1\n", "is nan"),
    ("ratio_err_pct = \udcff\udcfe\nwide_err_pct = 0.1\n", "not a number"),
    ("wide_err_pct = 0.1\n", "has no ratio_err_pct"),
    ("ratio_err_pct = 0.1\n", "has no wide_err_pct"),
    ("", "has no ratio_err_pct, wide_err_pct"),
], ids=["garbled", "nan", "bad_bytes", "no_ratio", "no_wide", "empty"])
def test_unreadable_sample(tmp_path, text, says):
    folder, pending = write_samples(tmp_path, spread(0.4))
    log = folder / "spec" / "intsrc" / "tt_sample_3" / "run.log"
    log.write_bytes(text.encode("utf-8", "surrogateescape"))
    _, failures = run_check(folder, pending)
    assert len(failures) == 1 and "tt_sample_3" in failures[0] and says in failures[0]


def test_empty_folder(tmp_path):
    _, failures = run_check(tmp_path, tmp_path / "pending")
    assert failures == [f"{tmp_path / 'spec' / 'intsrc'} is missing"]


def test_missing_open_list(tmp_path):
    folder, pending = write_samples(tmp_path, spread(0.4))
    pending.unlink()
    _, failures = run_check(folder, pending)
    assert failures == [f"{pending} is missing"]


def test_command_exit_codes(tmp_path, capsys):
    folder, pending = write_samples(tmp_path / "open", spread(0.4))
    assert mismatch.main([str(folder), "--pending", str(pending)]) == 0
    assert "check-mismatch PASS" in capsys.readouterr().out
    folder, pending = write_samples(tmp_path / "closed", spread(0.4), pending="")
    assert mismatch.main([str(folder), "--pending", str(pending)]) == 1
    assert "check-mismatch FAIL" in capsys.readouterr().out
