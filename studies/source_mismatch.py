#!/usr/bin/env python3
# Source array mismatch
"""Ratio sigma of the integrators' source array over fixed-seed mismatch samples at tt.

The extracted intsrc runs in benches/intsrc.sp with the kit's mismatch models, one run a seed.
A second route predicts the same sigma from a schematic pair of lone sub-units at the drain
voltage of the bench and the gate voltage that the array's own diode gave at the same seed: each
unit is four sub-units, so the unit ratio's sigma is the sub-unit pair's over two.

    python3 studies/source_mismatch.py [--samples 30] [--out DIR]

extracts intsrc from build/gds (run `make gds` first) and prints both sigmas against the design's
0.3% share of the ratio budget. Runs lie in DIR (default build/studies/source_mismatch).
"""
import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from inucell import kit  # noqa: E402
from inucell.kit import StudyError, printed, run_deck, sigma  # noqa: E402
from inucell.records import INTSRC  # noqa: E402

CONFIG = ROOT / "signoff" / "pulsegen.toml"
OUT = ROOT / "build" / "studies" / "source_mismatch"
SHARE_PCT = 0.3
SUB_UNITS = next(units for letter, _, units in INTSRC.groups if letter == "E")



def pair_deck(seed, vg):
    """Two lone sub-units at the bench's drain voltage and the gate voltage vg, with their current ratio."""
    unit = INTSRC.unit
    return (f"* lone sub-unit pair\n{kit.corner_header('tt', mismatch=True, seed=seed)}"
            f"Vdd vdd 0 {{vdd}}\nVg vg 0 {vg:.6f}\nVd d 0 {{0.31*vdd}}\n"
            f"xa da vg vdd vdd sg13_lv_pmos w={unit.w}u l={unit.l}u ng={unit.fingers}\n"
            "Va d da 0\n"
            f"xb db vg vdd vdd sg13_lv_pmos w={unit.w}u l={unit.l}u ng={unit.fingers}\n"
            "Vb d db 0\n"
            ".control\nset num_threads=1\nop\nlet pair_err_pct = 100*(i(va)/i(vb) - 1)\nprint pair_err_pct\n"
            ".endc\n.end\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)
    folder = options.out.resolve()
    netlist = kit.extract(CONFIG, ("intsrc",), folder) / "intsrc.spice"
    title, body = (ROOT / "benches" / "intsrc.sp").read_text().split("\n", 1)

    # run the array and the lone pair at each seed
    ratios, wides, pairs = [], [], []
    for seed in range(1, options.samples + 1):
        header = kit.corner_header("tt", mismatch=True, seed=seed)
        run = run_deck(folder / f"array_{seed:02d}", f"{title}\n{header}.include {netlist}\n{body}")
        found = printed(run, f"array seed {seed}", ("ratio_err_pct", "wide_err_pct", "vg_v"))
        ratios.append(found["ratio_err_pct"])
        wides.append(found["wide_err_pct"])
        run = run_deck(folder / f"pair_{seed:02d}", pair_deck(seed, found["vg_v"]))
        pairs.append(printed(run, f"pair seed {seed}", ("pair_err_pct",))["pair_err_pct"])
        print(f"seed {seed}: ratio {ratios[-1]:+.4f}%, wide {wides[-1]:+.4f}%, lone pair {pairs[-1]:+.4f}% "
              f"at vg {found['vg_v']:.4f} V", flush=True)

    # summarise against the design's share
    mean = sum(ratios) / len(ratios)
    print(f"ratio_mean_pct = {mean:.4f}")
    print(f"ratio_sigma_pct = {sigma(ratios):.4f}")
    print(f"wide_sigma_pct = {sigma(wides):.4f}")
    print(f"pair_sigma_pct = {sigma(pairs):.4f}")
    print(f"predicted_ratio_sigma_pct = {sigma(pairs) / math.sqrt(SUB_UNITS):.4f}")
    print(f"share_pct = {SHARE_PCT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
