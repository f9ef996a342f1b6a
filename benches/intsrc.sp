* integrator source array: each output's current at equal drain voltages, on a gate from a kit diode

* A kit PMOS diode of one unit (four 9 um / 0.6 um fingers) carries 100 uA, the narrow code's
* charge current, and sets the shared gate. Every drain is held at the mid-ramp voltage of 0.31 VDD
* by a 0 V source that senses its current, and then at vref (0.42 VDD), the top of the ramp.
.param iunit = 100u

Vdd vdd 0 {vdd}
Iref vg 0 {iunit}
xdiode vg vg vdd vdd sg13_lv_pmos w=36u l=0.6u ng=4
Vdrain dr 0 {0.31*vdd}
Vir dr ir 0
Vie dr ie 0
Viw dr iw 0

* ports ir ie iw vg VDD VSS
xdut ir ie iw vg vdd 0 intsrc

.control
set num_threads=1
op
let ir_ua = -1e6*i(vir)
let ie_ua = -1e6*i(vie)
let iw_ua = -1e6*i(viw)
let ratio_err_pct = 100*(ir_ua/ie_ua - 1)
let wide_err_pct = 100*(iw_ua/(3*ie_ua) - 1)
let vg_v = v(vg)
print ratio_err_pct
print wide_err_pct
print ir_ua
print ie_ua
print iw_ua
print vg_v
alter Vdrain dc = 0.42*$&vdd
op
let top_ratio_err_pct = 100*(i(vir)/i(vie) - 1)
let top_ie_ua = -1e6*i(vie)
print top_ratio_err_pct
print top_ie_ua
.endc
.end
