CI time
=======

CI must end within 60 minutes on the smallest machine, which has two cores. Since the lock set
``parasitics = "rc"``, every bench runs on an extracted netlist with wire resistance, and the
ring's netlist holds 1724 resistor pieces and 941 capacitors (``studies/ring_wiring.py``).

What was run
------------

Both figures were taken on 2026-12-22 at commit d5e4af2 ("Ring report, energy table, design
review rows 17 to 25 and the draw; ...").

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - run
     - time
     - command
   * - the whole of ``.ci/run`` in a fresh clone with an empty HOME, on cores 0 and 1
     - 1545 s
     - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
   * - one tune bench run on the extracted ``ring``, slow corner, on cores 2 and 3 while the CI
       run held cores 0 and 1
     - 721 s
     - ``taskset -c 2,3 signoff sim signoff/pulsegen.toml tune --corner slow``

Inside the CI run, the install, netlists, layouts, pytest (196 tests, 33 s) and the sign-off of
``primitives`` took about 5 minutes, and the spec check of ``pulsegen`` took 1464 s: the tune
bench at tt (13.5 min) and slow (12.4 min) on the two workers, then fast (12.0 min) alone.

Rate
----

One tune run holds twelve copies of the ring for 3.3 ns, 39.6 ring-nanoseconds. At about 700 s a
run (the 721 s above less the extraction), the rate is 17.7 s a ring-nanosecond on one core,
against about 7 s for the first ring's extracted netlist (design review, finding 21). The compact
ring is smaller, but every landing now has two cuts and the straps and buses are meshes of
resistor pieces, so its netlist is not lighter to simulate. A maximum step of 5 ps instead of
2 ps halved the time of a three-copy deck and moved the frequencies by 0.3% to 0.4%, so the
bench keeps 2 ps.

The architecture's table, restated
----------------------------------

The table below restates the architecture's CI table (section "CI time") in ring-nanoseconds at
the measured rate, on two workers. Only the tune row is measured. The other rows are estimates:
the ring with its driver is taken as two ring-equivalents, the whole pulse generator with
``iref`` as three, and the integrators alone (the mismatch cell) as one. The run counts are the
architecture's.

.. list-table::
   :header-rows: 1

   * - step
     - ring-nanoseconds
     - minutes on 2 cores
   * - install, build, pytest, ``primitives``
     -
     - 5 (measured)
   * - tune, three corners, one run each
     - 119
     - 24 (measured; the third corner runs alone)
   * - startup, three corners, 5 ns, ring and driver
     - 30
     - 4
   * - ratio, three corners, 6 ns, whole block
     - 54
     - 8
   * - pulse, three corners, two codes, three runs of 6 ns, whole block
     - 324
     - 48
   * - energy, three corners, 50 ns, whole block
     - 450
     - 66
   * - ratio mismatch, 30 samples of 6 ns, integrators alone
     - 180
     - 27
   * - three simulated faults (tune, pulse at one code, ratio)
     - 335
     - 49
   * - total
     -
     - about 230

The projection passes 45 minutes, by far. The first cut of the plan's order will be taken with
the driver: the tune bench runs, at each corner, only the band picked at tt and its neighbours,
which takes it from twelve copies to six to nine and saves about 10 minutes. With the plan's
second cut (benches split so both workers stay busy) the projection is still near 200 minutes,
and the third (the integrators alone for the mismatch samples) is already in the estimate, so the
plan's cuts do not close the table. The energy and pulse benches
on the whole extracted block dominate it, and closing it needs a change to the plan (for example
a lighter netlist for the long benches), which is not among the plan's cuts and is not decided
here. The measuring windows are not shortened.

With the driver
---------------

Each tune copy now carries the driver and a transistor copy of the switch pair, and the start-up
bench runs the whole tune deck again for its band search before its own 5 ns run. Measured on
the 8-core machine at commit 6bc4189 and the commit before it, with six or eight runs sharing
it: one tune run took 15.4 to 15.5 minutes (``time signoff sim signoff/pulsegen.toml tune
--corner tt`` and ``slow``), and one start-up run about 1.5 minutes more than a tune run. In the
CI run at commit 6bc4189 (stopped during the fault step, when the kick was changed), the spec
step of ``pulsegen`` took 1452 s with the tune and start-up benches at three corners on parallel
workers and two crossing runs beside it. The fault step reruns the tune bench at three corners.

On two cores this comes to about 3 x 15.5 (tune) + 3 x 17 (start-up) + 3 x 15.5 (the
ring-short fault) = 144 minutes of simulation, about 72 minutes on two workers before the
build, tests and ``primitives``, over the 60 minutes. This was estimated from the runs above
and not run with ``taskset``. The start-up bench's repeated search is a third of it. The plan's
first cut, the tune bench at each corner only in the band picked at tt and its neighbours, does
not apply as written, because tt picks band 2 and the fast corner band 0.

Not measured: every bench but tune and start-up, since none is built.
