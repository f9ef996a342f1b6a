Design review
=============

The design of the pulse generator, as inucell architecture describes it, was read by reviewers who had no part in it and were given only the requirements and that document. Each finding below comes with the case that fails, and inucell architecture was revised for every one of them. The last column names the test or run that bears on the fix and what it showed, or says that the part is not built yet.

First and second rounds
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The converter's gate on the envelope node adds 56 to 81 fF against E = 606 fF, so the ratio error is +6% to +13%.
     - high
     - Small-input converter, K-times replicas of every envelope-node device on the reference node, unmatched load under 0.5% of E.
     - Second schematic study (doc/envelope_path.rst, attempt B5, commit 987ce8a): the converter's 120/0.13 um input reaches the envelope node through a 14 x 14 um cap_cmim, and Cp from the charge over the ramp is 250 to 322 fF with the comparator's pair for 1.1 mV. The drawn ``intcap`` adds 19.0 fF of wire and coupling on the envelope node, 5.2 fF of it the envelope group's route, which is 0.83% of E and over the 0.5% of E that the fix leaves unreplicated; the array alone reads +0.75% to +0.91% (``intcap`` bench, commit 6d85032, doc/integrator_arrays.rst). The replicas, among them one of the route, and the ratio bench are not built yet.
   * - 2
     - The ring cannot slew the switch pair's 170 to 235 fF a gate, so the swing is 92 to 145 mVpp.
     - high
     - CML driver between ring and mixer, dummy driver inputs on the other stages.
     - The two-stage driver is drawn in ``ring`` with copies of its first stage on stages 1 and 2. The tune bench loads it with a transistor copy of the 200 um switch pair: 312 mVpp on the gates at 4.0 GHz at the slow corner, 541 at tt (doc/ring.rst, commit da4a478). The mixer's output swing belongs to the pulse bench, not built yet.
   * - 3
     - PMOS-load tuning reverses the sense, and at the fast corner the stage gain falls to 0.9 to 1.7.
     - high
     - Capacitive tuning with NMOS capacitors, constant-swing tails, stage gain of 2.5 or more.
     - ``ring`` and the tune bench after extraction at three corners: rows osc_fmin_ghz and osc_fmax_ghz met, the frequency rises with ``vtune`` in every band (doc/ring.rst). Stage gain by ``studies/ring_gain.py`` (schematic): 2.51 at slow, 2.36 at ss, 125 C, 1.08 V with bcs passives, which is under 2.5 and stays open.
   * - 4
     - The ramp amplitude follows the beta multiplier and overflows the PMOS source's headroom at the slow corner.
     - high
     - ``v0`` and ``vref`` from an rppd divider of VDD, sources at gm/I near 9.
     - ``inucell/sizing.py`` sets ``v0`` at 0.20 VDD and ``vref`` at 0.42 VDD from one divider (``tests/test_sizing.py``). The study leaves the integrator source 0.059 V and the sink 0.021 V of margin at the slow corner (doc/envelope_path.rst). The divider is not built yet.
   * - 5
     - A gate-driven tail gives a square-law envelope and the wide code loses its spectral null.
     - high
     - Source-degenerated pair and a 1:N mirror as the tail.
     - Second schematic study, attempt B5 with gating G8: a degenerated PMOS pair, coupled through cap_cmim, into a 1:8 tail mirror. The tail follows the triangle after a fitted delay of 168 to 442 ps, with a shape figure of 0.446 to 0.592, and the worse sidelobe is 22.2 dB or more in both codes at the five corners with the ring stopped 300 ps after the return (doc/envelope_path.rst, commit 987ce8a). The pulse bench is not built yet.
   * - 6
     - CI does not close in 60 minutes on 2 cores.
     - high
     - Budget from measured run times, short searches, two-pulse energy train.
     - doc/ci_time.rst: with the driver and KLU, the whole CI took 2138 s on two cores (commit b7d7e46) and 1835 s with the mirror and the layout check (commit ca76c98), against 5058 s with the default solver (commit 9d4c3d4); one tune run is 9.0 s a ring-nanosecond. The restated table projects about 80 minutes for the whole pulse generator, over the 60; the cuts of inucell architecture, section CI time, do not close it, and the step is open.
   * - 7
     - The slope-based ratio misses the comparators' delay and offset.
     - medium
     - Ratio taken from ``trig`` to ``envdone`` and ``cal`` to ``refdone``.
     - The comparator is drawn (doc/comparator.rst) and its offset is cancelled while the integrator is reset: 0.85 mV sigma over 30 fixed-seed samples at tt on the extracted cell. Its fixed delay is 270 ps to 732 ps over the corners after extraction, far from the 15 ps of the fix, and one inverter of the kit takes 26.6 ps at tt (finding 52). The ratio bench is not built yet.
   * - 8
     - A decaying ring reads as oscillating, and a dead ring's 0 passes a lone max.
     - medium
     - Amplitude floor on counted half-cycles, ``fmin_ghz`` only for a rising, live ring.
     - tests/test_measure_tune.py (decaying, dead and reversed stand-ins). The start-up measurement gives no figure for a settled amplitude under 100 mV or a fitted decay over 2% a cycle (tests/test_measure_startup.py, a ring losing 4% a cycle and one that dies within the pulse).
   * - 9
     - The sidelobe figure was ill-defined for smooth envelopes and the wide code.
     - medium
     - Fixed bands from 2/T to 4/T each side of the carrier, both images in the hand check.
     - ``tests/test_measure_pulse.py`` holds the measurement's bands from the measured base, and its FFT figure against a closed-form sinc-squared spectrum with both images within 0.2 dB (24.1 dB with the carrier's peak on the envelope's peak, 27.1 dB with its zero there). The pulse bench is not built yet.
   * - 10
     - Four separate stages of 0.5% each give 1.0% ratio sigma with no margin.
     - medium
     - One common-centroid source array, budget of 0.75%.
     - ``intsrc`` is one common-centroid array on one gate. Its systematic ratio after extraction is +0.0001%, but the first unit of 36/0.6 um read 0.64% sigma over 30 fixed-seed samples at tt (``studies/source_mismatch.py``, commit 6d85032). Redrawn with units of 4.7 times that area, the extracted array reads 0.225% over the same 30 seeds against the 0.3% share (``make check-arrays``, commit 2d9ef43, doc/integrator_arrays.rst), and its systematic ratio is +0.0006% to +0.0011% at the three corners.
   * - 11
     - The pulse bench could take its figures at a wrong carrier.
     - medium
     - The carrier is printed and held by the carrier_ghz row.
     - not built yet
   * - 12
     - One CML buffer gives 136 mVpp on the switch gates at the slow corner.
     - high
     - Two-stage CML driver with the gate common mode at 0.9 V or more.
     - Drawn in ``ring`` on its own ``VDDLO``, DC-coupled, the gate common mode set by the second stage's loads: 0.905 V or more in a pulse at every corner and crossing run, 312 mVpp at slow, 3.11 mA at tt (doc/ring.rst).
   * - 13
     - The preamplifier's 62 ps lag is a fixed delay and gives +2.3% on the ratio.
     - high
     - K - 1 preamplifier replicas after the reference comparator.
     - Not built. In the pair-based attempts the preamplifier lags 176 ps to 310 ps and the stages after it add 370 ps to 560 ps that the replicas would not copy. The drawn comparator has no preamplifier stage: its one auto-zeroed inverter's time constant is nearly all of its fixed delay (doc/comparator.rst), so there is no stage to replicate and the cancellation is open (finding 52).
   * - 14
     - An NMOS converter has no headroom at ``v0``.
     - high
     - PMOS-input converter.
     - The second study keeps a PMOS pair and couples its inputs through cap_cmim (attempt B5). Every converter row has 19 mV or more at the real peak at the five corners at schematic level (doc/envelope_path.rst, commit 987ce8a). The followers ahead of an NMOS pair (F1, F2) leave the follower's source short by up to 94 mV and the NMOS input by up to 196 mV. The rows are still to be taken on the extracted cells, open in the list.
   * - 15
     - The capacitive tuning ratio is 1.11 to 1.17 with the driver's load, against 1.36 needed.
     - high
     - MOS capacitance about equal to the rest of the node, loads lowered, gain and amplitude held at the hot corners at 1.08 V.
     - Not met by the MOS capacitors alone: one band's ratio is 1.13 to 1.18 after extraction with resistance. The 2-bit coarse band bank holds 4.0 GHz at the three corners and the four crossings, with 5.2% to 7.1% to spare (doc/ring.rst). The ratio of 1.4 stays open in the list. Stage gain by ``studies/ring_gain.py`` is 2.12 at slow and 1.98 at ss, 125 C with bcs passives, under 2.5, and open in the list.
   * - 16
     - Replicas dilute the reference-unit fault to 2.4% to 2.6%.
     - medium
     - Cp under 100 fF, clean-error target of -0.2% to +0.8%.
     - ``inucell/sizing.py`` gives the step as 3.23% with no parasitic and 2.41% at 200 fF (``tests/test_sizing.py``). The study's Cp is 144 to 195 fF. The capacitor-weight model (``inucell/sizing.py``) reads the extracted ``intcap`` and gives the step as 3.15% with the array's own wires and 2.30% to 2.42% with 200 fF more, and it holds the ``intcap`` bench's simulated ratio within 0.012% at every corner (commit 6d85032).

Cases from a second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - case
     - failing case
     - fix
     - status
   * - S1
     - The beta multiplier has a stable state at zero current, and every bench starts from a solved operating point, so a reference that never starts would pass every row.
     - A start-up branch in ``iref`` that turns itself off, and a bench that ramps VDD from zero with discharged nodes at the corners and cold at 1.08 V, checking the bias currents.
     - Holds by reasoning. ``iref`` is not built yet, and the rule stands in its row of the open list.
   * - S2
     - In the wide code the envelope peaks 0.5 ns after ``trig``, while the ring may take up to 3 cycles (0.75 ns) and the driver about 0.15 ns more. A carrier that is 0.25 ns late cuts the triangle's start.
     - Start the ring and driver first and the envelope after a fixed delay. Finding 40 replaced the second half: the reference integrator is released by ``cal`` itself, with no copies of the delay, and the ratio is taken from ``envstart`` to ``envdone`` against ``cal`` to ``refdone``.
     - Holds. An ideal 1 ns triangle on a 4 GHz sine, measured with the specification's bands, gives 27.1 dB with the full envelope, 23.3 dB with the first 0.1 ns cut and 17.6 dB with the first 0.25 ns cut (``python3 -m inucell.sizing``, both images in one real FFT). The envelope is not built yet, and the rule stands in its row of the open list.

Review of the first drawn ring
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 17
     - With wire resistance extracted, the first ring does not oscillate at tt or slow; its supply and ground dropped up to 120 mV on single narrow tracks.
     - high
     - ``parasitics = "rc"`` in the lock; a compact block with a Metal3 VDD strap, a Metal1 to Metal3 VSS bus, via arrays and two cuts at every landing; the replica on the tails' ground.
     - ``signoff run signoff/pulsegen.toml`` extracts with resistance and meets both tuning rows at three corners (doc/ring.rst). ``studies/ring_supply.py`` on the extracted ring: VDD drop 5.5 to 7.4 mV and VSS rise 2.4 to 3.2 mV at the three corners. Node wiring is 33 to 44 fF against 20 fF, open in the list.
   * - 18
     - Twelve copies on one bias node read 1.5% high.
     - medium
     - One supply, replica amplifier and load for each copy.
     - ``tests/test_tune_copies.py``: the bench's copy and one ring alone read the same frequency at tt (band 1, middle ``vtune``, schematic netlist), within 0.3%. ``vb_osc``'s recovery in the pulse generator belongs to the current reference, not built.
   * - 19
     - A ring losing 10% a cycle still reads 4.000 GHz.
     - medium
     - A fitted decay of at most 2% a cycle (finding 25 replaced the 80% rule).
     - ``tests/test_measure_tune.py``: the stand-ins losing 10% and 4% a cycle read 0.
   * - 20
     - The first ring drew 9.4 mA, 56 pJ of the 50 pJ stretch row.
     - high
     - A design target of 3 mA at tt for the three stages.
     - The redrawn ring draws 4.36 mA at tt with its replica (``ring_ma``), about 4.2 mA in the stages, and its driver 3.11 mA; the target is open in the list, and doc/energy.rst carries the corrected table (63.0 pJ with the budget's other lines).
   * - 21
     - CI no longer closes with resistance extracted.
     - high
     - Measure the compact ring's rate and restate the table; cut in the order of inucell architecture, section CI time.
     - doc/ci_time.rst: the compact ring simulated at 17.7 s a ring-nanosecond alone (commit d5e4af2); with its driver and the KLU solver it is 9.0 s (commit b7d7e46). The first two cuts were taken (commit b8fe2ac): the start-up bench ran four copies once, and the tune bench runs four middles and then two bands' end points; the first is undone by finding 53, whose start-up bench runs the band search again (doc/ci_time.rst). The whole CI on two cores fell from 1150 s to 565 s on one machine, and the projection from about 80 to about 63 minutes at 9.0 s a ring-nanosecond, so the table still does not close. Open in the list.
   * - 22
     - The driver's first stage has no headroom at the ring's 0.73 V output common mode.
     - high
     - Tails gated at their gates; the driver's first stage a DC-coupled quarter of a ring stage at the same current density.
     - Headroom tables in doc/ring.rst from ``studies/ring_gain.py`` and ``studies/driver_headroom.py``: the pairs stand, but the tails work in triode at slow and ss, -40 C (ring tail Vds 0.15 V and 0.09 V, driver's first stage 0.08 V and 0.05 V, under Vdsat), open in the list. The driver's first stage is the DC-coupled quarter-stage pair with a tail three times a quarter, for swing.
   * - 23
     - The energy table could not reach 50 pJ with the budget's own driver.
     - medium
     - Driver at 4 mA, idle driver copies, replica at an eighth.
     - Copies drawn with their tails held off and the replica at an eighth of a stage (``RingOscillator.replica_input`` and ``replica_tail``, tested in ``tests/test_records.py``). The driver draws 3.11 mA at tt, under the design's 4 mA; doc/energy.rst.
   * - 24
     - The resistor string's ratio row is blind with capacitance-only extraction.
     - medium
     - Every cell extracted with resistance.
     - ``signoff/primitives.toml`` sets ``parasitics = "rc"``; Magic extracted every cell with it. The ``resstring`` example's links add 27 ohm to each 1104 ohm unit, the same for every unit, and the row reads -0.09% to -0.10% (commit 6d85032).
   * - 25
     - The 80% hold rule depends on the window.
     - medium
     - A fitted log decay of at most 2% a cycle, with a fixed window.
     - ``tests/test_measure_tune.py``: 1.8% and 2.2% a cycle fall on each side, a steady and a growing ring read their frequency. The start-up bench applies the same fit to its last quarter (``tests/test_measure_startup.py``: 1.9% and 2.1% a cycle on each side); its window is the fixed 5 ns pulse.
   * - draw
     - A stage-2 tuning capacitor removed from the first ring still passed both tuning rows.
     - medium
     - None yet.
     - Rerun on the ring with its driver (extracted netlist of commit da4a478): with both fingers of that capacitor deleted, ``studies/ring_extracted.py`` at tt reads band 2 at 3.966 to 4.446 GHz, 0.8% to spare (3.813 to 4.403 GHz and 4.9% clean), so both rows still pass. Open in the list.

Trial of the converter
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 26
     - The converter's input on ``v0`` goes into triode on a 2 um tail diode at the slow corner, and the envelope side's current source is left 0.06 V.
     - high
     - Both stacks in the headroom table, a tail diode for a Vgs near 0.55 V, the envelope side sized for the top of the ramp.
     - Second study (doc/envelope_path.rst, commit 987ce8a): at the node's real peak, with kit-legal devices, A6 is short by 29 mV on the ``v0`` side's input and 53 mV on the envelope side's source. Attempt B5 (capacitive level shift, 32 um diode) leaves 42 mV or more on the ``v0`` side's input and 19 mV or more on the envelope side's source at the five corners. Schematic only; open in the list until the extracted cells are taken.
   * - 27
     - The tail reaches 0.29 to 0.31 of its peak at mid-ramp in the wide code.
     - high
     - A design target of 0.45 to 0.55 for the speed figure.
     - Replaced by the shape figure of findings 34 and 41. The mid-ramp figure is still printed: 0.188 to 0.393 in attempt B5 with gating G8 (doc/envelope_path.rst, commit 987ce8a). ``inucell/measure/pulse.py`` computes it, tested on a lagged triangle against its analytic value (0.449 at 37 ps).
   * - 28
     - The envelope side's stack cannot close at ss, -40 C, 1.08 V with ``vref`` at 0.63 V.
     - high
     - One ``v0`` and one ``vref`` from a study, or another converter.
     - ``v0`` 0.20 VDD and ``vref`` 0.42 VDD (0.454 V at 1.08 V). The second study's attempt B5 couples the inputs through cap_cmim, so their gates sit at 0.24 VDD and follow 0.6 of the ramp. Its envelope side's source has 21 mV at the real peak at ss, -40 C and 19 mV at the slow corner, and it gives 179 mVpp or more. The level-shifting follower was tried (F1, F2) and leaves its own source up to 94 mV short (doc/envelope_path.rst, commit 987ce8a). Schematic only, open in the list.
   * - 29
     - The converter's input adds 90 to 115 fF to the envelope node, and a wide code of one capacitor unit leaves the base near 1.45 ns.
     - high
     - The wide code by four times the current into the same four units, Cp under 200 fF, bands from the measured base.
     - Second study, B5 with G8: the wide base is 1.32 to 1.60 ns where the narrow base is 4.40 to 5.56 ns, a ratio of 3.3 to 3.5, and Cp is 250 to 322 fF with the comparator pair for 1.1 mV and the coupled input, 269 to 341 fF with the drawn ``intcap``'s wiring, over 200 fF (doc/envelope_path.rst, commit 987ce8a). Open in the list. ``tests/test_measure_pulse.py`` reads a 1.45 ns triangle on a 30% pedestal at 22.3 dB with its own base and 28.1 dB with the nominal one.
   * - 30
     - A 1:10 tail mirror is too slow for the wide code.
     - high
     - The chain chosen for speed and judged by a step or AC run at the slow corner and at ss, -40 C.
     - Study: the chain stays a mirror (1:8 in A5, A6 and B5, 1:4 in A3). Judged by the shape figure of finding 34, which takes the chain's delay out, B5 reads 0.446 to 0.592 (doc/envelope_path.rst, commit 987ce8a). An AC trial of A3 put the mid-ramp bandwidth at 2.2 to 3.2 GHz. Open in the list as ``target:mixer:shape``.
   * - 31
     - The ring stops while the tail still carries half its peak.
     - high
     - The ring stops a fixed delay after the return, at least three settling times of the chain.
     - Study, attempt A6, wide code: the worse sidelobe is 24.7 to 27.1 dB with the ring stopped at the return, 25.8 to 28.8 dB at 100 ps and 28.5 to 29.6 dB at 300 ps, and the tail is back 131 to 219 ps after the return. The stop delay is 300 ps. In the second study (B5 with G8) the tail is back 0 to 278 ps after the return, and in the wide code at the slow corner it does not get within 5% before the stop (doc/envelope_path.rst, commit 987ce8a).
   * - 32
     - The mid-ramp figure counts the standing current, and the rest current is a pedestal.
     - medium
     - (I_mid - I_rest)/(I_peak - I_rest) and a rest limit of 2% of the wide code's peak.
     - ``inucell/measure/pulse.py`` subtracts the rest current (tested with a 30% pedestal) and holds the rest against 2%, with cases on and just past the limit. The second study reads 3.0% to 24.1% of the wide peak in the first gated pulse of B5 (5.4% to 18.0% with the path always on), open in the list.

Review of the driver, the envelope-path study and the mirror
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 33
     - A steady ring whose output sits 50 mV off zero read as decaying by 2.0% a cycle in the tune bench's window, and one 60 mV off zero was counted at 3.954 to 4.047 GHz by its phase.
     - medium
     - The decay fitted and the frequency counted on whole cycles.
     - ``inucell/measure/tune.py`` and ``inucell/measure/startup.py`` take both from pairs of neighbouring half-cycles. ``tests/test_measure_tune.py``: steady stand-ins 30 mV and 60 mV off zero on either side, at eight phases in the bench's 2.8 ns window, read 4.0 GHz within 0.3% and no decay; a ring losing 4% a cycle reads 0 at every offset and four phases; 1.8% and 2.2% a cycle fall on their sides 50 mV off zero. ``tests/test_measure_startup.py`` holds the settled carrier, amplitude and decay alike. On the code before the fix the start-up cases failed 20 of 25 and a probe of the tune measurement read 0 GHz at half the phases 50 mV off zero. The drawn ring's figures moved by at most 1 MHz (doc/ring.rst).
   * - 34
     - The speed figure read at mid-ramp measured the chain's delay, not its shape.
     - medium
     - The figure taken at mid-ramp plus a delay from a fit of the whole rise (finding 41).
     - ``shape_figure`` in ``inucell/measure/pulse.py``, tested on a pure delay, a single pole, a 1.5 power law and a square law that must fail, a rest current in both orders and garbled waveforms (``tests/test_measure_pulse.py``). B5 with G8 reads 0.446 to 0.592 with delays of 168 to 442 ps (doc/envelope_path.rst, commit 987ce8a), within the target in 7 of 10 cases. Open in the list as ``target:mixer:shape``.
   * - 35
     - An ungated envelope path spends 11 pJ a pulse between pulses.
     - medium
     - The converter's sources, its replica and the tail mirror gated with the ring's enable, under 1 uA between pulses.
     - Second study: the path gated at its feet with the ring's enable (G8). At the end of 25 ns off it draws 0.17 to 0.86 uA at tt, the fast corner and ss, -40 C, 1.001 uA at the slow corner and 4.4 uA at ff, 125 C, 1.08 V, and 21.8 pC a pulse at tt in the narrow code, where the path left on draws 1.73 mA between pulses (doc/envelope_path.rst and doc/energy.rst, commit 987ce8a). The energy bench is not built; the slow and ff, 125 C figures are over 1 uA and stay in its row.
   * - 36
     - A random draw on the ring with its driver: the band-1 capacitor of stage 3's positive output removed survives at three corners.
     - medium
     - None in the design.
     - In the open list as ``draw:ring:band_capacitor_removed`` with the review's figures; not rerun here.
   * - 37
     - The wide code's swing has 5% of margin at schematic level, before extraction.
     - medium
     - Each converter attempt judged against 170 mVpp at schematic level; the tail-quarter fault run on the design as drawn.
     - Second study: every attempt judged against 170 mVpp in the wide code at the slow corner and at ss, -40 C. B5 with G8 gives 188 and 179 mVpp in the first pulse after 25 ns off (doc/envelope_path.rst, commit 987ce8a). The mixer is not drawn, so neither the extracted swing nor the tail-quarter fault is run.

A reader on the revised architecture
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 38
     - The gated tail mirror starts again 0.2 to 0.34 ns late, and a review trial lost the swing (100 mVpp) and the sidelobe.
     - high
     - The mirror's gate held near rest between pulses, the sources gated at their gates, or the path enabled earlier; judged on the first pulse after 25 ns off.
     - Second study, gating attempts G1 to G9 on the first pulse after 25 ns off (doc/envelope_path.rst, commit 987ce8a). G8 gates the path at its feet without a series drop in the sources, closes the tail diode's foot with the converter 0.4 ns before the tails', and resets the coupled gates hard during those 0.4 ns. Its first pulse keeps the always-on sidelobe within 0.1 dB and the tail at ``envstart`` within 6% and 9% at the slow corner and ss, -40 C. In its first pulse the gated input draws 0.55% to 1.33% of E·ΔV more charge than a replica can copy, open in the list.
   * - 39
     - The converter's replicas on the reference node switch in the middle of its ramp, and ``cal`` alone was never run.
     - high
     - Replicas biased from the reference integration's own window, or gate-only replicas; the ratio also run with ``cal`` alone and with ``trig`` 8 ns after ``cal``.
     - Second study: gate-only replicas at the input's mid-ramp bias, nothing switched during the reference ramp. One replica matches the always-on input's ramp charge within 0.32% of E·ΔV at tt, slow and fast, but the gated path's first pulse from its off state draws 0.55% to 1.33% more (doc/envelope_path.rst, commit 987ce8a). The ratio bench and the ``cal`` alone and ``trig`` 8 ns after ``cal`` runs are not built yet.
   * - 40
     - The ratio counted the ring's 1.0 ns lead on the envelope's side only, +50% at every corner.
     - high
     - t_env from ``envstart``, the reference released by ``cal`` itself, the delay printed beside the figure.
     - Not built yet. Case S2's row and the open list's row for the reference integrator now follow this fix.
   * - 41
     - A shape figure read at the tail's own 50% delay is 0.5 by construction.
     - medium
     - The delay from a least-squares fit of the tail's rise; a square-law stand-in must fail.
     - As finding 34: the fitted delay, never the tail's own 50% crossing; the square-law stand-in reads 0.624 and fails.
   * - 42
     - Cp was budgeted from two loads and not from the extracted node.
     - medium
     - Cp from the charge over the ramp after extraction, held under 200 fF; the fault run on the design as drawn.
     - Second study: Cp from the charge over the ramp with every device of the schematic node is 250 to 322 fF, and with the extracted ``intcap`` wiring (19.0 fF) 269 to 341 fF, over 200 fF (doc/envelope_path.rst, commit 987ce8a). The envelope cell is not drawn. Open in the list as ``target:envelope:parasitic``.
   * - 43
     - The first and fourth CI cuts leave about 62 minutes; the energy table's window and the comparator's line; the converter's rows at the node's real peak; the start-up copies' own bias.
     - medium
     - The tune bench's own search cut too; the table and rows corrected in inucell architecture, section CI time.
     - The start-up bench's cut is undone by finding 53: it runs the tune bench's band search again and then one copy with its own replica amplifier for 5 ns, two or three times; the tune bench runs four middles and then the end points of two bands (eight copies where it ran twelve), and its pick equals the whole search's at the three corners and four crossings (doc/ring.rst). CI time in doc/ci_time.rst. The converter's rows are taken at the node's real peak with a 100 ps comparator trip (58 mV over ``vref`` in the wide code at 1.08 V) in the second study, and the energy table carries the envelope path's schematic line (doc/energy.rst).

Review of the arrays and the second envelope-path study
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 44
     - The gated converter input draws 0.55% to 1.33% of E·ΔV more over the first ramp after the off time than the always-on input, and the gate-only replica copies only the steady charge; with the array's own +0.82% the sum reaches +2.2%.
     - high
     - The drawn mixer settles the coupled gates and the inputs' sources before ``envstart``; the ratio is measured again on the envelope and mixer gated as in a pulse train; a K-times replica of the route out of ``intcap`` on the reference node.
     - Not built yet. The second study's figure (0.9 fC to 2.1 fC, 0.55% to 1.33% of E·ΔV at tt, slow and fast; doc/envelope_path.rst, commit 987ce8a) stands open in the list as ``target:mixer:first_pulse_charge``. The restart and the ratio on the gated path are owed by the work item "Mixer with its gated restart, and the ratio on the gated path"; the route's replica by "Envelope and reference integrators, with the ratio bench and the reference-unit fault".
   * - 45
     - On Debian's Python 3.13, hdl21 7.0.0 does not install, the single pip install fails whole, and pytest and the layout check stop on the missing klayout module.
     - high
     - A Python that hdl21 supports where the machine has one; klayout, numpy and pytest installed apart from hdl21; on the fallback path the layout check compares the netlist's and the drawing's pins and says that the module was not read; a test of the fallback path.
     - ``make`` takes the first of python3.12, python3.11 and python3.10 that runs, and installs ``requirements.txt`` and ``requirements-hdl21.txt`` in two steps. ``tests/test_check_layout.py`` blocks the hdl21 import: ``diffpair`` passes with its pins compared in layout and netlist, a renamed label still fails, ``intcap`` without its guard ring fails in the check and on the command line, and a broken hdl21 install raises rather than taking the fallback. CI runs ``make PYTHON_BASE=/usr/bin/python3 netlists gds pytest check-layout`` in a copy of the tree and fails if that step fails or takes the hdl21 path; times in doc/ci_time.rst.
   * - 46
     - The charge current was set for 150 fF of Cp, but the study's Cp is 250 fF to 322 fF, so the narrow bases read 4.9 ns to 5.6 ns and the wide ones 1.44 ns to 1.60 ns at tt, slow and ss, -40 C; the trim's +30% cannot bring the slow corner back to 4.0 ns.
     - medium
     - The nominal current set from the drawn Cp so that the trim's middle code gives 4.0 ns at tt and its span covers the corners; the pulse bench prints T in both codes.
     - Not built yet. The study's bases (4.40 ns to 5.56 ns narrow and 1.32 ns to 1.60 ns wide over the five corners) stand open in the list as ``target:envelope:base``. The current set from the extracted Cp is owed by "Mixer with its gated restart, and the ratio on the gated path", and both bases printed by "Pulse bench on the extracted ring, envelope and mixer, with the tail-quarter fault".

A reader on the mixer, the pulse bench and the current reference
----------------------------------------------------------------

The reader's figures are hand estimates from inucell architecture and the project's reports; nothing was simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 47
     - About 8 mA flows from VDD during a pulse at the slow corner, and 1 mV between the sources of ``intsrc`` and the diode that sets their gate moves the ratio by about 0.6%; every planned ratio run leaves the ring out.
     - high
     - The gate diode drawn as a unit of ``intsrc`` on its own VDD bus; ``intsrc``, the plates and the comparators' references on straps that carry none of the ring's or the mixer's current; the ratio run once at tt on the whole extracted block.
     - The diode is drawn inside ``intsrc`` as a fourth group of the array, and the cell's sources, diode, ties and dummies are on a supply port of their own, ``VDDI`` (commit 2d9ef43, doc/integrator_arrays.rst). The separate straps by "Envelope and reference integrators, with the ratio bench and the reference-unit fault"; the ratio on the gated path by "Mixer with its gated restart, and the ratio on the gated path".
   * - 48
     - The ring's bias decoupling exists only in the testbench (an ideal amplifier into 50 pF); with 10 pF the kick at enable would move the carrier by 3% to 4%.
     - high
     - The decoupling or a fast output stage sized in ``iref``'s area and energy lines, and the ring's rows shown once with the drawn bias network.
     - Not built yet; open in the list as ``target:iref:vb_osc_recovery``. Owed by "Current reference: beta multiplier with start-up, trimmed mirror tree, levels and the ring's bias", with the kick printed by the pulse bench.
   * - 49
     - The converter's headroom was taken at the study's slope and an ideal bias; at the calibrated slope and with ``ib_mix`` 19% over tt, the envelope-side source is 10 mV to 20 mV short at the slow corner.
     - high
     - The rows taken again at the calibrated slope with the bias spread that ``iref`` delivers; a bias leg that holds its current over temperature, or a lower reset level of the coupled gates.
     - Not built yet; ``target:mixer:headroom`` holds the second study's figures at its own slope and ideal bias (19 mV or more). Owed by "Mixer with its gated restart, and the ratio on the gated path".
   * - 50
     - The CI table counted a ratio run at 6 ns where it lasts at least K·t_env, about 16 ns; recounted, the table comes to about 92 minutes; the third to fifth cuts were counted as taken where only the fifth is.
     - high
     - The energy figure from the pulse bench's narrow run; the ratio's two check runs at tt only; the ratio and its samples without the ring at the integrators' measured rate; the table restated.
     - The locked specification's energy row now reads ``pulse.pj_per_pulse`` in the narrow code, copied into ``signoff/pulsegen.limits.toml``. doc/ci_time.rst now says that only the fifth cut is in effect and that its ratio rows are wrong by this finding. The ratio runs and the restated table are owed by "Envelope and reference integrators, with the ratio bench and the reference-unit fault", and the two-pulse train that gives the energy figure by "Pulse bench on the extracted ring, envelope and mixer, with the tail-quarter fault".
   * - 51
     - Two 1.5 mV comparators give 0.80% at ΔV = 264 mV and the first source unit 0.64%, 1.03% in all, over the 1.0% row; with 1.1 mV comparators, 0.88%, over the 0.75% budget.
     - high
     - The budget restated with 1.1 mV comparators and a source unit of 4.7 times the first area, its drain capacitance counted in Cp and in the unit-removed step.
     - The source array is redrawn and reads 0.225% over 30 fixed-seed samples at tt on the extracted cell (commit 2d9ef43). Its envelope unit's drain presents 87 fF at 500 MHz and about 92 fF over the narrow ramp (doc/integrator_arrays.rst), which is not yet in the envelope node's Cp. Restated, the budget is 0.225% for the sources (measured), 0.1% for the capacitors (the design's share, not measured) and 0.59% for two comparators of 1.1 mV, 0.64% in all against 0.75%. The comparator is drawn as an auto-zeroed inverter and reads 0.85 mV offset sigma over 30 fixed-seed samples at tt on its extracted cell (``make check-comparator``, doc/comparator.rst), so two comparators give 0.46% and the budget 0.52% in all against 0.75%. ``target:envelope:comparator_offset`` is closed. The pair-based attempts of the earlier comparator study read 2.75 mV at best (commit df88fac).

Found in the comparator study
-----------------------------

This finding comes from the project's own schematic study of the comparator, not from a review. inucell architecture has not been revised for it yet, and the revision owes a review of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 52
     - In this kit one inverter takes 26.6 ps at a fan-out of one, and every comparator attempt of the study has a fixed delay of 542 ps to 866 ps at tt, of which the preamplifier's lag is 58 ps to 310 ps. K - 1 preamplifier replicas leave the rest, so the ``gain_chain`` attempt would put about +17.9% on the ratio against ±2%. The attempts were not optimized for speed, but the gate delay alone puts a latch over the 15 ps that the fix of finding 7 leaves after the preamplifier. The same attempts overshoot ``vref`` by 239 mV to 436 mV in the wide code, where the envelope-path study assumed a 100 ps trip and 57 mV to 64 mV.
     - high
     - The comparator is drawn with its offset cancelled while the integrator is reset (doc/comparator.rst). It has one inverter stage and no preamplifier, so the preamplifier replicas of the fix of finding 7 have nothing to copy. Its extracted fixed part is 270 ps to 732 ps over the corners, about 18% of ratio error at tt if nothing cancels it. The cancellation is not decided. The options are a reference integration made of K ramps of the envelope's slope back to back, each ended by a comparator trip, so that every fixed delay appears K times on both sides, replicas of the whole comparator after the reference comparator, or a comparator faster than any attempt here, whose latch still takes several gate delays of 26.6 ps. Each changes inucell architecture, section "Integrators", and its budgets.
     - ``studies/comparator.py`` at commit df88fac and ``studies/comparator_autozero.py`` (doc/comparator.rst); the drawn cell's fixed part and overshoot from ``make check-comparator``. ``studies/ratio_segments.py`` tried K ramps back to back on the drawn comparator's schematic with ideal currents: -1.6% to -3.1% over the corners against +12.3% to +20.4% for one ramp of K times the capacitance, the remainder being the hand-off from one comparator's output to the next release. The integrators and their ratio bench wait for the decision.

Found in the start-up case
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 53
     - At slow, ``en`` from sg13g2_buf_2 at the picked band's 4.0 GHz point: 3.429 cycles.
     - high
     - Enable inverter and tail-gate switch doubled; kick held longer.
     - ``benches/startup.py``: 1.644 cycles at slow (doc/ring.rst).

Found at the corner crossings
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 54
     - At ss, -40 C, 1.08 V the comparator trips 2116 ps after ``vref`` at s and 1810 ps at 4s; the wide code's ramp lasts 0.5 ns.
     - high
     - Not chosen; waits for the integrators.
     - ``signoff/crossings.toml`` comparator (doc/comparator.rst).
