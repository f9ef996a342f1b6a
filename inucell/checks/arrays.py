# Integrator array figures

"""The capacitor-weight model against the intcap bench, at every corner of a signoff sim run.

Sign-off runs only the benches that a row uses, so the integrators' arrays are run by

    signoff sim signoff/pulsegen.toml intcap intsrc --corner tt,slow,fast --out build/check-arrays
    python -m inucell.checks.arrays build/check-arrays

which fails when a corner is missing, a figure is missing or unreadable, or the model's ratio
error differs from the simulated one by more than MODEL_LIMIT_PCT. The source array's figures
are printed beside it and do not gate. Its mismatch samples are judged by inucell/checks/mismatch.py.
"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
MODEL_LIMIT_PCT = 0.05
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
INTCAP_FIGURES = ("ratio_err_pct", "model_ratio_err_pct", "model_diff_pct", "unit_removed_step_pct",
                  "unit_removed_step_200ff_pct", "cp_env_wire_ff")
INTSRC_FIGURES = ("ratio_err_pct", "wide_err_pct", "top_ratio_err_pct", "ie_ua", "vg_v", "gm_over_i", "cdrain_ff",
                  "cdrain_wide_ff")


class ArrayCheckError(Exception):
    """A run folder or figure that the check cannot read."""


def read_figures(path, names):
    """The named "name = number" figures of one log; a missing or unreadable one is an error."""
    path = Path(path)
    if not path.is_file():
        raise ArrayCheckError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ArrayCheckError(f"{path}: {match.group(1)} = {match.group(2)!r} is not a number") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise ArrayCheckError(f"{path}: {match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ArrayCheckError(f"{path} has no {', '.join(missing)}")
    return found


def worst(values):
    """The corner whose model difference is furthest from zero; the first one wins a tie."""
    if not values:
        raise ArrayCheckError("no corner to judge")
    return max(values, key=lambda corner: abs(values[corner]["model_diff_pct"]))


def check(folder):
    """Messages and failures for a signoff sim run folder."""
    folder = Path(folder)
    lines, failures, differences = [], [], {}
    for corner in CORNERS:
        try:
            capacitors = read_figures(folder / "spec" / "intcap" / corner / "command.log", INTCAP_FIGURES)
            sources = read_figures(folder / "spec" / "intsrc" / corner / "run.log", INTSRC_FIGURES)
        except ArrayCheckError as error:
            failures.append(str(error))
            continue
        differences[corner] = capacitors
        lines.append(f"intcap {corner}: simulated {capacitors['ratio_err_pct']:+.4f}%, model "
                     f"{capacitors['model_ratio_err_pct']:+.4f}%, difference {capacitors['model_diff_pct']:+.4f}%, "
                     f"unit removed +{capacitors['unit_removed_step_pct']:.3f}% "
                     f"(+{capacitors['unit_removed_step_200ff_pct']:.3f}% with 200 fF)")
        lines.append(f"intsrc {corner}: reference against envelope unit {sources['ratio_err_pct']:+.5f}% "
                     f"({sources['top_ratio_err_pct']:+.5f}% at vref), wide units {sources['wide_err_pct']:+.5f}%, "
                     f"{sources['ie_ua']:.2f} uA a unit at vg {sources['vg_v']:.4f} V, gm/I {sources['gm_over_i']:.2f}/V, "
                     f"drain {sources['cdrain_ff']:.1f} fF (wide units {sources['cdrain_wide_ff']:.1f} fF)")
        if abs(capacitors["model_diff_pct"]) > MODEL_LIMIT_PCT:
            failures.append(f"intcap {corner}: the model differs from the simulation by "
                            f"{capacitors['model_diff_pct']:+.4f}%, more than {MODEL_LIMIT_PCT}%")
    if differences:
        corner = worst(differences)
        lines.append(f"intcap: worst model difference {differences[corner]['model_diff_pct']:+.4f}% at {corner}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m inucell.checks.arrays", description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="the --out folder of the signoff sim run")
    options = parser.parse_args(argv)
    lines, failures = check(options.folder)
    for line in lines:
        print(line, flush=True)
    for failure in failures:
        print(f"FAIL {failure}")
    print("check-arrays FAIL" if failures else "check-arrays PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
