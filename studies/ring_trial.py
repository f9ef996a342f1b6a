#!/usr/bin/env python3
"""Schematic trial of the ring's sizes: the study behind RING in inucell/records.py.

Not a sign-off: the deck below holds its own hand-written copy of the ring, sized from the
parameters given as JSON, with an optional lumped wiring capacitor `cw` (fF) on every node.
Each corner and band code runs the three vtune points in one deck, with the tune bench's
driver-input load and replica bias, and is measured by inucell.measure.tune.

    python3 studies/ring_trial.py '{"rl": 0.8}' tt,slow,fast 0,3 TAG

prints one JSON line per corner and band. Runs lie in build/studies/ring_trial/TAG_*.
J workers (default 2), one ngspice thread each.
"""
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from inucell.measure.tune import read_wrdata, tune_figures  # noqa: E402

def pdk_root():
    """The kit's root from $PDK_ROOT; a run without it stops with a clear error."""
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        sys.exit(f"{Path(__file__).name}: set PDK_ROOT to the folder that holds ihp-sg13g2 (got {root!r})")
    return root

CORNERS = {
 "tt": ("tt", 1.2, 27, "typ", "typ"),
 "slow": ("ss", 1.08, 125, "wcs", "wcs"),
 "fast": ("ff", 1.32, -40, "bcs", "bcs"),
 "x_sshot_bcs": ("ss", 1.08, 125, "bcs", "bcs"),
 "x_ffcold_wcs": ("ff", 1.32, -40, "wcs", "wcs"),
 "x_sscold": ("ss", 1.08, -40, "wcs", "wcs"),
 "x_ffhot_lowv": ("ff", 1.08, 125, "typ", "typ"),
}

# trial sizes in um (w total per side or device, ng fingers): the sizes RING was drawn from
DEF = dict(wp=90, ngp=18, rw=1.0, rl=0.7, wt=60, ngt=12, wsw=60, ngsw=12,
           wc=12, ngc=6, lc=0.5, wb=4, ngb=1, lb=0.5, wd=8, ngd=2, rd=390, vsw=0.7, wdt=20, ngdt=4, cw=0)

def deck(p, corner, band, rundir):
    proc, vdd, temp, res, cap = CORNERS[corner]
    b0 = vdd if band & 1 else 0
    b1 = vdd if band & 2 else 0
    P = dict(p)
    s = f"""* ring exploration
.lib cornerMOSlv.lib mos_{proc}
.lib cornerRES.lib res_{res}
.lib cornerCAP.lib cap_{cap}
.temp {temp}
.param vdd={vdd}
.options method=gear rshunt=1e9
.subckt ring VDD VSS en vtune vb b0 b1 outp outn
"""
    nodes = [("s1p","s1n"),("s2p","s2n"),("outp","outn")]
    for k in range(3):
        op, on = nodes[k]
        ip, inn = (nodes[2][1], nodes[2][0]) if k == 0 else nodes[k-1]
        st = k+1
        s += f"""xm{st}a {on} {ip} t{st}s VSS sg13_lv_nmos w={P['wp']}u l=0.13u ng={P['ngp']}
xm{st}b {op} {inn} t{st}s VSS sg13_lv_nmos w={P['wp']}u l=0.13u ng={P['ngp']}
xr{st}p VDD {op} VSS rppd w={P['rw']}u l={P['rl']}u
xr{st}n VDD {on} VSS rppd w={P['rw']}u l={P['rl']}u
xm{st}sw t{st}s en t{st}d VSS sg13_lv_nmos w={P['wsw']}u l=0.13u ng={P['ngsw']}
xm{st}t t{st}d vb VSS VSS sg13_lv_nmos w={P['wt']}u l=0.26u ng={P['ngt']}
xm{st}cp vtune {op} vtune VSS sg13_lv_nmos w={P['wc']}u l={P['lc']}u ng={P['ngc']}
xm{st}cn vtune {on} vtune VSS sg13_lv_nmos w={P['wc']}u l={P['lc']}u ng={P['ngc']}
"""
        if P['wb'] > 0:
            s += f"""xm{st}b0p b0 {op} b0 VSS sg13_lv_nmos w={P['wb']}u l={P['lb']}u ng={P['ngb']}
xm{st}b0n b0 {on} b0 VSS sg13_lv_nmos w={P['wb']}u l={P['lb']}u ng={P['ngb']}
xm{st}b1p b1 {op} b1 VSS sg13_lv_nmos w={P['wb']}u l={P['lb']}u ng={P['ngb']}
xm{st}b1n b1 {on} b1 VSS sg13_lv_nmos w={P['wb']}u l={P['lb']}u ng={P['ngb']}
xm{st}b2p b1 {op} b1 VSS sg13_lv_nmos w={P['wb']}u l={P['lb']}u ng={P['ngb']}
xm{st}b2n b1 {on} b1 VSS sg13_lv_nmos w={P['wb']}u l={P['lb']}u ng={P['ngb']}
"""
        if P['cw']:
            s += f"Cw{st}p {op} VSS {P['cw']}f\nCw{st}n {on} VSS {P['cw']}f\n"
        if k < 2:
            s += f"""xm{st}da VDD {op} d{st}s VSS sg13_lv_nmos w={P['wd']}u l=0.13u ng={P['ngd']}
xm{st}db VDD {on} d{st}s VSS sg13_lv_nmos w={P['wd']}u l=0.13u ng={P['ngd']}
xm{st}dsw d{st}s en d{st}d VSS sg13_lv_nmos w={P['wdt']}u l=0.13u ng={P['ngdt']}
xm{st}dt d{st}d vb VSS VSS sg13_lv_nmos w={P['wdt']}u l=0.26u ng={P['ngdt']}
"""
    s += f"""xrinv VDD enb VSS rppd w=0.5u l=10u
xminv enb en VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpre s1p enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
Vdd VDD 0 {{vdd}}
Ven en 0 pulse(0 {{vdd}} 0.5n 20p 20p 4.5n 20n)
Vb0 b0 0 {b0}
Vb1 b1 0 {b1}
xrload VDD rep 0 rppd w={P['rw']}u l={P['rl']}u
xrsw rep VDD repm 0 sg13_lv_nmos w={P['wsw']}u l=0.13u ng={P['ngsw']}
xrtail repm vb 0 0 sg13_lv_nmos w={P['wt']}u l=0.26u ng={P['ngt']}
Bamp vbi 0 V = max(0, min({vdd}, 200*(v(rep) - ({vdd} - {P['vsw']}))))
Rfilt vbi vbf 1k
Cfilt vbf 0 1p
Ro vbf vb 1k
Co vb 0 2p
.subckt driver_input VDD VSS en vb inp inn
xa dn inp s VSS sg13_lv_nmos w={P['wd']}u l=0.13u ng={P['ngd']}
xb dp inn s VSS sg13_lv_nmos w={P['wd']}u l=0.13u ng={P['ngd']}
Ra VDD dn {P['rd']}
Rb VDD dp {P['rd']}
xsw s en t VSS sg13_lv_nmos w={P['wdt']}u l=0.13u ng={P['ngdt']}
xtail t vb VSS VSS sg13_lv_nmos w={P['wdt']}u l=0.26u ng={P['ngdt']}
.ends
"""
    for i, vt in enumerate((0.2, vdd/2, vdd-0.2)):
        s += f"Vt{i} vt{i} 0 {vt}\nxdut{i} VDD 0 en vt{i} vb b0 b1 outp{i} outn{i} ring\nxload{i} VDD 0 en vb outp{i} outn{i} driver_input\n"
    s += ".control\nset num_threads=1\ntran 1p 5.5n 0 1p\n"
    for i in range(3):
        s += f"wrdata {rundir}/tune_{i}.dat v(outp{i})-v(outn{i}) v(en)\n"
    s += f"meas tran vb_v find v(vb) at=3n\nmeas tran rep_v find v(rep) at=3n\nmeas tran cm find v(outp1) at=3n\n.endc\n.end\n"
    return s

def run(p, corner, band, tag):
    rundir = ROOT / "build" / "studies" / "ring_trial" / f"{tag}_{corner}_b{band}"
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "deck.sp").write_text(deck(p, corner, band, rundir))
    root = pdk_root()
    shutil.copy(Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", rundir)
    env = dict(os.environ, PDK_ROOT=root, PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, capture_output=True, text=True, env=env)
    out = {"corner":corner,"band":band}
    try:
        pts = [read_wrdata(f"{rundir}/tune_{i}.dat") for i in range(3)]
        figs = tune_figures([(t, v[0], v[1]) for t, v in pts])
        out.update({k: (round(v,3) if isinstance(v,float) else v) for k,v in figs.items()})
    except Exception as e:  # a run that cannot be measured is reported, never counted as a figure
        out["err"] = str(e)[:80]
        out["ngspice_rc"] = r.returncode
    for line in r.stdout.splitlines():
        if "=" in line and line.split("=")[0].strip() in ("vb_v","rep_v","cm"):
            out[line.split("=")[0].strip()] = round(float(line.split("=")[1].split()[0]),3)
    return out

if __name__ == "__main__":
    p = dict(DEF); p.update(json.loads(sys.argv[1]))
    corners = sys.argv[2].split(",")
    bands = [int(b) for b in sys.argv[3].split(",")]
    tag = sys.argv[4]
    jobs = [(c,b) for c in corners for b in bands]
    with ThreadPoolExecutor(int(os.environ.get("J", "2"))) as ex:
        for o in ex.map(lambda cb: run(p, cb[0], cb[1], tag), jobs):
            print(json.dumps(o), flush=True)
