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

``intsrc`` is a ``SourceArray`` of PMOS sub-units of 9 um / 0.6 um on one gate ``vg``. A unit is
four sub-units (36 um), sized for gm/I near 9 at the narrow code's 100 uA (Vsg 0.56 V at tt in a
schematic sweep). The reference unit R, the envelope's always-on unit E and its three wide-code
units W lie in two rows of ten, ``WRWEWWEWRW`` over ``WEWRWWRWEW``. Each row is a palindrome and
each group has as many sub-units in both rows, so every centroid lies on the centre. The lower row
is mirrored, so that both rows' sources drop on Metal1 onto one VDD bus between them, over an
NWell tie strip, and the sources see one drop. Dummy sub-units close both ends of each row, dummy
rows lie above and below on further NWell tie strips, and every dummy has all its terminals on
VDD. The gates and drains of the upper row run in a channel over the guard ring and those of the
lower row in one under it, and both channels' tracks are joined at the left. The cell is
51.7 um x 59.6 um.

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
     - shared gate
   * - ``VDD``
     - sources, NWell and dummies
   * - ``VSS``
     - guard ring

``benches/intsrc.sp`` sets ``vg`` from a kit PMOS diode of one unit carrying 100 uA and holds
every drain at 0.31 VDD, then at vref. After extraction the reference unit matches the envelope
unit to +0.0001% and the wide units match three envelope units to -0.008%, at every corner
(``make check-arrays``, commit 6d85032).

``studies/source_mismatch.py`` runs the extracted array with the kit's mismatch models at tt over
seeds 1 to 30, and predicts the same figure by a second route, a schematic pair of lone sub-units
whose ratio sigma, over two for four sub-units a unit, is the unit's.

.. list-table:: ``python3 studies/source_mismatch.py`` at commit 6d85032
   :header-rows: 1

   * - figure
     - value
   * - reference against envelope unit, mean
     - -0.12%
   * - sigma, extracted array
     - 0.64%
   * - sigma, predicted from the lone pair
     - 0.61%
   * - wide units against three envelope units, sigma
     - 0.44%
   * - the design's share of the ratio budget
     - 0.3%

The array is twice the design's share. At gm/I near 9 and L of 0.6 um a unit is 21.6 um², and the
sigma falls only with the square root of the area. A schematic trial of the lone-pair route with
sub-units of 2 x 9.7 um / 1.3 um (4.7 times the area, the same W/L and so about the same gm/I)
gives 0.66% for the pair and 0.33% for a unit. The larger unit would also add drain capacitance
to the envelope node, so the choice is left to the integrators' design, and the ratio sigma row
stays open with this figure.
