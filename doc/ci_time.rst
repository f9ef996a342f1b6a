CI time
=======

What was run
------------

Each figure was taken in a fresh clone with an empty HOME, on the two cores that ``taskset -c 0,1``
leaves, on 2026-12-22. The latest measurement is at commit 8562734 ("Ring: 90 um pairs and 0.7 um
loads, 50 pF on the bench's bias node; ..."); the first was at f3ceace, with the ring's earlier sizes
and the same bench size.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - run
     - 8562734
     - f3ceace
     - command
   * - one tune bench run on the extracted ``ring``, slow corner, one core
     - 113 s
     - 116 s
     - ``taskset -c 0 signoff sim signoff/pulsegen.toml tune --corner slow``
   * - the whole of ``.ci/run``, two cores
     - 264 s
     - 255 s
     - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``

The tune bench's one run holds twelve copies of the extracted ring (four band codes, three
``vtune`` points) for 3.3 ns, so one ring copy costs about 10 s of a core. Inside the whole run at
8562734, ``signoff run signoff/pulsegen.toml`` took 227 s for its spec check (the three corners'
tune runs on two workers) and 9 s for DRC, and ``signoff run signoff/primitives.toml`` about 20 s.
Installing hdl21 into the venv, the netlists, the layouts and pytest (83 tests, 2 s) took the rest.

Against the architecture's budget
---------------------------------

The CI-time table of the architecture (section "CI time") assumes 30 s a transient run on an
extracted netlist and two workers. One ring copy at about 10 s is inside that, but a bench that
runs many copies in one deck costs in proportion: the tune bench is about 1.9 minutes a corner,
and three corners on two workers about 4 minutes, against the 9 minutes the table gives all five
benches at three corners. The whole CI took 4.4 minutes of the 60. Nothing was cut to reach these
figures; the tune bench's pulse was shortened from 4.5 ns to 2.8 ns, which still leaves about eight
half-cycles at 3 GHz in the measured window, where four are needed.

Not measured yet: the benches, mismatch runs and planted faults that are not built (startup,
ratio, pulse, energy, the primitives' benches), so the budget's later rows are still the architecture's
estimates. The crossings run (signoff/crossings.toml) is outside CI; it took 241 s with -j 2, not under taskset.
