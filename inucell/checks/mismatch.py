# Mismatch checks of the source array and the comparator

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from inucell.checks.arrays import ArrayCheckError, read_figures

ROOT = Path(__file__).resolve().parents[2]
PENDING = ROOT / "signoff" / "pending"
SAMPLES = 30
TARGET_PCT = 0.3
ROW = "target:intsrc:mismatch"
FIGURES = ("ratio_err_pct", "wide_err_pct")
SAMPLE_FOLDER = re.compile(r"^tt_sample_(\d+)$")


@dataclass(frozen=True)
class Bench:
    """A bench whose samples' sigma is judged: its figures with their labels, target, unit and open-list row."""

    labels: dict
    target: float
    unit: str
    row: str
    what: str

    @property
    def figures(self):
        return tuple(self.labels)


BENCHES = {
    "intsrc": Bench({"ratio_err_pct": "reference against envelope unit", "wide_err_pct": "wide units"},
                    TARGET_PCT, "%", ROW, "intsrc mismatch"),
    # the trip point over vref at the reference's slope s/8, where the slope's own share is smallest
    "comparator": Bench({"trip_s8_mv": "trip point at s/8"}, 1.1, " mV", "target:envelope:comparator_offset",
                        "comparator offset"),
}


def sigma(values):
    """Sample standard deviation (n - 1); needs two values or more."""
    if len(values) < 2:
        raise ArrayCheckError(f"a sigma needs two samples or more, got {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def _bench(name):
    if name not in BENCHES:
        raise ArrayCheckError(f"no mismatch check for bench {name!r}; benches are {', '.join(sorted(BENCHES))}")
    return BENCHES[name]


def read_samples(folder, samples=SAMPLES, bench="intsrc"):
    """Each figure's values over samples 1 to samples of a signoff sim run, and the failures."""
    figure_names = _bench(bench).figures
    base = Path(folder) / "spec" / bench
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
    values = {name: [] for name in figure_names}
    for number in sorted(set(found) - set(extra)):
        try:
            figures = read_figures(found[number] / "run.log", figure_names)
        except ArrayCheckError as error:
            failures.append(str(error))
            continue
        for name in figure_names:
            values[name].append(figures[name])
    return values, failures


def open_rows(path):
    """The keys of the open list's rows."""
    path = Path(path)
    if not path.is_file():
        raise ArrayCheckError(f"{path} is missing")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def check(folder, pending=PENDING, samples=SAMPLES, bench="intsrc"):
    """Messages and failures for the --out folder of a signoff sim run with --samples."""
    lines = []
    try:
        spec = _bench(bench)
    except ArrayCheckError as error:
        return lines, [str(error)]
    values, failures = read_samples(folder, samples, bench)
    if failures:
        return lines, failures
    sigmas = {name: sigma(values[name]) for name in spec.figures}
    unit, target, row, what = spec.unit, spec.target, spec.row, spec.what
    spreads = ", ".join(f"{label} {sigmas[name]:.4f}{unit} sigma" for name, label in spec.labels.items())
    lines.append(f"{what} over {samples} samples at tt: {spreads}, against the {target}{unit} target")

    # judge the open list by the worst sigma
    worst = max(sigmas.values())
    try:
        rows = open_rows(pending)
    except ArrayCheckError as error:
        return lines, [str(error)]
    if worst > target and row not in rows:
        failures.append(f"{what}: {worst:.4f}{unit} is over the {target}{unit} target, but {pending} has no {row} row")
    elif worst <= target and row in rows:
        failures.append(f"{what}: {worst:.4f}{unit} meets the {target}{unit} target, so {row} must leave {pending}")
    elif row in rows:
        lines.append(f"{what}: over the target and open as {row}")
    else:
        lines.append(f"{what}: meets the target")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m inucell.checks.mismatch",
                                     description="A bench's mismatch sigma over its samples against its target.")
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim BENCH --samples 30")
    parser.add_argument("--pending", type=Path, default=PENDING, help="the open list (default signoff/pending)")
    parser.add_argument("--bench", default="intsrc", choices=sorted(BENCHES), help="the bench (default intsrc)")
    options = parser.parse_args(argv)
    lines, failures = check(options.folder, options.pending, bench=options.bench)
    for line in lines:
        print(line, flush=True)
    for failure in failures:
        print(f"FAIL {failure}")
    print("check-mismatch FAIL" if failures else "check-mismatch PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
