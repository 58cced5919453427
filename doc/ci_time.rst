CI times
========

CI runs ``.ci/run`` on a fresh clone beside a copy of the shared folder, with an empty home folder, on two cores, and must finish within 60 minutes. The aim is 15 minutes for the whole run, with the three signal-path testbenches at 4 minutes or less. The times below were measured on this machine under ``taskset -c 0,1``, so that the run saw two cores, with nothing else running: on commit 4a810b8 (mirrored ``ia_amp`` and ``ia_ota_fd``, the paired-net check) and, for comparison, on commit e10f063. The sign-off steps are the times that ``signoff run`` prints for each check, and the checks of one run overlap.

.. list-table::
   :header-rows: 1

   * - Step
     - 2 cores, 4a810b8
     - 2 cores, e10f063
   * - ``make test``
     - 7 min 51 s (1540 tests and 4 listed misses, two pytest-xdist workers)
     - 7 min 49 s (1213 tests and 6 listed misses)
   * - layouts, netlists and ``make check``
     - not timed apart, part of ``make``
     - not timed apart, part of ``make``
   * - drc, lvs and pex
     - 51 s, 37 s and 36 s (four cells)
     - 71 s, 19 s and 18 s (four cells)
   * - testbenches of the specification (``signoff run``'s spec check)
     - 7 min 35 s
     - 7 min 18 s
   * - faults ``mirror_side_by_side`` and ``dac_unit_doubled``
     - 31 s
     - 25 s
   * - ``make`` in all
     - 8 min 31 s
     - 8 min 9 s
   * - run logs (``python -m lufoc.runlog check``, 108 runs)
     - under 1 s
     - under 1 s
   * - ``.ci/run`` in all
     - 16 min 23 s
     - 15 min 57 s

The whole run misses the aim of 15 minutes by 83 s. A run of commit 494b6ac, the same layouts and checks before the knee study, took 15 min 2 s while other jobs used the machine's other six cores, and a second run of commit 293cb9e took 13 min 22 s against 15 min 57 s for e10f063, so runs on this machine differ by some 15 %. The new tests of the mirrored assembly, the paired-net and ladder rules, the stacked floorplan and the knee read-out add 327 tests, and ``make test`` took 2 s longer than on commit e10f063. The ``amp`` runs take 406 s of core time against 366 s, because the ladders of the mirrored ``ia_amp`` hold more segments (fill dummies and shields) and its fill-in is 1,778 against 1,672. A run of commit 000bfe8 while other jobs used the machine's other six cores took 17 min 29 s, 9 min 37 s of it in ``make test``. On all eight cores of this machine, with nothing else running, ``make test`` took 3 min 27 s on a fresh clone of commit 000bfe8.

Testbenches
-----------

Each run's time is ngspice's own elapsed time from the resource report that every testbench prints at its end. A run keeps one thread, and two ran at a time on the two cores, so it is the run's core time. The times are from the CI run of commit e10f063.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Median run
     - Slowest run
     - All runs
     - All runs, 0a039e1
   * - ``opamp``
     - 12
     - 13.8 s
     - 17.7 s (tt, 1.65 V)
     - 168 s
     - 223 s
   * - ``offset``
     - 40
     - 0.4 s
     - 0.7 s
     - 18 s
     - 19 s
   * - ``amp``
     - 12
     - 31.0 s
     - 40.5 s (tt, 1.65 V)
     - 366 s
     - 845 s
   * - ``dac``
     - 44
     - 4.5 s
     - 6.4 s
     - 207 s
     - 247 s

The three signal-path testbenches take 552 s of core time, 4 min 36 s on two cores, against the aim of 4 minutes, and 444 s (3 min 42 s) in the run of commit 293cb9e. Most of an ``amp`` run is now its five searches of the operating point, 24 s of the 41 s run at tt and 1.65 V against 16 s for the transient. Each search needs 500 to 1,100 Newton iterations of dynamic gmin stepping, at about 5 ms each, because the plain Newton search from the guesses fails at every corner, also with guesses for the stage-1 outputs at their expected levels (33 runs tried).

Operating points
----------------

Every signal-path testbench searches its operating point by dynamic gmin stepping from its guesses, with ngspice's node damping, which scales every Newton step in which a node would move more than 10 V. Before, the ``amp`` testbench met singular matrices at nets between two res_xhigh_po segments and went on to true gmin stepping at 12 of the 33 corners and common modes of the specification and the crossings, after which Sparse kept an ordering with 29,431 fill-in non-zeroes against 1,672 at tt and 1.65 V (see Design review, M1). In the CI run above and in the crossings (see Corner crossings), no run of any testbench shows true gmin stepping or a singular matrix, and every run of a testbench has the fill-in of its record.

``benches/fill_in.toml`` records the fill-in of one clean run of each testbench at tt on the extracted cells, written by ``python -m lufoc.runlog record`` from ``signoff sim`` runs of the working tree of commit 66c272c. ``tests/test_bench_logs.py`` runs each testbench once in that way and fails on true gmin stepping, a singular-matrix warning or more than three times the recorded fill-in, and ``.ci/run`` holds every run of the sign-off to the same.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Solver
     - Recorded fill-in
     - Fill-in in the CI run
   * - ``opamp``
     - Sparse
     - 282
     - 252 to 282
   * - ``offset``
     - Sparse
     - 59
     - 55 to 59
   * - ``amp``
     - Sparse
     - 1,672
     - 1,672
   * - ``dac``
     - Sparse
     - 142
     - 142

No testbench uses KLU. With ``.options klu`` and the old search, the operating point of the ``amp`` testbench at tt and 1.65 V met singular matrices too, dynamic gmin stepping, true gmin stepping and source stepping all failed, and only ngspice's transient fallback gave a point, with the outputs 38 mV apart.

The ``opamp`` testbench serves the loop gain, the closed-loop gain and the noise from one gain-of-20 copy, one source at a time, where two copies of the same circuit served them before. Its two linear-range copies are the same circuit at DC but stay apart, because one transient drives them in opposite directions.

Time steps
----------

The ``amp`` transient lets ngspice's error control choose its time points (Gear, reltol 1e-4, the largest step the 60 us hold), with breakpoints at the 31 edges of its input, and reads its figures on a 1 us grid by interpolation. It compared with steps of 1 us at most at tt and ss_hot at the three common modes, on the extracted ``ia_amp`` of commit 66c272c with otherwise the same deck:

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest difference
   * - ``swing_gain_vv``
     - 0.0047 % (ss_hot, 1.95 V)
   * - ``fold_mv``
     - 4.5 nV, against 0.05 mV allowed
   * - ``sign_errors``, ``sweep_first_v``, ``sweep_last_v``
     - none, and under 1e-7 relative
   * - ``linear_error_pct``
     - 0.0021 percentage points (ss_hot, 1.95 V)
   * - the AC, noise and operating-point figures
     - none, as the transient does not touch them

The linear error is itself a percentage, the departure of a secant gain from the small-signal gain, and it is compared within 0.1 % in its own unit, which holds the secant gain within 0.1 %. As a ratio its small values differ far more (1.6e-5 % against 6.9e-4 % at tt and 1.35 V), and a run with steps of 0.5 us agrees with the 1 us run within 0.00002 points, so the difference is the error control's. The largest linear error is 0.028 % against the row's 1 %. With reltol 1e-5 the error control needed 1,266 to 1,386 points and still differed by up to 0.0008 points. The transient now takes 776 to 883 time points against 1,840. In the CI run every row is met as on commit eabf8e0, and every worst figure is within 0.11 % of its value there, the largest change being the linear error's (0.02832 % to 0.02835 %, ff_hot at 1.95 V).

The ``opamp`` transient keeps its steps of 1 us at most. With ngspice's error control (Gear, the largest step the 10 us hold) the first step of the rise copy read 3.7 % off the small-signal gain at reltol 1e-3 and 1.5 % off at 1e-4 at tt and 1.65 V, and the testbench stopped with its error at all six points of tt and ss_hot at both tolerances. With trtol 1 and reltol 1e-4 it needed 2,409 points against 1,926.
