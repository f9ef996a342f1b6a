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

Both rows are met at every corner (limits of plus or minus 1% and 1 mV). The offset hardly moves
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
drawn GDS and never the generator. MOS devices and their nets are extracted with KLayout's
LayoutToNetlist, one device a gate finger, named by the pin texts. A guard ring is a merged
polygon of Activ and pSD outside NWell, closed when it has a hole. A cell passes when:

* every MOS device lies in the hole of a closed ring, and no p+ shape without a hole spans a
  device;
* in every innermost ring whose working devices form two or more groups (by gate net and
  source and drain nets), the group centroids, weighted by gate area, coincide within one 5 nm
  grid step in x and in y;
* in such a ring, every working device has a dummy above and below it in its column, and the end
  devices of every row have a dummy beside them;
* the port names of the hdl21 module, of the netlist's ``.SUBCKT`` line and of the pin texts in the
  GDS are the same.

On the drawn cells the check finds one closed ring and one matched array in ``diffpair`` and in
``mirror``, with a centroid offset of 0 nm, and three arrays inside the outer ring of ``ring``.
``tests/test_check_layout.py`` holds its counts of rings and dummies against a second count made
with plain region operations and against the counts from the patterns (14 dummy units and one
ring in ``diffpair``, 18 and one in ``mirror``).

Devices in a ring that holds other rings, such as the outer ring of ``ring``, are checked for lying
in a closed ring, and no dummy may lie there, because dummies belong to a matched array and every
array has its own ring. A pair group whose own ring is deleted inside ``ring`` fails by its
dummies. Its centroids and dummy sides are then not checked, because its devices are no longer
told apart from the other devices of the outer ring.

The planted fault "guard ring deleted" (``tests/faults/guard_ring_deleted.patch``) clears the
mirror ring's diffusion and implant. It is a ``[[fault]]`` of ``signoff/primitives.toml`` whose
command, ``make check-layout``, must print "mirror: no closed guard ring".
