# Integrator array check

from pathlib import Path

import pytest

from inucell.checks import arrays


def write_run(folder, corners=arrays.CORNERS, difference=-0.0108, intcap_extra="", intsrc_text=None):
    """A stand-in signoff sim folder with both benches' logs at the given corners."""
    for corner in corners:
        capacitors = Path(folder) / "spec" / "intcap" / corner
        capacitors.mkdir(parents=True, exist_ok=True)
        (capacitors / "command.log").write_text(
            "ratio_err_pct = 0.8200\nmodel_ratio_err_pct = 0.8308\n"
            f"model_diff_pct = {difference}\nunit_removed_step_pct = 3.1516\n"
            f"unit_removed_step_200ff_pct = 2.3649\ncp_env_wire_ff = 18.994\n{intcap_extra}")
        sources = Path(folder) / "spec" / "intsrc" / corner
        sources.mkdir(parents=True, exist_ok=True)
        (sources / "run.log").write_text(intsrc_text if intsrc_text is not None else
                                         "ratio_err_pct = 8.12e-04\nwide_err_pct = 5.77e-03\n"
                                         "ie_ua = 1.0151e+02\ntop_ratio_err_pct = 8.28e-04\nvg_v = 6.519e-01\n"
                                         "gm_over_i = 8.865\ncdrain_ff = 86.89\ncdrain_wide_ff = 173.42\n")
    return Path(folder)


def test_clean_run_passes(tmp_path):
    lines, failures = arrays.check(write_run(tmp_path))
    print("\n".join(lines))
    assert not failures
    assert len(lines) == 7


@pytest.mark.parametrize("difference, passes", [(0.0499, True), (-0.0499, True), (0.0501, False), (-0.0501, False)])
def test_model_limit(tmp_path, difference, passes):
    _, failures = arrays.check(write_run(tmp_path, difference=difference))
    print(failures)
    assert (not failures) == passes


def test_missing_corner_fails(tmp_path):
    _, failures = arrays.check(write_run(tmp_path, corners=("tt", "fast")))
    assert any("slow" in failure for failure in failures)


def test_missing_figure_fails(tmp_path):
    _, failures = arrays.check(write_run(tmp_path, intsrc_text="ratio_err_pct = 1e-4\n"))
    assert any("wide_err_pct" in failure for failure in failures)


def test_garbled_figure_fails(tmp_path):
    folder = write_run(tmp_path)
    log = folder / "spec" / "intcap" / "tt" / "command.log"
    log.write_text(log.read_text().replace("model_diff_pct = -0.0108", "model_diff_pct = -0.01x"))
    _, failures = arrays.check(folder)
    assert any("not a number" in failure for failure in failures)


def test_nan_figure_fails(tmp_path):
    folder = write_run(tmp_path)
    log = folder / "spec" / "intcap" / "tt" / "command.log"
    log.write_text(log.read_text().replace("model_diff_pct = -0.0108", "model_diff_pct = nan"))
    _, failures = arrays.check(folder)
    assert failures


def test_empty_folder_fails(tmp_path):
    _, failures = arrays.check(tmp_path)
    assert len(failures) == 3


@pytest.mark.parametrize("first, second, expected", [(-0.01, 0.03, "slow"), (0.03, -0.01, "tt")])
def test_worst_corner_both_orders(first, second, expected):
    values = {"tt": {"model_diff_pct": first}, "slow": {"model_diff_pct": second}}
    assert arrays.worst(values) == expected


def test_command_exit_codes(tmp_path, capsys):
    assert arrays.main([str(write_run(tmp_path / "good"))]) == 0
    assert "check-arrays PASS" in capsys.readouterr().out
    assert arrays.main([str(write_run(tmp_path / "bad", difference=0.2))]) == 1
    assert "check-arrays FAIL" in capsys.readouterr().out
