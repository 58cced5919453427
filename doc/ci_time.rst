CI times
========

CI runs ``.ci/run`` on a fresh clone with an empty home folder, on two cores, and must finish within 60 minutes. The times below were measured on this machine on commit 8484eb8 (``ia_opamp``, ``ia_ota_fd`` and ``ia_amp``) with all eight of its cores, and on commit 7e4a0b7 under ``taskset -c 0,1``, so that the run saw two cores. The sign-off steps are the times that ``signoff run`` prints for each check, and the checks of one run overlap.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores, 8484eb8
     - 2 cores, 7e4a0b7
     - Plan on 2 cores
   * - ``make test`` (868 tests and 5 listed misses: Magic builds, DRC and extraction of the primitives and ladders, the layout check on drawn and altered GDS files, the assembly of placed cells, the ``opamp``, ``offset`` testbenches on a model, and the operating point of the extracted ``ia_opamp`` at sf_cold and ss_cold)
     - 10 min 8 s
     - 11 min 28 s (967 tests, the ``amp`` testbench tests included)
     - 10 min with the faults
   * - layouts, netlists and ``make check`` of ``ia_opamp`` and ``ia_ota_fd``
     - about 30 s, from the build log
     - not timed apart, part of ``make``
     - 3 min
   * - drc, lvs and pex of the three cells
     - 43 s, 17 s and 16 s
     - 33 s, 40 s and 38 s
     - 8 min
   * - ``opamp`` and ``amp`` testbenches at 12 corner points each, ``offset`` at 40 samples
     - 5 min 49 s
     - 15 min 39 s
     - part of the 2 min of small benches
   * - fault ``mirror_side_by_side``
     - 6 s
     - 8 s
     - part of the 10 min of faults and tests
   * - ``make`` in all
     - 6 min 15 s
     - 16 min 7 s
     -
   * - ``.ci/run`` in all
     - 16 min 23 s
     - 27 min 35 s
     - 50 min

One run of the ``amp`` testbench on the extracted ``ia_amp`` takes 1 min to 4 min of a core, most of it in the transient of 1.6 ms with steps of 1 us and 60 us holds of the sweep, and in five searches of the operating point. The 12 runs need about 25 minutes of one core, and on two cores the three testbenches took 15 min 39 s, against the plan's 2 minutes of small testbenches. The ``cal``, ``dac``, ``loop`` and ``top`` testbenches do not exist yet and are not measured.
