#!/usr/bin/env python3
# Comparator attempts
"""Offset and delay of the comparator attempts for the integrators, at schematic level.

Each attempt is a kit-device subcircuit with ports inp inn out rst ibias VDD VSS: a PMOS input
pair on vref's common mode, the stages after it, and a NOR latch that holds the decision until
rst. The input ramps from v0 = 0.20 VDD past vref = 0.42 VDD at the narrow code's slope s, at s/8
and at 4s; td is from the input's crossing of vref to out at VDD/2, the fixed part is
(8 td(s) - td(s/8))/7, and the preamplifier's own lag is the crossing of its two outputs. The
offset is read with an ideal loop that drives inp until the last analog node sits at VDD/2, over
fixed seeds of the kit's mismatch models. An inverter chain gives the kit's own gate delay.

    python3 studies/comparator.py [--samples 30] [--corner tt] [-j 4] [--out DIR]

Not a sign-off: the attempts are not drawn. Runs lie in DIR (default build/studies/comparator).
"""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from inucell import kit  # noqa: E402
from inucell.kit import StudyError, printed, run_deck, sigma  # noqa: E402

OUT = ROOT / "build" / "studies" / "comparator"
V0, VREF = 0.20, 0.42
NARROW_RAMP_S = 2e-9
OVERDRIVE_V = 0.2
K = 8

LATCH = """xi1n s1 o VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xi1p s1 o VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xi2n set s1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xi2p set s1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xq1n q rst VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xq2n q qb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xq1p qm rst VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xq2p q qb qm VDD sg13_lv_pmos w=4u l=0.13u ng=1
xr1n qb set VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xr2n qb q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xr1p rm set VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xr2p qb q rm VDD sg13_lv_pmos w=4u l=0.13u ng=1
xo1n out qb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xo1p out qb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
"""


def preamp(pair="w=50u l=0.5u ng=5", load="w=4u l=1u", bleed=None):
    """PMOS pair on a 200 uA tail into NMOS diodes a and b; a bleed keeps the off side's diode alive."""
    text = ("xmb ibias ibias VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1\n"
            "xmt src ibias VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4\n"
            f"xm1 a inp src VDD sg13_lv_pmos {pair}\n"
            f"xm2 b inn src VDD sg13_lv_pmos {pair}\n"
            f"xm3 a a VSS VSS sg13_lv_nmos {load} ng=1\n"
            f"xm4 b b VSS VSS sg13_lv_nmos {load} ng=1\n")
    if bleed:
        text += (f"xbla a ibias VDD VDD sg13_lv_pmos {bleed} ng=1\n"
                 f"xblb b ibias VDD VDD sg13_lv_pmos {bleed} ng=1\n")
    return text


# attempt 1: mirrors of the diodes into a PMOS mirror, o rising when inp passes inn
MIRROR_STAGE = preamp() + """xm5 o a VSS VSS sg13_lv_nmos w=4u l=1u ng=1
xm6 c b VSS VSS sg13_lv_nmos w=4u l=1u ng=1
xm7 c c VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
xm8 o c VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
"""

# attempt 2: mirrors into PMOS diodes with cross-coupled PMOS (a current latch), then an output mirror
CURRENT_LATCH = preamp(load="w=2u l=0.5u", bleed="w=2.5u l=0.5u") + """xm5 d5 a VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
xm6 d6 b VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
xm7 d5 d5 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm8 d6 d6 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm7x d5 d6 VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1
xm8x d6 d5 VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1
xm10 e d5 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm11 o d6 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm12 e e VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm13 o e VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
"""


def gain_chain(pair="w=50u l=0.5u ng=5"):
    """Attempt 3: an NMOS pair with PMOS diode loads, then an NMOS pair into a PMOS mirror."""
    return preamp(pair=pair, load="w=2u l=0.5u", bleed="w=2.5u l=0.5u") + """xmbp vbn ibias VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1
xmbn vbn vbn VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
xm5 c a t2 VSS sg13_lv_nmos w=4u l=0.13u ng=1
xm6 d b t2 VSS sg13_lv_nmos w=4u l=0.13u ng=1
xm7 t2 vbn VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
xm8 c c VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm9 d d VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm10 e c t3 VSS sg13_lv_nmos w=4u l=0.13u ng=1
xm11 o d t3 VSS sg13_lv_nmos w=4u l=0.13u ng=1
xm12 t3 vbn VSS VSS sg13_lv_nmos w=8u l=0.5u ng=1
xm13 e e VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xm14 o e VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
"""


ATTEMPTS = {
    "mirror_stage": MIRROR_STAGE,
    "current_latch": CURRENT_LATCH,
    "gain_chain": gain_chain(),
    "gain_chain_small_pair": gain_chain(pair="w=10u l=0.13u ng=1"),
}


def subckt(body):
    return f".subckt cmp inp inn out rst ibias VDD VSS\n{body}{LATCH}.ends\n"


def fixed_part(td_s, td_s8, k=K):
    """The slope-independent part of a delay read at slopes s and s/k: (k td(s) - td(s/k)) / (k - 1)."""
    for name, value in (("td(s)", td_s), ("td(s/k)", td_s8)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{name} is not a finite delay: {value!r}")
    return (k * td_s - td_s8) / (k - 1)



def offset_deck(body):
    """An ideal loop drives inp until o sits at VDD/2; the offset is inp - inn there."""
    return subckt(body) + """Vdd vdd 0 {vdd}
Vref inn 0 {0.42*vdd}
Ib ibias 0 50u
Vrst rst 0 0
Bloop inp inn V = max(-0.3, min(0.3, v(vdd)/2 - v(xd.o)))
xd inp inn out rst ibias vdd 0 cmp
.control
set num_threads=1
op
let offset_mv = 1000*(v(inp)-v(inn))
print offset_mv
.endc
.end
"""


def delay_deck(body, slope, vdd):
    """The input held at v0 under reset, then ramped past vref by OVERDRIVE_V at slope (V/s)."""
    ramp = (VREF - V0) * vdd + OVERDRIVE_V
    stop = 1e-9 + ramp / slope + 0.5e-9
    return subckt(body) + f"""Vdd vdd 0 {{vdd}}
Vref inn 0 {{{VREF}*vdd}}
Ib ibias 0 50u
Vin inp 0 pwl(0 {{{V0}*vdd}} 1n {{{V0}*vdd}} {1e-9 + ramp / slope:.6g} {{{VREF}*vdd+{OVERDRIVE_V}}})
Vrst rst 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.55n 0)
xd inp inn out rst ibias vdd 0 cmp
.control
set num_threads=1
tran 1p {stop:.6g}
meas tran tcross when v(inp)=v(inn) rise=1
meas tran tout when v(out)=v(vdd)/2 rise=1
meas tran tpre when v(xd.a)=v(xd.b) cross=1
meas tran qin integ i(vin) from=1n to=tcross
let td_ps = 1e12*(tout - tcross)
let pre_ps = 1e12*(tpre - tcross)
let cin_ff = -1e15*qin/({VREF - V0}*v(vdd)[0])
print pre_ps
print cin_ff
print td_ps
.endc
.end
"""


PAIR_ALONE = """Vdd vdd 0 {vdd}
Ia a 0 100u
Ib b 0 100u
xa a a vdd vdd sg13_lv_pmos w=50u l=0.5u ng=5
xb b b vdd vdd sg13_lv_pmos w=50u l=0.5u ng=5
.control
set num_threads=1
op
let pair_mv = 1000*(v(a)-v(b))
print pair_mv
.endc
.end
"""

INVERTER_CHAIN = """Vdd vdd 0 {vdd}
Vin n0 0 pwl(0 0 100p 0 110p {vdd})
""" + "".join(f"xn{i} n{i + 1} n{i} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1\n"
              f"xp{i} n{i + 1} n{i} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1\n" for i in range(8)) + """.control
set num_threads=1
tran 0.5p 1n
meas tran t2 when v(n2)=v(vdd)/2 rise=1
meas tran t6 when v(n6)=v(vdd)/2 rise=1
let inverter_ps = 1e12*(t6-t2)/4
print inverter_ps
.endc
.end
"""


def run(folder, corner, text, names, seed=None):
    header = kit.corner_header(corner, mismatch=seed is not None, seed=seed)
    result = run_deck(folder, f"* comparator study\n{header}{text}")
    return printed(result, str(folder), names)


def slope_run(folder, corner, text):
    """One ramp; td_ps is None where out never rose within the window, and any other gap is an error."""
    header = kit.corner_header(corner)
    result = run_deck(folder, f"* comparator study\n{header}{text}")
    found = printed(result, str(folder), ("pre_ps", "cin_ff"))
    found.setdefault("td_ps", None)
    return found


def delays_text(name, at_s, at_s8, at_4s, slope):
    """The attempt's delay lines, or the slopes at which it did not trip."""
    missing = [tag for tag, run in (("s", at_s), ("s/8", at_s8), ("4s", at_4s)) if run["td_ps"] is None]
    if missing:
        return [f"{name}: out did not rise within the window at {', '.join(missing)}; "
                f"preamplifier lag {at_s['pre_ps']:.0f} ps at s"], None
    fixed = fixed_part(at_s["td_ps"], at_s8["td_ps"])
    return [f"{name}: td(s) {at_s['td_ps']:.0f} ps, td(s/8) {at_s8['td_ps']:.0f} ps, td(4s) {at_4s['td_ps']:.0f} ps, "
            f"fixed part {fixed:.0f} ps, preamplifier lag {at_s['pre_ps']:.0f} ps at s and "
            f"{at_s8['pre_ps']:.0f} ps at s/8",
            f"{name}: overshoot at 4s {at_4s['td_ps'] * 4 * slope * 1e-9:.0f} mV"], fixed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)
    folder = options.out.resolve()
    corner = options.corner
    vdd = kit.CORNERS[corner][1]
    slope = (VREF - V0) * vdd / NARROW_RAMP_S

    # measure the kit's inverter delay
    gate = run(folder / corner / "inverter", corner, INVERTER_CHAIN, ("inverter_ps",))["inverter_ps"]
    print(f"{corner}: inverter delay, fan-out of one = {gate:.1f} ps", flush=True)

    # measure the input pair alone, two diodes at 100 uA
    jobs = [(folder / corner / "pair" / f"sample_{seed:02d}", corner, PAIR_ALONE, ("pair_mv",), seed)
            for seed in range(1, options.samples + 1)]
    with ThreadPoolExecutor(options.jobs) as pool:
        pair = [result["pair_mv"] for result in pool.map(lambda job: run(*job), jobs)]
    print(f"{corner}: 50/0.5 um pair alone, offset sigma {sigma(pair):.2f} mV over {len(pair)} samples", flush=True)

    untripped = []
    for name, body in ATTEMPTS.items():
        base = folder / corner / name

        # run the three slopes and the mismatch samples
        with ThreadPoolExecutor(options.jobs) as pool:
            slopes = list(pool.map(lambda factor: slope_run(base / f"slope_{factor:g}", corner,
                                                            delay_deck(body, slope * factor, vdd)), (1, 1 / K, 4)))
            jobs = [(base / f"sample_{seed:02d}", corner, offset_deck(body), ("offset_mv",), seed)
                    for seed in range(1, options.samples + 1)]
            offsets = [result["offset_mv"] for result in pool.map(lambda job: run(*job), jobs)]

        # report the delays, the input load and the offset
        lines, fixed = delays_text(name, *slopes, slope)
        if fixed is None:
            untripped.append(name)
        for line in lines:
            print(line, flush=True)
        print(f"{name}: input charge over the ramp {slopes[0]['cin_ff']:.0f} fF, offset mean "
              f"{sum(offsets) / len(offsets):+.2f} mV, sigma {sigma(offsets):.2f} mV over {len(offsets)} samples", flush=True)
        if fixed is not None:
            print(f"{name}_fixed_ps = {fixed:.1f}")
        print(f"{name}_offset_sigma_mv = {sigma(offsets):.3f}")
    if untripped:
        print(f"{corner}: {', '.join(untripped)} did not trip at every slope within its window")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
