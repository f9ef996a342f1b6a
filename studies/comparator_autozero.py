#!/usr/bin/env python3
# Auto-zeroed comparator study
"""The drawn comparator's schematic at one, two and three auto-zeroed stages, and the hand
estimate of its fixed delay.

Each variant is the COMPARATOR record with another stage count, netlisted by the project's own
generator and run through benches/comparator.sp at a corner, with --samples fixed seeds for the
trip point's sigma at s/8. The hand estimate takes the first stage's time constant from the
kit's operating point while auto-zeroing, C(o1) / (gds_n + gds_p), and adds the kit's
fan-out-of-one inverter delay (studies/comparator.py) for each inverter after it.

    .venv/bin/python studies/comparator_autozero.py [--corner tt] [--samples 30] [-j 4] [--stages 1,2,3]

Not a sign-off. Runs lie in build/studies/comparator_autozero.
"""
import argparse
import dataclasses
import importlib.util
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from inucell import kit, records, sizing  # noqa: E402
from inucell.kit import StudyError, printed, run_deck, sigma  # noqa: E402

OUT = ROOT / "build" / "studies" / "comparator_autozero"
BENCH = ROOT / "benches" / "comparator.sp"
FIGURES = ("td_s_ps", "td_s8_ps", "td_4s_ps", "fixed_ps", "trip_s8_mv", "overshoot_mv", "cin_ff", "iaz_ua")

# kit caps that load a node, by how a device touches it
DRAIN_CAPS = ("cjd", "cgdol")
SOURCE_CAPS = ("cjs", "cgsol")
GATE_CAPS = ("cgg", "cgsol", "cgdol")


def _study_module():
    spec = importlib.util.spec_from_file_location("comparator_study", ROOT / "studies" / "comparator.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def netlist(record):
    from inucell import netlist as writer
    return writer.spice("comparator", record)


def bench_text(record, corner, seed=None):
    """The bench deck with the corner's models and the variant's netlist after its title line."""
    title, body = BENCH.read_text().split("\n", 1)
    return f"{title}\n{kit.corner_header(corner, mismatch=seed is not None, seed=seed)}{netlist(record)}{body}"


def device_name(tag, pmos):
    return f"@n.xd.x{tag}.nsg13_lv_{'pmos' if pmos else 'nmos'}"


# what loads o1: the first inverter's drains, the feedback switch's side on o1, and c2 in series
# with everything on g2
O1_LOAD = {
    "drains": (("ma1n", False), ("ma1p", True)),
    "sources": (("mf1n", False), ("mf1p", True)),
    "beyond_gates": (("ma2n", False), ("ma2p", True)),
    "beyond_drains": (("mf2n", False), ("mf2p", True)),
}


# with one stage, o1 drives the first output inverter's gates directly
O1_LOAD_ONE_STAGE = {
    "drains": O1_LOAD["drains"],
    "sources": O1_LOAD["sources"],
    "gates": (("md0n", False), ("md0p", True)),
}
CAPS = {"drains": DRAIN_CAPS, "sources": SOURCE_CAPS, "gates": GATE_CAPS, "beyond_gates": GATE_CAPS,
        "beyond_drains": DRAIN_CAPS}


def o1_load(record):
    return O1_LOAD if record.stages > 1 else O1_LOAD_ONE_STAGE


def op_deck(record, corner):
    """The comparator auto-zeroing with inp at v0; prints what the hand estimate reads."""
    names = []
    for group, devices in o1_load(record).items():
        caps = CAPS[group]
        for tag, pmos in devices:
            names += [(f"{tag}_{cap}", f"{device_name(tag, pmos)}[{cap}]") for cap in caps]
    names += [(f"{tag}_gds", f"{device_name(tag, pmos)}[gds]") for tag, pmos in O1_LOAD["drains"]]
    lines = "\n".join(f"let {name} = {vector}\nprint {name}" for name, vector in names)
    text = f"""* comparator auto-zeroing
{kit.corner_header(corner)}{netlist(record)}
Vdd vdd 0 {{vdd}}
Vref inn 0 {{0.42*vdd}}
Vrst rst 0 {{vdd}}
Vin inp 0 {{0.2*vdd}}
xd inp inn out rst vdd 0 comparator
.control
set num_threads=1
op
{lines}
.endc
.end
"""
    return text, [name for name, _ in names]


def first_stage_tau_ps(values, second_cap_ff=None):
    """C(o1) / (gds_n + gds_p) in ps from the operating point's values (F and S); with no second
    capacitor, o1 drives the output inverter's gates directly."""
    load_map = O1_LOAD if second_cap_ff is not None else O1_LOAD_ONE_STAGE

    def total(group):
        return sum(values[f"{tag}_{cap}"] for tag, _ in load_map[group] for cap in CAPS[group])

    try:
        load = total("drains") + total("sources")
        if second_cap_ff is None:
            load += total("gates")
        else:
            beyond = total("beyond_gates") + total("beyond_drains")
            coupling = second_cap_ff * 1e-15
            load += coupling * beyond / (coupling + beyond)
        conductance = sum(values[f"{tag}_gds"] for tag, _ in load_map["drains"])
    except KeyError as error:
        raise StudyError(f"the operating point printed no {error.args[0]}") from None
    if conductance <= 0 or load <= 0:
        raise StudyError(f"the first stage has no time constant: C = {load:.3g} F, gds = {conductance:.3g} S")
    return 1e12 * load / conductance


def hand_fixed_ps(tau_ps, inverter_ps, gates):
    """The first stage's time constant and one kit inverter delay for each gate after it."""
    for name, value in (("tau_ps", tau_ps), ("inverter_ps", inverter_ps)):
        if not isinstance(value, (int, float)) or not value > 0:
            raise StudyError(f"{name} must be a positive delay, got {value!r}")
    return tau_ps + gates * inverter_ps


def run(folder, corner, text, names, seed=None):
    result = run_deck(folder, text)
    return printed(result, f"{folder} ({corner}{'' if seed is None else f', seed {seed}'})", names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--samples", type=int, default=0, help="fixed seeds 1..N for the trip point's sigma")
    parser.add_argument("--stages", default="1", help="stage counts, for example 1,2,3 (a second stage couples "
                        "through 1.2 x 1.2 um)")
    parser.add_argument("-j", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)
    counts = [int(value) for value in options.stages.split(",")]
    corner = options.corner
    print(f"auto-zeroed comparator at {corner}, stages {counts}, {options.samples} samples", flush=True)

    # the kit's gate delay
    study = _study_module()
    chain = f"* inverter chain\n{kit.corner_header(corner)}{study.INVERTER_CHAIN}"
    gate = run(options.out / corner / "inverter", corner, chain, ("inverter_ps",))["inverter_ps"]
    print(f"kit inverter at a fan-out of one: {gate:.1f} ps", flush=True)

    failed = False
    for count in counts:
        second = records.COMPARATOR.second_cap or records.Cmim(1.2, 1.2)
        record = dataclasses.replace(records.COMPARATOR, stages=count, second_cap=second if count > 1 else None)
        folder = options.out / corner / f"stages{count}"
        try:
            figures = run(folder / "bench", corner, bench_text(record, corner), FIGURES)
            text, names = op_deck(record, corner)
            values = run(folder / "op", corner, text, names)
            tau = first_stage_tau_ps(values, 1e15 * sizing.cmim_cap(record.second_cap.w, record.second_cap.l) if count > 1 else None)
            gates = count - 1 + record.output_inverters
            hand = hand_fixed_ps(tau, gate, gates)
        except StudyError as error:
            print(f"stages {count}: FAIL {error}", flush=True)
            failed = True
            continue
        for name in FIGURES:
            print(f"stages {count}: {name} = {figures[name]:.4g}", flush=True)
        print(f"stages {count}: first stage tau {tau:.1f} ps, hand estimate of the fixed part "
              f"{tau:.1f} + {gates} x {gate:.1f} = {hand:.1f} ps, bench {figures['fixed_ps']:.1f} ps "
              f"(ratio {figures['fixed_ps'] / hand:.2f})", flush=True)

        # the trip point's spread over fixed seeds
        if options.samples:
            def sample(seed):
                try:
                    return run(folder / f"seed{seed}", corner, bench_text(record, corner, seed), ("trip_s8_mv",),
                               seed)["trip_s8_mv"]
                except StudyError as error:
                    return error
            with ThreadPoolExecutor(options.j) as pool:
                trips = list(pool.map(sample, range(1, options.samples + 1)))
            errors = [trip for trip in trips if isinstance(trip, StudyError)]
            if errors:
                print(f"stages {count}: FAIL {len(errors)} samples: {errors[0]}", flush=True)
                failed = True
                continue
            print(f"stages {count}: trip_s8_mv over {options.samples} seeds: mean {sum(trips) / len(trips):.3f}, "
                  f"sigma {sigma(trips):.3f} mV", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
