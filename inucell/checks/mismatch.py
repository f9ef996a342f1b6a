# Source array mismatch check

import argparse
import math
import re
import sys
from pathlib import Path

from inucell.checks.arrays import ArrayCheckError, read_figures

ROOT = Path(__file__).resolve().parents[2]
PENDING = ROOT / "signoff" / "pending"
SAMPLES = 30
TARGET_PCT = 0.3
ROW = "target:intsrc:mismatch"
FIGURES = ("ratio_err_pct", "wide_err_pct")
SAMPLE_FOLDER = re.compile(r"^tt_sample_(\d+)$")


def sigma(values):
    """Sample standard deviation (n - 1); needs two values or more."""
    if len(values) < 2:
        raise ArrayCheckError(f"a sigma needs two samples or more, got {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def read_samples(folder, samples=SAMPLES):
    """Each figure's values over samples 1 to samples of a signoff sim run, and the failures."""
    base = Path(folder) / "spec" / "intsrc"
    if not base.is_dir():
        return {}, [f"{base} is missing"]

    # find the sample folders, each gap or extra one a failure
    found = {}
    for path in base.iterdir():
        match = SAMPLE_FOLDER.match(path.name)
        if match and path.is_dir():
            found[int(match.group(1))] = path
    failures = []
    missing = [number for number in range(1, samples + 1) if number not in found]
    if missing:
        failures.append(f"{base}: {samples - len(missing)} of {samples} samples found, "
                        f"samples {', '.join(map(str, missing))} missing")
    extra = sorted(number for number in found if number > samples)
    if extra:
        failures.append(f"{base}: samples {', '.join(map(str, extra))} lie beyond the {samples} of this check")

    # read every sample's figures
    values = {name: [] for name in FIGURES}
    for number in sorted(set(found) - set(extra)):
        try:
            figures = read_figures(found[number] / "run.log", FIGURES)
        except ArrayCheckError as error:
            failures.append(str(error))
            continue
        for name in FIGURES:
            values[name].append(figures[name])
    return values, failures


def open_rows(path):
    """The keys of the open list's rows."""
    path = Path(path)
    if not path.is_file():
        raise ArrayCheckError(f"{path} is missing")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def check(folder, pending=PENDING, samples=SAMPLES):
    """Messages and failures for the --out folder of a signoff sim run with --samples."""
    lines = []
    values, failures = read_samples(folder, samples)
    if failures:
        return lines, failures
    sigmas = {name: sigma(values[name]) for name in FIGURES}
    lines.append(f"intsrc mismatch over {samples} samples at tt: reference against envelope unit "
                 f"{sigmas['ratio_err_pct']:.4f}% sigma, wide units {sigmas['wide_err_pct']:.4f}% sigma, "
                 f"against the {TARGET_PCT}% target")

    # judge the open list by the worse sigma
    worst = max(sigmas.values())
    try:
        rows = open_rows(pending)
    except ArrayCheckError as error:
        return lines, [str(error)]
    if worst > TARGET_PCT and ROW not in rows:
        failures.append(f"intsrc mismatch: {worst:.4f}% is over the {TARGET_PCT}% target, but {pending} has no {ROW} row")
    elif worst <= TARGET_PCT and ROW in rows:
        failures.append(f"intsrc mismatch: {worst:.4f}% meets the {TARGET_PCT}% target, so {ROW} must leave {pending}")
    elif ROW in rows:
        lines.append(f"intsrc mismatch: over the target and open as {ROW}")
    else:
        lines.append("intsrc mismatch: meets the target")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m inucell.checks.mismatch",
                                     description="The source array's mismatch sigma against its target.")
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim intsrc --samples 30")
    parser.add_argument("--pending", type=Path, default=PENDING, help="the open list (default signoff/pending)")
    options = parser.parse_args(argv)
    lines, failures = check(options.folder, options.pending)
    for line in lines:
        print(line, flush=True)
    for failure in failures:
        print(f"FAIL {failure}")
    print("check-mismatch FAIL" if failures else "check-mismatch PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
