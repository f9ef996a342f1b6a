* ring oscillator tuning range: a copy of the ring at each band code and vtune point

* Twelve copies of `ring` run together: band codes 0 to 3 (band1 band0 from 0 V for "on" to VDD
* for "off"), each at the low, middle and high vtune point. tune_post.py measures every copy and
* picks the band whose range holds 4.0 GHz with the most to spare, as the band search will.
* Each copy has its own supply, its own replica amplifier and its own load, so no copy's kick at
* enable reaches another. The load's sizes follow RING in inucell/records.py; change them together.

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

* driver first stage: a quarter of a ring stage (pair and tail), DC-coupled, loads of four ring
* loads in series, tail gate switched between vb and 0 V like the ring's
.subckt driver_input VDD VSS en vb inp inn
xa dn inp s VSS sg13_lv_nmos w=8u l=0.13u ng=2
xb dp inn s VSS sg13_lv_nmos w=8u l=0.13u ng=2
xra1 VDD ra1 VSS rppd w=1u l=1.4u
xra2 ra1 ra2 VSS rppd w=1u l=1.4u
xra3 ra2 ra3 VSS rppd w=1u l=1.4u
xra4 ra3 dn VSS rppd w=1u l=1.4u
xrb1 VDD rb1 VSS rppd w=1u l=1.4u
xrb2 rb1 rb2 VSS rppd w=1u l=1.4u
xrb3 rb2 rb3 VSS rppd w=1u l=1.4u
xrb4 rb3 dp VSS rppd w=1u l=1.4u
xtail s vg VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
xinvp enb en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xinvn enb en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xon vg enb vb VDD sg13_lv_pmos w=5u l=0.13u ng=1
xoff vg enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends

* one copy: ring, its supply, its replica amplifier and its load
.subckt copy en vtune b0 b1 outp outn isup
Vdd vdd 0 {vdd}
Hsup isup 0 Vdd -1
xring vdd 0 en vtune b0 b1 vb vrep outp outn ring
xamp vdd vrep vb replica_amp
Vload vload 0 {vdd}
xload vload 0 en vb outp outn driver_input
.ends

* band 0: band1 band0 = 0 0
xc00 en vt0 blo blo outp00 outn00 i00 copy
xc01 en vt1 blo blo outp01 outn01 i01 copy
xc02 en vt2 blo blo outp02 outn02 i02 copy

* band 1: band1 band0 = 0 1
xc10 en vt0 bhi blo outp10 outn10 i10 copy
xc11 en vt1 bhi blo outp11 outn11 i11 copy
xc12 en vt2 bhi blo outp12 outn12 i12 copy

* band 2: band1 band0 = 1 0
xc20 en vt0 blo bhi outp20 outn20 i20 copy
xc21 en vt1 blo bhi outp21 outn21 i21 copy
xc22 en vt2 blo bhi outp22 outn22 i22 copy

* band 3: band1 band0 = 1 1
xc30 en vt0 bhi bhi outp30 outn30 i30 copy
xc31 en vt1 bhi bhi outp31 outn31 i31 copy
xc32 en vt2 bhi bhi outp32 outn32 i32 copy

.options method=gear rshunt=1e9

.control
set num_threads=1
tran 1p 3.3n 0 2p
wrdata tune_0_0.dat v(outp00)-v(outn00) v(en) v(i00)
wrdata tune_0_1.dat v(outp01)-v(outn01) v(en) v(i01)
wrdata tune_0_2.dat v(outp02)-v(outn02) v(en) v(i02)
wrdata tune_1_0.dat v(outp10)-v(outn10) v(en) v(i10)
wrdata tune_1_1.dat v(outp11)-v(outn11) v(en) v(i11)
wrdata tune_1_2.dat v(outp12)-v(outn12) v(en) v(i12)
wrdata tune_2_0.dat v(outp20)-v(outn20) v(en) v(i20)
wrdata tune_2_1.dat v(outp21)-v(outn21) v(en) v(i21)
wrdata tune_2_2.dat v(outp22)-v(outn22) v(en) v(i22)
wrdata tune_3_0.dat v(outp30)-v(outn30) v(en) v(i30)
wrdata tune_3_1.dat v(outp31)-v(outn31) v(en) v(i31)
wrdata tune_3_2.dat v(outp32)-v(outn32) v(en) v(i32)
meas tran vb_v find v(xc11.vb) at=2n
meas tran vrep_v find v(xc11.vrep) at=2n
.endc
.end
