#!/usr/bin/env python3
# Matching figures by a second route
"""Checks the mirror's err_pct and the pair's offset_mv against a second simulation, at tt unless told.

The first route is the bench deck on the extracted cell, as sign-off runs it. The second is the
schematic cell split into its units, with the extracted wiring reduced onto the units' terminals
and the ports (inucell/measure/wiring.py), in a deck of its own whose figure is worked out here.
The mirror's second deck is an operating point, and the pair's is a high-gain loop that holds the
outputs balanced, where the bench sweeps the input.

    python3 studies/matching_check.py [--out DIR] [--corner tt]

extracts both cells from build/gds (run `make gds` first) and prints one line a cell with both
figures and their ratio. Runs lie in DIR (default build/studies/matching_check), one folder each.

The routes can differ for three reasons. The second ties each unit's finger pieces into one node,
since a schematic unit has one source, and leaves out the bulk and dummy wiring. It also lets the
model work out the diffusion areas that extraction gives explicitly. The two agree within 0.01 %
at tt, slow and fast, so a ratio within RATIO_LIMIT (1.1) leaves room for a layout whose finger
pieces lie further apart, and still fails a factor of 2 or a flipped sign. Note that the shared
pieces matter: with each terminal's own resistance to its port in place of the reduced mesh, the
mirror reads 0.0006 % and the pair +0.004 mV.
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from inucell import kit  # noqa: E402
from inucell.kit import CORNERS, StudyError as CheckError, printed, run_deck  # noqa: E402
from inucell.measure.wiring import WiringError, read_subckt, unit_subckt, unit_wiring  # noqa: E402
from inucell.records import DIFFPAIR, MIRROR  # noqa: E402

CONFIG = ROOT / "signoff" / "primitives.toml"
OUT = ROOT / "build" / "studies" / "matching_check"
RATIO_LIMIT = 1.1
LOOP_GAIN = 1e4

# cell: figure, fingers per unit
CELLS = {
    "mirror": ("err_pct", MIRROR.unit.fingers),
    "diffpair": ("offset_mv", DIFFPAIR.unit.fingers),
}
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def agree(first, second, limit=RATIO_LIMIT):
    """True when both figures have one sign and neither is more than `limit` times the other."""
    for value in (first, second):
        if not isinstance(value, (int, float)) or value != value or value in (float("inf"), float("-inf")):
            raise CheckError(f"figure {value!r} is not a finite number")
    if first == 0 or second == 0:
        raise CheckError("a figure of exactly 0 gives no ratio")
    ratio = second / first
    return 1.0 / limit <= ratio <= limit


def bench_params(cell):
    """The .param values of a bench deck."""
    path = ROOT / "benches" / f"{cell}.sp"
    params = {}
    for line in path.read_text().splitlines():
        match = PARAM.match(line.strip())
        if match:
            params[match.group(1).lower()] = match.group(2)
    return params


def figure(values, name, folder):
    if name not in values:
        raise CheckError(f"the run in {folder} printed no {name}")
    return values[name]


def extract(folder):
    """Extract both cells into folder/extracted, as sign-off does."""
    return kit.extract(CONFIG, CELLS, folder)


def bench_deck(cell, netlist, corner):
    """The bench deck with the extracted cell, under its title line."""
    title, body = (ROOT / "benches" / f"{cell}.sp").read_text().split("\n", 1)
    return f"{title}\n{kit.corner_header(corner)}.include {Path(netlist).resolve()}\n{body}"


def mirror_deck(subckt, corner):
    params = bench_params("mirror")
    if params.get("iref") != f"{MIRROR.current_ua:g}u":
        raise CheckError(f"benches/mirror.sp feeds iref = {params.get('iref')}, the record's current is "
                         f"{MIRROR.current_ua:g}u")
    return f"""* mirror units with reduced wiring ({corner})
{kit.corner_header(corner)}{subckt}
Iin 0 feed {params['iref']}
Vsin feed iin 0
Ecopy copy 0 iin 0 1
Vsout copy iout 0
xcell iin iout 0 mirror
.control
set num_threads=1
set numdgt=12
op
print i(vsin) i(vsout) v(iin) v(iout)
.endc
.end
"""


def diffpair_deck(subckt, corner):
    params = bench_params("diffpair")
    return f"""* pair units with reduced wiring, outputs held balanced ({corner})
{kit.corner_header(corner)}{subckt}
Vdd vdd 0 {{vdd}}
Itail tail 0 {params['itail']}
Rp vdd outp {params['rload']}
Rn vdd outn {params['rload']}
Vcm cm 0 {params['vcm']}
Eloop vid 0 outn outp {LOOP_GAIN:g}
Ep inp cm vid 0 0.5
En inn cm vid 0 -0.5
xcell inp inn outp outn tail 0 diffpair
.control
set num_threads=1
set numdgt=12
op
print v(inp) v(inn) v(outp) v(outn)
.endc
.end
"""


def second_figure(cell, values, folder):
    """The second route's figure, worked out from its printed currents and voltages."""
    if cell == "mirror":
        current_in = figure(values, "i(vsin)", folder)
        current_out = figure(values, "i(vsout)", folder)
        if current_in <= 0:
            raise CheckError(f"the mirror's input current reads {current_in:g} A in {folder}")
        return 100.0 * (current_out / (MIRROR.ratio * current_in) - 1.0)

    # the loop leaves the outputs apart by the offset over its gain
    balance = figure(values, "v(outp)", folder) - figure(values, "v(outn)", folder)
    offset = figure(values, "v(inp)", folder) - figure(values, "v(inn)", folder)
    if abs(balance) > 10 * abs(offset) / LOOP_GAIN + 1e-9:
        raise CheckError(f"the pair's outputs are {balance * 1e3:.4g} mV apart in {folder}")
    return 1e3 * offset


def check(cell, netlist, folder, corner="tt"):
    """Both routes' figures for one cell, their ratio and whether they agree."""
    name, fingers = CELLS[cell]

    # first route: the bench on the extracted cell
    first_dir = folder / f"{cell}_{corner}_bench"
    values = printed(run_deck(first_dir, bench_deck(cell, netlist, corner)), first_dir)
    first = figure(values, name, first_dir)

    # second route: schematic units with the reduced wiring
    wiring = unit_wiring(read_subckt(ROOT / "netlist" / f"{cell}.spice", cell), read_subckt(netlist, cell), fingers)
    deck = (mirror_deck if cell == "mirror" else diffpair_deck)(unit_subckt(wiring), corner)
    second_dir = folder / f"{cell}_{corner}_units"
    second = second_figure(cell, printed(run_deck(second_dir, deck), second_dir), second_dir)
    agreed = agree(first, second)
    return {"cell": cell, "figure": name, "bench": first, "units": second, "ratio": second / first,
            "agree": agreed, "terminals": wiring.terminals}


def main(argv):
    parser = argparse.ArgumentParser(description="matching figures by a second route")
    parser.add_argument("--out", default=str(OUT), help="folder for the extraction and the runs")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    options = parser.parse_args(argv)
    folder = Path(options.out)
    try:
        print(f"extracting {', '.join(CELLS)} into {folder / 'extracted'}", flush=True)
        extracted = extract(folder)
        status = 0
        for cell in CELLS:
            out = check(cell, extracted / f"{cell}.spice", folder, options.corner)
            print(f"{cell} {options.corner}: {out['figure']} bench {out['bench']:.5g}, units {out['units']:.5g}, "
                  f"ratio {out['ratio']:.5f} ({'agree' if out['agree'] else 'DISAGREE'} within {RATIO_LIMIT}x)",
                  flush=True)
            print(f"  {'unit':<10} {'drain':>8} {'gate':>8} {'source':>8}  ohm to the port, other terminals open")
            for unit in sorted({node.rsplit("_", 1)[0] for node in out["terminals"]}):
                row = " ".join(f"{out['terminals'][f'{unit}_{terminal}']:8.2f}" for terminal in "dgs")
                print(f"  {unit:<10} {row}", flush=True)
            status |= not out["agree"]
    except (CheckError, WiringError) as error:
        print(f"{Path(__file__).name}: {error}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
