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
     - Row ``dac_pedestal`` holds the pedestal of ``trim_dac`` within 10 % at every corner (4.03 uA to 4.05 uA after extraction). The locked row ``range_trim`` at codes 0 and 63 comes with ``ia_core``.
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
     - ``tests/test_check.py``: ABBA and ABAB over BABA pass, AABB and one-row ABAB fail. The fault ``mirror_side_by_side`` draws a load mirror of ``ia_ota_fd`` side by side and must fail ``make check``.

Second review
-------------

These cases were found by reading the plan, without simulation. S1 can be shown only once ``ia_top`` is built. S2 is held for stage 2 now.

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
     - Row ``amp_cm_pm`` of the ``amp`` testbench, which loads each output of ``ia_amp`` with 10 pF: 64.0 degrees or more after extraction (see Signal path). The ``cal``, ``top`` and ``loop`` testbenches come with ``ia_core`` and ``ia_top``, and their pending rows carry the rule.

Found in design
---------------

These cases came up while ``ia_opamp``, ``ia_ota_fd`` and ``trim_dac`` were designed. They are not findings of any review. The figures of D4 to D9 are from ngspice runs of ``trim_dac`` at the four corners, on its schematic unless the row says otherwise (see Trim DAC).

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
     - Row ``opamp_pm_unity`` at every corner, and the crossings of ``ia_opamp``. The capacitor of about 1 pF across R_F (C7 below) now cancels the pole.
   * - D2
     - The res_xhigh_po model's voltage coefficient turns the resistance of one 10 kOhm segment negative beyond about 48 V. Newton, gmin stepping, source stepping and a power-up transient can each settle there, with a node hundreds of volts outside the rails and every figure wrong.
     - medium
     - Each testbench resistor is one device. Each output and feedback node has two diodes without capacitance to its rails, reverse biased at every operating point inside them. ngspice searches from guesses for the outputs and feedback nodes only, a power-up from 0 V follows when the point found lies outside the rails, and the testbench stops with an error when the point still does.
     - ``tests/test_opamp_bench.py`` runs the testbench with outputs just inside and just outside the rail, and ``tests/test_operating_point.py`` finds the point of the extracted cell at sf_cold and ss_cold at three common modes.
   * - D3
     - At 3.3 V the output common mode of 1.65 V asks for both outputs of a saturated stage 2 at their rails. The common-mode loop loses control, the low output rests on its sink, and R4 feeds the growing stage-1 output through to it, so the differential output falls by about 0.6 mV per 1 mV of input beyond saturation. No strict reading of a monotonic response holds there.
     - low
     - The response is held as the largest fall from one 1 mV step to the next, at most 1 mV (0.03 % of the saturated output), and the sign at every level. Sinks of 15 uA would bring the fall to 0.14 mV for 12 uA more supply current.
     - Rows ``amp_fold`` (0.70 mV at tt, 1.95 V; 0 at the other corners) and ``amp_sign`` (no level of the wrong sign).
   * - D4
     - A cascode of 2 um in the DAC's units carries an impact-ionisation current from its n-well in the kit's model, 1.55 uA in bit 5 at ff_cold. The output current rose by up to 50 % and the DNL at the major carry read -0.28 LSB.
     - high
     - Cascodes of 4 um, where that current stays below 0.1 nA (also at 3 um).
     - Rows ``dnl``, ``dac_pedestal`` and ``dac_full_scale`` at ff_cold.
   * - D5
     - Every switching bit kicks the cascode gates ``pcasc``. At ff_cold a tail of 0.4 LSB to 0.5 LSB followed a full-scale step, and the settling time read 54 ns at a 5 ns maximum step against 20 ns with error control.
     - low
     - About 1.8 pF of cap_mim_m3_1 from ``pcasc`` to ``vdd``.
     - ``tests/test_dac_bench.py`` compares the settling time with a run at a 1 ns maximum step.
   * - D6
     - The ``dac`` testbench found no operating point by Newton from 0 V at ff_cold, and ngspice used gmin stepping at all 64 points of the sweep, three times the run's time.
     - medium
     - Guesses of half the supply for the bias nodes ``pbias`` and ``pcasc``, which belong to no corner.
     - The run logs of the four corners, the 40 samples and the seven crossings, none of which reports gmin stepping.
   * - D7
     - After extraction the DAC's current settles in 3.4 us to 4.4 us, against 12 ns to 15 ns on the schematic. The drain rail of each bit runs beside the source rails of other bits in the cascode array (up to 279 fF), and a switching bit kicks those nodes and ``pbias``.
     - low
     - None taken, because the code changes only between calibrations and the reset phase lasts 4 ms. An off current steered into a node near the output voltage, or the drain and source rails in bands of their own, would remove it.
     - ``settle_ns``, printed by the ``dac`` testbench without a row.
   * - D8
     - ``device_row`` turns every second row, so the rows of a group lie at two pitches. A half turn about a group of an odd number of rows then misses the rows beside the centre, by 5.7 um in the DAC's unit array, and the layout check fails it. A binary DAC with a single LSB unit needs an odd number of rows.
     - medium
     - ``device_row`` and ``cascode_mirror`` take ``flip=False`` for upright rows at one pitch, which ``unit_current_array`` uses.
     - ``tests/test_unit_current_array.py`` runs the layout check on arrays of 3, 4 and 7 rows.
   * - D9
     - Two NMOS rows of twelve units placed one above the other in a column, 0.6 um apart, left a notch of 0.03 um between their HVI layers, which fails hvi.2a in KLayout's deck.
     - low
     - The column of ``trim_dac`` alternates p-tap and n-tap groups. The assembly's spacing of two p-tap groups is unchanged.
     - drc of ``trim_dac``. ``tests/test_assembly.py`` builds two such rows and keeps the notch as a listed miss (a strict xfail) until the assembly spaces them.

Review of the first cell
------------------------

The first ``ia_opamp`` was measured beyond its own rows, and its faults changed the plan. The cases C1 to C7 come from those measurements and R1 to R5 from a review of the changed plan. The table gives the row, test or run that now holds each case, or the cell that will hold it. The figures are from ``signoff run signoff/lufoc.toml`` on the extracted ``ia_opamp`` of commit 4f748a3 (see Stage-1 op-amp).

.. list-table::
   :header-rows: 1
   :widths: 4 36 60

   * - #
     - Case
     - Held by
   * - C1
     - The calibration loop freezes the IA's input noise on the hold capacitors, 16.6 uV sigma with the first op-amp against 10 uV of budget.
     - Row ``opamp_noise``, met at 6.6 uV or less at every corner after the input pair grew from 80 to 640 um2 a side and the mirror became longer and narrower. Row ``cal_noise`` is written in ``signoff/rows.toml`` and stays pending until the ``loop`` testbench of ``ia_core`` exists.
   * - C2
     - The class-A output sources only 7 uA to 9 uA, so a stage-1 output is linear only to about 100 mV above its operating point.
     - Row ``opamp_swing``, 109 mV or more at every corner and common mode, with 0.75 uA drawn from the inverting input, and the ``amp`` rows of ``ia_amp``: ``amp_linear`` (0.028 % at most at +-5 mV and 1.95 V), ``amp_fold`` and ``amp_sign`` at +-12 mV.
   * - C3
     - The two sides of a matched group saw different wiring, 3.3 fF against 5.2 fF of input-to-drain coupling.
     - The GDS and extraction tests of one-row and two-row pairs in ``tests/test_matched_wiring.py``, with the patched copy ``rails_in_net_order`` that must fail them.
   * - C4
     - Primitives painted flat shapes, so ``ia_top`` could not place signed-off cells.
     - lvs of ``ia_opamp``, whose layout holds every group as an instance, and ``tests/test_assembly.py``.
   * - C5
     - The box of the first op-amp was 58 % empty.
     - The cell is drawn in two columns from tables. It measured 14,380 um2 against the goal of 16,300 um2 before this review. The input pair that C1 needs is eight times larger, and the cell measured 18,984 um2, so that goal no longer holds and no row gates the area. Its ports now run to its top edge, so that ``ia_amp`` can place it, and it measures 19,168 um2.
   * - C6
     - The testbench's guesses came from other corners' solutions, so sf_cold at 1.65 V found no operating point, and Newton without guesses can settle on the resistor model's negative branch.
     - The testbench of D2 above, with the rail check kept, and ``tests/test_operating_point.py`` at sf_cold and ss_cold. Every corner of the specification and of the crossings finds its point.
   * - C7
     - The follower margin at ss and -40 C was 58.8 degrees.
     - About 1 pF of cap_mim_m3_1 across R_F, which the testbench carries and ``ia_amp`` will carry, and the crossings of ``ia_opamp`` in Corner crossings, run again on the extracted cell.
   * - R1
     - ``cal_noise`` as first written read low through closed switches, left out the loop's filtering and had a transient cross-check that ngspice cannot do.
     - Row ``cal_noise`` and its hand-calculation test, with the ``loop`` testbench of ``ia_core``. Until then the row is pending.
   * - R2
     - The first linear-range row, at +-12 mV, failed in a state that never occurs, because stage 2 is saturated there.
     - Row ``opamp_swing``, and the ``amp`` rows at +-5 mV and 1.95 V and on the response at +-12 mV (D3 below).
   * - R3
     - 10 uV of frozen noise is out of reach by a slower loop, and a larger input pair costs follower margin.
     - Rows ``opamp_noise`` and ``opamp_pm_unity``, both met with the larger pair, the longer mirror and the capacitor across R_F. ``cal_noise`` follows with ``ia_core``.
   * - R4
     - PHI1 beside VCALP in the shared metal-3 channel puts 0.42 mV on the hold capacitors.
     - The layout check's rule against a switching net within 2 um of a quiet one on one layer, or over it on the next, with its tests in ``tests/test_check.py``. It holds the hold nodes once ``ia_core`` declares them.
   * - R5
     - T0 is 500, not 800, at ss_hot with code 0.
     - The ``calamp`` gain row of 44 dB or more, with the calibration amplifier of ``ia_core``, which is not built yet.

Third review
------------

The signal path of commit eabf8e0 was measured beyond its rows a second time, for the cost of its testbenches and for the match of its layout among other things. M1, M2, V2 and V4 concern the testbenches' operating points and time steps, and their figures are from ``signoff sim`` runs of the extracted ``ia_amp`` at the eleven corners of the specification and of the crossings, at the three common modes (33 runs), and from ``signoff run signoff/lufoc.toml``. M3, M4, M5, M10 and M11 concern the layout and the response at the knee of saturation (see Signal path).

.. list-table::
   :header-rows: 1
   :widths: 4 36 60

   * - #
     - Case
     - Held by
   * - M1
     - The ``amp`` testbench's operating point went through true gmin stepping after singular matrices at nets between two res_xhigh_po segments, at 12 of the 33 corners and common modes. Sparse then kept an ordering with 29,431 fill-in non-zeroes against 1,672, and the operating point alone took 2,624 Newton iterations against 855 with the fix below (tt, 1.65 V). The body of each segment has a resistance that falls through zero near 48 V across it, and undamped Newton steps reach such voltages. Linear resistors of the same value in place of the segments removed the singular matrices.
     - Node damping (``.option nodedamping``) in every signal-path testbench, and gmin stepping from the guesses without the plain Newton search. No run of ``opamp``, ``offset`` or ``amp`` in ``signoff run``, at the 33 points or at any crossing shows true gmin stepping or a singular matrix, and the operating points agree within 0.01 uV with those of the old search where it was clean (21 of 33). ``tests/test_bench_logs.py`` runs each testbench at tt on the extracted cells and fails on true gmin stepping, a singular matrix or fill-in above three times its record.
   * - M2
     - A fixed 20 us step over the 66 ms ``cal`` run costs about 40 s a run.
     - The ``amp`` transient lets ngspice's error control choose its time points (Gear, reltol 1e-4, breakpoints at the input's edges), 776 to 883 points against 1,840, with every figure compared with the old step in CI times. The ``cal`` testbench of ``ia_core``, which is not built yet, will be compared with a 5 us run in the same way.
   * - V2
     - A breakpoint every 20 us over the calibrate phase restarts the step at a tenth each time, and costs more than the run.
     - The ``amp`` testbench puts breakpoints only at the 31 edges of its input and reads its figures on a 1 us grid by interpolation. The ``cal`` testbench will do the same over its calibrate phase.
   * - V4
     - A fill-in limit of the circuit's own non-zeroes flags correct circuits, such as a 12 by 12 resistor mesh (1,136 against 674).
     - ``benches/fill_in.toml`` records each testbench's fill-in from a clean run at tt, and ``lufoc.runlog`` holds every run to three times it, with its tests in ``tests/test_runlog.py``.
   * - M3
     - The pairs of ``ia_amp`` differed by 9 % to 29 % in wiring capacitance (``sump`` 161.2 fF against ``sumn`` 114.6 fF), because the two op-amps were stacked beside one channel and every trunk of the upper one ran 185 um further.
     - ``ia_amp`` and ``ia_ota_fd`` are drawn as two mirror images about the trunk channel (``lufoc.assembly``, ``tests/test_mirrored.py``). ``cells/ia_amp/match.toml`` declares the five pairs, and ``make check`` holds each within 5 % or 2 fF; the largest difference is now 0.7 fF (``outp``/``outn``). ``tests/test_check_pairs.py`` holds the limits, each pair just inside and just past them in both orders, and 40.7 um of metal 2 added to one net of a pair in a copy of a GDS fails the rule. ``tests/test_stacked_floorplan.py`` puts the stacked floorplan back in a copy of the project, and its three stage-1 pairs fail.
   * - M4
     - R_F of side p lay in the top row of its ladder and R_F of side n in the bottom row, 12.6 um apart, and the stage-2 ladder's rows were at 15.12, 11.55 and 14.61 um.
     - ``matched_pattern`` puts both sides of every matched resistor in every row as mirror images with one centroid, and ``resistor_ladder`` draws all rows at one pitch (``tests/test_matched_pattern.py``, ``tests/test_resistor_ladder.py``). The layout check judges the ladders of ``ia_amp`` (centroids, R_G on the centroid of R_F, rows, order, dummies, pitch, ring), with each rule failed by an altered case in ``tests/test_check_ladders.py``.
   * - M5
     - Nets were named by label text, so two placed ``out`` labels would have merged into one net.
     - The check names a net by its place in the hierarchy (``opamp_p/tail``) and refuses a plain name that two nets carry, listing both (``tests/test_check_naming.py``). The part of M5 on the two plates of a MIM capacitor comes with the hold cells.
   * - M10
     - A ramp of 10 mV/ms through the knee of stage 2's saturation showed a dip of 1.72 mV at ss_hot and 1.95 V, which the stepped sweep does not see.
     - A staircase of 0.1 mV steps held until settled, and one of 5 uV steps, through the knee rise at every step at ss_hot and ff_cold, on the layouts of commit f3bdcce and again on the redrawn ones, so the dip is the ramp's dynamics and no miss of ``amp_fold``. The dip grows with the rate (0 at 1 mV/ms, 15 mV at 20 mV/ms at ss_hot). The ``knee`` study and its results are under Signal path, and ``tests/test_knee_bench.py`` holds its read-out.
   * - M11
     - ``ia_ota_fd`` had 68 % of its box empty and ``ia_amp`` 65 %.
     - ``ia_ota_fd`` now folds its long groups into four rows and stacks every group on the axis, and signoff measures 14,743 um2 against 22,470 um2. ``ia_amp`` grew to 110,738 um2 against 89,092 um2, because its two op-amps stand side by side (see Signal path), so its aim of a third less area is not met. The assembly lets short groups share a column slot (``tests/test_mirrored.py``), which ``ia_ota_fd`` uses for its two single devices.
