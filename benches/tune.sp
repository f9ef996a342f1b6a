* ring oscillator tuning range: three copies at the low, middle and high vtune points

.param vsw = 0.5
.param vtlow = 0.2
.param vtmid = {vdd/2}
.param vthigh = {vdd - 0.2}

* supply and enable
Vdd VDD 0 {vdd}
Ven en 0 pulse(0 {vdd} 0.5n 20p 20p 4.5n 20n)

* swing-tracking tail bias: a replica of one stage's tail, switch and load
xrload VDD rep 0 rppd w=1u l=2u
xrsw rep VDD repm 0 sg13_lv_nmos w=20u l=0.13u ng=4
xrtail repm vb 0 0 sg13_lv_nmos w=20u l=0.26u ng=4
Bamp vbi 0 V = max(0, min({vdd}, 200*(v(rep) - ({vdd} - {vsw}))))
Rfilt vbi vb 1k
Cfilt vb 0 1p

* three rings, one at each vtune point
Vt0 vt0 0 {vtlow}
Vt1 vt1 0 {vtmid}
Vt2 vt2 0 {vthigh}
xdut0 VDD 0 en vt0 vb outp0 outn0 ring
xdut1 VDD 0 en vt1 vb outp1 outn1 ring
xdut2 VDD 0 en vt2 vb outp2 outn2 ring

* driver first-stage input on each ring's outputs
.subckt driver_input VDD VSS en vb inp inn
xa dn inp s VSS sg13_lv_nmos w=16u l=0.13u ng=4
xb dp inn s VSS sg13_lv_nmos w=16u l=0.13u ng=4
Ra VDD dn 390
Rb VDD dp 390
xsw s en t VSS sg13_lv_nmos w=20u l=0.13u ng=4
xtail t vb VSS VSS sg13_lv_nmos w=20u l=0.26u ng=4
.ends
xload0 VDD 0 en vb outp0 outn0 driver_input
xload1 VDD 0 en vb outp1 outn1 driver_input
xload2 VDD 0 en vb outp2 outn2 driver_input

.control
set num_threads=1
tran 1p 5.5n 0 1p
wrdata tune_0.dat v(outp0)-v(outn0) v(en)
wrdata tune_1.dat v(outp1)-v(outn1) v(en)
wrdata tune_2.dat v(outp2)-v(outn2) v(en)
meas tran vb_v find v(vb) at=3n
meas tran vrep_v find v(rep) at=3n
.endc
.end
