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
Both runs printed the same tune figures to every digit that the tune bench's post script of that commit printed.

What was run
------------

Each whole CI below ran in a fresh clone with an empty HOME and two cores (``HOME=$(mktemp -d)
taskset -c 0,1 bash .ci/run``, or cores 2 and 3 where the first two were busy). The runs at
9d4c3d4 and b7d7e46 ran side by side on the 8-core machine, with up to four other simulations on
the remaining cores, and the runs at ca76c98 and e55afcf ran alone.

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
   * - 129ea82, rerun
     - as ca76c98, on the machine of the next two rows
     - 1150 s (19 min)
     - spec 690 s, faults 335 s
   * - b8fe2ac
     - the tune bench as a band search (eight copies), the start-up bench on one run of four copies
     - 565 s (9.4 min)
     - spec 382 s, faults 100 s
   * - ff1e82c
     - as b8fe2ac, with the cap array, the resistor string, ``intcap``, ``intsrc``, ``make check-arrays`` and the guard-ring fault on ``intcap``
     - 860 s (14.3 min)
     - spec 517 s, faults 216 s
   * - e18ba4b
     - as ff1e82c, with the second envelope-path study's tests and the switch pair's tail at 32 um in the tune deck
     - 761 s (12.7 min)
     - spec 457 s, faults 185 s
   * - 4c68989
     - as e18ba4b, with the fallback step on Debian's Python (venv, netlist copy, layouts, pytest and the layout check in a copy of the tree)
     - 675 s (11.3 min), of which the fallback step 48 s
     - spec 363 s, faults 171 s
   * - 663fa42
     - as 4c68989, with the redrawn ``intsrc``, its 30 mismatch samples in ``make check-arrays`` and the comparator study's tests
     - 894 s (14.9 min), of which the fallback step 51 s
     - spec 490 s, faults 195 s
   * - dd9de9e
     - as 663fa42, with the ``comparator`` cell in sign-off's DRC, LVS and extraction, and ``make check-comparator`` (three corners and 30 mismatch samples)
     - 1014 s (16.9 min), of which the fallback step 46 s
     - spec 339 s, faults 160 s
   * - e55afcf
     - as dd9de9e, with the ring mended for start-up and the start-up bench running the tune bench's band search again, then one copy for 5 ns two or three times (design review, finding 53)
     - 1462 s (24.4 min), of which the fallback step 84 s
     - spec 560 s, faults 196 s

The rows of 129ea82, rerun, and b8fe2ac ran one after the other on a later machine of the same kind, each alone on
cores 0 and 1 or 2 and 3, and that machine runs the same decks about 1.7 times as fast as the one
before: the twelve-copy tune run took 213 s there against 356 s. Only these two rows compare the
cuts.

.. list-table::
   :header-rows: 1

   * - bench, a corner
     - 129ea82
     - b8fe2ac
     - saved on three corners
   * - tune
     - 213 to 214 s (twelve copies)
     - 135 to 139 s (four copies, then four)
     - about 230 s
   * - start-up
     - 228 to 244 s (tune deck 210 to 222 s, then one copy for 5 ns)
     - 99 to 115 s (four copies for 5 ns)
     - about 400 s
   * - ring-short fault
     - 335 s (its tune runs)
     - 100 s (four dead copies each, no end points)
     - 235 s

The first cut, the start-up bench's own search, saved about 400 s of simulation, the second, the
tune bench's, about 230 s, and the fault's reruns 235 s more, because a ring that oscillates in no
band stops after the first run. The spec step fell from 690 s to 382 s and the whole CI from
1150 s to 565 s. pytest took 60 s at 129ea82 and 30 s at b8fe2ac.

The run at 4c68989 ran on cores 0 and 1 while a second CI of the same commit, with Debian's
``/usr/bin`` first on PATH, ran on cores 2 to 5 for all but its last 3 minutes; that one took
492 s, of which its fallback step 53 s. With ``/usr/bin`` first on PATH the build took Debian's
``python3.11`` (3.11.2) for the venv and generated the netlists with hdl21; the fallback step,
which names ``/usr/bin/python3`` (3.13.5), took the committed netlists in both runs. The fallback
step's 48 s include downloading klayout, numpy and pytest into an empty HOME's cache, and its
pytest took 36 s.

The run at 663fa42 ran on cores 0 and 1 while schematic comparator runs used up to six of the
other cores, so its figures are an upper bound for the machine of the run at 4c68989. Its pytest
(1729 tests) took 52 s. A separate ``taskset -c 0,1 make check-arrays`` at 94c7c34, with
the layouts already built, took 27 s, the 30 mismatch samples included. The spec step took 490 s
against 363 s at 4c68989 although none of its benches changed; the other runs on the machine are
the likely cause, which was not checked.

The run at dd9de9e ran alone on cores 0 and 1 of the machine of the run at 663fa42, with nothing
else running. Its pytest (1765 tests) took 41 s. A separate ``taskset -c 6,7 make check-comparator``
on the same layout, with the layouts already built, took 358 s, nearly all of it the 30 mismatch
samples, each a 21.5 ns run of three copies of the extracted cell. The comparator adds no row, so
sign-off runs no bench on it, and its spec and faults steps are the ring's and ``intcap``'s as
before. The spec step took 339 s, against 490 s at 663fa42 with other runs beside it
and 363 s at 4c68989.

The run at e55afcf ran alone on cores 0 and 1 of an 8-core machine, with nothing else running.
Its tune bench took 141 s to 161 s a corner and its start-up bench 195 s to 210 s, of which the
band search took 142 s to 151 s and the two 5 ns runs 48 s to 59 s (each corner needed two runs
to bring the carrier within 0.5% of 4.0 GHz). These are the spans of the files in each run's
folder. pytest (1789 tests) took 66 s on each of the two paths, and the spec step 560 s, against
339 s at dd9de9e, when the start-up bench ran the tune deck's four copies once for 5 ns at
the middle of ``vtune``, with no band search of its own.

The run at e18ba4b ran on cores 0 and 1 of the machine of the run at ff1e82c while other runs used its other cores, and adds nothing but tests (1654 in 46 s). The run at ff1e82c ran alone on cores 0 and 1 of a machine that runs the ring's decks about 1.3
times as slowly as the one of the two rows before it: the tune bench took 178 s to 196 s a corner
and the start-up bench 130 s to 145 s, against 135 s to 139 s and 99 s to 115 s at b8fe2ac. The
new parts cost little beside the ring. pytest (1433 tests) took 48 s, ``make check-arrays`` (the
``intcap`` and ``intsrc`` benches at three corners) under half a minute, the sign-off of
``primitives`` with the cap array's and resistor string's benches about 1 minute, and the fault on
``intcap``, which rebuilds every layout and runs the layout check in a copy, about 1.5 minutes of
the faults step.

In the run at b7d7e46, the tune bench took 356 s (tt), 341 s (slow) and 405 s (fast), and the
start-up bench 412 s, 384 s and 462 s, of which its band search (the whole tune deck again) took
334 s to 410 s and its 5 ns pulse 40 s to 52 s. The install, netlists, layouts, pytest (447 tests,
83 s) and the sign-off of ``primitives`` took about 3 minutes. In the run at ca76c98,
pytest (939 tests) took 85 s, ``make check-layout`` 2 s and the sign-off of ``primitives``, with
its benches and the guard-ring fault, about 1 minute, and the tune runs 341 s to 359 s.

Rate
----

One tune run held twelve copies of the ring with its driver and the switch pair's transistor
copy for 3.3 ns, 39.6 ring-nanoseconds. At the 356 s of the tt run at b7d7e46, the rate is 9.0 s
a ring-nanosecond on one core with KLU. With Sparse 1.3 it was 24.3 s for the ring with its driver
(962 s a run) and 17.7 s for the ring alone at commit d5e4af2. On the later machine the twelve
copies took 213 s, 5.4 s a ring-nanosecond, and the band search's 26.4 ring-nanoseconds 135 s to
139 s, 5.2 s. The table below keeps 9.0 s, the slower machine's rate.

The table of inucell architecture, section CI time, restated
-----------------------------------------------------------

The table restates the CI table of inucell architecture, section CI time, at 9.0 s a ring-nanosecond on
two workers. The tune and start-up rows and the ring-short fault are measured. The other rows are
estimates, with the whole pulse generator with ``iref`` taken as 1.5 rings with their driver and
the integrators alone (the mismatch cell) as 0.5. The run counts are that section's.

.. list-table::
   :header-rows: 1

   * - step
     - ring-nanoseconds
     - minutes on 2 cores
   * - install, build, pytest, layout check, ``make check-arrays``, ``primitives``
     -
     - 4 (measured at ff1e82c)
   * - tune, three corners, four middles and two bands' ends
     - 79
     - 6
   * - start-up, three corners, the band search again, then up to three copies of one ring for 5 ns
     - 124
     - 9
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
   * - faults: ring short (the tune bench's first run), tail at a quarter (pulse at one code), reference unit (ratio)
     - 148
     - 11
   * - fault: guard ring deleted in ``intcap`` (layouts and layout check in a copy)
     -
     - 2 (measured at ff1e82c)
   * - total
     -
     - about 70

The projection was about 80 minutes before the two cuts and about 63 after them. With the arrays'
checks and the second guard-ring fault it was about 66. The start-up bench's cut is undone by
design review, finding 53: the bench runs the tune bench's band search again (26.4
ring-nanoseconds a corner) before its 5 ns runs of one copy (up to three, 15 ring-nanoseconds),
which puts 4 minutes back and brings the projection to about 70, still over the limit of 60 at
the slower machine's rate (about 44 at the later machine's, taking the two measured rows as they
are and the others at 0.6 of their time). The two cuts
saved about 17 minutes of the table: 3 on the tune bench, 5 on the start-up bench and 9 on the
ring-short fault. Of the third to fifth cuts of inucell architecture, section CI time, only the fifth (benches
split so that both workers stay busy) is in effect, because sign-off runs every bench and corner
as its own job. The third (the pulse bench's search on the ring alone) and the fourth (the ratio
and its mismatch samples on the integrators alone) are not taken, although the pulse and mismatch
rows above were estimated as if they were. The energy and pulse benches on the whole extracted block are
the largest rows left, and closing the table needs a change to the design's CI plan for them, which is not
decided here. The measuring windows are not shortened.

This table is wrong in its ratio rows (design review, finding 50): a ratio run lasts at least
K·t_env, about 16 ns (22 ns at the second envelope-path study's bases), not 6 ns, and the
reviewer's recount at 9.0 s a ring-nanosecond comes to about 92 minutes. Since that finding, the
energy row of the specification takes its figure from the pulse bench's narrow-code run, so the
separate energy row above goes away. The table is restated with the integrators' measured rate
and the real ratio windows when the integrators and the ratio bench are built; until then the
figures above stand as they were computed, with this error.
