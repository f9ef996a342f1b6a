Energy per pulse
================

The stretch row energy_pj asks for at most 50 pJ a pulse at 40 MHz repetition, narrow code, at
1.2 V, with the current reference included. Until the energy bench exists, the budget is the
architecture's table (section "Budgets"), corrected with each part's measured current as the
part is drawn.

Ring
----

The tune bench prints ``ring_ma``, the supply current of the picked band's middle copy averaged
over the measured window. At tt it is 4.367 mA (``signoff run signoff/pulsegen.toml`` at commit
e9311a6). The copy's supply feeds the three stages, the replica and the enable logic, which draws
no static current. Two other figures agree with it: the operating point of the extracted ring at
balance gives 4.30 mA (``studies/ring_supply.py``, same layout), and the sum of three stage tails
at 1.39 mA each (the schematic stage at balance in ``studies/ring_gain.py``) and the replica at an
eighth of a stage's design current, 0.7 V / (8 x 432 ohm) = 0.20 mA, is 4.37 mA.

The replica stays on between pulses, because ``vb_osc`` must be ready at enable. The stages draw
only while ``en`` is high, taken as 5 ns for the narrow code, as in the architecture.

.. list-table::
   :header-rows: 1

   * - part
     - plan
     - measured
   * - ring stages
     - 3 mA for 5 ns, 18.0 pJ
     - 4.17 mA for 5 ns, 25.0 pJ
   * - ``vb_osc`` replica, always on
     - 125 uA for 25 ns, 3.8 pJ
     - 0.20 mA for 25 ns, 6.1 pJ
   * - driver-input copies on stages 1 and 2
     - 0 pJ
     - 0 pJ (tails held off)

Total
-----

With the ring's two measured lines in place of the plan's, the architecture's table totals
59 - 18.0 - 3.8 + 25.0 + 6.1 = 68.3 pJ, against the stretch row's 50 pJ. The other lines (current
reference, integrators, comparator, driver at 1 mA and 3 mA, mixer, logic) are still the plan's
estimates, because those parts are not drawn. The stretch row gates nothing, and the ring's
current target of 3 mA stands open in the list with the reason in doc/ring.rst.
