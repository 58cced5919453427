CI times
========

CI runs ``.ci/run`` on a fresh clone with an empty home folder, on two cores, and must finish within 60 minutes. The times below were measured on this machine with ``taskset -c 0,1``, so that the run saw two cores, on commit b25709d (``ia_opamp`` is the only cell). The sign-off steps are the times that ``signoff run`` prints for each check, and the checks of one run overlap.

.. list-table::
   :header-rows: 1

   * - Step
     - Time on 2 cores
     - Plan
   * - ``make test`` (520 tests and 2 listed misses: Magic builds, DRC and extraction of the primitives, the matched-wiring checks on the library and on a patched copy, the assembly and README cells, the ``opamp`` and ``offset`` testbenches on a model, and the operating point of the extracted ``ia_opamp`` at sf_cold and ss_cold)
     - 8 min 23 s in all, 7 min 58 s of tests
     - 10 min with the faults
   * - drc, lvs and pex of ``ia_opamp``
     - 12 s, 4 s and 3 s
     - 8 min
   * - ``opamp`` testbench at 12 corner points and ``offset`` testbench at 40 samples
     - 4 min 16 s
     - part of the 2 min of small benches
   * - ``make`` in all
     - 4 min 24 s
     -
   * - ``.ci/run`` in all
     - 12 min 47 s
     - 50 min

The ``opamp`` testbench now takes 30 s to 45 s of one core for each corner point on the extracted cell, where it took about 2.5 s. Most of that is the transient of the linear range, whose steps of 1 us at most over 1.24 ms keep the first output step within 0.1 % of its settled value, and six searches of the operating point, because ngspice in its HSPICE mode starts every analysis from its guesses. The mismatch samples run the ``offset`` testbench, which holds one copy and no transient. The bench runs alone spend 4 min 16 s of the plan's 2 min of small benches, and the ``cal``, ``dac``, ``loop`` and ``top`` testbenches, which do not exist yet, are not measured.
