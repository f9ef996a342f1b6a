Ring oscillator
===============

The first central cell of the pulse generator: a gated three-stage differential ring whose
frequency is set by ``vtune`` and a 2-bit coarse band code. Its plan is in the architecture,
section "Ring oscillator"; design-review findings 3, 6, 8 and 15 bear on it.

Circuit
-------

Each stage is an NMOS pair on rppd loads, with an enable switch and a tail on ``vb_osc`` in
series. The three stages close crossed. Every node carries

* a tuning NMOS capacitor, gate on the node, source and drain on ``vtune``, which loses its
  inversion charge as ``vtune`` rises, so the frequency rises with ``vtune``;
* the coarse band bank: for bit k one NMOS of 2^k units with source and drain on ``band<k>``.
  A bit at 0 V keeps it inverted (capacitor on), a bit at VDD takes it off, so the frequency
  rises with the band code. The plan names this bank as the fallback "if the range falls short
  after extraction"; it was needed (see the attempts below).

Stages 1 and 2 carry a dummy copy of the driver's input (8 um pair with its own switch and tail),
so that the three stages are loaded alike once the driver sits on stage 3. While ``en`` is low,
a 1 um NMOS pulls ``s1p`` low through a resistor-load inverter, so the ring starts from a known
state.

Sizes (``RING`` in ``inucell/records.py``):

.. list-table::
   :header-rows: 1

   * - part
     - size
   * - pair, each side
     - 80 um / 0.13 um, two 40 um units of 4 fingers in a D-ABBA-D row, dummy rows, own guard ring
   * - loads
     - rppd 1 um x 0.8 um
   * - tail, switch
     - 60 um / 0.26 um and 60 um / 0.13 um, 6 fingers
   * - tuning capacitor
     - 12 um / 0.5 um, 2 fingers, each node
   * - band bank unit
     - 4 um / 0.5 um; bit 0 one unit, bit 1 two
   * - driver-input dummy
     - 8 um / 0.13 um pair, 20 um switch and tail
   * - swing
     - 0.7 V across the load, held by the bench's replica bias

Attempts
--------

All of these are schematic trials with ``studies/ring_trial.py`` (its own copy of the ring, the
tune bench's load and bias, measured by ``inucell/measure/tune.py``) unless the row says
extracted. ``cw`` is a lumped wiring capacitor on every node.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - trial
     - what it gave
   * - 1: no bank, 80 um pair, 1 um x 1.6 um loads, 0.6 V swing, 16 um driver input (earlier session)
     - tuning ratio 1.24 to 1.28, top frequency only 3.50 to 4.01 GHz: the pair and driver input
       dominate the node
   * - 2: no bank, 8 um driver input, 40 um pair, 0.6 V swing, 1 um x 1.6 um loads, cw 35 fF
     - ratio 1.21 to 1.27; fast fmin 3.99 GHz (no room), ss at 125 C with bcs passives fmin 4.10
       GHz (4.0 outside the range)
   * - 3: band bank added, 60 um pair, 1 um x 1.1 um loads, cw 35 fF
     - every corner and crossing had a band holding 4.0 GHz, but the stage gain at the slow corner
       was 2.28 (``vb_osc`` near VDD with 20 um tails; widened to 40 um)
   * - 4: 80 um pair, 0.7 V swing, 1 um x 0.8 um loads, 12 um tuning capacitors, 4 um bank units, cw 35 fF
     - tt band 1 3.75 to 4.43 GHz, slow band 2 3.71 to 4.35, fast band 0 3.65 to 4.32, ss 125 C bcs
       band 0 3.76 to 4.33; gain 2.52 at slow: the sizes drawn
   * - 5: trial 4 drawn in one row with tails between the stages, tracks at 0.7 um pitch, extracted
     - node wiring 73 to 111 fF; slow band 3 only 3.20 to 3.64 GHz: osc_fmax_ghz missed
   * - 6: the row compacted (tails at the ends, fewer and longer fingers), tracks at 1.4 um pitch, extracted
     - node wiring 58 to 60 fF; both rows met at the three corners (below)
   * - 7: towards 5% to spare at slow: wider pairs with lower loads (90 um with 1 um x 0.7 um, 100 um
       with 1 um x 0.65 um) and 5 or 6 um bank units, cw 62 fF
     - slow band 3 top 4.20 to 4.27 GHz against 4.23 for the drawn sizes, so at most 1% more, for
       15% to 25% more ring current; gain at slow 2.51 to 2.56. Not taken: the top of the range is
       held by the node's fixed capacitance, and 5% at slow needs a lighter node (less wiring, a
       bank with a smaller off state), not more current

Figures after extraction
------------------------

From ``signoff run signoff/pulsegen.toml`` inside the clean-clone CI run at commit f3ceace
(``build/signoff/pulsegen/spec/``), the tune bench's band search:

.. list-table::
   :header-rows: 1

   * - corner
     - band
     - fmin_ghz
     - fmax_ghz
     - to spare
     - band's ratio
     - four bands' ratio
     - amplitude
   * - tt
     - 1
     - 3.658
     - 4.208
     - 5.2%
     - 1.151
     - 1.350
     - 393 to 396 mV
   * - slow
     - 3
     - 3.589
     - 4.130
     - 3.3%
     - 1.151
     - 1.318
     - 325 to 331 mV
   * - fast
     - 0
     - 3.815
     - 4.412
     - 4.8%
     - 1.156
     - 1.373
     - 442 to 446 mV

The locked rows osc_fmin_ghz (at most 4.0) and osc_fmax_ghz (at least 4.0) are met at the three
corners. Within a band, the frequency at the middle ``vtune`` point is already within 2.5% of the
top one at every corner: the tuning capacitor is nearly off above VDD/2, so most of the fine range
lies in the lower half of ``vtune``.

Stage gain (``python3 studies/ring_gain.py``, schematic DC sweep of one stage with the record's
sizes and the replica bias; its fit is checked against the hand value of a tanh stage in
``tests/test_ring_gain.py``): tt 2.99, slow 2.51, fast 3.24, ff at 125 C and 1.08 V 2.57, ss at
125 C and 1.08 V with bcs passives 2.35.

Not met, not run
----------------

* The plan aims for 5% to spare at both ends: met at tt only (slow 3.3%, fast 4.8%).
* The plan's tuning ratio of 1.4 is not reached by one band (1.15) nor by the four bands together
  (1.32 to 1.37).
* The stage gain of 2.5 is missed at ss, 125 C, 1.08 V with bcs passives (2.35), a crossing.
* The crossings were run on the schematic only (trial 4, cw 35 fF), not on the extracted ring.
* The driver to the mixer's switch pair is not built; the bench loads each output with a copy
  of its first-stage input only. Start-up, mismatch and the planted faults are not run.
* The slow corner already uses the top band and the fast corner the bottom one, so extraction or
  a crossing that moves the range further has no band left to pick.

Each of these stands in the open list, in the rows ``unbuilt:cell:ring_oscillator`` and
``unbuilt:study:corner_crossings``.
