* differential pair offset: the input that balances the outputs on matched ideal loads

* 100 uA a side (12.5 uA/um) keeps the pair in moderate inversion. At 1.08 V and 125 C the
* 0.85 V input common mode then leaves the tail node at 0.26 V, above the 0.19 V Vdsat that a
* drawn 16 um / 0.13 um tail would need, and the 3 kohm loads hold the outputs at VDD - 0.3 V,
* with the pair's Vds of 0.52 V well over its own 0.19 V.
.param itail = 200u
.param rload = 3k
.param vcm = 0.85

Vdd vdd 0 {vdd}
Itail tail 0 {itail}
Rp vdd outp {rload}
Rn vdd outn {rload}

* inputs at vcm +- vid/2
Vcm cm 0 {vcm}
Vid vid 0 0
Ep inp cm vid 0 0.5
En inn cm vid 0 -0.5

xdut inp inn outp outn tail 0 diffpair

* The offset is positive when inp must sit above inn to balance the outputs. The sweep steps by
* 10 uV and meas interpolates between steps.
.control
set num_threads=1
dc Vid -20m 20m 10u
meas dc vid_at_balance when v(outp)=v(outn)
meas dc tail_v find v(tail) when v(outp)=v(outn)
meas dc out_v find v(outp) when v(outp)=v(outn)
let offset_mv = 1e3*vid_at_balance
print offset_mv
.endc
.end
