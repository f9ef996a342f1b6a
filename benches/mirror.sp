* current mirror matching: output current over twice the input current at equal drain voltages

* A VCVS holds the output drain at the input drain's voltage, so that the figure carries no
* channel-length modulation. The 0 V sources sense both currents into the cell.
.param iref = 50u

* input current, drawn from the supply
Vdd vdd 0 {vdd}
Iref vdd feed {iref}
Vin feed iin 0

* output drain copying v(iin)
Ecopy copy 0 iin 0 1
Vout copy iout 0

xdut iin iout 0 mirror

.control
set num_threads=1
op
let err_pct = 100*(i(vout)/(2*i(vin)) - 1)
let iin_ua = 1e6*i(vin)
let iout_ua = 1e6*i(vout)
let in_drain_v = v(iin)
let out_drain_v = v(iout)
print err_pct
print iin_ua
print iout_ua
print in_drain_v
print out_drain_v
.endc
.end
