# Ring wiring capacitance and resistance study

import argparse
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "ring.spice"
RING_NODES = ("s1p", "s1n", "s2p", "s2n", "outp", "outn")
BIAS_NODES = ("vbg", "t1s", "t2s", "t3s", "vb_osc")
DRIVER_NODES = ("dp", "dn", "lop", "lon", "d3s", "d4s")
PARTNERS = 3

sys.path.insert(0, str(ROOT))
from inucell.spice import net_of as node_of, parse_value  # noqa: E402


class WiringError(Exception):
    pass


def read_elements(path):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no extracted netlist at {path}")
    capacitors, resistors = [], []
    card = ""
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue

        # refuse continued C and R cards: their extra fields would change the value
        if fields[0].startswith("+"):
            if card in ("C", "R"):
                raise WiringError(f"{path.name} line {number} continues a {card} line: {line.strip()!r}")
            continue
        card = fields[0][0].upper()
        if card not in ("C", "R"):
            continue

        # read the two ends and the value
        if len(fields) != 4:
            raise WiringError(f"{path.name} line {number} is not NAME A B VALUE: {line.strip()!r}")
        try:
            value = parse_value(fields[3])
        except ValueError:
            raise WiringError(f"{path.name} line {number} has no value: {line.strip()!r}") from None
        (capacitors if card == "C" else resistors).append((fields[1], fields[2], value))
    if not capacitors:
        raise WiringError(f"{path.name} holds no capacitors")
    return capacitors, resistors


def touches(element, node):
    return any(node_of(terminal).lower() == node.lower() for terminal in element[:2])


def wiring(capacitors, resistors, node):
    farads = sum(element[2] for element in capacitors if touches(element, node))
    count = sum(1 for element in resistors if touches(element, node))
    if not farads and not count:
        raise WiringError(f"no capacitor or resistor on {node}")
    return farads, count


def partners(capacitors, node, count=PARTNERS):
    totals = defaultdict(float)
    names = {}
    for first, second, farads in capacitors:
        ends = [node_of(first), node_of(second)]
        if ends[0].lower() == node.lower() and ends[1].lower() != node.lower():
            other = ends[1]
        elif ends[1].lower() == node.lower() and ends[0].lower() != node.lower():
            other = ends[0]
        else:
            continue
        names.setdefault(other.lower(), other)
        totals[other.lower()] += farads
    ranked = sorted(totals.items(), key=lambda item: item[1], reverse=True)[:count]
    return [(names[key], farads) for key, farads in ranked]


def main(argv):
    parser = argparse.ArgumentParser(description="Wiring capacitance and resistor count per ring node")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    options = parser.parse_args(argv)
    try:
        capacitors, resistors = read_elements(options.netlist)
        rows = [(node, *wiring(capacitors, resistors, node)) for node in RING_NODES + BIAS_NODES + DRIVER_NODES]
    except WiringError as error:
        print(f"{Path(__file__).name}: {error}", file=sys.stderr)
        return 1
    print(f"netlist {options.netlist}: {len(capacitors)} capacitors, {len(resistors)} resistors")

    # print the table
    print(f"{'node':<8} {'wiring fF':>10} {'resistors':>10}")
    for node, farads, count in rows:
        print(f"{node:<8} {farads * 1e15:>10.2f} {count:>10d}")

    # print the largest coupling partners
    print("largest coupling partners (fF)")
    for node in RING_NODES:
        ranked = ", ".join(f"{other} {farads * 1e15:.2f}" for other, farads in partners(capacitors, node))
        print(f"{node:<8} {ranked}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
