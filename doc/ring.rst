Ring oscillator
===============

The ring is the pulse generator's carrier source: a gated three-stage differential CML ring
whose frequency is set by ``vtune`` and a 2-bit coarse band code. Its plan is in the
architecture, section "Ring oscillator", and design-review findings 3, 8, 15 and 17 to 25 bear on
it. This report covers the second drawing, made for wire resistance in the extraction.

Circuit
-------

Each stage is an NMOS pair on rppd loads with a tail whose gate is switched. There is no series
enable switch, so the pair and tail alone stand under the previous stage's output common mode.
While ``en`` is high, a 20 um PMOS (with a 4 um NMOS beside it) connects the tails' gates
(``vbg``) to ``vb_osc``. While ``en`` is low, a 1 um NMOS holds ``vbg`` at VSS and the ring draws
no current. The three stages close crossed. Every node carries

* a tuning NMOS capacitor, gate on the node, source and drain on ``vtune``, which loses its
  inversion charge as ``vtune`` rises, so the frequency rises with ``vtune``;
* the coarse band bank: for bit k one NMOS of 2^k units with source and drain on ``band<k>``.
  A bit at 0 V keeps it inverted (capacitor on), a bit at VDD takes it off.

The replica that sets ``vb_osc`` is drawn in the cell, with the same devices in the same
orientation: one finger of a pair side (gate on VDD) and one finger of a tail (gate on
``vb_osc``) under eight loads in series. It runs at an eighth of a stage's current with a stage's
full drop, and the bench's amplifier holds ``vrep`` 0.7 V under VDD.

The ring starts from a kick. Two 4 um NMOS in series pull ``s1p`` low, one gated by ``en`` and
the other by an inverter of ``vbg``, so they conduct only from the rise of ``en`` until the tails'
gates are up. A preset that holds a node low while the ring is disabled draws current between
pulses (a 1 um preset on a 0.5 kOhm load draws about 0.2 mA, 5 pJ a 25 ns period), and in the
schematic trials its imbalance had decayed through the load before the tails came on.

Driver
^^^^^^

The driver takes the ring's third stage to the mixer's switch pair, which the envelope-path
study chose at 200/0.13 um a side (20 fingers) on ~100 ohm rppd loads and the external 100 ohm.
Its gates load the driver with about 230 fF each, and they need a common mode of 0.9 V or more
for the mixer's tail. The driver has two CML stages, both with their tail gates on ``vbg`` like
the ring's, so they draw current only while ``en`` is high.

* The first stage is DC-coupled to ``outp`` and ``outn``. Its input pair is a quarter of a ring
  stage's pair (two 4 um fingers a side), so its gates load the ring node as the copies on stages
  1 and 2 do. Its tail is 9 um (6 fingers), three times the quarter of a ring tail, because its
  loads of about 850 ohm (rppd 1 um x 3 um) and the second stage's input set a pole near the carrier and
  more current was the cheapest way to a larger swing (see the attempts below).
* The second stage (24/0.13 um a side, 24 um tail) drives ``lop`` and ``lon`` through rppd
  loads of 3.5 um x 1.6 um (about 140 ohm at tt). The loads alone set the switch gates' common mode,
  VDD less half the tail's drop, which is 0.91 V to 0.92 V at 1.08 V in the operating point, so
  no coupling capacitor is needed. A larger load would raise the swing and take the common mode
  under 0.9 V.

AC coupling was not taken. While the ring is disabled the driver's outputs sit at VDD, so at
enable their common mode falls by half the tail's drop, and a coupling capacitor passes that
step to the switch gates until its bias resistor restores them. With a 1 pF capacitor, a few
times the gate, the bias resistor would have to stay under about 500 ohm to recover within a
fraction of the pulse (0.6 ns), and it would then load the driver like a third load. This is a
hand estimate; AC coupling was not simulated.

Both driver stages hang from their own supply port, ``VDDLO``, so the tune bench reads the
driver's current apart from the ring's, and the driver's switching current does not pass the
ring's strap. Stages 1 and 2 of the ring carry copies of the first stage's pair and tail with the
tail gate on VSS. The copies draw no current, so their gates are an idle pair's and lighter than
the live first stage on stage 3.

Sizes
^^^^^

``RING`` in ``inucell/records.py``:

.. list-table::
   :header-rows: 1

   * - part
     - size
   * - pair, each side
     - 32 um / 0.13 um, two 16 um units of 4 fingers in a D-ABBA-D row, dummy rows, own guard ring
   * - loads
     - rppd 1 um x 1.4 um, about 430 ohm at tt
   * - tail
     - 12 um / 0.13 um, 8 fingers
   * - tuning capacitor
     - 6 um / 0.5 um, 2 fingers, each node
   * - band bank unit
     - 2 um / 0.5 um; bit 0 one unit, bit 1 two
   * - replica
     - one pair finger (4 um), one tail finger (1.5 um), eight loads in series
   * - driver's first stage, and its copies on stages 1 and 2
     - 8 um / 0.13 um pair (2 fingers), 9 um / 0.13 um tail (6 fingers), rppd loads 1 um x 3 um
       (live stage only)
   * - driver's second stage
     - 24 um / 0.13 um pair (6 fingers), 24 um / 0.13 um tail (16 fingers), rppd loads
       3.5 um x 1.6 um
   * - tail gate switch
     - PMOS 20 um (4 fingers), NMOS 4 um, pull-down 1 um
   * - kick
     - two NMOS of 8 um (2 fingers) in series
   * - swing
     - 0.7 V across the load, held by the replica

Layout
------

The ring is one block of 119.96 um x 65.70 um (7881 um2). The three pair groups sit side by side
in the loop order 1, 3, 2, each with its two loads at its left, over a channel at a 1.4 um pitch.
Under the channel, each stage's tail, its output nodes' tuning and bank capacitors and (stages 1
and 2) the driver copy lie beneath its pair group, with the kick devices at stage 1 and the
replica's pair finger and tail at stage 3. The enable logic and the replica's eight loads lie in
a band over the pair groups. Tracks are Metal3. Stubs from the pair groups and loads run down on
Metal2, which leaves a drain a single landing of two cuts, and stubs from the row under the
channel and from the band run on Metal4, so stubs from both sides pass each other. Every landing
and stack has two cuts, because one cut is 9 ohm in Magic's extraction.

The VDD strap runs over the band on Metal3, 3.1 um wide, sized by ``draw.strap`` for the three
stages' and the replica's design current within 10 mV, and every load rises to it on Metal1 with
a via array. Each tail's source bar drops on Metal1 straight onto the VSS bus along the bottom,
Metal1 to Metal3 joined by via arrays, which runs into the outer guard ring. The replica's tail
sits on the same bus: in a first placement in the band, its ground came up through the channel
and rose 9 mV at tt while the ring's tails rose 3 mV.

Supply drop
^^^^^^^^^^^

``python3 studies/ring_supply.py build/extracted/ring.spice`` takes a DC operating point of the
extracted ring (``signoff extract signoff/pulsegen.toml ring``, with resistance) at balance with
``en`` high and the replica amplifier closing the bias, and reports the largest drop over every
piece of VDD and the largest rise over every piece of VSS. Run at commit e9311a6 with the final
layout:

.. list-table::
   :header-rows: 1

   * - corner
     - VDD drop
     - VSS rise
     - ring current
   * - tt
     - 6.5 mV
     - 2.8 mV
     - 4.30 mA
   * - slow
     - 5.5 mV
     - 2.4 mV
     - 3.67 mA
   * - fast
     - 7.4 mV
     - 3.2 mV
     - 4.92 mA

Both stay within the 10 mV of the architecture at each corner.

Node wiring
^^^^^^^^^^^

``python3 studies/ring_wiring.py build/extracted/ring.spice`` sums every extracted capacitor on
a piece of each node, on the same netlist:

.. list-table::
   :header-rows: 1

   * - node
     - wiring
     - to VSS
     - largest couplings
   * - ``s1p``, ``s1n``
     - 44.0 fF, 41.1 fF
     - 14.9 fF, 13.9 fF
     - ``outp`` 4.6 fF, ``t1s`` 4.3 fF
   * - ``s2p``, ``s2n``
     - 34.5 fF, 33.2 fF
     - 12.3 fF, 12.6 fF
     - ``t2s`` 4.8 fF, ``outn`` 2.9 fF
   * - ``outp``, ``outn``
     - 34.6 fF, 34.8 fF
     - 11.9 fF, 11.8 fF
     - ``s1p`` 4.6 fF, ``t3s`` 4.3 fF

The target of 20 fF a node is not met. ``s1p`` and ``s1n`` carry the long hop from stage 1's
group to stage 2's at the far end of the row. About a third of every node's wiring is to VSS and
a quarter is to its own stage's common source and to its input, which the pair group's drain
bar, gate strap and stubs hold close together.

Headroom
^^^^^^^^

The ring's input stack at balance, from the operating point in ``studies/ring_gain.py``
(schematic stage with the ring's replica and an ideal amplifier, inputs at VDD - 0.35 V). Vdsat
is the model's ``vdss``.

.. list-table::
   :header-rows: 1

   * - corner
     - input
     - pair Vgs
     - tail Vds
     - tail Vdsat
     - ``vb_osc``
     - tail current
   * - slow (ss, 1.08 V, 125 C, wcs)
     - 0.730 V
     - 0.583 V
     - 0.147 V
     - 0.384 V
     - 0.985 V
     - 1.10 mA
   * - ss, 1.08 V, -40 C, wcs
     - 0.730 V
     - 0.636 V
     - 0.094 V
     - 0.329 V
     - 0.980 V
     - 0.87 mA
   * - ss, 1.08 V, 125 C, bcs
     - 0.730 V
     - 0.593 V
     - 0.137 V
     - 0.418 V
     - 1.061 V
     - 1.24 mA
   * - tt
     - 0.850 V
     - 0.611 V
     - 0.239 V
     - 0.350 V
     - 0.900 V
     - 1.39 mA
   * - fast
     - 0.970 V
     - 0.616 V
     - 0.354 V
     - 0.346 V
     - 0.857 V
     - 1.62 mA

With no series switch the stack closes, but not with the tail in saturation: at 1.08 V the pair
leaves the tail 0.09 V to 0.15 V, under its Vdsat, so the tail acts as a resistor set by
``vb_osc``. The replica's tail sees a Vds near 0.5 V (its pair finger's gate is on VDD), so the
replica does not track it, and at slow a stage carries 1.10 mA where eight times the replica's
current is 1.5 mA. The ring still swings 226 mV or more there after extraction, but this is a
design target left open (see below). A tail in saturation at 0.73 V needs a lower current
density in the tail and the pair together, or a replica whose pair finger sits at the stage's
input common mode.

Stage gain (``python3 studies/ring_gain.py``, schematic): tt 2.55, slow 2.12, fast 2.79, ss at
125 C with bcs passives 1.98, ff at 125 C and 1.08 V 2.23, ss at -40 C 2.35, ff at -40 C with wcs
passives 2.92.

Attempts
--------

Each attempt after the first drawing was judged on the extracted netlist (``signoff extract``
with resistance) with the tune bench's copy of the ring, three ``vtune`` points a band, by an
uncommitted copy of the deck that ``studies/ring_extracted.py`` now writes. Frequencies are band
3 at tt (low, middle and high ``vtune``) unless named. Before the first drawing, schematic trials
with a lumped 15 fF to 20 fF on each node, by a trial script that was not kept, settled the
topology: with a 4 um PMOS gate switch the tails' gates took over 1 ns to come up at the slow
corner (20 um was taken), and a preset that releases with ``en`` left the ring to start from a
few millivolts (the kick was taken). Their figures are not reported here.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - attempt
     - what it gave
   * - 1: first compact drawing, one row, single cuts, 32 um pairs, 1 um x 2.2 um loads, 8 um
       tuning capacitors, 1.4 um bank units (3.1 mA)
     - 2.73, 3.23, 3.37 GHz with resistance; 3.22, 3.87, 4.06 with capacitance alone; 3.99, 5.14,
       5.48 on the schematic. Shorting the node nets' resistors alone gave 3.82 at the top: the
       node's resistance cost 12%, mostly single cuts of 9 ohm in every stub
   * - 2: two cuts at every landing and stack
     - top 3.53 GHz
   * - 3: pair units of 8 fingers of 2 um (shorter gate fingers)
     - top 3.47 GHz, 181 um wide; not taken, the gate resistance was not the loss
   * - 4: stubs from the pair groups on Metal2, from below on Metal4
     - top 3.62 GHz; load to drain 47 ohm, node wiring 31 to 42 fF
   * - 5: node tracks and stubs widened to 0.6 um and 0.4 um
     - top 3.56 GHz; not taken, the added capacitance outweighed the lower resistance
   * - 6: loads 1 um x 1.7 um
     - tt 3.47 to 4.25, slow band 3 3.22 to 3.85 GHz (slow misses 4.2), 3.8 mA
   * - 7: as 6 with 40 um pairs
     - slow band 3 2.93 to 3.42 GHz; not taken
   * - 8: as 6 with 6 um tuning capacitors
     - slow band 3 3.40 to 3.92 GHz
   * - 9: loads 1 um x 1.4 um, 6 um tuning capacitors
     - slow band 3 3.87 to 4.43, fast band 0 3.93 to 4.58 GHz (1.8% to spare at the bottom), 4.4 mA
   * - 10: as 9 with 2 um bank units
     - every corner and crossing holds 4.0 GHz, 4.8% to 7.5% to spare; stage gain 2.12 at slow.
       These are the sizes drawn
   * - 11: as 10 with 40 um pairs and 1 um x 1.3 um loads
     - slow band 3 3.60 to 4.04 GHz, 4.7 mA; not taken
   * - 12: as 10 with 0.8 V of swing and 1 um x 1.6 um loads
     - slow band 3 3.51 to 4.01 GHz; not taken
   * - 13: second floorplan, loads and driver copies in a band over the pair groups
     - 100 um x 67 um, but node wiring 36 to 53 fF from the long stubs down over the groups;
       not taken
   * - 14: third floorplan, loads back beside the groups, only the enable logic and replica loads
       in the band
     - 115 um x 65 um, node wiring 34 to 45 fF, every corner held; then the replica's pair finger
       and tail moved to the ground bus (120 um x 66 um): the layout signed off below

Figures after extraction
------------------------

From ``signoff run signoff/pulsegen.toml`` at commit e9311a6 (``build/signoff/pulsegen/spec``)
and, for the crossings, ``signoff sim signoff/crossings.toml tune -j 4 --corner
ss_cold,ff_hot_low,ss_hot_bcs,ff_cold_wcs --out build/signoff/crossings`` at the same commit,
outside CI. Both extract the ring with wire resistance. ``ring_ma`` is the picked band's middle
copy's supply current over the measured window, the replica included.

.. list-table::
   :header-rows: 1

   * - corner
     - band
     - fmin_ghz
     - fmax_ghz
     - to spare
     - band's ratio
     - four bands
     - amplitude
     - ring_ma
   * - tt
     - 1
     - 3.691
     - 4.245
     - 6.1%
     - 1.150
     - 1.349
     - 300 to 306 mV
     - 4.367
   * - slow
     - 3
     - 3.788
     - 4.340
     - 5.6%
     - 1.146
     - 1.310
     - 226 to 238 mV
     - 3.726
   * - fast
     - 0
     - 3.710
     - 4.286
     - 7.1%
     - 1.155
     - 1.378
     - 328 to 332 mV
     - 4.971
   * - ss, -40 C, 1.08 V, wcs
     - 3
     - 3.679
     - 4.243
     - 6.1%
     - 1.153
     - 1.327
     - 298 to 303 mV
     - 3.526
   * - ff, 125 C, 1.08 V, typical
     - 1
     - 3.687
     - 4.208
     - 5.2%
     - 1.141
     - 1.331
     - 231 to 241 mV
     - 4.384
   * - ss, 125 C, 1.08 V, bcs
     - 0
     - 3.767
     - 4.240
     - 6.0%
     - 1.125
     - 1.306
     - 157 to 169 mV
     - 4.245
   * - ff, -40 C, 1.32 V, wcs
     - 2
     - 3.624
     - 4.267
     - 6.7%
     - 1.177
     - 1.388
     - 331 to 336 mV
     - 4.265

The locked rows osc_fmin_ghz (at most 4.0) and osc_fmax_ghz (at least 4.0) are met at the three
corners with wire resistance extracted, and 4.0 GHz lies inside the picked band with 5% or more
to spare at every corner and crossing. Every counted point holds its amplitude: the fitted decay
is -1.4% to -0.1% a cycle, that is, the rings still grow slightly in the window. The tune bench's
copy and one ring alone in the same deck read the same frequency (band 1, middle ``vtune``, tt,
schematic netlist; ``tests/test_tune_copies.py``), within its 0.3% limit.

Not met
-------

These design targets stand in the open list, in the row ``unbuilt:cell:ring_oscillator``:

* ring current: the three stages draw about 4.2 mA at tt against 3 mA, because the extracted
  node (30 to 45 fF of wiring on top of about 100 fF of devices) needs it for 4.0 GHz at the slow
  corner with 5% to spare;
* area: 7881 um2 against 4000 um2; the three pair groups with their dummy rows and rings take
  1730 um2 and the channel's 15 rows about 2700 um2;
* node wiring: 33 to 44 fF against 20 fF;
* stage gain: 2.12 at slow, 1.98 at ss, 125 C with bcs passives and 2.23 at ff, 125 C, 1.08 V,
  against 2.5; the ring oscillates there with 157 mV or more;
* headroom: the tails work in triode at the slow corners, as the table above shows.

Not built or not run: the driver, the start-up bench, mismatch, and the ring-short fault. The
random fault draw of the design review (a stage-2 tuning capacitor removed) still passes both
rows: with both fingers of ``s2p``'s tuning capacitor deleted from the extracted netlist,
``studies/ring_extracted.py`` at tt reads band 1 at 3.836 to 4.287 GHz, against 3.691 to 4.245 GHz
for the clean netlist in the same run, which equals the sign-off figures. No row bounds the ring's
symmetry, so the draw stays in the open list.
