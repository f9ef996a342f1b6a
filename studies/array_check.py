#!/usr/bin/env python3
# Array figures against a hand calculation
"""Holds the caparray and resstring bench figures against a calculation from the unit counts.

The capacitor groups are counted as units of the kit's cap_cmim (area and perimeter terms) plus
the wire and coupling capacitance that the extraction gives each group's net. The resistor
segments are counted as units of the rppd PCell's resistance (260 ohm/sq over the body, 35 ohm um
at each head) plus the drawn links: every unit end rises through two cuts to Metal2, two to
Metal3 and lands on its track through two more, at Magic's 9 ohm a cut. A figure that agrees
within LIMIT_PCT (1%) cannot hide a factor of 2 or a swapped group.

    python3 studies/array_check.py [--out DIR]

extracts both cells from build/gds (run `make gds` first), runs their benches at tt and prints
the bench's and the calculation's figures. Runs lie in DIR (default build/studies/array_check).
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from inucell import sizing  # noqa: E402
from inucell import kit  # noqa: E402
from inucell.kit import StudyError as CheckError, printed, run_deck  # noqa: E402
from inucell.records import CAPARRAY, RESSTRING  # noqa: E402

CONFIG = ROOT / "signoff" / "primitives.toml"
OUT = ROOT / "build" / "studies" / "array_check"
LIMIT_PCT = 1.0
RPPD_SHEET_OHMS = 260.0
RPPD_HEAD_OHM_UM = 35.0
RPPD_WIDTH_GAIN_UM = 0.006
CUT_OHMS = 9.0
CUTS_A_LANDING = 2
LANDINGS_AN_END = 3


def rppd_unit_ohms(record):
    """The PCell's resistance of one rppd body of record's w and l."""
    return RPPD_SHEET_OHMS * record.l / (record.w + RPPD_WIDTH_GAIN_UM) + 2 * RPPD_HEAD_OHM_UM / record.w


def link_ohms():
    """The drawn links of one unit: both ends, each through three landings of two cuts."""
    return 2 * LANDINGS_AN_END * CUT_OHMS / CUTS_A_LANDING


def resstring_calc(record):
    """Each segment's resistance (ohm) from its unit count, the unit and its links."""
    unit = rppd_unit_ohms(record.unit) + link_ohms()
    if not record.series:
        return {letter: unit / units for letter, units in record.segments}
    return {letter: unit * units for letter, units in record.segments}


def caparray_calc(netlist, record):
    """Each group's capacitance (F) from its unit count, the kit's unit and the extracted wires."""
    (first, first_net, _), (second, second_net, _) = record.groups
    caps = sizing.read_array(netlist, "caparray", envelope=second_net, reference=first_net)
    return {second: caps.envelope_f(), first: caps.reference_f()}


def agreement_pct(bench, calc):
    """100 (bench / calc - 1); a figure that is not a positive finite number is an error."""
    for value in (bench, calc):
        if not isinstance(value, (int, float)) or not value > 0 or value == float("inf"):
            raise CheckError(f"figure {value!r} is not a positive finite number")
    return 100 * (bench / calc - 1)


def bench(cell, netlist, folder, names):
    title, body = (ROOT / "benches" / f"{cell}.sp").read_text().split("\n", 1)
    run_dir = folder / f"{cell}_tt"
    return printed(run_deck(run_dir, f"{title}\n{kit.corner_header('tt')}.include {netlist}\n{body}"), run_dir, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)
    folder = options.out.resolve()
    rows = []
    try:
        print(f"extracting caparray and resstring into {folder / 'extracted'}", flush=True)
        extracted = kit.extract(CONFIG, ("caparray", "resstring"), folder)

        # capacitor groups, in fF
        values = bench("caparray", extracted / "caparray.spice", folder, ("ca_ff", "cb_ff", "err_pct"))
        calc = caparray_calc(extracted / "caparray.spice", CAPARRAY)
        for letter in ("A", "B"):
            rows.append((f"caparray c{letter.lower()}_ff", values[f"c{letter.lower()}_ff"], calc[letter] * 1e15))

        # resistor segments, in ohm
        values = bench("resstring", extracted / "resstring.spice", folder, ("ra_ohm", "rb_ohm", "err_pct"))
        calc = resstring_calc(RESSTRING)
        for letter in ("A", "B"):
            rows.append((f"resstring r{letter.lower()}_ohm", values[f"r{letter.lower()}_ohm"], calc[letter]))
    except (CheckError, sizing.ArrayError) as error:
        print(f"{Path(__file__).name}: {error}", file=sys.stderr)
        return 1

    # compare
    status = 0
    for name, bench_value, calc_value in rows:
        difference = agreement_pct(bench_value, calc_value)
        agreed = abs(difference) <= LIMIT_PCT
        status |= not agreed
        print(f"{name}: bench {bench_value:.4g}, calculation {calc_value:.4g}, {difference:+.3f}% "
              f"({'agree' if agreed else 'DISAGREE'} within {LIMIT_PCT}%)", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
