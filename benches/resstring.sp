* resistor string matching: each segment's resistance from its drop, the string across VDD as the
* integrators' level divider is, and the middle tap sensed with no current

* unit counts a = 2 and b = 4, as RESSTRING in inucell/records.py draws them
* ports ta tm tb VSS; a 0 V source at tb senses the string's current
Vdd ta 0 {vdd}
Vtb tb 0 0
xdut ta tm tb 0 resstring

.control
set num_threads=1
op
let ra_ohm = (v(ta) - v(tm))/i(vtb)
let rb_ohm = v(tm)/i(vtb)
let err_pct = 100*((rb_ohm/ra_ohm)/(4/2) - 1)
let unit_a_ohm = ra_ohm/2
let unit_b_ohm = rb_ohm/4
let string_ma = 1e3*i(vtb)
print err_pct
print ra_ohm
print rb_ohm
print unit_a_ohm
print unit_b_ohm
print string_ma
.endc
.end
