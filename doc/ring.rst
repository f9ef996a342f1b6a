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
  rises with the band code. The architecture (section "Ring oscillator") names this bank as the fallback "if the range falls short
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
     - 90 um / 0.13 um, two 45 um units of 4 fingers in a D-ABBA-D row, dummy rows, own guard ring
   * - loads
     - rppd 1 um x 0.7 um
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
       band 0 3.76 to 4.33; gain 2.52 at slow: the sizes first drawn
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
   * - 8: after the bench's bias fix (below) the fast corner had room at the bottom of its range,
       so the whole range was moved up: 90 um pairs, 1 um x 0.7 um loads (14% more current),
       extracted
     - node wiring 61 to 64 fF; 5% or more to spare at the three corners (below): the sizes drawn

Figures after extraction
------------------------

From ``signoff run signoff/pulsegen.toml`` (``build/signoff/pulsegen/spec/``) on the sizes above,
the tune bench's band search; the same figures come out of the clean-clone CI run named in
doc/ci_time.rst:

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
     - 3.700
     - 4.227
     - 5.7%
     - 1.142
     - 1.326
     - 333 to 338 mV
   * - slow
     - 3
     - 3.691
     - 4.203
     - 5.1%
     - 1.139
     - 1.290
     - 297 to 303 mV
   * - fast
     - 0
     - 3.740
     - 4.292
     - 7.0%
     - 1.148
     - 1.346
     - 351 to 356 mV

The locked rows osc_fmin_ghz (at most 4.0) and osc_fmax_ghz (at least 4.0) are met at the three
corners, with 5% or more to spare. Within a band, the frequency at the middle ``vtune`` point is
within 5% of the top one (0.3% at ss, -40 C): the tuning capacitor is nearly off above VDD/2, so most of the
fine range lies in the lower half of ``vtune``.

The crossings of the architecture (section "Corner crossings") were run once on the extracted ring
with the same bench, outside CI: ``signoff sim signoff/crossings.toml tune -j 2 --corner
ss_cold,ff_hot_low,ss_hot_bcs,ff_cold_wcs --out build/signoff/crossings``.

.. list-table::
   :header-rows: 1

   * - crossing
     - band
     - fmin_ghz
     - fmax_ghz
     - to spare
     - amplitude
   * - ss, -40 C, 1.08 V, wcs passives
     - 3
     - 3.675
     - 4.193
     - 4.8%
     - 325 to 331 mV
   * - ff, 125 C, 1.08 V, typical passives
     - 2
     - 3.793
     - 4.346
     - 5.5%
     - 306 to 311 mV
   * - ss, 125 C, 1.08 V, bcs passives
     - 1
     - 3.805
     - 4.278
     - 5.1%
     - 277 to 284 mV
   * - ff, -40 C, 1.32 V, wcs passives
     - 2
     - 3.674
     - 4.263
     - 6.6%
     - 353 to 360 mV

The bench's bias: the replica loop drives ``vb_osc`` through 1 kOhm, and the 36 ring tails and
the 36 driver-input tails of the twelve copies kick it when ``en`` rises. With 2 pF on the node
the loop had not settled 2 ns into the pulse (the replica's drop was 0.74 V to 0.92 V against
0.7 V), so the tails ran hot and every frequency read high. The deck now holds 50 pF on the node,
as a reference's output would, and at 2 ns the drop is within 60 mV of 0.7 V at every corner and crossing (tt 28 mV, slow 6 mV, fast 52 mV over). The
figures in the first version of this report (before attempt 8) came from the deck with 2 pF.

Stage gain (``python3 studies/ring_gain.py``, schematic DC sweep of one stage with the record's
sizes and the replica bias; its fit is checked against the hand value of a tanh stage in
``tests/test_ring_gain.py``): tt 3.02, slow 2.51, fast 3.27, ff at 125 C and 1.08 V with typical
passives 2.58, ss at 125 C and 1.08 V with bcs passives 2.36.

Not met, not run
----------------

* 5% to spare is met at the three corners and at three of the four crossings; ss at -40 C has
  4.8%.
* The tuning ratio of 1.4 that the architecture (section "Ring oscillator") asks for is not reached by one band (1.12 to 1.16) nor by the four bands
  together (1.29 to 1.35). The band bank makes up for it at the corners and crossings that were
  run, but the slow corner and ss at -40 C already use the top band, so a shift further down
  has no band left.
* The stage gain of 2.5 is missed at ss, 125 C, 1.08 V with bcs passives (2.36), a crossing; the
  ring still oscillates there with 277 mV or more.
* The driver to the mixer's switch pair is not built; the bench loads each output with a copy
  of its first-stage input only. Start-up, mismatch and the planted faults are not run.

Each of these stands in the open list, in the rows ``unbuilt:cell:ring_oscillator`` and
``unbuilt:study:corner_crossings``.
