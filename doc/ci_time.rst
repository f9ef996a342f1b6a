CI time
=======

What was run
------------

Both figures were taken at commit f3ceace ("Ring: 80 um pairs, 0.7 V swing, 2-bit coarse band
bank, compact row; tune bench with band search; ...") on 2026-12-22, in a fresh clone with an
empty HOME, on the two cores that ``taskset -c 0,1`` leaves.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - run
     - time
     - command
   * - one tune bench run on the extracted ``ring``, slow corner, one core
     - 116 s
     - ``taskset -c 0 signoff sim signoff/pulsegen.toml tune --corner slow``
   * - the whole of ``.ci/run``, two cores
     - 255 s
     - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``

The tune bench's one run holds twelve copies of the extracted ring (four band codes, three
``vtune`` points) for 3.3 ns, so one ring copy costs about 10 s of a core. Inside the whole run,
``signoff run signoff/pulsegen.toml`` took 219 s for its spec check (the three corners' tune runs on
two workers, beside the 119 s DRC that ran at the same time) and ``signoff run
signoff/primitives.toml`` under 20 s. Installing hdl21 into the venv, the netlists, the layouts and
pytest (83 tests, 2 s) took the rest.

Against the plan's budget
-------------------------

The plan's CI-time table (architecture, section "CI time") assumes 30 s a transient run on an
extracted netlist and two workers. One ring copy at about 10 s is inside that, but a bench that
runs many copies in one deck costs in proportion: the tune bench is 116 s a corner, about 1.9
minutes, and three corners on two workers about 4 minutes, against the 9 minutes the table gives
all five benches at three corners. The whole CI took 4.3 minutes of the 60. Nothing was cut to
reach these figures; the tune bench's pulse was shortened from 4.5 ns to 2.8 ns, which still leaves
about eight half-cycles at 3 GHz in the measured window, where four are needed.

Not measured yet: the benches, mismatch runs and planted faults that are not built (startup,
ratio, pulse, energy, the primitives' benches), so the budget's later rows are still the plan's
estimates.
