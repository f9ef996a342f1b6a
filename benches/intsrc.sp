* integrator source array on its own gate diode
.param iunit = 100u

* feed VDDI, the array's own supply, and sink the narrow code's charge current through the cell's diode
Vddi vddi 0 {vdd}
Iref vg 0 dc {iunit} ac 0

* hold every drain at mid-ramp (0.31 VDD) through 0 V sources that sense the currents
Vdrain dr 0 {0.31*vdd}
Vir dr ir dc 0 ac 0
Vie dr ie dc 0 ac 0
Viw dr iw dc 0 ac 0

* ports ir ie iw vg VDDI VSS
xdut ir ie iw vg vddi 0 intsrc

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

* repeat at vref, the top of the ramp
alter Vdrain dc = 0.42*$&vddi
op
let top_ratio_err_pct = 100*(i(vir)/i(vie) - 1)
let top_ie_ua = -1e6*i(vie)
print top_ratio_err_pct
print top_ie_ua
alter Vdrain dc = 0.31*$&vddi

* read the envelope unit's gm/I at 1 kHz
alter @iref[acmag] = 1
ac lin 1 1k 1k
let gm_over_i = 1e6*real(i(vie))/real(v(vg))/op1.ie_ua
print gm_over_i

* Take the drain capacitance at 500 MHz, where it is flat with frequency. Below about 100 MHz the
* drain's swing also moves the shared gate through Cgd, and the diode pulls it back in a few ns.
alter @iref[acmag] = 0
alter @vie[acmag] = 1
ac lin 1 500meg 500meg
let cdrain_ff = -1e15*imag(i(vie))/(2*pi*real(frequency))
print cdrain_ff
alter @vie[acmag] = 0
alter @viw[acmag] = 1
ac lin 1 500meg 500meg
let cdrain_wide_ff = -1e15*imag(i(viw))/(2*pi*real(frequency))
print cdrain_wide_ff
.endc
.end
