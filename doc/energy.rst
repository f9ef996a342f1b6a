Energy per pulse
================

The stretch row energy_pj asks for at most 50 pJ a pulse at 40 MHz repetition, narrow code, at
1.2 V, with the current reference included. Until the energy bench exists, the budget is the
energy table of inucell architecture, section Budgets, corrected with each part's measured current as the
part is drawn.

Ring
----

The tune bench prints ``ring_ma``, the ``VDD`` current of the picked band's middle copy averaged
over the measured window. At tt it is 4.359 mA (``signoff sim signoff/pulsegen.toml tune --corner
tt`` at commit da4a478; it was 4.367 mA at commit e9311a6, before the driver). The copy's supply feeds the three stages, the replica and the enable logic, which draws
no static current. Two other figures agree with it: the operating point of the extracted ring at
balance gives 4.30 mA (``studies/ring_supply.py``, same layout), and the sum of three stage tails
at 1.39 mA each (the schematic stage at balance in ``studies/ring_gain.py``) and the replica at an
eighth of a stage's design current, 0.7 V / (8 x 432 ohm) = 0.20 mA, is 4.37 mA.

The replica stays on between pulses, because ``vb_osc`` must be ready at enable. The stages draw
only while ``en`` is high, taken as 5 ns for the narrow code, as in inucell architecture, section Budgets.

.. list-table::
   :header-rows: 1

   * - part
     - design's budget
     - measured
   * - ring stages
     - 3 mA for 5 ns, 18.0 pJ
     - 4.16 mA for 5 ns, 25.0 pJ
   * - ``vb_osc`` replica, always on
     - 125 uA for 25 ns, 3.8 pJ
     - 0.20 mA for 25 ns, 6.1 pJ
   * - driver, two CML stages
     - 1 mA and 3 mA for 5 ns, 24.0 pJ
     - 3.11 mA for 5 ns, 18.7 pJ
   * - driver-input copies on stages 1 and 2
     - 0 pJ
     - 0 pJ (tails held off)

Driver
------

The driver draws from its own port, ``VDDLO``, and the tune bench prints its current as
``driver_ma`` (picked band's middle copy, over the measured window): 3.11 mA at tt, 2.41 mA at
slow and 3.86 mA at fast (same runs). The first stage takes about 0.8 mA of it at tt and the
second about 2.3 mA (``studies/driver_headroom.py`` at balance). It is on for the same 5 ns as the
ring.

Envelope path
-------------

The envelope path is not drawn, so its line comes from the schematic study of the chosen converter and gating (doc/envelope_path.rst, ``studies/envelope_path.py --after-off`` at commit 987ce8a). In the narrow code at tt, the first pulse after 25.7 ns off, the path draws 21.7 pC from its enable to 2 ns after the ring's stop and 0.1 pC over the rest of the off time, 21.8 pC or 26.1 pJ at 1.2 V. That counts the converter's sources, its rest replica and the tail current through the loads. Nearly all of the off-time charge flows in the first 2 ns after the stop, so the figure holds for the 25 ns period of 40 MHz as well. The converter's bias diode stays on, 150 uA or 4.5 pJ over the 25 ns period. The same path left on draws 1.73 mA between pulses, 51.8 pJ over the period.

.. list-table::
   :header-rows: 1

   * - part
     - design's budget
     - schematic study
   * - mixer and converter, gated with the ring's enable
     - 1.2 mA and 1.8 mA mean for 5.3 ns, 19.1 pJ
     - 21.8 pC a pulse, 26.1 pJ
   * - converter bias diode, always on
     - not in the budget
     - 150 uA for 25 ns, 4.5 pJ

Comparator
----------

The drawn comparator (doc/comparator.rst) auto-zeroes while its integrator is in reset, which is
most of the period, and its first inverter then draws 44.0 uA at its threshold at tt, 20.1 uA at
slow and 103.1 uA at fast (``iaz_ua``, ``make check-comparator``). Left on, the envelope's
comparator takes 1.32 pJ over the 25 ns period at tt, against the budget's 1.2 pJ. The current
during the ramp was not measured apart. The reference comparator runs only while calibrating.

Total
-----

With the ring's and the driver's measured lines in place of the budget's, the table of inucell architecture, section Budgets,
totals 59 - 18.0 - 3.8 - 24.0 + 25.0 + 6.1 + 18.7 = 63.0 pJ, against the stretch row's 50 pJ. Ring
and driver together draw 7.3 mA at tt, against the 5.5 mA at which the budget reaches the row. The
other lines (current reference, integrators, logic) are still the budget's estimates,
because those parts are not drawn, and the comparator's drawn 1.32 pJ would add 0.1 pJ to the totals here. The 59 pJ is the first version of the table, which carried
8.6 pJ for the mixer and converter. With the envelope path's schematic figure (26.1 pJ and 4.5 pJ)
in place of that line, the total comes to 63.0 - 8.6 + 30.6 = 85.0 pJ. The stretch row gates nothing, and the ring's current target of 3 mA
stands open in the list with the reason in doc/ring.rst.
