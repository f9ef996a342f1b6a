Integrator arrays
=================

The envelope and reference integrators draw their capacitors from one array, ``intcap``, and
their charge currents from another, ``intsrc``. The ratio K·t_env/t_ref of the calibration rests on
these two arrays, so each is drawn as one common-centroid block, and the capacitor-weight model
predicts the capacitor ratio from the extracted array.

Capacitor array
---------------

``intcap`` is a ``CapArray`` of 36 cap_cmim units of 10 um x 10 um (151.6 fF each at tt). The
envelope group E (4 units, 606 fF) sits in the centre 2 x 2, and the reference group R (32 units,
4.85 pF, K = 8) surrounds it. One ring of dummy units and a guard ring close the array. Every
bottom plate lies on VSS.

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - ``cref``
     - top plates of R, leaving on a route at the left end of the centre line
   * - ``cenv``
     - top plates of E, leaving on a route at the right end of the centre line
   * - ``VSS``
     - bottom plates, dummies and guard ring

The cell is 108.5 um x 113.5 um (12,306 um² by sign-off), against the design's 8,500 um² (inucell architecture, section Budgets). The unit
pitch of 13 um and the 8 um centre line were widened from 11.8 um and 5.1 um to cut the coupling
that E's route and plate edges add to E (doc/primitives.rst gives the example cell's figures at
each spacing).

The ``intcap`` bench (``benches/intcap.py``) charges one node of the extracted array with an ideal
100 uA from v0 = 0.2 VDD while the other is held at v0, and times the ramp to vref = 0.42 VDD.
It then does the same for the other node. The capacitor-weight model (``read_array`` and
``array_figures`` in ``inucell/sizing.py``) reads the same extracted netlist. It counts each
group's units at the kit's area and perimeter terms (at the corner's cap_carea and temperature),
and adds the wire capacitance to VSS and the coupling between the groups, which counts in both
groups because one node is held while the other ramps. Sign-off runs no bench that no row uses,
so ``make check-arrays`` runs both arrays' benches with ``signoff sim`` at the three corners and
fails when the model and the simulation differ by more than 0.05% of ratio error.

.. list-table:: ``make check-arrays`` at commit 6d85032
   :header-rows: 1

   * - corner
     - E, simulated (fF)
     - R, simulated (fF)
     - K·t_env/t_ref - 1, simulated
     - model
     - step with one R unit removed, model
   * - tt
     - 625.06
     - 4959.8
     - +0.820%
     - +0.831%
     - +3.15% (+2.36% with Cp = 200 fF)
   * - slow
     - 685.24
     - 5441.4
     - +0.745%
     - +0.757%
     - +3.16% (+2.42%)
   * - fast
     - 565.00
     - 4479.2
     - +0.910%
     - +0.920%
     - +3.14% (+2.30%)

The model reads 0.010% to 0.012% higher than the simulation. The difference is the wire resistance
of the two routes, through which the port reaches vref slightly before the plates do. It scales
with the current and vanishes when the wire resistors are shorted.

The array alone leaves E 19.0 fF of wire and coupling (4.75 fF a unit), against 3.46 fF a unit on R. Of that, 5.2 fF
is E's route out through R and the dummies (the same extraction with the route cut back at E's
edge gives E 3.46 fF a unit, as R has). The route is 0.83% of E, over the 0.5% of E that *inucell
architecture*, section "Integrators", leaves unreplicated, and it puts the array's own ratio error at +0.75% to +0.91%, at the top of the
clean-ratio target of -0.2% to +0.8%. The reference integrator therefore owes a K-times replica
of the route, about 40 fF on ``cref``, with the other replicas. With Cp = 200 fF on the envelope
node and its replicas, one missing reference unit still moves the ratio by 2.30% to 2.42%.

Source array
------------

``intsrc`` is a ``SourceArray`` of PMOS sub-units on one gate ``vg``. A sub-unit has two fingers of
9.7 um / 1.3 um, and a unit is four sub-units (77.6 um), sized for gm/I near 9 at the narrow code's
100 uA. The array holds four groups of units. They are the reference unit R, the envelope's
always-on unit E, its three wide-code units W, and the diode G, one unit whose drain is on ``vg``.
G carries the reference current and so sets the shared gate inside the cell, from the same bus as
the units it sets.

The sub-units lie in two rows of twelve, ``WRWEGWWGEWRW`` over ``WEWRGWWGRWEW``. Each row is a
palindrome and each group has as many sub-units in both rows, so every centroid lies on the
centre. The lower row is mirrored, so that both rows' sources drop on Metal1 onto one bus between
them, over an NWell tie strip. Dummy sub-units close both ends of each row, dummy rows lie above
and below on further NWell tie strips, and every dummy has all its terminals on the bus. The gates
and drains of the upper row run in a channel over the guard ring and those of the lower row in one
under it, and both channels' tracks are joined at the left. G's drains land on the ``vg`` tracks
with the gates. The cell is 92.0 um x 62.4 um, 5,742 um² in
``signoff run signoff/pulsegen.toml --only drc,lvs``, which finds DRC and LVS clean.

The bus is a port of its own, ``VDDI``. Feed it on a strap that carries none of the ring's or the
mixer's current, so that no other cell's current drops a voltage across the sources (design
review, finding 47). The guard ring stays on ``VSS``.

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - ``ir``
     - reference unit's drain
   * - ``ie``
     - envelope's always-on unit's drain
   * - ``iw``
     - envelope's three wide-code units' drains, switched in the envelope cell
   * - ``vg``
     - shared gate and the diode's drain, which takes the reference current
   * - ``VDDI``
     - sources of every group and of the diode, NWell ties and dummies
   * - ``VSS``
     - guard ring

``benches/intsrc.sp`` sinks 100 uA out of ``vg``, which the diode carries, feeds ``VDDI`` from
VDD and holds every drain at the mid-ramp voltage of 0.31 VDD, then at vref (0.42 VDD). At
mid-ramp it reads the envelope unit's gm/I from a small current into ``vg`` at 1 kHz, and each
drain's capacitance from the imaginary part of its current with 1 V AC on its drain source at
500 MHz.

.. list-table:: ``make check-arrays`` at commit 2d9ef43
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - reference against envelope unit, mid-ramp
     - +0.0008%
     - +0.0006%
     - +0.0011%
   * - reference against envelope unit, vref
     - +0.0008%
     - +0.0006%
     - +0.0011%
   * - wide units against three envelope units
     - +0.0058%
     - +0.0037%
     - +0.0077%
   * - envelope unit's current
     - 101.51 uA
     - 100.89 uA
     - 102.46 uA
   * - ``vg``
     - 0.652 V
     - 0.516 V
     - 0.811 V
   * - envelope unit's gm/I
     - 8.87 /V
     - 7.40 /V
     - 10.20 /V
   * - envelope unit's drain capacitance
     - 86.9 fF
     - 88.3 fF
     - 85.6 fF
   * - wide units' drain capacitance
     - 173.4 fF
     - 177.9 fF
     - 169.6 fF

Drain capacitance
~~~~~~~~~~~~~~~~~

The envelope unit's drain capacitance counts in the envelope node's Cp, and the wide units' in the
wide code. ``studies/drain_capacitance.py`` takes it by a second route on the extracted array at
tt. It ramps one drain source from v0 to vref while the other drains hold mid-ramp, and divides
the charge that the ramp delivers beyond the DC current's by the ramp's height. The 0.25 ns ramp is
compared with the bench, and the study fails when the two differ by more than 10%.

.. list-table:: ``python3 studies/drain_capacitance.py`` at commit 2d9ef43
   :header-rows: 1

   * - drain source
     - E
     - W
   * - AC at 500 MHz (bench)
     - 86.87 fF
     - 173.44 fF
   * - ramp of 0.25 ns
     - 86.69 fF (+0.21%)
     - 178.95 fF (-3.08%)
   * - ramp of 2 ns, the narrow code's
     - 92.43 fF
     - 234.65 fF
   * - ramp of 16 ns, the reference integrator's
     - 110.35 fF
     - 429.53 fF

A slower ramp reads more because the drain's swing moves the shared gate through Cgd, and the
diode pulls the gate back over a few nanoseconds, which changes the unit's current during the
ramp. Below about 100 MHz the AC figure rises the same way, so the bench takes it at 500 MHz, where
it is flat with frequency. Count 92 fF for the envelope unit in the narrow code's Cp. The
reference unit's drain adds 110 fF to the reference node over its longer ramp.

Mismatch
~~~~~~~~

``make check-arrays`` also runs the bench over 30 fixed-seed mismatch samples at tt
(``signoff sim signoff/pulsegen.toml intsrc --corner tt --samples 30``), and
``inucell/checks/mismatch.py`` takes the sample sigma (n - 1) of both ratio figures over the 30
logs. The check fails when a log is missing, unreadable or without its figures, or when fewer than
30 samples are found. It also fails when the open list disagrees with the larger sigma. Over the
design's 0.3% share of the ratio budget, the row ``target:intsrc:mismatch`` must stand in
``signoff/pending``, and at or under it the row must not.

``studies/source_mismatch.py`` runs the same seeds on the extracted array and predicts the sigma
by a second route. A schematic pair of lone sub-units runs at the drain voltage of the bench and
at the gate voltage that the array's diode gave at the same seed, and its ratio sigma over two,
for four sub-units a unit, is the unit's.

.. list-table:: Mismatch at tt over seeds 1 to 30, at commit 2d9ef43
   :header-rows: 1

   * - figure
     - value
     - run
   * - reference against envelope unit, sigma
     - 0.225%
     - ``make check-arrays`` and ``python3 studies/source_mismatch.py``
   * - wide units against three envelope units, sigma
     - 0.205%
     - ``make check-arrays`` and ``python3 studies/source_mismatch.py``
   * - reference against envelope unit, mean
     - +0.025%
     - ``python3 studies/source_mismatch.py``
   * - lone sub-unit pair, sigma
     - 0.479%
     - ``python3 studies/source_mismatch.py``
   * - reference against envelope unit, sigma predicted from the lone pair
     - 0.240%
     - ``python3 studies/source_mismatch.py``
   * - the design's share of the ratio budget
     - 0.3%
     -

The array meets its share, and the prediction lies within 7% of the array's figure, so
``target:intsrc:mismatch`` has left the open list.
