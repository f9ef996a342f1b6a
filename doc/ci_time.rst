CI time
=======

CI must end within 60 minutes on the smallest machine, which has two cores. Since the lock set
``parasitics = "rc"``, every bench runs on an extracted netlist with wire resistance. The ring's
netlist holds 1724 resistor pieces and 941 capacitors (``studies/ring_wiring.py``), and nearly
all of the CI time is the ring's tune and start-up benches and the ring-short fault, which reruns
the tune bench.

The tune and start-up decks solve with ngspice's KLU solver (``.options ... klu``). The default
solver, Sparse 1.3, took 16.0 minutes for one tune run and KLU took 7.3 minutes, each alone on one
core of the 8-core machine with other runs on the other cores, at the design of commit da4a478.
Both runs printed the same tune figures to every digit that ``benches/tune_post.py`` prints.

What was run
------------

Each whole CI below ran in a fresh clone with an empty HOME and two cores (``HOME=$(mktemp -d)
taskset -c 0,1 bash .ci/run``, or cores 2 and 3 where the first two were busy). The runs at
9d4c3d4 and b7d7e46 ran side by side on the 8-core machine, with up to four other simulations on
the remaining cores, and the run at ca76c98 ran alone.

.. list-table::
   :header-rows: 1
   :widths: 18 37 15 30

   * - commit
     - design
     - whole CI
     - pulsegen steps
   * - d5e4af2
     - ring without its driver, Sparse 1.3
     - 1545 s
     - spec 1464 s
   * - 9d4c3d4
     - ring with its driver, tune and start-up benches, ring-short fault, Sparse 1.3
     - 5058 s (84 min)
     - spec 3255 s, faults 1672 s
   * - b7d7e46
     - as 9d4c3d4, with KLU
     - 2138 s (36 min)
     - spec 1239 s, faults 709 s
   * - ca76c98
     - as b7d7e46, with the mirror, its benches, the layout check and the guard-ring fault
     - 1835 s (31 min)
     - spec 1101 s, faults 566 s

In the run at b7d7e46, the tune bench took 356 s (tt), 341 s (slow) and 405 s (fast), and the
start-up bench 412 s, 384 s and 462 s, of which its band search (the whole tune deck again) took
334 s to 410 s and its 5 ns pulse 40 s to 52 s. The install, netlists, layouts, pytest (447 tests,
83 s) and the sign-off of ``primitives`` took about 3 minutes. In the run at ca76c98,
pytest (939 tests) took 85 s, ``make check-layout`` 2 s and the sign-off of ``primitives``, with
its benches and the guard-ring fault, about 1 minute, and the tune runs 341 s to 359 s.

Rate
----

One tune run holds twelve copies of the ring with its driver and the switch pair's transistor
copy for 3.3 ns, 39.6 ring-nanoseconds. At the 356 s of the tt run above, the rate is 9.0 s a
ring-nanosecond on one core with KLU. With Sparse 1.3 it was 24.3 s for the ring with its driver
(962 s a run) and 17.7 s for the ring alone at commit d5e4af2.

The architecture's table, restated
----------------------------------

The table restates the architecture's CI table (section "CI time") at 9.0 s a ring-nanosecond on
two workers. The tune and start-up rows and the ring-short fault are measured. The other rows are
estimates, with the whole pulse generator with ``iref`` taken as 1.5 rings with their driver and
the integrators alone (the mismatch cell) as 0.5. The run counts are the architecture's.

.. list-table::
   :header-rows: 1

   * - step
     - ring-nanoseconds
     - minutes on 2 cores
   * - install, build, pytest, layout check, ``primitives``
     -
     - 3 (measured at ca76c98)
   * - tune, three corners
     - 119
     - 9 (measured)
   * - start-up, three corners, band search and 5 ns
     - 135
     - 10 (measured)
   * - ratio, three corners, 6 ns, whole block
     - 27
     - 2
   * - pulse, three corners, two codes, three runs of 6 ns, whole block
     - 162
     - 12
   * - energy, three corners, 50 ns, whole block
     - 225
     - 17
   * - ratio mismatch, 30 samples of 6 ns, integrators alone
     - 90
     - 7
   * - faults: ring short (tune), tail at a quarter (pulse at one code), reference unit (ratio)
     - 227
     - 20 (12 measured for the ring short, three tune runs in two rounds)
   * - total
     -
     - about 80

The projection passes 45 minutes and the limit of 60. The plan's first cut is fewer copies in one
run. The tune bench as written cannot skip bands, because tt picks band 2, the fast corner band 0
and the slow corner band 3. The start-up bench's band search repeats the whole tune deck, about 9
minutes of the table, and it is the first cut to take when the pulse and ratio benches land: a
search of the two end points of each band (eight copies) and one run at the chosen band's middle
would save about 3 minutes. The plan's second cut (benches split so that both workers stay
busy) is in effect already, because sign-off runs every bench and corner as its own job. The third
(the integrators alone for the mismatch samples) is in the estimate. The energy and pulse benches
on the whole extracted block are then the largest rows, and closing the table needs a change to
the plan for them, which is not decided here. The measuring windows are not shortened.
