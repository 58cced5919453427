Design review
=============

The plan of the instrumentation amplifier was reviewed twice before the cells were drawn. The first review worked concrete cases through the design for normal operation, for limits and mode changes, and for the budgets. The second added two cases found by reading the plan and the specification. Each finding below states the case that fails, the fix in the design, and the row or run that holds it. The figures of the first review come from its own single-thread ngspice probes of the kit's models and from arithmetic, not from runs of this project. Where that row or run belongs to a cell that is not built yet, the table says so, and the item stays in ``signoff/pending`` until it lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Held by
   * - 1
     - At the kit's minimum width the subtraction pair still corrects 1.5 mV, because the hold voltages may swing far. A planted narrow pair therefore passes the ``range`` rows.
     - high
     - The correction is budgeted only within a hold difference of 0.8 V, and the locked row ``reach`` holds a design range of 10 mV there. The amplifier's swing is not clamped.
     - Row ``reach`` and the fault ``narrow_subtraction_nmos``. Both come with ``ia_core``, which is not built yet.
   * - 2
     - A calibration loop that crosses at 20 kHz loses 44 degrees in the two IA poles near 50 kHz, and with a 200 nA output stage it oscillates.
     - high
     - The loop crosses at 6 kHz or less at ff_cold with code 63. Each IA stage has 75 kHz or more of closed-loop bandwidth, the output stage carries 1 uA, and the input pair of the calibration amplifier is degenerated.
     - The ``opamp`` testbench holds the stage-1 bandwidth and phase margin now (rows ``opamp_bw`` and ``opamp_pm``). The ``loop`` testbench comes with ``ia_core``.
   * - 3
     - A 64 ms transient at a 1 us step took 36 s, so the ``cal`` runs alone would fill 45 minutes on two cores and CI would take about 74 minutes.
     - high
     - The ``cal`` transient uses a 20 us maximum step with breakpoints at the phase edges, and each run must finish within 15 s of one core.
     - Measured step times in CI times, renewed with every change to CI. The ``cal`` testbench comes with ``ia_core``.
   * - 4
     - At trim code 0 only leakage feeds MREF, the subtraction pair is almost off, and +1.5 mV stays uncorrected while VALID still rises.
     - medium
     - The DAC adds its code current to a 4 uA pedestal, so that I0 is 0.25 uA at code 0.
     - Locked row ``range_trim`` at codes 0 and 63. It comes with ``trim_dac`` and ``ia_core``.
   * - 5
     - The sequencer had no power-up state. It could wake in calibrate and null the gain steps, or in hold with VALID high. Phase lengths measured in time also read 39.9998 cycles against 40.
     - medium
     - SET low clears every flip-flop asynchronously. Phase lengths are rounded to whole cycles, and the break-before-make gap has its own row.
     - Rows ``seq_reset``, ``seq_calibrate``, ``seq_hold`` and ``seq_gap``, and a sequencer testbench with illegal start states. They come with ``cal_seq`` and ``ia_top``.
   * - 6
     - ngspice's default gmin of 1e-12 S across each junction pulls the two hold nodes apart by about 111 uV input-referred over the hold phase.
     - medium
     - ``signoff/lufoc.toml`` sets gmin = 1e-15 for every simulation, with its reason. Every testbench must converge with it.
     - The setting is in place and every ``opamp`` run uses it. The recorded ``cal`` run at +5 mV with both values comes with ``ia_core``.
   * - 7
     - With input pairs of about 20 um² the IA's intrinsic offset has a sigma of 5.7 mV. The worst of 40 samples plus 1.5 mV then exceeds the 10 mV design range.
     - medium
     - The input pair and the loads of each stage-1 op-amp have about 80 um² per device, for an offset sigma of 1.8 mV or less.
     - Row ``opamp_vos`` over 40 mismatch samples, now. The ``cal`` testbench prints Vd for every sample once ``ia_core`` is built.
   * - 8
     - A layout check that demands mirror symmetry of every row rejects a clean ABAB over BABA group.
     - medium
     - The check judges the order type that ``match.toml`` declares: mirror symmetry of each row for ABBA, and 180-degree symmetry about the centre for two rows.
     - Tests of the layout check. They come with the layout check, which is not built yet.

Second review
-------------

These cases were found by reading the plan, without simulation. Neither can be shown by a simulation yet, because the testbenches they concern belong to cells that are not built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Held by
   * - S1
     - The ``top`` testbench runs matched devices with no injected offset. A block whose calibration never runs, or whose amplifier is disabled before SWA opens, still reads about 0 uV, because Vd = 0 is the right answer.
     - high
     - The ``top`` testbench holds 1.5 mV in series with INP for the whole run, so that ``top_offset`` and ``top_drift`` are measured with a real correction held.
     - Rows ``top_offset`` and ``top_drift``, which come with ``ia_top``. Their pending rows carry the rule.
   * - S2
     - No output load is stated, so the output stage is proved only unloaded. A 10 pF sampler moves the OTA's output pole to about 1 MHz, where its common-mode loop can ring with every row passing.
     - medium
     - The datasheet will state a maximum load of 10 pF from each output to VSS. The ``cal``, ``top`` and ``loop`` testbenches carry it, and ``ia_ota_fd`` gets a row for its common-mode phase margin with that load.
     - The OTA row comes with ``ia_ota_fd``, the testbenches with ``ia_core`` and ``ia_top``. Their pending rows carry the rule.

Found in design
---------------

These cases came up while ``ia_opamp`` was designed. They are not findings of either review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Held by
   * - D1
     - No current flows in R_G for a common-mode signal, so each stage-1 op-amp is a unity-gain follower through R_F = 190 kOhm. R_F and the op-amp's input capacitance form a pole near the follower's crossover, which a gain-of-20 testbench never shows.
     - medium
     - The op-amp has a nulling device in series with its Miller capacitor, and the capacitor was enlarged to 29.5 um square for margin at ff_cold.
     - Row ``opamp_pm_unity`` at every corner. At the ss_cold crossing it reads 58.8 degrees, which Corner crossings lists as a miss.
   * - D2
     - The res_xhigh_po model's voltage coefficient turns a segment's resistance negative beyond about 58 V. Newton and gmin stepping can converge on that branch, with outputs outside the rails and the measured figures wrong.
     - medium
     - Each testbench resistor is one device, Newton gets a guess for every inner net, and the testbench stops with an error when an output or feedback node lies outside the rails.
     - ``tests/test_opamp_bench.py`` runs the testbench with outputs just inside and just outside the rail.
