# Layout helper checks inside KLayout

import ast
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tests" / "cases" / "layout_helpers.py"

CHECKS = [
    "strap_width_hand_calculation",
    "strap_width_doubled_current",
    "strap_width_minimum",
    "strap_width_bad_input",
    "strap_lowest_metal",
    "strap_split_current",
    "strap_drawn_width",
    "strap_off_axis",
    "via_array_small_box",
    "via_array_wide_space",
    "via_array_too_small",
    "via_array_single_metal",
    "assign_rows_overlap",
    "assign_rows_shared_row",
    "assign_rows_partners_apart",
    "assign_rows_partners_either_order",
    "assign_rows_below_either_order",
    "assign_rows_cycle",
    "plan_channel_shared_metal",
    "plan_channel_two_layers",
    "plan_channel_unknown_net",
    "plan_channel_net_without_pin",
    "route_track_metal",
    "route_stub_metals",
    "route_one_landing",
    "jog_corner",
    "jog_straight",
]


def known_misses():
    # read the list without importing the script, which needs pya
    for node in ast.parse(SCRIPT.read_text()).body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == "KNOWN_MISSES" for target in node.targets):
            return set(ast.literal_eval(node.value))
    raise AssertionError(f"{SCRIPT} defines no KNOWN_MISSES")


@pytest.fixture(scope="module")
def run():
    # Return no result without klayout, so that every test fails on it instead of erroring in setup.
    klayout = shutil.which("klayout")
    if klayout is None:
        return None, {}

    # take the kit's KLayout set-up from PDK_ROOT, as the Makefile does
    env = dict(os.environ)
    if "KLAYOUT_PATH" not in env and os.environ.get("PDK_ROOT"):
        env["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
    print(f"running {SCRIPT.relative_to(ROOT)} in {klayout}")
    result = subprocess.run([klayout, "-zz", "-r", str(SCRIPT)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=600)
    print(result.stdout)
    print(result.stderr)

    # keep the last word printed for each check
    status = {}
    for line in result.stdout.splitlines():
        match = re.match(r"(PASS|FAIL|MISS) (\w+)", line)
        if match:
            status[match.group(2)] = match.group(1)
    return result, status


def finished(run):
    result, status = run
    assert result is not None, "klayout is not on PATH; the layout helper checks run only inside it"
    return result, status


def test_script_exits_clean(run):
    result, status = finished(run)
    failed = sorted(name for name, word in status.items() if word == "FAIL")
    assert result.returncode == 0, f"klayout exited {result.returncode}; failed: {', '.join(failed) or 'none printed'}"
    assert not failed


def test_misses_are_listed(run):
    _, status = finished(run)
    unlisted = sorted(name for name, word in status.items() if word == "MISS" and name not in known_misses())
    assert not unlisted, f"missed but not in KNOWN_MISSES: {', '.join(unlisted)}"


def test_no_unexpected_check(run):
    _, status = finished(run)
    extra = sorted(set(status) - set(CHECKS))
    assert not extra, f"the script ran checks this test does not expect: {', '.join(extra)}"


@pytest.mark.parametrize("name", CHECKS)
def test_check_passed(run, name):
    _, status = finished(run)
    word = status.get(name)
    assert word is not None, f"{name} printed nothing; it did not run"
    if name in known_misses():
        assert word in ("PASS", "MISS"), f"{name} printed {word}"
    else:
        assert word == "PASS", f"{name} printed {word}"
