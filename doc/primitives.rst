Primitives
==========

The primitive library draws matched devices as one-row common-centroid arrays. Every array has
dummy units at both ends of its row, dummy rows above and below it, and a closed p+ guard ring on
VSS. A dummy has its gate, source and drain on one Metal1 sheet tied to the ring. Each primitive
has a record in ``inucell/records.py``, an hdl21 generator in ``inucell/circuits``, a committed
netlist in ``netlist/`` and a layout generator in ``inucell/layout/cells.py``, and an example
cell in ``signoff/primitives.toml`` that is extracted with wire resistance.

Current mirror
--------------

``CurrentMirror`` is an NMOS 1:ratio mirror built from one unit transistor. The input (diode)
side has ``input_units`` units and the output side ``ratio`` times as many. Every unit's source
is on VSS and every gate on ``iin``. The units are placed in one row by ``mirror_pattern``, a
palindrome that spreads each group's units evenly over both halves, so that both groups share
one centroid. At most one of the two unit counts may be odd, because the odd unit must sit in the
middle.

.. list-table::
   :header-rows: 1

   * - field
     - example cell ``mirror``
     - rule
   * - ``unit``
     - NMOS 2 um / 0.5 um, 2 fingers
     - a ``Mos`` record
   * - ``ratio``
     - 2
     - 1 to 32
   * - ``input_units``
     - 2 (so 4 output units, row ``BABBAB``)
     - 1 to 32, and the output side as one device at most 100 fingers
   * - ``current_ua``
     - 50 uA into ``iin``
     - over 0, up to 5000 uA
   * - ``ring``
     - 0.5 um wide, 0.8 um gap
     - a ``GuardRing`` record

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - ``iin``
     - input current, into the diode side's drains and every gate
   * - ``iout``
     - output current
   * - ``VSS``
     - sources, bulk and guard ring

The sources rise on Metal3 stubs to one Metal2 track in the channel above the ring. The track is
tied to the ring at both top corners, so the row's source drop is symmetric about the centre of the
row. The ring's bottom side carries a Metal2 strap for the ground return. The example cell is
36.1 um x 13.6 um.

Capacitor array
---------------

``CapArray`` places two groups of cap_cmim units in one common-centroid array. Every bottom plate
lies on one Metal5 sheet on VSS, so the array is a pair of capacitors to ground. The pattern gives
the rows of letters, top row first. It must have an even number of rows, because the rows pair up
about a centre line along which the groups leave the array: the first group's route runs to the
left edge, the second group's to the right edge. Each group's top plates are joined on TopMetal1
by bridges between neighbours of the group, never across the centre line, and each route is the
shortest one from its edge that reaches every unit of its group through those bridges. A ring of
dummy units (both plates on VSS, the top plate dropped onto the sheet through a TopVia1) closes
the array on all sides, inside a guard ring that is joined to both halves of the sheet.

.. list-table::
   :header-rows: 1

   * - field
     - example cell ``caparray``
     - rule
   * - ``unit``
     - cap_cmim 10 um x 10 um (151.6 fF typical)
     - a ``Cmim`` record, 1.14 um (Mim.a) to 70 um a side, on the 5 nm grid
   * - ``groups``
     - ``("B", "cb", 12)``, ``("A", "ca", 4)``
     - exactly two (letter, net, units); letters are capitals other than D, nets are not VSS
   * - ``pattern``
     - ``centre_pattern(4, 4, "A", "B", 2, 2)``: A in the centre 2 x 2, B around it
     - rectangular, even rows, each group's centroid on the array's centre, every unit joined to its route, at most 144 units
   * - ``dummies``
     - 1
     - rings of dummy units, 1 to 3
   * - ``ring``
     - 0.5 um wide, 0.8 um gap
     - a ``GuardRing`` record

The ports are the two group nets, in the order of ``groups``, and ``VSS``. The MIM edges are 3.0 um
apart and 8.0 um apart at the centre line. The spacing is wide because each plate edge that faces
another group's plate, and each micrometre of route, adds capacitance that is not in proportion to
the units. The centre group's route crosses the other group and the dummy ring, so it costs the
centre group more per unit than the outer group pays. The example cell is 82.5 um x 87.5 um.

Resistor string
---------------

``ResistorString`` places segments of rppd units in one common-centroid row. The segments are in
series along the string, segment i running from tap i to tap i + 1, and the units of a segment are
in series (``series = True``) or in parallel. Every unit's ends rise through equal stacks of cuts
to Metal3 stubs and Metal2 tracks, in a channel over the guard ring for the top ends and one under
it for the bottom ends. Each unit therefore carries the same link resistance, and the ratio
follows the unit counts. A series segment chains its units alternately through their top and
bottom ends, and the next segment starts on the side where the last one ended. Dummy units close
both ends of the row, dummy rows lie above and below it, and every dummy has both ends on VSS.

.. list-table::
   :header-rows: 1

   * - field
     - example cell ``resstring``
     - rule
   * - ``unit``
     - rppd 1 um x 4 um (1104 ohm)
     - an ``Rppd`` record
   * - ``segments``
     - ``("A", 2)``, ``("B", 4)``
     - 1 to 8 (letter, units)
   * - ``taps``
     - ``ta``, ``tm``, ``tb``
     - one net more than there are segments, all different, none VSS
   * - ``pattern``
     - ``BABBAB`` (``mirror_pattern(2, 4)``)
     - one row, each segment's centroid on the row's centre, at most 144 units
   * - ``series``
     - true
     - true or false
   * - ``dummies``
     - 1
     - dummy units at each end of the row, 1 to 4
   * - ``ring``
     - 0.5 um wide, 0.8 um gap
     - a ``GuardRing`` record

The ports are the taps and ``VSS``. The example cell is 19.6 um x 24.0 um.

Matching after extraction
-------------------------

The benches hold the systematic matching that the layout leaves after extraction with wire
resistance, with no mismatch. ``benches/mirror.sp`` drives 50 uA into ``iin`` from the supply and
holds ``iout`` at the voltage of ``iin`` with a controlled source, so that the figure carries no
channel-length modulation. ``err_pct`` is the output current over twice the input current, less
one. ``benches/diffpair.sp`` biases the pair with an ideal 200 uA tail, 3 kohm loads and a 0.85 V
input common mode, and sweeps the differential input in 10 uV steps. ``offset_mv`` is the input
at which the outputs are equal, positive when ``inp`` must sit above ``inn``.

.. list-table:: ``signoff sim signoff/primitives.toml BENCH --corner C`` at commit e49d883
   :header-rows: 1

   * - corner
     - ``mirror_err_pct``, extracted
     - schematic
     - ``diffpair_offset_mv``, extracted
     - schematic
   * - tt
     - +0.0197%
     - -0.00003%
     - -0.0533 mV
     - 0.0000 mV
   * - slow
     - +0.0150%
     - -0.00001%
     - -0.0532 mV
     - 0.0000 mV
   * - fast
     - +0.0238%
     - -0.00005%
     - -0.0534 mV
     - 0.0000 mV

Both rows are met at every corner (limits of plus or minus 1% and 1 mV).

``benches/caparray.sp`` drives each group's net of one copy of the cell with 1 V of AC at 1 MHz on
a DC bias of 0.31 VDD, the integrators' mid-ramp level, with the other group and VSS at ground.
A group's capacitance is its current over the angular frequency. ``err_pct`` is the ratio of the
two groups over the ratio of their unit counts, less one. ``benches/resstring.sp`` puts the string
across VDD, as the integrators' level divider is, and senses the middle tap, which carries no
current. ``err_pct`` is the ratio of the segment resistances over the ratio of their unit counts,
less one.

.. list-table:: ``signoff sim signoff/primitives.toml caparray resstring`` at commit 6d85032
   :header-rows: 1

   * - corner
     - ``caparray_err_pct``
     - ``ca_ff``, ``cb_ff``
     - ``resstring_err_pct``
     - ``ra_ohm``, ``rb_ohm``
   * - tt
     - -0.344%
     - 623.8, 1865.0
     - -0.095%
     - 2267.2, 4530.1
   * - slow
     - -0.314%
     - 684.1, 2045.7
     - -0.086%
     - 2507.7, 5011.2
   * - fast
     - -0.381%
     - 563.7, 1684.6
     - -0.105%
     - 2051.7, 4099.1

Both rows are met at every corner (limits of plus or minus 0.5%). The capacitor array's error is
the centre group's route and its plates' coupling to the outer group, which count in both groups'
capacitance when the other group is held. At a MIM spacing of 1.8 um and a centre line of 5.1 um
the same example read -0.71% to -0.79%, at 1.8 um and 8.0 um -0.39% to -0.47%, and at 3.4 um and
8.0 um -0.29% to -0.36% (extractions of this commit's generator with those two spacings changed).
The resistor string's error is the few ohms of track between the taps' stubs.

``studies/array_check.py`` holds each bench figure at tt against a calculation from the unit
counts. A capacitor group is its units at the kit's area and perimeter terms plus the wire and
coupling capacitance that the extraction gives its net. A resistor segment is its units at the
PCell's 260 ohm a square and 35 ohm um a head, plus the drawn links, which are three landings of
two 9 ohm cuts at each end of every unit (27 ohm a unit). ``tests/test_array_check.py`` holds the
calculation to worked values and to its limit of 1%, which a factor of 2 or a swapped group exceeds.

.. list-table:: ``python3 studies/array_check.py`` at commit 6d85032, tt
   :header-rows: 1

   * - figure
     - bench
     - calculation
     - difference
   * - ``ca_ff``
     - 623.8
     - 623.8
     - +0.000%
   * - ``cb_ff``
     - 1865
     - 1865
     - +0.000%
   * - ``ra_ohm``
     - 2267
     - 2262
     - +0.248%
   * - ``rb_ohm``
     - 4530
     - 4523
     - +0.153% The offset hardly moves
with the corner, because it is the difference of the two sides' source wiring times a fixed tail
current, and the extracted wiring does not change with the corner.

Each figure is held against a second simulation by ``studies/matching_check.py``, which
``tests/test_matching_check.py`` runs at tt. It extracts the cell, reduces the extracted resistor
network exactly onto every unit's drain, gate and source and the ports
(``inucell/measure/wiring.py``), and simulates the schematic's units with that reduced network,
computing the figure in Python from the currents. The mirror reads +0.019730% on both routes and
the pair -0.053267 mV against -0.053264 mV. The test passes when the two agree within a ratio of
1.1 with the same sign, so a factor of 2 or a swapped sense fails it. A cruder route, with every
terminal given only its own resistance to its port, reads 0.0006% and +0.004 mV, because the
shared pieces of the source track carry both groups' currents.

Layout check
------------

``make check-layout`` runs ``inucell/checks/layout.py`` on every cell in ``CELLS``. It reads the
drawn GDS and never the generator. Devices and their nets are extracted with KLayout's
LayoutToNetlist and named by the pin texts. A MOS device is one gate finger. A capacitor is one
MIM polygon, with its top plate on TopMetal1 and its bottom plate on the Metal5 under it, the two
joined only by a TopVia1 outside the MIM. A resistor is one rppd body (poly under SalBlock and
pSD), cut out of the poly so that its two heads meet only through it. A device is a dummy when
all its terminals share one net. A guard ring is a merged polygon of Activ and pSD outside NWell,
closed when it has a hole. A cell passes when:

* every device lies in the hole of a closed ring, and no p+ shape without a hole spans a device;
* in every innermost ring whose working devices of one kind form two or more groups, the group
  centroids coincide within one 5 nm grid step in x and in y (MOS grouped by gate net and source
  and drain nets and weighted by gate area, capacitors by top-plate net and weighted by MIM area,
  resistors by segment and weighted by body area);
* in such a ring, every working device has a dummy of its own kind above and below it in its
  column, and the end devices of every row have one beside them;
* every MIM polygon and resistor body forms a device, and a netlist with MOS, cap_cmim or rppd
  instances has such devices drawn;
* the port names of the hdl21 module, of the netlist's ``.SUBCKT`` line and of the pin texts in the
  GDS are the same.

A resistor segment is read from the geometry alone. A net without a pin text that joins exactly
two working rppd terminals and nothing else lies inside a segment, units linked through such nets
form a chain, and chains that end on the same two nets form one group, so that parallel units
between two taps form one group too.

On the drawn cells the check finds one closed ring and one matched array in ``diffpair``,
``mirror``, ``caparray``, ``resstring``, ``intcap`` and ``intsrc``, with a centroid offset of 0 nm in
each, and three arrays inside the outer ring of ``ring``. ``tests/test_check_layout.py`` holds its
counts of rings, units and dummies against a second count made with plain region operations and
against the counts from the patterns, and moves, deletes and renames units, dummies, rings and
labels in copies of the cells to show each rule failing.

Devices in a ring that holds other rings, such as the outer ring of ``ring``, are checked for lying
in a closed ring, and no dummy may lie there, because dummies belong to a matched array and every
array has its own ring. A pair group whose own ring is deleted inside ``ring`` fails by its
dummies. Its centroids and dummy sides are then not checked, because its devices are no longer
told apart from the other devices of the outer ring.

The planted fault "guard ring deleted" clears a ring's diffusion and implant. It runs on the
mirror (``tests/faults/guard_ring_deleted.patch``, a ``[[fault]]`` of ``signoff/primitives.toml``)
and on ``intcap`` (``tests/faults/intcap_guard_ring_deleted.patch``, in ``signoff/pulsegen.toml``).
Each fault's command, ``make check-layout``, must print "mirror: no closed guard ring" or "intcap:
no closed guard ring".
