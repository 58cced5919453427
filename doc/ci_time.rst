CI times
========

CI runs ``.ci/run`` on a fresh clone with an empty home folder, on two cores, and must finish within 60 minutes. The times below were measured on this machine on commit 8484eb8 (``ia_opamp``, ``ia_ota_fd`` and ``ia_amp``) with all eight of its cores, and on commits 7e4a0b7 and 0a039e1 (``trim_dac`` added) under ``taskset -c 0,1``, so that the run saw two cores. The sign-off steps are the times that ``signoff run`` prints for each check, and the checks of one run overlap.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores, 8484eb8
     - 2 cores, 7e4a0b7
     - 2 cores, 0a039e1
     - Plan on 2 cores
   * - ``make test``
     - 10 min 8 s (868 tests and 5 listed misses)
     - 11 min 28 s (967 tests)
     - 8 min 34 s (1177 tests and 6 listed misses)
     - 8 min with the faults
   * - layouts, netlists and ``make check``
     - about 30 s, from the build log
     - not timed apart, part of ``make``
     - not timed apart, part of ``make``
     - 2 min
   * - drc, lvs and pex
     - 43 s, 17 s and 16 s (three cells)
     - 33 s, 40 s and 38 s (three cells)
     - 64 s, 12 s and 10 s (four cells)
     - 5 min with the LEF
   * - testbenches of the specification (``signoff run``'s spec check)
     - 5 min 49 s
     - 15 min 39 s
     - 11 min 59 s
     - 3 min for the signal path, 3 min for ``dac``, ``loop``, ``sub`` and ``switch``, 19 min for ``cal`` and 14 min for ``top``
   * - faults ``mirror_side_by_side`` and ``dac_unit_doubled``
     - 6 s (the first alone)
     - 8 s (the first alone)
     - 26 s
     - part of the 8 min of faults and tests
   * - ``make`` in all
     - 6 min 15 s
     - 16 min 7 s
     - 12 min 47 s
     -
   * - ``.ci/run`` in all
     - 16 min 23 s
     - 27 min 35 s
     - 21 min 21 s
     - 54 min

In the run of commit 0a039e1 the testbenches used 1333 s of core time, from the start of each run's deck to the end of its log: 845 s for the 12 runs of ``amp``, 223 s for the 12 runs of ``opamp``, 19 s for the 40 runs of ``offset`` and 247 s for the 44 runs of ``dac`` (5.6 s a run, 23 s at most while the two cores were shared). One run of ``dac`` alone takes 3.6 s to 4.6 s of a core on the extracted ``trim_dac``: 0.8 s to read the deck, 1.7 s for the sweep of 64 codes and 1.9 s for the transient of five code steps. No run of ``dac`` reports gmin stepping.

One run of the ``amp`` testbench on the extracted ``ia_amp`` takes 1 min to 4 min of a core, most of it in the transient of 1.6 ms with steps of 1 us and 60 us holds of the sweep, and in five searches of the operating point. The ``cal``, ``loop`` and ``top`` testbenches do not exist yet and are not measured.
