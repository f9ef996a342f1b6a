# Ring supply drop study

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from inucell import kit  # noqa: E402
from inucell.kit import pdk_root  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "ring.spice"
INSTANCE = "xring"
LIMIT_MV = 10.0
VSW = 0.7

CORNERS = {name: kit.CORNERS[name] for name in ("tt", "slow", "fast")}

BENCH = ROOT / "benches" / "tune.sp"

OP_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class SupplyError(Exception):
    pass


def read_op(path):
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"no operating point file {path}")
    vectors = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = OP_LINE.match(line)
        if not match:
            raise SupplyError(f"{path.name} line {number} not read: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SupplyError(f"{path.name} line {number} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SupplyError(f"{path.name} line {number} is not finite: {line.strip()!r}")
        vectors[match.group(1).lower()] = value
    if not vectors:
        raise SupplyError(f"{path.name} holds no values")
    return vectors


def pieces(vectors, net):
    prefix = f"{INSTANCE}.{net.lower()}__"
    values = [value for name, value in vectors.items() if name.startswith(prefix)]
    if not values:
        raise SupplyError(f"no {net}__ pieces in the operating point")
    return values


def port(vectors, net):
    if net.lower() not in vectors:
        raise SupplyError(f"no {net} port voltage in the operating point")
    return vectors[net.lower()]


def supply_drop(vectors, net="VDD"):
    return (port(vectors, net) - min(pieces(vectors, net))) * 1e3


def ground_rise(vectors):
    return (max(pieces(vectors, "VSS")) - port(vectors, "VSS")) * 1e3


def supply_current(vectors, net="VDD"):
    branch = f"{net.lower()}#branch"
    if branch not in vectors:
        raise SupplyError(f"no {net} source current in the operating point")
    current = -vectors[branch] * 1e3
    if current <= 0:
        raise SupplyError(f"the ring draws no current from {net} ({current:g} mA)")
    return current


def figures(vectors):
    return {"drop": supply_drop(vectors), "rise": ground_rise(vectors), "current": supply_current(vectors),
            "driver_drop": supply_drop(vectors, "VDDLO"), "driver_current": supply_current(vectors, "VDDLO")}


def within_limit(millivolts, limit=LIMIT_MV):
    return millivolts <= limit


def describe(corner, result):
    return (f"{corner}: supply drop {result['drop']:.1f} mV, ground rise {result['rise']:.1f} mV, "
            f"{result['current']:.2f} mA; driver supply drop {result['driver_drop']:.1f} mV, "
            f"{result['driver_current']:.2f} mA")


def replica_amplifier(bench=BENCH):
    """The tune bench's replica amplifier subcircuit, so that the study biases the ring alike."""
    text = Path(bench).read_text()
    start = text.find(".subckt replica_amp ")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise SupplyError(f"{bench}: no replica_amp subcircuit")
    return text[start:end] + ".ends\n"


def deck(corner, netlist):
    process, vdd, temp, passives = CORNERS[corner]
    return f"""* extracted ring, supply drop at the operating point ({corner})
.lib cornerMOSlv.lib mos_{process}
.lib cornerRES.lib res_{passives}
.lib cornerCAP.lib cap_typ
.include {Path(netlist).resolve()}
.temp {temp}

.param vdd = {vdd}
.param vsw = {VSW}

* replica amplifier, as in the tune bench
{replica_amplifier()}
* supplies, enable, vtune at mid range, band bits on
Vdd vdd 0 {{vdd}}
Vddlo vddlo 0 {{vdd}}
Vss vss 0 0
Ven en 0 {{vdd}}
Vtune vtune 0 {{vdd/2}}
Vband0 band0 0 0
Vband1 band1 0 0

* ring and its bias
{INSTANCE} vdd vss en vtune band0 band1 vb_osc vrep outp outn lop lon vddlo ring
xamp vdd vrep vb_osc replica_amp

* The ring is left free: its only DC solution is the balanced one, where every tail carries its current.
.control
set num_threads=1
op
print all > op.txt
.endc
.end
"""


def run(corner, netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SupplyError(f"no extracted netlist at {netlist}")
    run_dir = ROOT / "build" / "studies" / "ring_supply" / corner
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / "deck.sp").write_text(deck(corner, netlist))
    root = pdk_root()
    shutil.copy(Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run_dir)

    # run ngspice and keep its log
    env = dict(os.environ, PDK_ROOT=root, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, capture_output=True, text=True, env=env)
    (run_dir / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SupplyError(f"ngspice failed at {corner} (exit {result.returncode}): {result.stderr.strip()[-300:]}")

    # ngspice can exit 0 after an aborted op, so its log is checked as well
    log = result.stdout + result.stderr
    if re.search(r"simulation\(s\) aborted|no convergence|singular matrix", log, re.IGNORECASE):
        raise SupplyError(f"ngspice found no operating point at {corner}; see {run_dir / 'ngspice.log'}")
    return figures(read_op(run_dir / "op.txt"))


def main(argv):
    parser = argparse.ArgumentParser(description="Supply drop and ground rise of the extracted ring")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    options = parser.parse_args(argv)
    corners = options.corner or list(CORNERS)
    print(f"netlist {options.netlist}, limit {LIMIT_MV:g} mV each")

    # run every corner before judging
    failed, exceeded = [], []
    for corner in corners:
        try:
            result = run(corner, options.netlist)
        except SupplyError as error:
            print(f"{corner}: no figures: {error}", file=sys.stderr)
            failed.append(corner)
            continue
        print(describe(corner, result))
        for name, label in (("drop", "supply drop"), ("rise", "ground rise"), ("driver_drop", "driver supply drop")):
            if not within_limit(result[name]):
                exceeded.append(f"{corner} {label} {result[name]:.1f} mV")

    # report the limit
    if failed:
        print(f"no figures at {', '.join(failed)}", file=sys.stderr)
        return 2
    if exceeded:
        print(f"over the {LIMIT_MV:g} mV limit: {'; '.join(exceeded)}")
        return 1
    print(f"all corners within {LIMIT_MV:g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
