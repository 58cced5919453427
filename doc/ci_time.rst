CI times
========

CI runs ``.ci/run`` on a fresh clone with an empty home folder, on two cores, and must finish within 60 minutes. The times below were measured on this machine with ``taskset -c 0,1``, so that the run saw two cores, on commit c4b5883 (``ia_opamp`` is the only cell). The sign-off steps are the times that ``signoff run`` prints for each check, and the checks of one run overlap.

.. list-table::
   :header-rows: 1

   * - Step
     - Time on 2 cores
     - Plan
   * - Python environment (``build/venv``, first use)
     - about 8 s
     - part of tests
   * - ``make test`` (97 tests, Magic builds of the primitives, the ``opamp`` testbench on a model)
     - 37 s in all, 29 s of tests
     - 10 min with the faults
   * - layouts, netlists and testbenches (``make views``)
     - 4.5 s, 1.4 s with the device cache built
     - 3 min
   * - drc, lvs and pex of ``ia_opamp``
     - 7 s, 2 s and 2 s
     - 8 min
   * - ``opamp`` testbench, 12 corner points and 40 samples
     - 43 s
     - part of the 2 min of small benches
   * - ``make`` in all
     - 50 s
     -
   * - ``.ci/run`` in all
     - 1 min 27 s
     - 50 min

The ``cal``, ``dac``, ``loop`` and ``top`` testbenches do not exist yet, so their 29 minutes of plan are not measured.
