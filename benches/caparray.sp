* cap array matching: each group's capacitance from its AC current at 1 MHz, with the other group and VSS at ground

* unit counts a = 4 and b = 12, as CAPARRAY in inucell/records.py draws them
* one copy drives ca, the other cb, both at the integrators' mid-ramp bias of 0.31 VDD; the ports are cb ca VSS
Vsa sa 0 dc {0.31*vdd} ac 1
xa 0 sa 0 caparray
Vsb sb 0 dc {0.31*vdd} ac 1
xb sb 0 0 caparray

.control
set num_threads=1
ac lin 1 1e6 1e6
let ca_ff = abs(imag(i(vsa)))/(2*pi*1e6)*1e15
let cb_ff = abs(imag(i(vsb)))/(2*pi*1e6)*1e15
let err_pct = 100*((cb_ff/ca_ff)/(12/4) - 1)
let unit_a_ff = ca_ff/4
let unit_b_ff = cb_ff/12
print err_pct
print ca_ff
print cb_ff
print unit_a_ff
print unit_b_ff
.endc
.end
