* integrators' comparator at three ramp slopes
.param s = {0.22*vdd/2n}
.param tfall = 2n
.param tstart = 3n
.param tstop = 21.5n

* auto-zero until tfall, then ramp inp from v0 1 ns later: the plate must have moved to inp while the integrator is still in reset
Vdd vdd 0 {vdd}
Vref inn 0 {0.42*vdd}
Vrst rst 0 pwl(0 {vdd} {tfall} {vdd} {tfall+20p} 0)

* the narrow code's slope s, the reference's s/8 and the wide code's 4s, each on a copy of its own
Vs ins 0 pwl(0 {0.2*vdd} {tstart} {0.2*vdd} {tstop} {0.2*vdd+s*(tstop-tstart)})
Vs8 ins8 0 pwl(0 {0.2*vdd} {tstart} {0.2*vdd} {tstop} {0.2*vdd+s/8*(tstop-tstart)})
Vs4 ins4 0 pwl(0 {0.2*vdd} {tstart} {0.2*vdd} {tstart+1.5n} {0.2*vdd+4*s*1.5n} {tstop} {0.2*vdd+4*s*1.5n})

* ports inp inn out rst VDD VSS
xs ins inn outs rst vdd 0 comparator
xs8 ins8 inn outs8 rst vdd 0 comparator
xs4 ins4 inn outs4 rst vdd 0 comparator

.control
set num_threads=1

* the control block takes numbers, not parameters: 3n is tstart, 21.5n tstop, 1.5n to 2n the
* last half nanosecond before tfall
tran 1p 21.5n

* delays from the input's crossing of vref to out at VDD/2
meas tran cross_s when v(ins)=v(inn) rise=1 td=3n
meas tran cross_s8 when v(ins8)=v(inn) rise=1 td=3n
meas tran cross_4s when v(ins4)=v(inn) rise=1 td=3n
meas tran trip_s when v(outs)=v(vdd)/2 rise=1 td=3n
meas tran trip_s8 when v(outs8)=v(vdd)/2 rise=1 td=3n
meas tran trip_4s when v(outs4)=v(vdd)/2 rise=1 td=3n
let td_s_ps = 1e12*(trip_s - cross_s)
let td_s8_ps = 1e12*(trip_s8 - cross_s8)
let td_4s_ps = 1e12*(trip_4s - cross_4s)
print td_s_ps
print td_s8_ps
print td_4s_ps
let fixed_ps = (8*td_s_ps - td_s8_ps)/7
print fixed_ps

* trip points over vref: the reference's for the offset, the wide code's ramp at the trip for the overshoot
meas tran vin_s8 find v(ins8) at=trip_s8
meas tran vin_s find v(ins) at=trip_s
meas tran vin_4s find v(ins4) at=trip_4s
let trip_s8_mv = 1000*(vin_s8 - v(inn)[0])
let trip_s_mv = 1000*(vin_s - v(inn)[0])
let overshoot_mv = 1000*(vin_4s - v(inn)[0])
print trip_s8_mv
print trip_s_mv
print overshoot_mv

* charge the narrow ramp draws from the node between v0 and vref, over vref - v0
meas tran qin integ i(vs) from=3n to=cross_s
let cin_ff = -1e15*qin/(0.22*v(vdd)[0])
print cin_ff

* supply current of one copy while auto-zeroing
meas tran iaz avg i(vdd) from=1.5n to=2n
let iaz_ua = -1e6*iaz/3
print iaz_ua
.endc
.end
