* ring oscillator band search: one copy of the ring a band code, at the middle of vtune

* Four copies of `ring` run together, band codes 0 to 3 (band1 band0 from 0 V for "on" to VDD
* for "off"). benches/tune.py runs this deck first and then the end points of the bands around
* 4.0 GHz from the same subcircuits; benches/startup.py runs it with a 5 ns pulse. Each copy has
* its own supplies, its own replica amplifier and its own switch pair, so no copy's kick at enable
* reaches another.

.param vsw = 0.7
.param vtlow = 0.2
.param vtmid = {vdd/2}
.param vthigh = {vdd - 0.2}

* enable and band codes: bit k at 0 V adds its capacitors, at VDD removes them
Ven en 0 pulse(0 {vdd} 0.3n 20p 20p 2.8n 20n)
Vlo blo 0 0
Vhi bhi 0 {vdd}

* vtune points
Vt0 vt0 0 {vtlow}
Vt1 vt1 0 {vtmid}
Vt2 vt2 0 {vthigh}

* replica amplifier: holds the ring's replica at vsw below VDD (ideal, in the bench only; its
* output capacitor stands for the decoupling that the current reference must give vb_osc)
.subckt replica_amp VDD vrep vb
Bamp out 0 V = max(0, min(v(VDD), 200*(v(vrep) - (v(VDD) - {vsw}))))
Rfilt out mid 1k
Cfilt mid 0 1p
Rout mid vb 1k
Cout vb 0 50p
.ends

* switch pair of the mixer as the driver's load (envelope-path study, attempt B5): 200/0.13 um a
* side, rppd loads and the external 100 ohm, on a 1:8 mirror carrying 3 mA, the tail's peak at
* the slow corner; its diode is fed by an ideal current, in the bench only
.subckt switch_pair VSS gp gn
Vmix vmix 0 {vdd}
Idiode vmix xd 375u
xtd xd xd VSS VSS sg13_lv_nmos w=32u l=0.13u ng=4
xtail0 tail xd VSS VSS sg13_lv_nmos w=32u l=0.13u ng=4
xtail1 tail xd VSS VSS sg13_lv_nmos w=32u l=0.13u ng=4
xtail2 tail xd VSS VSS sg13_lv_nmos w=32u l=0.13u ng=4
xtail3 tail xd VSS VSS sg13_lv_nmos w=32u l=0.13u ng=4
xtail4 tail xd VSS VSS sg13_lv_nmos w=32u l=0.13u ng=4
xtail5 tail xd VSS VSS sg13_lv_nmos w=32u l=0.13u ng=4
xtail6 tail xd VSS VSS sg13_lv_nmos w=32u l=0.13u ng=4
xtail7 tail xd VSS VSS sg13_lv_nmos w=32u l=0.13u ng=4
xswp mn gp tail VSS sg13_lv_nmos w=200u l=0.13u ng=20
xswn mp gn tail VSS sg13_lv_nmos w=200u l=0.13u ng=20
xlp vmix mp VSS rppd w=4u l=1.28u
xln vmix mn VSS rppd w=4u l=1.28u
Rext mp mn 100
.ends

* one copy: ring, its supplies, its replica amplifier and its switch pair
.subckt copy en vtune b0 b1 outp outn lop lon isup idrv
Vdd vdd 0 {vdd}
Hsup isup 0 Vdd -1
Vlo vlo 0 {vdd}
Hdrv idrv 0 Vlo -1
xring vdd 0 en vtune b0 b1 vb vrep outp outn lop lon vlo ring
xamp vdd vrep vb replica_amp
xmix 0 lop lon switch_pair
.ends

* copies: band b at vtune point k is xc<b><k>, with outputs and currents suffixed <b><k>
xc01 en vt1 blo blo outp01 outn01 lop01 lon01 i01 d01 copy
xc11 en vt1 bhi blo outp11 outn11 lop11 lon11 i11 d11 copy
xc21 en vt1 blo bhi outp21 outn21 lop21 lon21 i21 d21 copy
xc31 en vt1 bhi bhi outp31 outn31 lop31 lon31 i31 d31 copy

* KLU solves the extracted copies 2.2 times faster than the default solver, with equal figures
.options method=gear rshunt=1e9 klu

.control
set num_threads=1
tran 1p 3.3n 0 2p
wrdata tune_0_1.dat v(outp01)-v(outn01) v(en) v(i01) v(lop01)-v(lon01) v(lop01)+v(lon01) v(d01)
wrdata tune_1_1.dat v(outp11)-v(outn11) v(en) v(i11) v(lop11)-v(lon11) v(lop11)+v(lon11) v(d11)
wrdata tune_2_1.dat v(outp21)-v(outn21) v(en) v(i21) v(lop21)-v(lon21) v(lop21)+v(lon21) v(d21)
wrdata tune_3_1.dat v(outp31)-v(outn31) v(en) v(i31) v(lop31)-v(lon31) v(lop31)+v(lon31) v(d31)
.endc
.end
