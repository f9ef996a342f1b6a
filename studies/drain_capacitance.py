#!/usr/bin/env python3
# Source drain capacitance by a ramp
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from inucell import kit, sizing  # noqa: E402
from inucell.kit import StudyError, printed, run_deck  # noqa: E402

CONFIG = ROOT / "signoff" / "pulsegen.toml"
OUT = ROOT / "build" / "studies" / "drain_capacitance"
CORNER = "tt"
LIMIT_PCT = 10.0
DC_STEP_V = 1e-3
SETTLE_S = 0.2e-9
DRAINS = {"ie": "cdrain_ff", "iw": "cdrain_wide_ff"}

# The first ramp is short against the gate's settling, as the bench's 500 MHz is, and is the one
# compared. The others are the narrow code's ramp and the reference integrator's, K times longer.
COMPARED_RAMP_S = 0.25e-9
RAMPS_S = (COMPARED_RAMP_S, sizing.NARROW_BASE_S / 2, sizing.K * sizing.NARROW_BASE_S / 2)


def ramp_deck(netlist, drain, ramp_s, corner=CORNER):
    """One drain source ramped from v0 to vref while the others hold mid-ramp, with the charge it
    delivers over the ramp and the charge that the DC current alone would carry."""
    _, vdd, _, _ = kit.CORNERS[corner]
    v0, vref, dv = sizing.levels(vdd)
    end = SETTLE_S + ramp_s
    held = [net for net in ("ir", "ie", "iw") if net != drain]
    lines = [f"* {drain} drain ramp of {ramp_s * 1e9:g} ns", kit.corner_header(corner) + f".include {netlist}",
             "Vddi vddi 0 {vdd}", "Iref vg 0 100u", "Vdrain dr 0 {0.31*vdd}"]
    lines += [f"V{net} dr {net} 0" for net in held]
    lines += [f"Vramp {drain} 0 pwl(0 {v0:.6f} {SETTLE_S:.4e} {v0:.6f} {end:.4e} {vref:.6f})",
              "xdut ir ie iw vg vddi 0 intsrc",
              ".control", "set num_threads=1",
              f"dc vramp {v0:.6f} {vref:.6f} {DC_STEP_V}",
              "let idc = i(vramp)",
              "let last = length(idc) - 1",
              f"let q_dc = (mean(idc)*length(idc) - (idc[0] + idc[last])/2)*{DC_STEP_V}*{ramp_s:.4e}/{dv:.6f}",
              "print q_dc",
              f"tran {ramp_s / 500:.4e} {end:.4e}",
              f"meas tran q_total integ i(vramp) from={SETTLE_S:.4e} to={end:.4e}",
              "print q_total", ".endc", ".end", ""]
    return "\n".join(lines)


def ramp_capacitance(q_total, q_dc, dv):
    """The drain's capacitance in F: the charge that the ramp pushed in beyond the DC current's, over dv.

    The source's current is the drain's DC current less the charging current, so the charge
    into the drain is q_dc - q_total.
    """
    if not dv > 0:
        raise StudyError(f"the ramp's height {dv!r} is not positive")
    return (q_dc - q_total) / dv


def agreement_pct(ac, ramp):
    """100 (ac / ramp - 1); a figure that is not a positive finite number is an error."""
    for value in (ac, ramp):
        if not isinstance(value, (int, float)) or not 0 < value < float("inf"):
            raise StudyError(f"capacitance {value!r} is not a positive finite number")
    return 100 * (ac / ramp - 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The source array's drain capacitance from the bench's AC run "
                                     "against a transient ramp of the drain source.")
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)
    folder = options.out.resolve()
    _, vdd, _, _ = kit.CORNERS[CORNER]
    dv = sizing.levels(vdd)[2]
    status = 0
    try:
        print(f"extracting intsrc into {folder / 'extracted'}", flush=True)
        netlist = kit.extract(CONFIG, ("intsrc",), folder) / "intsrc.spice"

        # read the bench's AC figures
        title, body = (ROOT / "benches" / "intsrc.sp").read_text().split("\n", 1)
        run = run_deck(folder / "bench", f"{title}\n{kit.corner_header(CORNER)}.include {netlist}\n{body}")
        ac = printed(run, "the intsrc bench", tuple(DRAINS.values()))

        # ramp each drain at every ramp time
        for drain, figure in DRAINS.items():
            for ramp_s in RAMPS_S:
                where = f"{drain} ramp of {ramp_s * 1e9:g} ns"
                run = run_deck(folder / f"{drain}_{ramp_s * 1e12:.0f}ps", ramp_deck(netlist, drain, ramp_s))
                found = printed(run, where, ("q_dc", "q_total"))
                farads = ramp_capacitance(found["q_total"], found["q_dc"], dv)
                line = f"{drain}: {ramp_s * 1e9:g} ns ramp {farads * 1e15:.2f} fF"
                if ramp_s == COMPARED_RAMP_S:
                    difference = agreement_pct(ac[figure], farads * 1e15)
                    agreed = abs(difference) <= LIMIT_PCT
                    status |= not agreed
                    line += (f", bench's {figure} {ac[figure]:.2f} fF at 500 MHz, {difference:+.2f}% "
                             f"({'agree' if agreed else 'DISAGREE'} within {LIMIT_PCT:g}%)")
                print(line, flush=True)
    except StudyError as error:
        print(f"{Path(__file__).name}: {error}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
