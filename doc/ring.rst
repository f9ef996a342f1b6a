Ring oscillator
===============

The ring is the pulse generator's carrier source: a gated three-stage differential CML ring
whose frequency is set by ``vtune`` and a 2-bit coarse band code. Its design is in
inucell architecture, section Ring oscillator, and inucell design review findings 3, 8, 15, 17 to 25 and 33 bear on
it, and findings 2, 12, 22 and 23 bear on its driver. This report covers the second drawing,
made for wire resistance in the extraction, with the driver of the mixer's switch pair.

Circuit
-------

Each stage is an NMOS pair on rppd loads with a tail whose gate is switched. There is no series
enable switch, so the pair and tail alone stand under the previous stage's output common mode.
While ``en`` is high, a 40 um PMOS (with a 4 um NMOS beside it), driven by an enable inverter of
4 um NMOS and 8 um PMOS, connects the tails' gates (``vbg``) to ``vb_osc``. While ``en`` is low, a 1 um NMOS holds ``vbg`` at VSS and the ring draws
no current. The three stages close crossed. Every node carries

* a tuning NMOS capacitor, gate on the node, source and drain on ``vtune``, which loses its
  inversion charge as ``vtune`` rises, so the frequency rises with ``vtune``;
* the coarse band bank: for bit k one NMOS of 2^k units with source and drain on ``band<k>``.
  A bit at 0 V keeps it inverted (capacitor on), a bit at VDD takes it off.

The replica that sets ``vb_osc`` is drawn in the cell, with the same devices in the same
orientation: one finger of a pair side (gate on VDD) and one finger of a tail (gate on
``vb_osc``) under eight loads in series. It runs at an eighth of a stage's current with a stage's
full drop, and the bench's amplifier holds ``vrep`` 0.7 V under VDD.

The ring starts from a kick. Two 5 um NMOS in series pull ``s1p`` low, one gated by ``en`` and
the other by an inverter of ``vbg`` (1.5 um NMOS, 0.5 um PMOS), so they conduct only from the rise
of ``en`` until the tails' gates are up. The ring holds still while kicked and starts when the kick
lets go, so the start-up count is the time the tails' gates take to come up plus the cycles that
the amplitude then takes to pass 90%. At the slow corner, with ``en`` from sg13g2_buf_2 at the
4.0 GHz point of band 3, ``vbg`` reaches 90% of its value 1.29 cycles after the enable's 50%
crossing, the kick lets go at 1.49 cycles, and the first half-cycle peak reaches 94% of the settled
amplitude (``studies/ring_startup.py`` on the extracted ring of the start-up table below). A preset that holds a node low while the ring is disabled draws current between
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
     - PMOS 40 um (8 fingers), NMOS 4 um, pull-down 1 um
   * - enable inverter
     - NMOS 4 um, PMOS 8 um (2 fingers)
   * - kick
     - two NMOS of 5 um (2 fingers) in series, the second gated by an inverter of ``vbg`` (NMOS
       1.5 um, PMOS 0.5 um)
   * - swing
     - 0.7 V across the load, held by the replica

Layout
------

The ring is one block of 157.64 um x 68.07 um (10731 um2) with its driver. The three pair groups
sit side by side in the loop order 1, 3, 2, each with its two loads at its left, over a channel
at a 1.4 um pitch. Under the channel, each stage's tail, its output nodes' tuning and bank
capacitors and the driver's first stage (stage 3) or its copy (stages 1 and 2) lie beneath its
pair group, with the kick devices at stage 1. The driver's four loads stand right of stage 2's
group, and the replica's pair finger and tail and the driver's second stage lie under them. The
enable logic and the replica's eight loads lie in a band over the pair groups. Tracks are
Metal3. Stubs from the pair groups and loads run down on Metal2, which leaves a drain a single
landing of two cuts, and stubs from the row under the channel and from the band run on Metal4,
so stubs from both sides pass each other. Every landing and stack has two cuts, because one cut
is 9 ohm in Magic's extraction.

In each live driver stage the pair's source bars are joined to the tail's drain by a Metal2 bar
under the row, with via arrays onto the source bars, and not through the channel. The tails work
with 0.05 V to 0.15 V of Vds at 1.08 V, and in the first drawing the second stage's common source
ran through a channel track and four stacks of cuts: with the resistors of that net and of the
first stage's shorted in the extracted netlist, the driver drew 2.40 mA instead of 2.13 mA at
slow and the gates swung 320 mVpp instead of 248 mVpp at the top of band 3.

The VDD strap runs over the band on Metal3, sized by ``draw.strap`` for the three stages' and
the replica's design current within 10 mV, and every ring load rises to it on Metal1 with a via
array. The driver's loads rise the same way to the ``VDDLO`` strap, which continues the VDD strap
on the right, 1 um apart. Each tail's source bar drops on Metal1 straight onto the VSS bus along
the bottom, Metal1 to Metal3 joined by via arrays, which runs into the outer guard ring. The
replica's tail sits on the same bus: in a first placement in the band, its ground came up
through the channel and rose 9 mV at tt while the ring's tails rose 3 mV.

Supply drop
^^^^^^^^^^^

``python3 studies/ring_supply.py build/extracted/ring.spice`` takes a DC operating point of the
extracted ring (``signoff extract signoff/pulsegen.toml ring``, with resistance) at balance with
``en`` high and the replica amplifier closing the bias, and reports the largest drop over every
piece of ``VDD`` and of ``VDDLO`` and the largest rise over every piece of VSS. Run at commit
da4a478:

.. list-table::
   :header-rows: 1

   * - corner
     - VDD drop
     - VSS rise
     - ring current
     - VDDLO drop
     - driver current
   * - tt
     - 6.4 mV
     - 3.5 mV
     - 4.30 mA
     - 6.0 mV
     - 2.96 mA
   * - slow
     - 5.5 mV
     - 2.9 mV
     - 3.67 mA
     - 4.5 mV
     - 2.36 mA
   * - fast
     - 7.4 mV
     - 4.0 mV
     - 4.93 mA
     - 7.5 mV
     - 3.69 mA

Every drop stays within the design's 10 mV (inucell architecture, section Ring oscillator) at each corner. The driver's current at
balance is under its current in a pulse (3.11 mA at tt in the tune bench), because at balance
neither driver stage is switched hard.

Node wiring
^^^^^^^^^^^

``python3 studies/ring_wiring.py build/extracted/ring.spice`` sums every extracted capacitor on
a piece of each node, on the same netlist:

.. list-table::
   :header-rows: 1

   * - node
     - wiring
     - largest couplings
   * - ``s1p``, ``s1n``
     - 45.7 fF, 43.1 fF
     - VSS 15 fF, ``outp`` 5 fF, ``t1s`` 4 fF
   * - ``s2p``, ``s2n``
     - 38.6 fF, 36.5 fF
     - VSS 12 fF, ``t2s`` 5 fF
   * - ``outp``, ``outn``
     - 39.5 fF, 38.9 fF
     - VSS 13 fF, ``s1p`` 5 fF, ``t3s`` 4 fF
   * - ``dp``, ``dn`` (driver, first stage)
     - 13.1 fF, 13.5 fF
     -
   * - ``lop``, ``lon`` (driver outputs)
     - 10.3 fF, 8.9 fF
     -

The target of 20 fF a ring node is not met. ``s1p`` and ``s1n`` carry the long hop from stage 1's
group to stage 2's at the far end of the row, and ``outp`` and ``outn`` gained about 5 fF with
the driver's live first stage. About a third of every node's wiring is to VSS and a quarter is to
its own stage's common source and to its input. ``s1p`` also carries the kick's drain, which is
not in the wiring figure.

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

The driver's stacks at balance (``python3 studies/driver_headroom.py``, schematic, the first
stage's inputs at the ring's output common mode, VDD - 0.35 V, and the second stage's on the
first stage's outputs; commit 6bc4189):

.. list-table::
   :header-rows: 1

   * - corner
     - first stage Vgs
     - its tail Vds
     - its current
     - second stage input
     - its tail Vds
     - its current
     - switch gates
   * - slow
     - 0.648 V
     - 0.082 V
     - 0.53 mA
     - 0.834 V
     - 0.141 V
     - 2.13 mA
     - 0.919 V
   * - ss, 1.08 V, -40 C, wcs
     - 0.680 V
     - 0.050 V
     - 0.39 mA
     - 0.901 V
     - 0.138 V
     - 2.26 mA
     - 0.910 V
   * - ss, 1.08 V, 125 C, bcs
     - 0.656 V
     - 0.074 V
     - 0.57 mA
     - 0.859 V
     - 0.139 V
     - 2.53 mA
     - 0.920 V
   * - ff, 1.08 V, 125 C
     - 0.595 V
     - 0.135 V
     - 0.77 mA
     - 0.755 V
     - 0.162 V
     - 2.33 mA
     - 0.918 V
   * - tt
     - 0.700 V
     - 0.150 V
     - 0.83 mA
     - 0.853 V
     - 0.167 V
     - 2.34 mA
     - 1.038 V
   * - fast
     - 0.721 V
     - 0.249 V
     - 1.09 mA
     - 0.907 V
     - 0.222 V
     - 2.76 mA
     - 1.145 V

Both tails work in triode at 1.08 V (their Vdsat is 0.33 V to 0.42 V), as the ring's do. The
first stage's tail, at three times a ring tail's density on its quarter-stage pair, is left
0.05 V at ss, -40 C, where it carries 0.39 mA against 0.53 mA at slow. The switch gates' common
mode stays at 0.91 V or more at every corner and crossing at balance, and 0.905 V or more in a
pulse (``gate_cm_v`` below).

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
   * - 15: the driver added (below), the kick's two devices widened from 4 um to 8 um
     - start-up at slow 3.37 cycles with the 4 um kick, 1.53 with 8 um (``benches/startup.py``
       at band 3, ``vtune`` 0.384 V); a 40 um tail gate switch instead gave 3.45, so the kick's
       strength, not the tails' gate, set the start. The three corners then met every row
       (commit 6bc4189), but at ss, 125 C, 1.08 V with bcs passives the 8 um kick threw the ring
       to 242 mV, over its settled 158 mV, and the peaks were still falling by more than 2% a
       cycle in the window, so bands 0 to 2 read 0 at low ``vtune`` and no band held 4.0 GHz
   * - 16: kick of 6 um (2 fingers) or 5 um (one finger)
     - 6 um: start-up 1.54 cycles at slow, but band 0 still reads 0 at low ``vtune`` at ss, 125 C
       with bcs passives; 5 um: start-up 2.44 cycles at slow (``vtune`` 0.436 V), and band 0 holds
       4.0 GHz there with 4.9% to spare (3.725 to 4.194 GHz), but the single finger's stubs broke
       the Metal3 space rule (M3.b)
   * - 17: kick of 5 um as 2 fingers
     - start-up 2.52 cycles at slow (``vtune`` 0.436 V); band 0 holds 4.0 GHz at ss, 125 C with
       bcs passives with 4.1% to spare (3.702 to 4.163 GHz); the layout signed off below

Driver attempts
^^^^^^^^^^^^^^^

The driver was sized first with ``studies/ring_driver.py``: a schematic driver and the switch
pair copy on the extracted ring of commit 86d9469, which had no driver, at the slow corner, band 3
and middle ``vtune`` (4.27 GHz). The figures are the gate swing peak to peak over the middle half
of the pulse, the gates' common mode and the two stages' currents.

.. list-table::
   :header-rows: 1
   :widths: 45 18 12 25

   * - driver
     - gate swing
     - gate CM
     - currents
   * - quarter-stage first stage (3 um tail, 1 um x 2.8 um loads), 24 um second stage with an
       18 um tail on 3 um x 1.4 um loads
     - 248 mVpp
     - 0.914 V
     - 0.33 + 2.12 mA
   * - as above, loads 1 um x 2.0 um (A), second pair 16 um (B), 24 um second tail (C) or 32 um
       second pair (D)
     - 215, 228, 277, 248 mVpp
     - 0.874 V to 0.929 V
     - 2.25 to 2.96 mA
   * - first tail 4.5 um, loads 1 um x 3.6 um
     - 302 mVpp
     - 0.937 V
     - 0.44 + 1.83 mA
   * - as above, second loads 3.5 um x 1.6 um and a 24 um second tail
     - 356 mVpp
     - 0.887 V
     - 0.44 + 2.19 mA
   * - first tail 6 um, loads 1 um x 3.6 um, second tail 24 um on 3.5 um x 1.6 um loads
     - 347 mVpp
     - 0.931 V
     - 0.53 + 1.97 mA

The last was drawn. Drawn in the cell, it gave 237 mVpp at 4.0 GHz at slow in the tune bench's
copy (interpolated between band 3's points) at 2.13 mA, because the stages' common sources ran
through the channel. With the Metal2 source bars (layout, above) it gave 297 mVpp at 2.36 mA.
The further attempts were drawn, extracted and run with ``studies/ring_extracted.py`` at slow,
band 3; swings are at 4.0 GHz, currents are the driver's at the middle point:

.. list-table::
   :header-rows: 1
   :widths: 55 22 23

   * - change from the drawn driver
     - gate swing
     - driver current
   * - second tail 32 um on 4.5 um x 1.6 um loads
     - 294 mVpp
     - 2.68 mA
   * - first tail 9 um on 1 um x 3.0 um loads
     - 314 mVpp
     - 2.41 mA
   * - both of the above
     - 311 mVpp
     - 2.70 mA
   * - second pair 32 um, second tail 32 um on 4.5 um x 1.6 um loads
     - 299 mVpp
     - 2.95 mA
   * - first tail 12 um on 1 um x 2.6 um loads
     - 317 mVpp
     - 2.50 mA
   * - first tail 9 um on 1 um x 3.4 um loads
     - 304 mVpp
     - 2.23 mA
   * - first tail 12 um on 1 um x 3.0 um loads
     - 304 mVpp
     - 2.29 mA
   * - first tail 9 um on 1 um x 3.0 um loads, second loads 3.5 um x 1.7 um
     - 320 mVpp
     - 2.41 mA

The first tail of 9 um on 1 um x 3.0 um loads was taken. The last row swings 6 mV more, but its
gates' common mode at balance is 0.901 V at ss, -40 C (``studies/driver_headroom.py``), against
0.910 V for the one taken. The driver's first stage limits the swing: its loads and the second
stage's 24 um input put a pole near 3 GHz, and more current in it helped more than any change to
the second stage. A larger first-stage pair would load the ring's nodes, which hold 4.0 GHz with
only 5.2% to 5.8% to spare at the three corners.


Figures after extraction
------------------------

The tune bench is a band search, as the PLL's band calibration will be. Its first run is
``benches/tune.sp``: four copies of the ring, one a band code, at the middle of ``vtune``. The
band whose middle lies nearest 4.0 GHz and the next one up then run at both ends of ``vtune``.
Both ends rise with the band code, so the room below 4.0 GHz falls from band to band and the room
above it grows, and the band with the most to spare lies where the two cross. The search widens
one band at a time until that crossing lies inside the bands run. A band whose frequency does not
rise with ``vtune`` leaves nothing to reason from, and then every band runs. The middle point is
never a good guess on its own, because the tuning curve flattens at the top: at tt band 1's
middle is nearest 4.0 GHz (4.060 GHz), but band 2 holds 4.0 GHz with 4.9% to spare against
4.4%, and at slow band 2's middle is nearest but its top is only 1.0% over 4.0 GHz. At every
corner and crossing below, one run of two bands' end points settled the search, eight copies in
all where the whole search ran twelve. On the twelve-copy runs of the seven corners (this
session's reruns of the deck of commit 129ea82) the search picks the band that the whole search
picked.

The start-up bench runs the same band search and then one copy of the ring in the band it picks,
at the ``vtune`` that gives 4.0 GHz there, for a 5 ns pulse from the off state, with ``en`` driven
by the kit buffer sg13g2_buf_2 (README, section Benches). Its carrier is within 0.5% of 4.0 GHz
after two or three runs.

Both benches measure whole cycles. A ring whose differential output sits off zero has positive
and negative half-cycles of unequal peak and length, and a fit across the alternating peaks read
that as decay (design review, finding 33). The frequency, the amplitude and the fitted decay now
come from pairs of neighbouring half-cycles, one of each sign, so the offset cancels.

The figures are from ``signoff sim signoff/pulsegen.toml startup`` at the three corners and
``signoff sim signoff/crossings.toml startup`` at the four crossings, run outside CI on the layout
of commit 45feaae and the benches of commit 02b4644. Every run extracts the ring with wire
resistance. The tuning columns are ``python3 benches/tune.py --measure`` on the start-up bench's
band search in the same runs, which is the tune bench's search with the same decks; CI's
``signoff run`` runs the tune bench itself at the three corners. ``ring_ma`` and ``driver_ma``
are the picked band's middle copy's currents from ``VDD`` (replica included) and ``VDDLO``;
``gate_mvpp`` and ``gate_cm_v`` are the switch gates' differential swing and common mode at
4.0 GHz.

.. list-table::
   :header-rows: 1

   * - corner
     - band
     - fmin_ghz
     - fmax_ghz
     - to spare
     - band's ratio
     - amplitude
     - ring_ma
     - driver_ma
     - gate_mvpp
     - gate_cm_v
     - start-up band, vtune, cycles
   * - tt
     - 1
     - 3.650
     - 4.192
     - 4.8%
     - 1.148
     - 292 to 298 mV
     - 4.347
     - 3.110
     - 535
     - 1.018
     - 1, 0.559 V, 1.468
   * - slow
     - 3
     - 3.732
     - 4.268
     - 6.7%
     - 1.144
     - 222 to 235 mV
     - 3.717
     - 2.409
     - 310
     - 0.924
     - 3, 0.456 V, 1.644
   * - fast
     - 0
     - 3.674
     - 4.237
     - 5.9%
     - 1.153
     - 317 to 323 mV
     - 4.940
     - 3.842
     - 670
     - 1.111
     - 0, 0.641 V, 1.298
   * - ss, -40 C, 1.08 V, wcs
     - 3
     - 3.640
     - 4.190
     - 4.7%
     - 1.151
     - 292 to 298 mV
     - 3.512
     - 2.308
     - 431
     - 0.931
     - 3, 0.411 V, 2.225
   * - ss, 125 C, 1.08 V, bcs
     - 0
     - 3.708
     - 4.172
     - 4.3%
     - 1.125
     - 154 to 165 mV
     - 4.238
     - 2.743
     - 245
     - 0.926
     - 0, 0.492 V, 1.536
   * - ff, 125 C, 1.08 V, typical
     - 2
     - 3.809
     - 4.369
     - 5.0%
     - 1.147
     - 229 to 241 mV
     - 4.376
     - 2.954
     - 364
     - 0.905
     - 2, 0.460 V, 1.277
   * - ff, -40 C, 1.32 V, wcs
     - 3
     - 3.792
     - 4.491
     - 5.5%
     - 1.184
     - 322 to 329 mV
     - 4.239
     - 3.321
     - 621
     - 1.111
     - 3, 0.549 V, 1.363

The locked rows osc_fmin_ghz (at most 4.0), osc_fmax_ghz (at least 4.0) and startup_cycles (at
most 3.0) are met at the three corners and at the four crossings; startup_cycles reads 1.298 to
1.644 cycles at the three corners and 1.277 to 2.225 at the crossings, with ``en`` from
sg13g2_buf_2. A stronger kit buffer on ``en`` gives fewer cycles: sg13g2_buf_4 and
sg13g2_buf_8 read 1.452 and 1.340 cycles at slow, 1.329 and 1.246 at tt and 1.997 and 1.869 at ss,
-40 C, 1.08 V (``studies/ring_startup.py`` on the same extracted ring at the bench's ``vtune``).
4.0 GHz lies inside the picked band everywhere, but with less than the design
target's 5% to spare at tt (4.8%), at ss, -40 C, 1.08 V (4.7%) and at ss, 125 C with bcs passives
(4.3%). Every counted point holds its amplitude (fitted decay -0.48% to +1.76% a cycle); the
largest, +1.76%, is band 0's low point at ss, 125 C with bcs passives, where the kick throws the
ring over its settled 154 mV and the overshoot is still settling in the measured window, against
the 2% at which a point reads 0. The switch gates swing 310 mVpp at 4.0 GHz at the slow corner and
their common mode stays at 0.905 V or more.

The tuning figures moved with the start-up repair's layout (commit 45feaae). Against the runs of
the layout before it (commit 129ea82, benches of commit b8fe2ac) the picked band's ends rose by
up to 0.5% at every corner. At tt band 2's low end rose from 3.812 to 3.824 GHz, so the search
now picks band 1 (4.8% to spare, where band 2 had 4.9%). The spare rose at slow, fast and the two
ss crossings and fell at ff, 125 C (5.2% to 5.0%) and at ff, -40 C, 1.32 V (5.9% to 5.5%).
``studies/ring_extracted.py`` on the extracted rings before and after the change, at tt and at
ss, 125 C with bcs passives, gives the same shift (3.812 to 3.824 GHz and 3.703 to 3.708 GHz at
band 2's and band 0's low ends). The cause of the shift was not traced; the devices that changed
hang on ``en``, ``enb``, ``vbg`` and ``kickg`` only, so the wiring of the redrawn band is the
likely one.

After the kick lets go, the first half-cycle peak reaches 94% of the settled amplitude at slow,
100% at tt and 87% at ss, -40 C, 1.08 V, where the second reaches 93%, so the count lands on the
first peak at slow and tt and on the second at that crossing (``studies/ring_startup.py`` on the
same extracted ring, which reads the bench's counts to the last digit at those three). The count read off the
analytic-signal envelope (an FFT of the pulse) is printed beside the figure and does not gate. It
lies 0.05 to 0.50 cycles earlier at the three corners and the crossings, inside the -0.1 to
+0.6 cycle that ``envelope_agrees`` allows and that a slip of one cycle either way leaves.

Two figures were compared with a second route. The driver's current in the tune bench (3.11 mA
at tt over a pulse, run of commit 02b4644 above) is near the extracted operating point at balance (2.96 mA from ``VDDLO``,
``studies/ring_supply.py``), where neither stage is switched hard. The gate swing at fast was set
against a hand calculation. The common mode of 1.111 V puts 2 x (1.32 - 1.111) = 0.42 V across a
load at full steering. A differential square wave of +-0.42 V has a fundamental of
2 x (4 / pi) x 0.42 = 1.07 Vpp, and the load's pole with about 270 fF of gate and drain (near
4.9 GHz at bcs) takes it to about 0.83 Vpp, against 670 mVpp measured. Steering is not complete,
so the hand figure is high, but a factor of 2 or a swapped sense would show.

Not met
-------

These design targets stand in the open list, each in its own row:

* ``target:ring:current``: the three stages draw 4.347 mA at tt against 3 mA, because the
  extracted node (36 to 46 fF of wiring on top of about 100 fF of devices) needs it for 4.0 GHz
  at the slow corner with 5% to spare; with the driver's 3.110 mA, ring and driver draw 7.5 mA
  against the 5.5 mA at which the energy row is within reach (doc/energy.rst);
* ``target:ring:area``: 10731 um2 with the driver against 4000 um2; the three pair groups with
  their dummy rows and rings take 1730 um2 and the channel about 2900 um2;
* ``target:ring:node_wiring``: 36 to 46 fF against 20 fF (``s2n`` to ``s1p``);
* ``target:ring:stage_gain``: 2.12 at slow, 1.98 at ss, 125 C with bcs passives and 2.23 at ff,
  125 C, 1.08 V, against 2.5; the ring oscillates there with 150 mV or more;
* ``target:ring:tuning_margin``: 4.8% at tt, 4.7% at ss, -40 C, 1.08 V and 4.3% at ss, 125 C,
  1.08 V with bcs passives, against 5%;
* ``target:ring:tail_headroom``: the tails of the ring and of both driver stages work in triode at
  the slow corners, as the tables above show.

Not run: mismatch. The planted fault "ring stage
shorted" (``tests/faults/ring_stage_short.patch``, stage 2's outputs joined in the netlist and
the layout) is a ``[[fault]]`` in ``signoff/pulsegen.toml`` that must make osc_fmax_ghz fail; its
result is in the sign-off run of CI. The random fault draw of the design review (a stage-2 tuning
capacitor removed) still passes both rows. It was rerun on the ring with its driver, on the
extracted netlist of the tt sign-off run at commit da4a478 with both fingers of ``s2p``'s tuning
capacitor deleted: ``studies/ring_extracted.py`` at tt reads band 2 at 3.966 to 4.446 GHz, with
0.8% to spare, against 3.813 to 4.403 GHz and 4.9% clean. The spare shrinks but no row bounds it
or the ring's symmetry, so the draw stays in the open list.
The review's second draw (seed 20261223), the band-1 capacitor of stage 3's positive output
removed, passed both rows at tt, slow and fast in the review's run; it was not rerun here, and it
stands in the open list as ``draw:ring:band_capacitor_removed``.
