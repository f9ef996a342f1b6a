* ring oscillator tuning range: a copy of the ring at each band code and vtune point

* Twelve copies of `ring` run together: band codes 0 to 3 (band1 band0 from 0 V for "on" to VDD
* for "off"), each at the low, middle and high vtune point. tune_post.py measures every copy and
* picks the band whose range holds 4.0 GHz with the most to spare, as the band search will.
* Sizes below follow RING in inucell/records.py; change them together.

.param vsw = 0.7
.param vtlow = 0.2
.param vtmid = {vdd/2}
.param vthigh = {vdd - 0.2}

* supply and enable
Vdd VDD 0 {vdd}
Ven en 0 pulse(0 {vdd} 0.3n 20p 20p 2.8n 20n)

* swing-tracking tail bias: a replica of one stage's load, switch and tail; the stand-in for
* the current reference until `iref` exists (an ideal amplifier, in the bench only)
xrload VDD rep 0 rppd w=1u l=0.7u
xrsw rep VDD repm 0 sg13_lv_nmos w=60u l=0.13u ng=6
xrtail repm vb 0 0 sg13_lv_nmos w=60u l=0.26u ng=6
Bamp vbi 0 V = max(0, min({vdd}, 200*(v(rep) - ({vdd} - {vsw}))))
Rfilt vbi vbf 1k
Cfilt vbf 0 1p
Rout vbf vb 1k
Cout vb 0 50p

* vtune points
Vt0 vt0 0 {vtlow}
Vt1 vt1 0 {vtmid}
Vt2 vt2 0 {vthigh}

* band codes: bit k at 0 V adds its capacitors, at VDD removes them
Vlo blo 0 0
Vhi bhi 0 {vdd}

* driver first-stage input (8 um pair, 390 ohm loads, 1 mA class tail) on each ring's outputs
.subckt driver_input VDD VSS en vb inp inn
xa dn inp s VSS sg13_lv_nmos w=8u l=0.13u ng=2
xb dp inn s VSS sg13_lv_nmos w=8u l=0.13u ng=2
Ra VDD dn 390
Rb VDD dp 390
xsw s en t VSS sg13_lv_nmos w=20u l=0.13u ng=4
xtail t vb VSS VSS sg13_lv_nmos w=20u l=0.26u ng=4
.ends

* band 0: band1 band0 = 0 0
xdut00 VDD 0 en vt0 blo blo vb outp00 outn00 ring
xdut01 VDD 0 en vt1 blo blo vb outp01 outn01 ring
xdut02 VDD 0 en vt2 blo blo vb outp02 outn02 ring
xload00 VDD 0 en vb outp00 outn00 driver_input
xload01 VDD 0 en vb outp01 outn01 driver_input
xload02 VDD 0 en vb outp02 outn02 driver_input

* band 1: band1 band0 = 0 1
xdut10 VDD 0 en vt0 bhi blo vb outp10 outn10 ring
xdut11 VDD 0 en vt1 bhi blo vb outp11 outn11 ring
xdut12 VDD 0 en vt2 bhi blo vb outp12 outn12 ring
xload10 VDD 0 en vb outp10 outn10 driver_input
xload11 VDD 0 en vb outp11 outn11 driver_input
xload12 VDD 0 en vb outp12 outn12 driver_input

* band 2: band1 band0 = 1 0
xdut20 VDD 0 en vt0 blo bhi vb outp20 outn20 ring
xdut21 VDD 0 en vt1 blo bhi vb outp21 outn21 ring
xdut22 VDD 0 en vt2 blo bhi vb outp22 outn22 ring
xload20 VDD 0 en vb outp20 outn20 driver_input
xload21 VDD 0 en vb outp21 outn21 driver_input
xload22 VDD 0 en vb outp22 outn22 driver_input

* band 3: band1 band0 = 1 1
xdut30 VDD 0 en vt0 bhi bhi vb outp30 outn30 ring
xdut31 VDD 0 en vt1 bhi bhi vb outp31 outn31 ring
xdut32 VDD 0 en vt2 bhi bhi vb outp32 outn32 ring
xload30 VDD 0 en vb outp30 outn30 driver_input
xload31 VDD 0 en vb outp31 outn31 driver_input
xload32 VDD 0 en vb outp32 outn32 driver_input

.options method=gear rshunt=1e9

.control
set num_threads=1
tran 1p 3.3n 0 2p
wrdata tune_0_0.dat v(outp00)-v(outn00) v(en)
wrdata tune_0_1.dat v(outp01)-v(outn01) v(en)
wrdata tune_0_2.dat v(outp02)-v(outn02) v(en)
wrdata tune_1_0.dat v(outp10)-v(outn10) v(en)
wrdata tune_1_1.dat v(outp11)-v(outn11) v(en)
wrdata tune_1_2.dat v(outp12)-v(outn12) v(en)
wrdata tune_2_0.dat v(outp20)-v(outn20) v(en)
wrdata tune_2_1.dat v(outp21)-v(outn21) v(en)
wrdata tune_2_2.dat v(outp22)-v(outn22) v(en)
wrdata tune_3_0.dat v(outp30)-v(outn30) v(en)
wrdata tune_3_1.dat v(outp31)-v(outn31) v(en)
wrdata tune_3_2.dat v(outp32)-v(outn32) v(en)
meas tran vb_v find v(vb) at=2n
meas tran vrep_v find v(rep) at=2n
.endc
.end
