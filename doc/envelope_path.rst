Envelope path
=============

The envelope path turns one integrator's triangle into the tail current of the mixer's switch pair. A degenerated PMOS pair compares the envelope node with ``v0`` through a capacitive level shift, a subtracting NMOS mirror and a 1:8 NMOS mirror make its output the tail, and the whole path is switched on with the ring's enable and off with its stop. This page gives the choices made at schematic level before any of it is drawn, with the figures that back them. Every figure of the second study comes from ``studies/envelope_path.py`` (kit devices, schematic netlist, ngspice 45) run at commit 987ce8a, with the attempt, the gating and the options named beside each table. The study is not a sign-off, and nothing on the path was extracted. Only the ``intcap`` array's wiring on the envelope node comes from an extraction.

What the study contains
-----------------------

The deck holds one integrator, the converter with its tail chain, and the switch pair with its loads:

* four 10 x 10 um cap_cmim units on the envelope node (E), a copy of them on an ideal 100 uA to read E at the corner, a reset switch to ``v0``, and the comparator's PMOS input pair as a load, 50/0.5 um a side at 200 uA, which is the pair for 1.1 mV of offset sigma (1.9 times the gate area of the 1.5 mV pair);
* four PMOS source units (24/0.5 um) and four NMOS sink units (64/0.5 um), each steered between the node and a dump by a switch pair, with one unit active in the narrow code and four in the wide code;
* the converter and tail chain of the chosen attempt (below), or of any other attempt;
* a 200/0.13 um switch pair (20 fingers a side), two 4 x 1.28 um rppd loads of about 100 ohm to VDD and the external 100 ohm across the outputs.

Every transistor is a kit device with at most 10 um a finger on the 5 nm grid, as the records require. A width over 10 um is split into the fewest fingers that keep each finger on the grid (the 400 um current sources in 40 fingers, the 64 um sinks in 8).

Ideal parts in the study are limited to these: ``v0`` and ``vref``, the bias currents (each into a diode of kit devices), the pulse control, and the carrier. The comparator trips 100 ps after the node crosses ``vref``, so the node overshoots ``vref`` as the drawn one will (57 mV to 64 mV in the wide code at 1.08 V, with the steering's own turn-around). The charge current is set at each corner for a 4 ns narrow base with 150 fF of parasitic and the two comparator delays inside the base, as the trim would set it. The bases read long where Cp is over 150 fF. The carrier stand-in is a 4.0 GHz sine of 300 mVpp differential on gates at a 0.9 V common mode. It starts with the ring's enable 1.0 ns before the envelope and stops 300 ps after the envelope is back at ``v0`` + 2% of ΔV. With ``--after-off`` the deck runs one pulse, turns the path off for about 25 ns and measures the next pulse, beside the same deck with the path always on.

You can rerun the chosen design with::

    export PDK_ROOT=<the folder that holds ihp-sg13g2>
    python3 studies/envelope_path.py -j 8 --after-off --headroom --replicas --intcap <extracted intcap.spice>
    python3 studies/envelope_path.py -j 8 --attempt C1 --gating on --headroom --codes wide

The extracted ``intcap`` netlist is what ``signoff extract signoff/pulsegen.toml intcap`` writes. Runs lie in build/studies/envelope_path. The first command takes about 3 minutes on 8 workers. ``--set KEY=VALUE`` changes one size of an attempt for a trial, and ``--phase-deg`` moves the carrier's phase.

Levels
------

``v0`` is 0.20 VDD and ``vref`` is 0.42 VDD, from one rppd divider, so ΔV is 0.22 VDD: 0.238 V at 1.08 V, 0.264 V at 1.2 V and 0.290 V at 1.32 V. The second study keeps them. The level shift of the chosen converter gives its inputs a level of their own, so the converter's stacks no longer set ``v0`` and ``vref``.

Comparator offset at this ΔV
----------------------------

Two comparators with an offset sigma of 1.5 mV each give a ratio sigma of 0.80% at tt (sqrt(2) x 1.5 mV / 264 mV), over the whole 0.75% budget. With 0.3% for the sources and 0.1% for the capacitors, the comparators may take 0.68%, which holds for an offset sigma of 1.27 mV each at tt and 1.14 mV at 1.08 V (``python3 -m inucell.sizing``). The comparators must therefore be drawn for 1.1 mV of offset sigma or less, and the second study loads the envelope node with such a pair.

Kit-legal devices
-----------------

The first study's attempt A6 put up to 50 um in a finger. Rerun with every device split as above (``--attempt A6 --gating on --headroom``, with the first study's comparator pair and instant trip), it keeps its swing (158 mVpp or more) and sidelobe (24.7 dB or more), and its rest current falls from 9.9% to 15.6% of the wide peak to 3.1% to 12.2%. The cause of the lower rest current was not traced.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - base (ns)
     - peak tail (mA)
     - rest (% of wide peak)
     - shape (fitted delay)
     - swing (mVpp)
     - sidelobe lower / upper (dB)
     - Cp (fF)
   * - tt
     - narrow
     - 4.32
     - 4.17
     - 5.7
     - 0.548 (242 ps)
     - 215
     - 26.1 / 29.1
     - 165
   * - tt
     - wide
     - 1.15
     - 3.85
     - 5.7
     - 0.555 (185 ps)
     - 202
     - 31.5 / 33.0
     - 143
   * - slow
     - narrow
     - 4.78
     - 3.25
     - 8.2
     - 0.516 (275 ps)
     - 169
     - 24.7 / 28.6
     - 174
   * - slow
     - wide
     - 1.26
     - 3.05
     - 8.2
     - 0.536 (201 ps)
     - 158
     - 31.4 / 30.7
     - 156
   * - fast
     - narrow
     - 3.87
     - 5.33
     - 4.6
     - 0.566 (215 ps)
     - 265
     - 26.7 / 28.8
     - 173
   * - fast
     - wide
     - 1.04
     - 5.03
     - 4.6
     - 0.586 (164 ps)
     - 250
     - 32.1 / 31.4
     - 194
   * - ss, -40 C, 1.08 V
     - narrow
     - 4.88
     - 3.16
     - 3.1
     - 0.545 (288 ps)
     - 192
     - 25.3 / 31.2
     - 169
   * - ss, -40 C, 1.08 V
     - wide
     - 1.29
     - 2.88
     - 3.1
     - 0.610 (214 ps)
     - 176
     - 32.7 / 29.0
     - 150
   * - ff, 125 C, 1.08 V
     - narrow
     - 4.33
     - 4.01
     - 12.2
     - 0.520 (249 ps)
     - 189
     - 24.8 / 27.1
     - 179
   * - ff, 125 C, 1.08 V
     - wide
     - 1.15
     - 3.79
     - 12.2
     - 0.514 (178 ps)
     - 187
     - 30.1 / 30.4
     - 160

The headroom rows are now taken at the node's real peak, 25 mV to 28 mV over ``vref`` at 1.08 V even with the first study's instant comparator. Two converter rows of A6 are short there: the envelope side's current source by 53 mV at the slow corner and 33 mV at ss, -40 C, and the input on ``v0`` by 29 mV at ff, 125 C, 1.08 V and 2 mV at the slow corner.

Converter
---------

The design takes attempt B5. Each converter input is coupled to its node through a 14 x 14 um cap_cmim, with a 7 x 7 um cap_cmim to VSS, and both coupled gates are reset to 0.24 VDD by a 1/0.13 um switch while the integrator is reset. The inputs are 120/0.13 um PMOS at 600 uA each, with 400/0.13 um current sources and a 3 x 0.8 um rppd between their sources. The input's gate follows 0.54 to 0.61 of the node's ramp. The subtracting mirror is 20/0.3 um, the rest replica is a quarter-scale copy of the converter with both inputs on ``v0``, and the tail chain is a 32/0.13 um diode with eight 32 um tails.

The level shift decouples the two converter stacks from the levels. The ``v0`` side's gate sits at 0.24 VDD, above ``v0``, which lifts its source off the tail diode, and the envelope side's gate rises by only 0.6 of the ramp, which leaves its current source room at the top. The wider diode lowers the ``v0`` side's drain. B5 is the only attempt that closes every converter row at every corner at the real peak and holds 170 mVpp in the wide code at the slow corner and at ss, -40 C. Its cost is Cp: the coupled input presents about 0.4 of its 300 fF coupling capacitor to the node, and Cp is 50 fF to 67 fF higher than with the DC-coupled input of C1.

Attempts of the second study, with the path always on (``--attempt NAME --gating on --headroom --codes wide``). Each uses the 50 um comparator pair and the 100 ps trip. Figures are the wide code's range over the five corners. The worst row is the converter stack with the least margin at the real peak.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - wide peak (mA)
     - rest (%)
     - swing slow / ss -40 C (mVpp)
     - sidelobe, least (dB)
     - Cp (fF)
     - worst converter row
   * - C1
     - A6 legal, with the 50 um comparator pair and the 100 ps trip
     - 3.17 to 5.52
     - 2.8 to 10.8
     - 172 / 191
     - 29.1
     - 202 to 242
     - converter source on the envelope side, -0.065 V at slow
   * - F1
     - PMOS followers (20/0.13 um at 150 uA, bulk on source) ahead of a 40/0.13 um NMOS pair, PMOS mirror 60/0.3 um
     - 2.73 to 6.97
     - 0.3 to 16.5
     - 148 / 169
     - 25.0
     - 151 to 188
     - NMOS pair input on the envelope, -0.196 V at slow
   * - B2
     - C1 with 14 x 14 um coupling, gates reset to 0.20 VDD, 2 x 0.8 um rppd
     - 3.02 to 5.14
     - 3.3 to 12.7
     - 165 / 181
     - 28.7
     - 194 to 232
     - converter input on v0, -0.035 V at ff, 125 C, 1.08 V
   * - B3
     - B2 with a 7 x 7 um shunt (0.6 of the ramp), gates at 0.24 VDD, 120 um inputs
     - 2.60 to 4.38
     - 3.8 to 15.5
     - 179 / 163
     - 28.3
     - 258 to 290
     - converter input on v0, -0.018 V at ff, 125 C, 1.08 V
   * - F2
     - F1 with 40 um followers at 100 uA, 200/0.13 um mirror, 60 um NMOS pair
     - 3.45 to 8.51
     - 3.0 to 29.0
     - 205 / 201
     - 25.6
     - 160 to 197
     - follower source on the envelope, -0.056 V at ss, -40 C, 1.08 V
   * - C2
     - C1 with 800 um current sources and a 32 um diode
     - 3.05 to 5.39
     - 4.3 to 13.9
     - 177 / 184
     - 28.4
     - 204 to 244
     - converter source on the envelope side, -0.058 V at slow
   * - B4
     - B3 with a 32 um diode
     - 2.74 to 4.66
     - 5.3 to 18.4
     - 189 / 169
     - 27.0
     - 259 to 290
     - converter source on the envelope side, +0.012 V at slow
   * - B5
     - B4 with 3 x 0.8 um rppd (chosen)
     - 2.92 to 5.01
     - 5.4 to 18.0
     - 194 / 178
     - 27.0
     - 260 to 292
     - converter source on the envelope side, +0.019 V at slow
   * - B6
     - B5 with 10 x 10 um coupling, 5 x 5 um shunt, 60 um inputs
     - 2.45 to 4.29
     - 5.6 to 19.1
     - 144 / 154
     - 27.1
     - 202 to 236
     - converter source on the envelope side, -0.027 V at slow
   * - B7
     - B6 with 4 x 0.8 um rppd
     - 2.53 to 4.44
     - 5.5 to 18.9
     - 147 / 157
     - 27.2
     - 202 to 236
     - converter source on the envelope side, -0.024 V at slow

The level-shifting follower ahead of an NMOS pair (F1, F2) has the least Cp of all, but its follower's current source has the same stack as the PMOS pair's envelope-side source, with the follower's Vsg in place of the input's. The follower's bulk on its own source (an NWell of its own) saves the body effect and still leaves that source 7 mV to 94 mV short in F1 and up to 56 mV in F2, and the NMOS pair's input on the envelope sits on the PMOS mirror's diode with up to 196 mV too little in F1 and 38 mV in F2. F2 cuts the follower's current density to a third and widens the mirror, and closes neither. Its rest current reaches 29% of the wide peak at ff, 125 C, 1.08 V. C2 keeps the DC-coupled pair and widens the diode and the sources, which closes the ``v0`` side but leaves the envelope side's source 58 mV short. B6 and B7 halve the coupling capacitor and the input for a lower Cp, and lose both the swing and the envelope side's row.

Gating
------

The path is gated at its feet. NMOS switches in the sources of the subtracting mirror and of the rest replica (80/0.13 um), of the tail diode (40/0.13 um) and of the eight tails (320/0.13 um) open when the path is off, and nothing else is switched. The converter's current sources and their bias line keep their gate voltage, so they are gated without a series drop and without moving their 2 pF of gate charge. Their bias diode, 100 um at 150 uA, stays on with the current reference. The turn-on is staged: the converter's feet and the tail diode's foot close with the ring's enable, the tails' foot closes 0.4 ns later, and an 8/0.13 um switch on each coupled gate holds it at its reset level during those 0.4 ns. At the stop the tails' foot opens first and the converter's 0.4 ns later, so the floating tail gate cannot push a pulse of current into the tail. While the path is off its nodes float toward VDD (the tail gate reaches 1.087 V in the slow corner's waveforms). At enable the diode pulls the tail gate down to its rest voltage before the tails are connected. The inputs' sources fall from VDD to their operating point at the same time, and without the strong reset they drag the coupled gates about 80 mV low through their Cgs (G6's waveforms at the slow corner).

Gating attempts on B5, judged on the first pulse after about 25 ns off beside the same path always on (``--gating NAME --after-off``). The tail at ``envstart`` is held against the always-on path's tail at the same instant. The off current is the path's supply and tail current over the last nanosecond before the next enable.

.. list-table::
   :header-rows: 1

   * - gating
     - change
     - slow: tail at envstart, gated / on (uA)
     - slow: sidelobe, gated / on (dB)
     - slow: swing (mVpp)
     - ss -40 C: tail at envstart (uA)
     - ss -40 C: sidelobe (dB)
     - ss -40 C: swing (mVpp)
     - ff 125 C narrow: sidelobe (dB)
     - slow: off current (uA)
   * - G1
     - feet, tails 0.4 ns after the converter, diode with the tails
     - 871 / 402
     - 26.1 / 29.3
     - 203
     - 292 / 163
     - 30.9 / 30.3
     - 188
     - 19.6 / 23.4
     - 0.97
   * - G2
     - feet, tail gate clamped low while the tail is off, no tail foot
     - 281 / 402
     - 22.0 / 29.3
     - 186
     - 48 / 163
     - 21.8 / 30.3
     - 159
     - 21.3 / 23.4
     - 4998
   * - G3
     - G1 enabled 1 ns before the ring
     - 603 / 402
     - 26.6 / 29.3
     - 203
     - 259 / 163
     - 28.5 / 30.3
     - 180
     - 21.0 / 23.4
     - 1.02
   * - G4
     - G1 with a 37.5 uA bias diode and two cap_cmim units on its line
     - 1306 / 402
     - 25.7 / 29.3
     - 226
     - 519 / 163
     - 29.3 / 30.3
     - 217
     - 19.0 / 23.4
     - 0.97
   * - G5
     - G1 with the tails 0.8 ns after the converter
     - 504 / 402
     - 26.5 / 29.3
     - 204
     - 118 / 163
     - 30.1 / 30.3
     - 190
     - 21.5 / 23.4
     - 0.99
   * - G6
     - G1 with the diode on a foot of its own, closing with the converter
     - 676 / 402
     - 28.4 / 29.3
     - 201
     - 215 / 163
     - 29.6 / 30.3
     - 188
     - 20.8 / 23.4
     - 1.00
   * - G7
     - G6 enabled 1 ns before the ring
     - 560 / 402
     - 27.4 / 29.3
     - 202
     - 232 / 163
     - 29.5 / 30.3
     - 181
     - 21.4 / 23.4
     - 1.04
   * - G8
     - G6 with an 8 um reset of the coupled gates for the first 0.4 ns (chosen)
     - 426 / 402
     - 29.3 / 29.3
     - 188
     - 149 / 163
     - 30.4 / 30.3
     - 179
     - 22.2 / 23.4
     - 1.00
   * - G9
     - G8 with the strong reset held until envstart
     - 419 / 402
     - 29.9 / 29.3
     - 183
     - 331 / 163
     - 30.6 / 30.3
     - 178
     - 22.3 / 23.4
     - 1.00

G8 is chosen. In G1 and G3 the tail diode waits with the tails, so the tail gate is still near VDD when the tails' foot closes, and the first pulse starts on a pedestal of up to 2.5 times the always-on rest current (G1 at ff, 125 C, 1.08 V). G5 waits 0.8 ns for the tails, and the tail is still falling at ``envstart``, so the fit puts the tail ahead of the envelope (delays down to -348 ps) and the shape figure reads 0.34 to 0.52. An early enable (G3, G7) costs 1 ns of the converter's current, 1.6 pJ a pulse, and does not mend it, because the coupled gates recover through their 1 um reset switch over several nanoseconds. G6 settles the tail gate, but its tail at ``envstart`` is still 1.7 times the always-on path's at the slow corner. G8 adds the strong reset and holds the sidelobe of the first pulse within 0.1 dB of the always-on path in the wide code at the slow corner and at ss, -40 C, with its tail at ``envstart`` within 6% and 9% of the always-on path's. With the strong reset held until ``envstart`` (G9) the tail's rise bends (residuals 0.17 to 0.27), most likely from the switch's channel charge as it opens at the ramp's start. G2 clamps the tail gate low while the tail is off. The clamp then carries the converter's current from its floating sources, 5 mA between pulses at the slow corner, and the sidelobe falls to 22 dB. G4 shrinks the bias diode to 37.5 uA and decouples its line with two cap_cmim units. The path then draws 0.5 mA to 1.4 mA more in the window than always on, and the rest current reaches 31.5% of the wide peak at the slow corner, most likely because the line is kicked at enable and recovers slowly.

With the chosen gating the path draws 0.17 uA to 0.86 uA at the end of the off time at tt, the fast corner and ss, -40 C, 1.001 uA at the slow corner and 4.4 uA at ff, 125 C, 1.08 V, against the 1 uA target. The split of that current among the devices was not printed.

Figures at each corner
----------------------

Attempt B5 with gating G8, the first pulse after about 25 ns off (``--after-off --headroom --replicas --intcap``). The rest current is the tail's mean over the 0.5 ns before ``envstart``, while the carrier already runs, as a fraction of the wide code's peak at the same corner. The shape figure is the tail at mid-ramp plus the delay fitted over the whole rise, as a fraction of its rise above rest (below), with the fitted delay and the fit's largest residual. The mid-ramp figure is the first study's speed figure, read without the delay. The sidelobes are the lower and upper bands from 2/T to 4/T with T measured in the run, and the always-on column is the worse band of the same pulse with the path never switched. Cp is the charge the active source units deliver over the rising ramp, divided by the ramp's height, less E. The second Cp adds the 19.0 fF of wire and coupling that the extracted ``intcap`` puts on its envelope net. The off current is the path's supply and tail current over the last nanosecond before the next enable.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - base (ns)
     - peak tail (mA)
     - rest (% of wide peak)
     - tail at envstart, gated / on (uA)
     - shape (delay, residual)
     - mid-ramp figure
     - swing (mVpp)
     - sidelobe lower / upper (dB)
     - always on, worse side (dB)
     - Cp / with intcap wiring (fF)
     - off current (uA)
   * - tt
     - narrow
     - 4.93
     - 3.80
     - 7.9
     - 395 / 364
     - 0.544 (298 ps, 0.064)
     - 0.359
     - 201
     - 28.1 / 27.9
     - 24.7
     - 279 / 298
     - 0.83
   * - tt
     - wide
     - 1.44
     - 3.93
     - 7.9
     - 410 / 377
     - 0.561 (207 ps, 0.066)
     - 0.188
     - 203
     - 29.6 / 32.9
     - 29.5
     - 250 / 269
     - 0.86
   * - slow
     - narrow
     - 5.56
     - 3.06
     - 11.0
     - 423 / 394
     - 0.446 (205 ps, 0.071)
     - 0.393
     - 185
     - 28.7 / 24.6
     - 23.7
     - 322 / 341
     - 0.99
   * - slow
     - wide
     - 1.60
     - 3.11
     - 11.0
     - 426 / 402
     - 0.477 (172 ps, 0.114)
     - 0.248
     - 188
     - 30.6 / 29.3
     - 29.3
     - 303 / 322
     - 1.00
   * - fast
     - narrow
     - 4.40
     - 4.73
     - 7.3
     - 404 / 334
     - 0.511 (276 ps, 0.060)
     - 0.364
     - 243
     - 28.7 / 29.6
     - 26.0
     - 280 / 299
     - 0.17
   * - fast
     - wide
     - 1.32
     - 4.99
     - 7.3
     - 369 / 334
     - 0.493 (168 ps, 0.101)
     - 0.209
     - 249
     - 31.2 / 31.7
     - 30.6
     - 317 / 336
     - 0.17
   * - ss, -40 C, 1.08 V
     - narrow
     - 5.56
     - 2.96
     - 3.0
     - 139 / 154
     - 0.495 (351 ps, 0.051)
     - 0.391
     - 196
     - 26.4 / 30.8
     - 24.6
     - 289 / 308
     - 0.71
   * - ss, -40 C, 1.08 V
     - wide
     - 1.60
     - 2.93
     - 3.0
     - 149 / 163
     - 0.592 (253 ps, 0.064)
     - 0.199
     - 179
     - 30.4 / 32.0
     - 30.3
     - 261 / 280
     - 0.71
   * - ff, 125 C, 1.08 V
     - narrow
     - 5.07
     - 3.70
     - 24.1
     - 1033 / 718
     - 0.514 (442 ps, 0.069)
     - 0.334
     - 179
     - 24.7 / 22.2
     - 23.4
     - 313 / 332
     - 4.42
   * - ff, 125 C, 1.08 V
     - wide
     - 1.48
     - 3.95
     - 24.1
     - 1047 / 730
     - 0.514 (207 ps, 0.065)
     - 0.188
     - 184
     - 25.5 / 29.5
     - 27.0
     - 281 / 300
     - 4.43

Against the targets:

* The swing is 179 mVpp or more in both codes at every corner, and 188 mVpp and 179 mVpp in the wide code at the slow corner and at ss, -40 C, over the 170 mVpp that each attempt is judged against before extraction.
* The sidelobe of the first pulse after the off time is 22.2 dB or more in both codes at every corner, over the 20 dB row. The narrow code is the weaker one (22.2 dB at ff, 125 C, 1.08 V), and the always-on path reads 23.4 dB there.
* The shape figure lies within 0.45 to 0.55 in 7 of the 10 cases (0.446 to 0.592). The tail follows the envelope's rise after a delay of 168 ps to 442 ps, and the residuals are 5% to 11% of the rise.
* The rest current inside the window is 3.0% to 24.1% of the wide peak, over the 2% target at every corner, and highest at ff, 125 C, 1.08 V. The gated path's first pulse reads lower than the always-on path at four corners and higher at ff, 125 C, 1.08 V (24.1% against 18.0%).
* Cp is 250 fF to 322 fF, and 269 fF to 341 fF with the ``intcap`` wiring, over the 200 fF target at every corner. The comparator pair for 1.1 mV and its trip add 48 fF to 71 fF against the first study's pair (C1 against A6), and the level shift 50 fF to 67 fF against the DC-coupled input (B5 against C1), in the wide code.
* The path's current at the end of the off time is 0.17 uA to 0.86 uA at tt, the fast corner and ss, -40 C, 1.001 uA at the slow corner and 4.4 uA at ff, 125 C, 1.08 V, against 1 uA.

The tail is back within 5% of its rise 0 ps to 278 ps after the return where it gets there before the stop, under the 300 ps stop delay. In the wide code at the slow corner it does not get there before the stop.

Headroom
--------

Operating points with the envelope node held at ``v0``, or at the wide code's real peak at that corner with the comparator's 100 ps overshoot, and the switch gates at their 0.9 V common mode (``--headroom``). The coupled gates are held at 0.24 VDD plus 0.6 of the node's rise, within the 0.54 to 0.61 that the transient shows. The margin is the drain-source voltage less the model's saturation voltage, in V. The foot switches' rows give their drop.

.. list-table::
   :header-rows: 1

   * - stack
     - where
     - tt
     - slow
     - fast
     - ss, -40 C, 1.08 V
     - ff, 125 C, 1.08 V
   * - node at the real peak (V)
     - top of the ramp
     - 0.575
     - 0.511
     - 0.641
     - 0.511
     - 0.518
   * - integrator source
     - top of the ramp, real peak
     - +0.183
     - +0.040
     - +0.319
     - +0.080
     - +0.139
   * - integrator sink
     - bottom of the ramp
     - +0.088
     - +0.020
     - +0.138
     - +0.088
     - +0.021
   * - converter input on v0
     - top of the ramp, real peak
     - +0.115
     - +0.072
     - +0.149
     - +0.127
     - +0.042
   * - converter source on the envelope side
     - top of the ramp, real peak
     - +0.125
     - +0.019
     - +0.235
     - +0.021
     - +0.109
   * - converter input on the envelope at rest
     - bottom of the ramp
     - +0.160
     - +0.072
     - +0.218
     - +0.203
     - +0.019
   * - mixer tail
     - top of the ramp, real peak
     - +0.145
     - +0.148
     - +0.143
     - +0.124
     - +0.202
   * - converter foot switch
     - top of the ramp, real peak
     - 0.004 drop
     - 0.007 drop
     - 0.003 drop
     - 0.003 drop
     - 0.009 drop
   * - tail foot switch
     - top of the ramp, real peak
     - 0.010 drop
     - 0.011 drop
     - 0.010 drop
     - 0.008 drop
     - 0.013 drop

Every converter and tail stack has room at every corner at the real peak. The least margins are the envelope side's current source (19 mV at the slow corner, 21 mV at ss, -40 C), the envelope-side input at rest (19 mV at ff, 125 C, 1.08 V) and the integrator sink (20 mV and 21 mV at the slow corner and at ff, 125 C, 1.08 V). The foot switches drop 3 mV to 13 mV at the peak. The rows are schematic figures and are taken again on the extracted cells.

Replicas on the reference node
------------------------------

The reference node carries K = 8 replicas of the converter's input. They are gate-only replicas: each is the same coupling capacitor, shunt, reset switch, strong-reset switch and 120/0.13 um input, with its source and drain held at the input's voltages at mid-ramp and nothing switched during the reference ramp. A gate-only replica draws no current while calibrating and has nothing that follows the ring's enable, which finding 39 forbids. A replica biased from the reference integration's own window would need the converter's 600 uA per copy. The check runs the narrow code's ramp in a one-pulse deck, takes the charge that the input draws from the envelope node from ``v0`` to ``vref``, and ramps one replica over eight times that time (``--replicas``, and ``--gating on --replicas --codes narrow tt`` for the always-on path). In the gated deck the path starts from its off state and is enabled 1 ns before the ramp, as after a long off time. The difference is given as a share of E·ΔV, against the 0.5% of E that the reference node may lack.

.. list-table::
   :header-rows: 1

   * - corner
     - replica (fC)
     - input, path always on (fC)
     - difference (% of E x dv)
     - replica with the strong reset's switch (fC)
     - input, gated path's first pulse (fC)
     - difference (% of E x dv)
   * - tt
     - 32.63
     - 32.37
     - +0.157
     - 33.31
     - 34.64
     - -0.830
   * - slow
     - 30.59
     - 30.70
     - -0.072
     - 31.28
     - 33.40
     - -1.332
   * - fast
     - 34.29
     - 33.79
     - +0.315
     - 34.97
     - 35.85
     - -0.554

Against the input of an always-on path the replica matches within 0.32% of E·ΔV at the three corners. In the gated path's first pulse the input draws 0.9 fC to 2.1 fC more, 0.55% to 1.33% of E·ΔV. The replica cannot copy that, so the gated path adds that much to the envelope's side of the ratio. The likely cause is the coupled gate and the input's source still settling from the enable when the ramp starts; it was not separated further. This stays open: the drawn design needs a restart that leaves the coupled gates settled at ``envstart``, or a ratio bench that shows the charge within its budget.

Cp
--

Cp counts every device on the envelope node in the schematic deck: the four source steering switches, the four sink switches, the reset switch, the comparator's 50/0.5 um input, and the coupling capacitor into the converter's gate with its shunt, input and two reset switches. The drawn ``intcap`` adds 19.0 fF of wire and coupling on its envelope net (``signoff extract signoff/pulsegen.toml intcap`` and ``inucell/sizing.py``'s ``read_array``, the figure that doc/integrator_arrays.rst gives). The envelope cell's own wiring is not drawn yet. With Cp at 300 fF the unit-removed step is (32u + 8Cp)/(31u + 8Cp) - 1 = 2.1%, under the 2.2% that the fault needs when the clean error sits at the bottom of its target.

Shape figure
------------

``shape_figure`` in ``inucell/measure/pulse.py`` fits the tail's rise above rest, from ``envstart`` to the comparator's trip, to a delayed and scaled copy of the envelope's rise. The delay is searched from minus half the ramp to one ramp in 500 steps and refined by a parabola, with the scale worked out for each delay, and each sample is weighted by its share of time. The figure is the tail at mid-ramp plus the fitted delay, as a fraction of the way from rest to peak, and the function returns the delay and the largest residual as a fraction of the rise beside it. A fit whose delay lands on the edge of the search range raises an error, as do a tail that never rises, an envelope that does not rise and a missing or garbled waveform. On the stand-ins of ``tests/test_measure_pulse.py`` (0.5 ns ramp) it reads 0.500 for a 155 ps delay, 0.505 for a 155 ps single pole, 0.539 for a 1.5 power law and 0.624 for a square law, which fails the 0.45 to 0.55 target (``tests/test_measure_pulse.py``). The study holds the tail at its value just before the ring's stop, because the tail foot's switch kicks it there and no carrier is left to carry it.

Energy
------

In the narrow code at tt the path draws 21.7 pC from its enable to 2 ns after the stop, and 0.1 pC over the rest of the off time, 21.8 pC a pulse or 26.1 pJ at 1.2 V. The converter's bias diode adds 150 uA for the whole 25 ns period at 40 MHz, 3.75 pC or 4.5 pJ. The same path left on draws 1.73 mA between pulses, 51.8 pJ over a 25 ns period. doc/energy.rst carries the line.

First study
-----------

The first study (commit f3d6541) chose attempt A6 with devices of up to 50 um a finger, the 27 um comparator pair and an instant trip, with the headroom taken at ``vref``. Its attempts, with the range of each figure over the five corners in the wide code:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - wide peak (mA)
     - rest (%)
     - wide speed
     - swing (mVpp)
     - Cp (fF)
   * - A1
     - first guess: 24/0.13 um inputs at 300 uA, 2 um rppd, 1:4 tail from a 24 um diode
     - 0.94 to 1.42
     - 6.0 to 16.8
     - 0.145 to 0.198
     - 67 to 109
     - 95 to 135
   * - A2
     - 40 um inputs at 500 uA, 8 um diode
     - 1.05 to 1.62
     - 3.9 to 14.3
     - 0.215 to 0.261
     - 69 to 143
     - 107 to 149
   * - A3
     - 60 um inputs at 600 uA, 0.8 um rppd, 120/0.13 um current sources
     - 1.49 to 2.48
     - 2.9 to 12.7
     - 0.278 to 0.286
     - 96 to 167
     - 134 to 173
   * - A4
     - A3 with the quarter-scale replica at rest
     - 1.40 to 2.38
     - 2.0 to 9.2
     - 0.254 to 0.262
     - 91 to 162
     - 133 to 173
   * - A5
     - A4 with a 1:8 tail
     - 2.72 to 4.65
     - 2.1 to 9.4
     - 0.194 to 0.204
     - 145 to 247
     - 134 to 173
   * - A6
     - A5 with a 16 um diode, 64 um sinks with 4 um switches and 400 um current sources
     - 2.81 to 4.76
     - 9.9 to 15.6
     - 0.197 to 0.234
     - 158 to 259
     - 144 to 195
   * - A7
     - A6 with a 32 um current memory on the diode's node, sampled while the integrator is reset
     - 1.89 to 3.37
     - 5.6 to 11.4
     - 0.176 to 0.198
     - 123 to 201
     - 144 to 195
   * - B1
     - A6 with the converter's inputs coupled through 10 x 10 um cap_cmim, 10 x 10 um shunts (0.41 of the ramp)
     - 1.58 to 2.63
     - 17.4 to 28.5
     - 0.171 to 0.212
     - 103 to 184
     - 170 to 211

Its ring stop study (A6, wide code, ring stopped 0, 100 and 300 ps after the return) found the worse sidelobe band at 24.7 dB to 27.1 dB for no delay and 28.5 dB to 29.6 dB for 300 ps, which set the 300 ps stop that the second study keeps.

What stays open
---------------

Each of these is on the open list with its figure:

* Cp, 250 fF to 322 fF in the schematic and 269 fF to 341 fF with the ``intcap`` wiring, before the envelope cell's own wiring, against 200 fF (``target:envelope:parasitic``), which leaves the unit-removed step at 2.26% to 2.04%, under the 2.2% that the fault needs for most of that range;
* the rest current inside the window, 3.0% to 24.1% of the wide peak, against 2% (``target:mixer:rest_current``);
* the shape figure, 0.446 to 0.592, against 0.45 to 0.55 (``target:mixer:shape``);
* the headroom rows, closed at schematic level with 19 mV or more and still to be taken on the extracted cells (``target:mixer:headroom``);
* the gated input's extra charge in its first pulse, 0.55% to 1.33% of E·ΔV against the 0.5% of E that may go unreplicated (the reference integrator's row);
* the path's off current at ff, 125 C, 1.08 V, 4.4 uA, and 1.001 uA at the slow corner, against 1 uA (the energy bench's row).
