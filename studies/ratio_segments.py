#!/usr/bin/env python3
# Segmented reference ramp
"""The ratio's error from the comparator's delay, with the reference integration made of K ramps at
the envelope's slope back to back (design review, finding 52), against one ramp K times as long.

The envelope node, C on an ideal current I, is held at v0 by an NMOS reset until its release and
ends on a comparator. In the segmented reference, K such nodes are released one after the other,
the first by cal and each next one by the comparator of the one before it, through one inverter as
the envelope's release is. In the single reference, one node of K C on the same current ends on one
comparator. The comparator is the drawn cell's schematic (netlist/comparator.spice); every
comparator auto-zeroes until 1 ns before the first release. The currents and capacitors are ideal,
so only the comparators' and the releases' delays enter the ratio.

    python3 studies/ratio_segments.py [--corner tt] [--seed N]

Not a sign-off. Runs lie in build/studies/ratio_segments.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from inucell import kit  # noqa: E402
from inucell.kit import StudyError, printed, run_deck  # noqa: E402

OUT = ROOT / "build" / "studies" / "ratio_segments"
K = 8
UNIT_F = 606e-15
NARROW_RAMP_S = 2e-9
RELEASE_S = 3e-9


def ratio_error_pct(t_env, t_ref, k=K):
    """100 (k t_env / t_ref - 1); both times must be positive."""
    for name, value in (("t_env", t_env), ("t_ref", t_ref)):
        if not isinstance(value, (int, float)) or not value > 0:
            raise StudyError(f"{name} must be a positive time, got {value!r}")
    return 100 * (k * t_env / t_ref - 1)


def segment(name, release, node, current, capacitance=UNIT_F):
    """A node of capacitance held at v0 until release rises, charged by current until its comparator
    trips, as the charge current is steered away at the trip."""
    return (f"Cn{name} {node} 0 {capacitance}\n"
            f"Bn{name} 0 {node} I = {current} * u(0.5*v(vdd) - v(done{name}))\n"
            f"xi{name}n held{name} {release} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1\n"
            f"xi{name}p held{name} {release} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1\n"
            f"xs{name} {node} held{name} v0 0 sg13_lv_nmos w=4u l=0.13u ng=1\n"
            f"xc{name} {node} vref done{name} rst vdd 0 comparator\n")


def deck(corner):
    current = UNIT_F * 0.22 * kit.CORNERS[corner][1] / NARROW_RAMP_S
    text = [f"* segmented reference\n{kit.corner_header(corner)}",
            (ROOT / "netlist" / "comparator.spice").read_text(),
            "Vdd vdd 0 {vdd}\nVv0 v0 0 {0.2*vdd}\nVref vref 0 {0.42*vdd}\n",
            f"Vrst rst 0 pwl(0 {{vdd}} {RELEASE_S - 1e-9:.4g} {{vdd}} {RELEASE_S - 1e-9 + 20e-12:.4g} 0)\n",
            f"Vgo go 0 pwl(0 0 {RELEASE_S:.4g} 0 {RELEASE_S + 20e-12:.4g} {{vdd}})\n"]

    # the envelope and the single reference
    text.append(segment("env", "go", "env", current))
    text.append(segment("one", "go", "one", current, K * UNIT_F))

    # the segments, each released by the one before
    release = "go"
    for index in range(1, K + 1):
        text.append(segment(f"s{index}", release, f"s{index}", current))
        release = f"dones{index}"

    stop = RELEASE_S + K * (NARROW_RAMP_S + 1.2e-9) + 1e-9
    text.append(f""".control
set num_threads=1
tran 2p {stop:.4g}
meas tran t_env when v(doneenv)=v(vdd)/2 rise=1 td={RELEASE_S:.4g}
meas tran t_seg when v(dones{K})=v(vdd)/2 rise=1 td={RELEASE_S:.4g}
meas tran t_one when v(doneone)=v(vdd)/2 rise=1 td={RELEASE_S:.4g}
let t_env_ns = 1e9*(t_env - {RELEASE_S + 10e-12:.6g})
let t_seg_ns = 1e9*(t_seg - {RELEASE_S + 10e-12:.6g})
let t_one_ns = 1e9*(t_one - {RELEASE_S + 10e-12:.6g})
print t_env_ns
print t_seg_ns
print t_one_ns
.endc
.end
""")
    return "".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)
    print(f"segmented reference at {options.corner}", flush=True)
    try:
        result = run_deck(options.out / options.corner, deck(options.corner))
        times = printed(result, f"{options.out / options.corner}", ("t_env_ns", "t_seg_ns", "t_one_ns"))
        segmented = ratio_error_pct(times["t_env_ns"], times["t_seg_ns"])
        single = ratio_error_pct(times["t_env_ns"], times["t_one_ns"])
    except StudyError as error:
        print(f"FAIL {error}", flush=True)
        return 1
    for name in ("t_env_ns", "t_seg_ns", "t_one_ns"):
        print(f"{name} = {times[name]:.5f}", flush=True)
    print(f"err_pct_segmented = {segmented:.3f}", flush=True)
    print(f"err_pct_single = {single:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
