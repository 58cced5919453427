CI times
========

CI runs ``.ci/run`` on a fresh clone with an empty home folder, on two cores, and must finish within 60 minutes. The times below were measured on this machine with ``taskset -c 0,1``, so that the run saw two cores, on commit 184f75e (``ia_opamp`` is the only cell). The sign-off steps are the times that ``signoff run`` prints for each check, and the checks of one run overlap.

.. list-table::
   :header-rows: 1

   * - Step
     - Time on 2 cores
     - Plan
   * - Python environment (``build/venv`` with the package installed, first use)
     - 17 s
     - part of tests
   * - ``make test`` (447 tests: Magic builds, DRC and extraction of the primitives, the matched-wiring checks on the library and on a patched copy, the assembly and README cells, the ``opamp`` testbench on a model)
     - 2 min 7 s in all, 1 min 40 s of tests
     - 10 min with the faults
   * - layouts, netlists and testbenches (``make views``)
     - 6.4 s, 1.3 s with the device cache built
     - 3 min
   * - drc, lvs and pex of ``ia_opamp``
     - 11 s, 4 s and 4 s
     - 8 min
   * - ``opamp`` testbench, 12 corner points and 40 samples
     - 64 s
     - part of the 2 min of small benches
   * - ``make`` in all
     - 71 s
     -
   * - ``.ci/run`` in all
     - 3 min 17 s
     - 50 min

The ``cal``, ``dac``, ``loop`` and ``top`` testbenches do not exist yet, so their 29 minutes of plan are not measured.
