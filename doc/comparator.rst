Comparator
==========

Both integrators end their ramps on a comparator that trips where the node crosses ``vref``
(0.42 VDD), and both must use one design at one bias. The comparator sets two of the ratio's
budgets. Its offset adds to the ratio's mismatch (the two offsets of 1.1 mV sigma each give 0.59%
at ΔV = 264 mV), and its fixed delay adds to the ratio itself, because the envelope's ramp is K
times shorter than the reference's. A delay that grows with the ramp's slowness acts as a threshold
shift and cancels in the ratio. A fixed delay f does not, and the ratio error it leaves is

.. math::

   \frac{K\,t_d(s) - t_d(s/K)}{K\,t_0 + t_d(s/K)} \approx \frac{(K-1)\,f}{K\,t_0}

with t_0 the narrow ramp of about 2 ns and K = 8, so every 10 ps of fixed delay is about 0.44%.
inucell architecture, section "Integrators", counts the preamplifier's time constant as the only
large part (near 60 ps at the slow corner) and cancels it with K - 1 replicas of the preamplifier
after the reference comparator. The switch and latch behind it were to stay under 15 ps.

The comparator is not drawn yet. The schematic attempts below show that in this kit the stages
after the preamplifier cannot be held to 15 ps, so the cancellation has to be settled at the
architecture's level first (design review, finding 52).

Attempts
--------

Every attempt has a PMOS input pair of 50/0.5 um a side on a 200 uA tail, which is the pair that
the second envelope-path study loaded the node with. Its offset alone is 0.67 mV sigma (two diodes of the
pair at 100 uA each, over the same 30 seeds). The stages after it differ, and
each ends in two inverters and a NOR latch that holds the decision until ``rst``.

.. list-table::
   :header-rows: 1

   * - attempt
     - stages after the pair
   * - ``mirror_stage``
     - NMOS diode loads of 4/1 um mirrored into a PMOS mirror, single-ended at ``o``
   * - ``current_latch``
     - diode loads of 2/0.5 um with a 12.5 uA bleed each, mirrored into PMOS diodes with
       cross-coupled PMOS (a current latch), then an output mirror
   * - ``gain_chain``
     - the same loads, an NMOS pair with PMOS diode loads, then an NMOS pair into a PMOS mirror
   * - ``gain_chain_small_pair``
     - ``gain_chain`` with a 10/0.13 um input pair, as an offset-cancelled comparator would have it

``studies/comparator.py`` ramps the input from ``v0`` past ``vref`` at the narrow code's slope s
(0.132 V/ns at tt), at s/8 and at 4s, and reads the offset with an ideal loop that holds the last
analog node at VDD/2, over 30 fixed seeds. The same run gives the kit's inverter delay at a
fan-out of one, and the pair's offset alone.

.. list-table:: ``python3 studies/comparator.py -j 6`` at tt (commits df88fac and bf4ba49 print the same figures)
   :header-rows: 1

   * - attempt
     - td(s) (ps)
     - td(s/8) (ps)
     - fixed part (ps)
     - preamplifier lag (ps)
     - overshoot at 4s (mV)
     - input charge (fF)
     - offset sigma (mV)
   * - ``mirror_stage``
     - 993
     - 1882
     - 866
     - 310
     - 436
     - 159
     - 2.75
   * - ``current_latch``
     - 624
     - 767
     - 604
     - 225
     - 280
     - 196
     - 6.21
   * - ``gain_chain``
     - 679
     - 946
     - 641
     - 176
     - 296
     - 196
     - 6.98
   * - ``gain_chain_small_pair``
     - 583
     - 866
     - 542
     - 58
     - 239
     - 15
     - 9.21

The inverter delay is 26.6 ps at a fan-out of one. The fixed part is (8·td(s) - td(s/8))/7, the
preamplifier lag is the time from the input's crossing to the crossing of the pair's two load
nodes, and the input charge is the charge drawn from the ramp between ``v0`` and ``vref`` over
ΔV.

The slow and fast corners were run the same way (``--corner slow`` and ``--corner fast``, commit
bf4ba49). The inverter delay is 42.1 ps at the slow corner and 17.6 ps at the fast one, and the
pair alone reads 0.73 mV and 0.64 mV. At the slow corner, ``mirror_stage`` and ``gain_chain``
did not trip within the 4s window (the input ramps 200 mV past ``vref`` and the run lasts 0.5 ns
longer), so the study exits with an error there and gives no fixed part for them.

.. list-table:: The slow and fast corners, commit bf4ba49
   :header-rows: 1

   * - attempt
     - fixed part, slow (ps)
     - fixed part, fast (ps)
     - overshoot at 4s, slow (mV)
     - overshoot at 4s, fast (mV)
     - offset sigma, slow (mV)
     - offset sigma, fast (mV)
   * - ``mirror_stage``
     - no trip at 4s
     - 705
     - no trip
     - 395
     - 2.50
     - 2.89
   * - ``current_latch``
     - 801
     - 488
     - 327
     - 249
     - 7.73
     - 6.02
   * - ``gain_chain``
     - no trip at 4s
     - 467
     - no trip
     - 245
     - 7.25
     - 7.21
   * - ``gain_chain_small_pair``
     - 913
     - 382
     - 364
     - 189
     - 8.96
     - 9.89

At the slow corner ``current_latch`` reads a shorter delay at s/8 than at s (702 ps against
789 ps), so its fixed part there is not a clean split of the delay.

What the attempts show
----------------------

The preamplifier's lag is 176 ps to 310 ps and does not change with the slope. Most of it is the
large pair itself: the same chain with a 10/0.13 um pair lags 58 ps. The stages after the pair
add a further 370 ps to 560 ps of fixed delay. The study does not split that time between the
stages, and the attempts were not optimized for speed, so a better design of those stages will be
faster. What no design changes is the kit's gate delay: one inverter takes 26.6 ps, and a latch
that holds the decision takes several gates, against the 15 ps that inucell architecture leaves
to everything after the preamplifier. With ``gain_chain``, K - 1 replicas of the preamplifier
would leave about (8·679 - 946 - 7·176)/(16000 + 946 + 7·176) = 17.9% on the ratio against the
±2% row, and the node would overshoot ``vref`` by about 300 mV in the wide code against the 57 mV
to 64 mV that the envelope-path study assumed with a 100 ps trip.

The offsets are over the 1.1 mV target as well. The pair alone reads 0.67 mV, so the rest of
each attempt's offset comes from the stages after it, which are small to be fast. Larger devices
there would lower the offset and add capacitance to the same nodes.

The small pair takes 15 fF from the node against about 200 fF for the 50/0.5 um pair. An
offset-cancelled comparator, whose pair can be small, would therefore also take most of the
comparator's share out of the envelope node's Cp. In this study its stages after the pair were as slow as with the large pair.

Open items
----------

The comparator's offset stays open as ``target:envelope:comparator_offset`` with the best attempt
(2.75 mV sigma). The cell, its preamplifier cell and the comparator bench on the extracted cell
wait for the decision that finding 52 asks for.
