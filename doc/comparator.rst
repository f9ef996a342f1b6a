Comparator
==========

Both integrators end their ramps on a comparator that trips where the node crosses ``vref``
(0.42 VDD), and both use the one cell ``comparator`` at one bias. It is an auto-zeroed inverter:
while ``rst`` is high its offset is stored on the input capacitor, so no input pair has to be
sized for the 1.1 mV offset target, and the integrating node sees only the input capacitor in
series with a small gate.

Design
------

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - ``inp``
     - the integrating node
   * - ``inn``
     - the threshold, ``vref``
   * - ``rst``
     - high to auto-zero; the integrating node must still be held at ``v0`` for 1 ns after it falls
   * - ``out``
     - rises when ``inp`` passes ``inn``; near mid-rail while ``rst`` is high
   * - ``VDD``, ``VSS``
     - supply

The record ``COMPARATOR`` in ``inucell/records.py`` gives every size. The input plate of a 7 x 7 um
cap_cmim (c1, 74.6 fF) drives the gate of one inverter (1/0.13 um NMOS, 2/0.13 um PMOS). While
``rst`` is high a transmission gate shorts that inverter from output to input, so it rests at its
own threshold, and an NMOS switch holds the plate on ``inn``. When ``rst`` falls, a chain of five
control inverters first opens the feedback gate and then moves the plate from ``inn`` to ``inp``.
The inverter's input then follows ``inp - inn`` through c1, and a second inverter of the same size
turns its output into ``out``. Every device is one finger of 2 um or less.

The plate moves while the integrating node is still in reset, so the charge that c1 takes at that
moment comes from the reset switch and not from the ramp. The integrator's release must follow
the fall of ``rst`` by 1 ns: on the extracted cell the plate passes 0.3 V on its way from ``inn``
to ``inp`` 305 ps after ``rst`` falls at tt and 468 ps after at the slow corner. Because ``out`` sits near mid-rail while auto-zeroing, the
latch or counter that it drives must be held in reset while ``rst`` is high.

The offset that remains is the mismatch of the charge that the switches inject as they open, and
the output inverter's threshold divided by the first stage's gain. A second or third coupled stage
lowers it further but adds delay (see below). The first stage draws a crowbar current at its
threshold while auto-zeroing and while the node ramps, 44 uA at tt, 20 uA at the slow corner and
103 uA at the fast one, so the cell draws about 1.3 pJ per 25 ns period at tt.

The layout is 39.1 um x 16.3 um (637 um² by sign-off). c1 is drawn as two equal pieces under one
top plate to level the cell's height, and lies in an inner p+ ring of its own. Everything else
lies in the outer ring, with the control chain at the left and the inverters at the right.

Figures
-------

``benches/comparator.sp`` auto-zeroes the cell until 2 ns, then ramps ``inp`` from ``v0`` 1 ns
later at the narrow code's slope s (0.22 VDD per 2 ns, 0.132 V/ns at tt), at s/8 (the reference
integrator) and at 4s (the wide code), each on a copy of its own. td is the time from the input's
crossing of ``vref`` to ``out`` at VDD/2, and the fixed part is (8·td(s) - td(s/8))/7. The
overshoot is the 4s ramp's height over ``vref`` at the trip, and the input capacitance is the
charge that the s ramp draws between ``v0`` and ``vref``, over ΔV. ``make check-comparator`` runs
it on the extracted cell at the three corners and over 30 fixed-seed mismatch samples at tt.

.. list-table:: Extracted cell, ``make check-comparator``
   :header-rows: 1

   * - corner
     - td(s) (ps)
     - td(s/8) (ps)
     - fixed part (ps)
     - overshoot at 4s (mV)
     - trip at s/8 (mV)
     - input capacitance (fF)
     - supply (uA)
   * - tt
     - 472.2
     - 722.8
     - 436.4
     - 185.5
     - 11.9
     - 17.1
     - 44.0
   * - slow
     - 790.6
     - 1201.7
     - 731.8
     - 296.7
     - 17.8
     - 16.2
     - 20.1
   * - fast
     - 291.8
     - 447.7
     - 269.5
     - 123.5
     - 8.1
     - 18.0
     - 103.1

These figures hold at the three corners. At ss, -40 °C, 1.08 V with wcs passives, a crossing
that the specification's ranges allow, the cell trips later than the wide code's whole ramp, so it
fails there: the same deck on the extracted cell (``signoff sim signoff/crossings.toml comparator
--corner ss_cold``, cell and deck of commit d4c0b8c) trips 2116 ps after the s ramp crosses
``vref`` and 1810 ps after the 4s ramp does, where the wide code's ramp from ``v0`` to ``vref``
lasts 0.5 ns (0.22 VDD at 0.44 VDD/ns). The 4s ramp then stands 475 mV over ``vref``, and the s/8
copy has not tripped when the run ends 2.5 ns after its crossing, so that run gives no fixed part
or offset. The cell draws 3.6 uA while auto-zeroing there. The same run reads td(s) of 297 ps to
781 ps at the other three crossings, within the three corners' spread.

The offset sigma is the spread of the trip point at s/8 over the 30 samples: 0.85 mV (0.8535 mV), against
the 1.1 mV target. The trip at s/8 lies 10.6 mV to 13.5 mV over ``vref`` in those samples. Its
mean is the slope's share, which is the same on both comparators and cancels in the ratio.

Hand estimate of the fixed part
-------------------------------

With one stage the fixed delay is the first stage's time constant, because the inverter follows
a ramp on its input with a ramp on its output, late by C(o1)/(gds_n + gds_p). The study
``studies/comparator_autozero.py`` reads gds and every capacitance on o1 from the kit's operating
point while auto-zeroing (the inverter's and feedback gate's junction and overlap capacitance, and
the output inverter's gate), and adds one fan-out-of-one inverter delay of the kit for the output
inverter.

.. list-table:: Schematic, ``studies/comparator_autozero.py --stages 1,2,3`` (commit 9787d95)
   :header-rows: 1

   * - corner
     - first-stage time constant (ps)
     - inverter (ps)
     - hand estimate (ps)
     - bench, schematic (ps)
   * - tt
     - 297.9
     - 26.6
     - 324.4
     - 336.5
   * - slow
     - 508.8
     - 42.1
     - 550.9
     - 547.5
   * - fast
     - 170.9
     - 17.6
     - 188.6
     - 213.4

On the schematic the estimate is within 13% at every corner. The extracted cell reads
436.4 ps at tt, 1.35 times the estimate; the difference is the wiring on o1 and
the coupling from o1 back to the floating gate, which the estimate does not count.

Stage count
-----------

The same study runs the cell with one, two and three auto-zeroed stages, each coupled through
1.2 x 1.2 um, over the same 30 seeds.

.. list-table:: Schematic at tt, slow and fast (commit 9787d95)
   :header-rows: 1

   * - stages
     - fixed part (ps)
     - overshoot at 4s (mV)
     - offset sigma (mV)
   * - 1
     - 336.5, 547.5, 213.4
     - 140.2, 213.9, 97.1
     - 0.769, 0.891, 0.770
   * - 2
     - 410.2, 682.6, 253.0
     - 175.5, 273.5, 117.3
     - 0.696, 0.787, 0.772
   * - 3
     - 391.0, 667.7, 234.6
     - 172.1, 271.0, 114.2
     - 0.561, 0.601, 0.740

One stage is the fastest and overshoots least, and its offset meets the target, so it is drawn.

What the figures mean for the ratio
-----------------------------------

The comparator meets its offset target and takes about 17 fF from the envelope node, against
about 200 fF for the 50/0.5 um pair that the second envelope-path study assumed, so most of the
comparator's share of Cp is gone. Its fixed delay is not small. A fixed delay f adds about
(K - 1)·f/(K·t_0) to the ratio, with t_0 the narrow ramp of about 2 ns, so every 10 ps is about
0.44%, and (8·472.2 - 722.8)/(16000 + 722.8) = 18.3% of ratio error at tt would be left without a cancellation. The comparator
has no preamplifier stage apart from its one inverter, so the K - 1 preamplifier replicas of
inucell architecture, section "Integrators", have nothing to copy, and no preamplifier cell is
drawn. How the fixed delay is cancelled is still open (design review, finding 52) and is settled
with the integrators.

One of the options of finding 52 was tried at schematic level. ``studies/ratio_segments.py``
builds the reference integration from K = 8 nodes of the envelope's capacitance, each held at
``v0`` by an NMOS reset and released by the comparator of the one before (the first by ``cal``),
so that the reference is K ramps at the envelope's slope, each ended by a comparator trip. It
compares that with one node of K times the capacitance, as inucell architecture has it. The
charge currents and capacitors are ideal and every release passes one inverter, so only the
comparators' and the releases' delays enter the ratio.

.. list-table:: ``python3 studies/ratio_segments.py --corner C`` (commit 869520d), err_pct = 100·(K·t_env/t_ref - 1)
   :header-rows: 1

   * - corner
     - t_env (ns)
     - one ramp of K C
     - K ramps back to back
   * - tt
     - 2.331
     - +15.8%
     - -2.36%
   * - slow
     - 2.467
     - +20.4%
     - -3.13%
   * - fast
     - 2.240
     - +12.3%
     - -1.64%

Back-to-back ramps cancel the comparator's own delay, and what remains is the hand-off: each
segment is released from the previous comparator's output, whose edge is slower than the ideal
edge that releases the envelope, and reaches its reset switch about 64 ps later at tt ((19.095 - 8·2.331)/7 ns). Two
inverters ahead of every release, to sharpen that edge, made the remainder larger (-3.28% at tt,
-4.37% at slow and -2.38% at fast, from a scratch copy of the study with the two inverters in its deck, which is not kept). The
hand-off has to be matched to the envelope's own release before this option can meet the row.

The overshoot at 4s is 124 mV to 297 mV at the three corners, against the 57 mV to 64 mV that the
envelope-path study assumed with a 100 ps trip. The node then peaks that much higher in the wide
code, and the converter's headroom rows must be taken again with the drawn comparator.

Earlier attempts
----------------

``studies/comparator.py`` (commits df88fac and bf4ba49) tried four comparators with a PMOS input
pair of 50/0.5 um a side on a 200 uA tail, or 10/0.13 um in the last. Their fixed parts were 542
ps to 866 ps at tt, and their offsets 2.75 mV to 9.21 mV sigma, because the stages after the pair
had too little gain to hide their own offsets. The pair alone reads 0.67 mV. They took 15 fF to
196 fF from the node. The auto-zeroed inverter is better in every figure.
