#!/usr/bin/env python3
# Capacitor array bench
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))

from ring_decks import BenchError, environment, run  # noqa: E402
from inucell import sizing, spice  # noqa: E402
from inucell.measure.ramp import (  # noqa: E402
    crossing_time, level_of, ramp_capacitance, ratio_error_pct, value_at)
from inucell.measure.tune import MeasureError, format_figure, read_wrdata  # noqa: E402

CELL = sizing.ARRAY_CELL
DECK = "deck.sp"
DATA = "ramp.dat"
VECTORS = ("v(env)", "v(ref)", "v(lo)", "v(hi)")
CURRENT_A = 100e-6
OPEN_NS = 0.5
RELEASE_NS = 1.0
EDGE_PS = 1.0
STOP_NS = 25.0
MAX_STEP_PS = 10.0
PARASITIC_FF = 200.0
START_TOLERANCE_V = 1e-6


def corner_capacitors(header):
    """The cornerCAP.lib section that a corner header loads, its cap_carea (F/um2) and the header's
    temperature (C, the kit's 27 when it sets none)."""
    header = Path(header)
    if not header.is_file():
        raise BenchError(f"{header}: no corner header")

    # find the capacitor section and the temperature
    library, section, temp = None, None, sizing.CMIM_TNOM
    for line in header.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib" and Path(fields[1]).name.lower() == "cornercap.lib":
            library, section = header.parent / fields[1], fields[2]
        elif len(fields) == 2 and fields[0].lower() == ".temp":
            try:
                temp = spice.parse_value(fields[1])
            except spice.SpiceError as error:
                raise BenchError(f"{header}: {error}") from None
    if library is None:
        raise BenchError(f"{header}: loads no section of cornerCAP.lib")
    if not library.is_file():
        raise BenchError(f"{header}: {library} is not there")

    # read cap_carea in that section
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", library.read_text(),
                      flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise BenchError(f"{library}: no section {section}")
    value = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", match.group(1), flags=re.IGNORECASE | re.MULTILINE)
    if value is None:
        raise BenchError(f"{library}: section {section} sets no cap_carea")
    return section, product(value.group(1), f"{library}: cap_carea of {section}"), temp


def product(expression, where):
    """A value written as numbers multiplied together, as the kit's corners scale cap_carea."""
    result = 1.0
    for factor in expression.split("*"):
        try:
            result *= spice.parse_value(factor)
        except spice.SpiceError:
            raise BenchError(f"{where} is {expression!r}, not a product of numbers") from None
    return result


def deck(header, netlist, caps):
    """Two copies of the array: one ramps cenv with cref held at v0, the other ramps cref."""
    envelope, reference = caps.envelope.net, caps.reference.net
    others = set(caps.ports) - {envelope, reference, sizing.GROUND_NET}
    if others:
        raise BenchError(f"{netlist}: .subckt {CELL} has ports {sorted(others)} that the bench does not drive")

    # map the ports of each copy
    ground = {sizing.GROUND_NET: "0"}
    envelope_copy = " ".join({envelope: "env", reference: "lo", **ground}[port] for port in caps.ports)
    reference_copy = " ".join({envelope: "lo", reference: "ref", **ground}[port] for port in caps.ports)
    start, edge = f"{RELEASE_NS}n", f"{RELEASE_NS + EDGE_PS * 1e-3:.4f}n"
    current = f"pwl(0 0 {start} 0 {edge} {CURRENT_A * 1e6:g}u)"
    lines = [
        f"* {CELL} bench: {CURRENT_A * 1e6:g} uA ramps {envelope} and {reference} from v0 in turn, "
        "the other node held at v0",
        f".include {header}",
        f".include {netlist}",
        "",
        f".param v0 = {{{sizing.V0_FRACTION}*vdd}}",
        f".param vref = {{{sizing.VREF_FRACTION}*vdd}}",
        "",
        "* levels",
        "Vlo lo 0 {v0}",
        "Vhi hi 0 {vref}",
        "",
        "* The switches open before the currents start, with no current through them, so the",
        "* switching instant, which ngspice only brackets, does not enter the ramp times.",
        f"Vgate gate 0 pwl(0 1 {OPEN_NS}n 1 {OPEN_NS + 0.01:.2f}n 0)",
        ".model release sw vt=0.5 ron=1m roff=1e12",
        "",
        f"* {envelope} ramps",
        f"xenv {envelope_copy} {CELL}",
        "Senv env lo gate 0 release",
        f"Ienv 0 env {current}",
        "",
        f"* {reference} ramps",
        f"xref {reference_copy} {CELL}",
        "Sref ref lo gate 0 release",
        f"Iref 0 ref {current}",
        "",
        ".control",
        "set num_threads=1",
        f"tran 1p {STOP_NS:g}n 0 {MAX_STEP_PS:g}p",
        f"wrdata {DATA} " + " ".join(VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def deck_includes(folder):
    """The header and netlist that a run's deck included."""
    path = Path(folder) / DECK
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    includes = [line.split(None, 1)[1].strip() for line in path.read_text().splitlines()
                if line.lower().startswith(".include ") and len(line.split()) == 2]
    if len(includes) != 2:
        raise MeasureError(f"{path}: {len(includes)} .include lines, expected the header and the netlist")
    return [Path(folder) / include for include in includes]


def model(header, netlist):
    """The capacitor-weight model of the netlist at the header's corner."""
    try:
        caps = sizing.read_array(netlist, CELL)
    except sizing.ArrayError as error:
        raise BenchError(str(error)) from None
    section, carea, temp = corner_capacitors(header)
    plain = sizing.array_figures(caps, carea, temp)
    loaded = sizing.array_figures(caps, carea, temp, PARASITIC_FF * 1e-15)
    return {"caps": caps, "section": section, "carea": carea, "temp": temp, "plain": plain, "loaded": loaded}


def measure(folder):
    """Ramp times, the capacitances they give and the model's figures for one finished run."""
    header, netlist = deck_includes(folder)
    predicted = model(header, netlist)
    path = Path(folder) / DATA
    time, (envelope, reference, low, high) = read_wrdata(path, vectors=len(VECTORS))

    # time each ramp from the middle of the current's edge
    start = (RELEASE_NS + 0.5 * EDGE_PS * 1e-3) * 1e-9
    try:
        v0, vref = level_of("v(lo)", low), level_of("v(hi)", high)
        for name, values in (("v(env)", envelope), ("v(ref)", reference)):
            held = value_at(time, values, RELEASE_NS * 1e-9)
            if abs(held - v0) > START_TOLERANCE_V:
                raise MeasureError(f"{name} starts its ramp at {held:.6f} V, not at v0 = {v0:.6f} V")
        t_env = crossing_time(time, envelope, vref) - start
        t_ref = crossing_time(time, reference, vref) - start
        step = vref - v0
        result = {"t_env": t_env, "t_ref": t_ref, "v0": v0, "vref": vref,
                  "e_f": ramp_capacitance(CURRENT_A, t_env, step), "r_f": ramp_capacitance(CURRENT_A, t_ref, step),
                  "ratio_err_pct": ratio_error_pct(t_env, t_ref, sizing.K)}
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    result.update(model=predicted)
    return result


def report(result):
    """The bench's figures as `name = number` lines, and notes."""
    predicted = result["model"]
    caps, plain = predicted["caps"], predicted["plain"]
    figures = [
        ("t_env_ns", 1e9 * result["t_env"], 5),
        ("t_ref_ns", 1e9 * result["t_ref"], 5),
        ("ratio_err_pct", result["ratio_err_pct"], 4),
        ("model_ratio_err_pct", plain["ratio_err_pct"], 4),
        ("model_diff_pct", result["ratio_err_pct"] - plain["ratio_err_pct"], 4),
        ("e_ff", 1e15 * result["e_f"], 3),
        ("r_ff", 1e15 * result["r_f"], 3),
        ("e_model_ff", 1e15 * plain["e_f"], 3),
        ("r_model_ff", 1e15 * plain["r_f"], 3),
        ("cp_env_wire_ff", 1e15 * caps.envelope_wire_f(), 3),
        ("unit_removed_step_pct", 100 * plain["unit_removed_step"], 4),
        (f"unit_removed_step_{PARASITIC_FF:.0f}ff_pct", 100 * predicted["loaded"]["unit_removed_step"], 4),
    ]
    lines = [format_figure(name, value, digits) for name, value, digits in figures]
    lines.append(f"model: {predicted['section']}, cap_carea {predicted['carea']:.4g} F/um2 at "
                 f"{predicted['temp']:g} C, unit {1e15 * plain['unit_f']:.3f} fF")
    lines.append(f"array: {caps.envelope.units} units on {caps.envelope.net}, {caps.reference.units} on "
                 f"{caps.reference.net}, {caps.dummies} dummies; wire to VSS {1e15 * caps.envelope.wire_f:.3f} fF "
                 f"and {1e15 * caps.reference.wire_f:.3f} fF, coupling {1e15 * caps.coupling_f:.3f} fF")
    lines.append(f"levels: v0 {result['v0']:.4f} V, vref {result['vref']:.4f} V")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"{CELL}: ramp times against the capacitor-weight model")
    parser.add_argument("--measure", metavar="FOLDER", help="measure the run in FOLDER without simulating")
    args = parser.parse_args(argv)

    # Measure a finished run, or write and run the deck under sign-off
    if args.measure:
        folder = Path(args.measure)
    else:
        header, netlist, vdd = environment()
        folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
        caps = model(header, netlist)["caps"]
        run(folder, deck(Path(header).resolve(), Path(netlist).resolve(), caps))

    result = measure(folder)
    if not args.measure and abs(result["vref"] - sizing.VREF_FRACTION * vdd) > START_TOLERANCE_V:
        raise BenchError(f"the deck's vref is {result['vref']:.6f} V, not {sizing.VREF_FRACTION} x SIGNOFF_VDD")
    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"intcap: {error}", file=sys.stderr)
        sys.exit(1)
