Signal path (ia_amp) and stage 2 (ia_ota_fd)
============================================

``ia_amp`` is the signal path of the instrumentation amplifier, without the calibration. Two ``ia_opamp`` cells form stage 1 in the non-inverting instrumentation connection: R_G = 20 kOhm joins their inverting inputs, R_F = 190 kOhm runs from each output to its inverting input, and about 1 pF of cap_mim_m3_1 lies across each R_F. The differential gain of stage 1 is G1 = 1 + 2 R_F / R_G = 20 and its common-mode gain is 1. Stage 2 is ``ia_ota_fd``, a fully differential OTA in the inverting connection with R3 = 20 kOhm from each stage-1 output to an OTA input and R4 = 400 kOhm from that input to the opposite output, so G2 = R4 / R3 = 20 and G = 400.

Every resistor is built from 10 kOhm segments of res_xhigh_po (1.41 um wide, 6.74 um long), one ladder for each stage, so the gains depend on segment counts alone. The extracted ladders give G1 = 19.999 and G2 = 19.998 (``tests/test_resistor_ladder.py``, ngspice on Magic's extraction at tt).

Ports of ia_amp
---------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - input
     - differential input, common mode 1.35 V to 1.95 V
   * - ``outp``, ``outn``
     - output
     - differential output, common mode set by ``vocm``, 10 pF to VSS at most on each
   * - ``out1p``, ``out1n``
     - output
     - stage-1 outputs
   * - ``fbp``, ``fbn``
     - inout
     - inverting inputs of stage 1, where the subtraction pair of ``ia_core`` draws its current
   * - ``sump``, ``sumn``
     - inout
     - inputs of stage 2
   * - ``vocm``
     - input
     - output common-mode reference, 1.65 V
   * - ``ibias_p``, ``ibias_n``, ``ibias_2``
     - input
     - 1 uA reference currents of the two op-amps and of stage 2, each sunk into a diode-connected NMOS
   * - ``vdd``, ``vss``
     - supply
     - 3.0 V to 3.6 V

The stage nodes are ports so that ``ia_core`` can reach ``fbp`` and ``fbn`` and a testbench can probe and clamp every node of the signal path after extraction.

Stage 2
-------

``ia_ota_fd`` is a two-stage Miller OTA. Its feedback factor is R3 / (R3 + R4) = 1/21, so the differential loop crosses over near 150 kHz, well below the second pole that the drivers form with the 10 pF loads (about 3 MHz by hand, from a driver transconductance of about 200 uS).

.. list-table::
   :header-rows: 1

   * - Devices
     - Size, each side
     - Current
   * - input pair ``in_p``, ``in_n`` (NMOS)
     - 4 x 4 um / 2 um
     - 1 uA a side from a 2 uA tail
   * - loads ``load_p``, ``load_n`` (PMOS) and their cascodes
     - 4 x 2 um / 4 um, cascodes 4 x 2 um / 1 um
     - 1 uA, mirrored 2:1 from the reference ``load_r``
   * - drivers ``drive_p``, ``drive_n`` (PMOS)
     - 4 x 10 um / 1 um
     - 10 uA
   * - sinks ``sink_p``, ``sink_n`` (NMOS)
     - 10 x 4 um / 8 um
     - 10 uA from ``ibias``
   * - Miller capacitors
     - 22 um square, from each output to its stage node
     -
   * - common-mode amplifier ``cm_in``, ``cm_ref`` (NMOS)
     - 2 x 1 um / 20 um
     - 0.5 uA a side from a 1 uA tail

The common mode of the outputs is sensed by two resistors of 30 segments (300 kOhm each) with a 10 um square capacitor across each. The common-mode amplifier compares it with ``vocm``, and the current of ``cm_in`` is the reference of the load mirror, so the common-mode loop sets the current of the stage-A loads and with it the level of the stage nodes that drive the outputs. The loop therefore runs through both stages and is compensated by the same Miller capacitors. The pair of the common-mode amplifier is long (20 um), which keeps its transconductance low and the loop's crossover between 0.3 MHz and 0.7 MHz, below the output pole.

No nulling device is needed in series with the Miller capacitors, because the right-half-plane zero of the drivers (about 30 MHz by hand) lies far above both crossovers.

Note that at 3.3 V the common mode of 1.65 V asks for both outputs at their rails once stage 2 saturates. The common-mode loop then loses control, the low output rests on its sink, and the current that R4 brings from the stage-1 output lifts it slightly as the input grows. The differential output therefore falls by 0.6 mV to 0.7 mV from one 1 mV input step to the next at tt, far beyond the linear range, while at 3.0 V and 3.6 V it never falls. The row ``amp_fold`` allows a fall of 1 mV, 0.03 % of the saturated output. Sinks of 15 uA bring the fall to 0.14 mV at 12 uA more supply current (schematic at tt, 1.95 V), which was not taken.

Layout
------

Both cells are drawn by ``lufoc.assembly`` from the tables of their ``layout.py`` as two mirror images about a vertical axis, with the channel of metal-3 trunks on the axis. A group of one side stands left of the channel and its partner of the other side right of it, turned as its mirror image. A group that holds both sides, such as a common-centroid pair or a ladder, is centred on the axis, and the trunks pass over it on metal 3 and land on its metal-2 rails with a via. The two trunks of each pair of nets lie at equal distance from the axis. A net that is not a pair has a trunk on each side, joined above the top row, or is one of a few single trunks next to the axis, and such a single never lies beside a trunk of a pair.

In ``ia_ota_fd`` every matched group is common centroid with dummies at both ends of its rows. From the top, the cell holds the Miller capacitors, the sense capacitors with the two single devices ``cm_other`` and ``casc_diode`` below them in the same column slot, and then on the axis the groups below.

.. list-table::
   :header-rows: 1

   * - Group
     - Primitive
     - Order
   * - ``loads``
     - ``cascode_mirror``, loads and cascodes in the same columns
     - ABRBA over BARAB, the reference R inside the array
   * - ``drive``
     - ``common_centroid_pair``
     - ABBA
   * - ``input_pair``
     - ``common_centroid_pair``
     - ABAB over BABA
   * - ``cm_pair``
     - ``device_row``
     - A, B, B, A in four rows
   * - ``bias``
     - ``device_row``
     - TCKCT, ITDTI, ITDTI, TCKCT (tail, common-mode tail, reference diode, cascode sink)
   * - ``sink``
     - ``device_row``
     - ABABA, BABAB, BABAB, ABABA
   * - ``sense``
     - ``resistor_ladder``
     - two rows of 30, the two resistors as mirror images

The long groups are folded into four rows, so that every group on the axis is 62 um to 68 um wide. The trunks keep clear of the metal-3 crossovers at the centre of the one-row pairs.

``ia_amp`` places ``opamp_p`` left of the channel, turned by 90 degrees so that the ports on its top edge face the channel, and ``opamp_n`` right of it as its mirror image. Below them stand the feedback capacitors, one on each side, and on the axis the two ladders and ``ia_ota_fd``, whose ports on its top edge are reached through a band of metal-2 jogs. The channel holds, from the axis outwards, ``vocm`` and ``ibias_2``, then VSS, the pairs ``sump``/``sumn`` and ``outp``/``outn``, VDD and the pairs ``out1p``/``out1n``, ``fbp``/``fbn``, ``inp``/``inn`` and ``ibias_p``/``ibias_n``. Side p of stage 2 (``sump``, ``outp``) lies on the left with the OTA's own side p, and the stage-2 ladder, whose rails run across its whole width, joins R4 of side p to ``outn`` on the right.

The resistors of both sides share every row of their ladder. The order is written by ``matched_pattern`` from the segment counts: every row reads backwards as itself with the two sides exchanged, the segments of each side have their centroid on the axis, and no more than two segments of one side stand together. The ladder wires the two sides as mirror images, with the rails of a pair side by side between two VSS shields, and all rows at one pitch.

.. list-table::
   :header-rows: 1

   * - Ladder
     - Rows (D an extra dummy; each row also ends in a dummy at both ends)
   * - stage 1, R_F of side p (P) and side n (N), R_G (G)
     - DNPPNNPPNNGPPNNPPNNPD over PNNPPNNPPNGPNNPPNNPPN
   * - stage 2, R3 (T, U) and R4 (P, N)
     - PNNPPNNPPNNPPNNPPNNPTUNPPNNPPNNPPNNPPNNPPN over PNNPPNNPPNNPPNNPPNNPUTNPPNNPPNNPPNNPPNNPPN

With 19 segments on each side, a row of even width cannot put the centroid of one side on the axis, because every column then lies half a pitch off it. The stage-1 ladder is therefore 21 segments wide with R_G in the middle column of both rows, and one row takes 10 segments of each side and the other 9, with a fill dummy at each end. The centroid of R_G then lies one 38th of the row pitch (14.1 um) from that of the two R_F, 0.37 um or 0.95 % of the ladder's extent of 39.2 um, just within the 1 % that the layout check allows.

The wiring capacitance of each pair, from ``make check`` (Magic's extraction of the flattened cell):

.. list-table::
   :header-rows: 1

   * - Pair
     - Commit eabf8e0 (fF)
     - Difference
     - Commit 1189400 (fF)
     - Difference
   * - ``outp`` / ``outn``
     - 242.0 / 304.3
     - 20.5 %
     - 294.1 / 294.9
     - 0.7 fF (0.3 %)
   * - ``sump`` / ``sumn``
     - 161.2 / 114.6
     - 28.9 %
     - 134.3 / 134.4
     - 0.1 fF
   * - ``out1p`` / ``out1n``
     - 312.0 / 342.9
     - 9.0 %
     - 348.5 / 348.7
     - 0.3 fF
   * - ``fbp`` / ``fbn``
     - 161.8 / 183.9
     - 12.0 %
     - 184.2 / 184.4
     - 0.2 fF
   * - ``inp`` / ``inn``
     - 106.3 / 128.6
     - 17.4 %
     - 108.1 / 108.1
     - 0.0 fF

The limit of the check is 5 % of the larger or 2 fF, whichever is larger. ``cells/ia_amp/match.toml`` declares the five pairs and the three matched resistors of the ladders, so ``make check`` holds them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Commit eabf8e0
     - Commit 1189400
   * - ``ia_ota_fd``
     - 22,470 um2
     - 14,743 um2 (71.16 um by 207.18 um)
   * - ``ia_amp``
     - 89,092 um2
     - 110,738 um2 (224.41 um by 493.47 um)

The areas are signoff's figures. ``ia_ota_fd`` lost 34 % of its area. ``ia_amp`` grew by 24 % and misses the aim of a third less: the two ``ia_opamp`` cells alone take 38,336 um2, 65 % of that aim, and side by side they make the cell 224 um wide, while the ladders and ``ia_ota_fd`` below them are 71 um to 85 um wide. A smaller ``ia_amp`` needs a denser ``ia_opamp`` first.

Testbench
---------

The ``amp`` testbench runs the extracted ``ia_amp`` with 10 pF from each output to VSS, 0.75 uA drawn from ``fbp`` and ``fbn`` as the subtraction pair will draw it, and the input split evenly about the common mode. It finds its operating point as the ``opamp`` testbench does, with clamps and guesses on the eight stage nodes, and then prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured as
   * - ``gain_vv``
     - v(outp,outn) / v(inp,inn) at 1 Hz
   * - ``bw1_khz``, ``bw2_khz``
     - -3 dB frequency of stage 1, v(out1p,out1n) / v(inp,inn), and of stage 2, v(outp,outn) / v(out1p,out1n)
   * - ``cm_pm_deg``
     - phase margin of T = H / (1 - H), with H the response of the outputs' common mode to ``vocm``
   * - ``swing_gain_vv``
     - secant gain from 0 to +5 mV and from -5 mV to 0 at the input, each printed
   * - ``linear_error_pct``
     - departure of the secant gain of each stage-1 output at +5 mV and -5 mV from its AC gain, each printed
   * - ``fold_mv``, ``sign_errors``
     - largest fall of the differential output from one level to the next over -12 mV to +12 mV in 1 mV steps, and the levels at which its sign differs from the input's
   * - ``noise_uv``
     - input-referred noise from 10 Hz to 10 kHz, for the noise budget of the calibration loop (no row)

The sense network returns the common mode of the outputs to the amplifier whole, so the loop gain follows from the closed-loop response without opening the loop. A second simulation of the schematic with the loop broken at the gate of ``cm_in`` gave 73.1 degrees at tt and 70.0 degrees at ff_cold, against 73.3 and 69.4 degrees from T = H / (1 - H) (input common mode 1.75 V, before the last change of the common-mode amplifier). The low-frequency value of T from H is not meaningful, because a small difference between the gains from ``vocm`` and from the sensed common mode dominates 1 - H there.

The input takes +5 mV, -5 mV and then the sweep from -12 mV to +12 mV in one transient with Gear integration. ngspice's error control chooses the time points at a reltol of 1e-4, with breakpoints at the input's edges, and the figures are read on a grid of 1 us (776 to 883 points against 1,840 with steps of 1 us, see CI times). Each sweep level is held for 60 us, because stage 2 needs more than 20 us to recover from saturation at ss_hot.

Results
-------

The figures below are from ``signoff run signoff/lufoc.toml`` on the extracted layouts of commit 1189400, at the four corners and the common modes 1.35 V, 1.65 V and 1.95 V (the linear range at 1.95 V only). Each gives the worst value and where it was found.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - ``amp_gain``
     - 380 V/V to 420 V/V
     - 398.7 V/V
     - ff_hot, 1.95 V
   * - ``amp_bw1``
     - 75 kHz or more
     - 78.3 kHz
     - ss_hot, 1.95 V
   * - ``amp_bw2``
     - 75 kHz or more
     - 110.8 kHz
     - ss_hot, 1.35 V
   * - ``amp_swing``
     - 380 V/V to 420 V/V
     - 398.5 V/V
     - ff_hot, 1.95 V
   * - ``amp_linear``
     - 1 % or less
     - 0.028 %
     - ff_hot, 1.95 V
   * - ``amp_fold``
     - 1 mV or less
     - 0.70 mV
     - tt, 1.95 V
   * - ``amp_sign``
     - 0
     - 0
     -
   * - ``amp_cm_pm``
     - 60 degrees or more
     - 62.6 degrees
     - ff_cold, 1.95 V

The input noise is 6.8 uV to 9.3 uV over the corners, the two op-amps' noise in quadrature, and the supply current of ``ia_amp`` is 60 uA to 66 uA, of which stage 2 draws about 27 uA.

The smallest margin is the bandwidth of stage 1 at ss_hot, 78.3 kHz in ``ia_amp`` against 83.7 kHz for one op-amp in the ``opamp`` testbench, because the ladder and the stage-2 input load the stage-1 outputs and feedback nodes more than that testbench's resistors do.


Response at the knee of saturation
----------------------------------

A ramp of 10 mV/ms through the knee of stage 2's saturation showed a dip in the differential output that the 1 mV steps of the ``amp`` testbench do not resolve (third design review, case M10). The ``knee`` deck decides whether that dip is static. It holds exactly the circuit of the ``amp`` testbench (10 pF on each output, the 0.75 uA drawn from ``fbp`` and ``fbn``, the clamps and the guesses), and only its input and read-out differ. In one transient the input takes:

- a staircase from -12 mV to +12 mV and back in 0.1 mV steps, each level held 60 us, or 200 us from 5.5 mV to 8.5 mV on either side,
- ramps from -12 mV to +12 mV and back at 5, 10 and 20 mV/ms,
- a ramp at 1 mV/ms from 5.5 mV to 8.5 mV on either side,
- a staircase from 6.8 mV to 7.2 mV in 5 uV steps held 300 us each, and a ramp at 0.1 mV/ms over the same span.

Gear integration runs at a reltol of 1e-4 with steps of 1 us at most, and the output is read on a grid of 1 us. ``benches/knee.py`` takes each level of a staircase at the end of its hold and reports the largest change of the output over the last 20 us of any hold, so you can see that every level has settled. It reads the knee as the last level before the first step, outward from zero, whose gain falls below half the small-signal gain. A fall is a move of the output against the input's direction. The dip of a ramp is the largest fall of the output below its running peak, read apart for the half that leaves saturation and the half that enters it.

Over the last 20 us of its holds the output moved by 0.018 uV at most at ss_hot and by 10.2 uV at ff_cold, at 7.0 mV, where stage 2 settles with a tail of some 80 us. The 5 uV staircase moved by 0.24 uV at most. Near the knee stage 2 settles with a time constant of 11 us to 17 us at ss_hot. A first run with holds of 60 us throughout left the output there still moving by 1 mV over the last 20 us of a level, so those levels are now held longer. At -12 mV and +12 mV the staircase gives the levels of the ``amp`` testbench's sweep, 2.6519 V at ss_hot and 3.0194 V at ff_cold, from ``signoff sim signoff/lufoc.toml amp`` at the same corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Knee
     - Largest fall, 0.1 mV steps
     - Largest fall, 5 uV steps
     - Dip of the 10 mV/ms ramp
   * - ss_hot
     - +6.6 mV and -6.6 mV
     - 0
     - 0
     - 5.67 mV
   * - ff_cold
     - +7.0 mV and -7.0 mV
     - 0
     - 0
     - 0.58 mV

Both staircases rise at every step in both directions at both corners, so the response at the knee is monotonic and ``amp_fold`` holds there at these two corners. The dips belong to the ramps, as their dependence on the rate shows. The table gives the dip where the ramp enters saturation, the larger of the two sides, which agree within 0.03 mV. No ramp dips where it leaves saturation at ss_hot, and by 0.76 mV at most at ff_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.1 mV/ms
     - 1 mV/ms
     - 5 mV/ms
     - 10 mV/ms
     - 20 mV/ms
   * - ss_hot
     - 0
     - 0
     - 1.00 mV
     - 5.67 mV
     - 14.84 mV
   * - ff_cold
     - 0.013 mV
     - 0.15 mV
     - 0.47 mV
     - 0.58 mV
     - 0.52 mV

At ss_hot the knee is ``outp`` reaching the 3.0 V rail. Below it, the output follows a 10 mV/ms ramp 14.6 mV late (at 6.0 mV), split evenly between the two outputs. Stage 1 accounts for 7.8 mV of that, because each stage-1 output lags by 0.2 mV, and that lag changes smoothly through the knee, so stage 1 plays no part in the dip. When the driver of ``outp`` reaches the rail, the gain of the amplifier falls from 400 V/V to about 3 V/V and the loop of stage 2 slows down. The n side, whose Miller capacitor still carries the slope of the ramp, keeps driving ``outn`` down past its level in saturation. ``outn`` reaches 0.3269 V, 7.8 mV below the 0.3348 V at which it settles at 7.6 mV, and the loop brings it back within 11 us, while ``outp`` rises monotonically throughout. The undershoot of ``outn`` follows the ramp's lag (2.3 mV, 7.8 mV and 17.0 mV at 5, 10 and 20 mV/ms), so the dip grows faster than the rate and is gone at 1 mV/ms.

At ff_cold the 3.6 V supply leaves room above ``outp``, and the knee is ``outn`` reaching the level of its sink at 0.26 V. Beyond it the output still rises at about 60 V/V. The dip stays below 0.6 mV at every rate and falls to 0.013 mV at 0.1 mV/ms, while the 5 uV staircase through the same span rises at every step (0.02 V/V at its flattest).

The review gave 1.72 mV at ss_hot and 0.33 mV at ff_cold for the same ramp on the same layouts. Its deck is not in the repository, so the difference was not traced. Note that the dip at ss_hot grows steeply with the rate, so it is sensitive to the exact ramp that is applied.

The time step was checked at ss_hot. The run's deck was run again directly in ngspice with steps of at most 0.5 us and 0.2 us, stopped after the 20 mV/ms ramps at 64.02 ms. At 0.2 us the dips are 0.96 mV, 5.63 mV and 14.39 mV at 5, 10 and 20 mV/ms, 4 % or less below the figures above, and the knee, the falls and the settling of the staircase are unchanged.

The figures are from the working tree of commit f3bdcce, extracted layouts, input common mode 1.95 V, each run about 24 min of one core:

.. code-block:: sh

   build/venv/bin/python -m lufoc.netlist benches/knee.sp.j2 build/benches/knee.sp
   signoff sim signoff/knee.toml knee --corner ss_hot --samples 0 --at vcm=1.95 -j 1 --out build/study/knee_ss_hot
   signoff sim signoff/knee.toml knee --corner ff_cold --samples 0 --at vcm=1.95 -j 1 --out build/study/knee_ff_cold

The check of the time step at 0.2 us took 54 min of one core (use 5e-07 for 0.5 us):

.. code-block:: sh

   mkdir build/study/step && cd build/study/step
   cp ../knee_ss_hot/spec/knee/ss_hot_vcm_1.95/run.sp ../knee_ss_hot/spec/knee/ss_hot_vcm_1.95/cells.spice .
   cp ../knee_ss_hot/spice/.spiceinit .
   sed -i 's/^tran 1e-06 0.0991625 0 1e-06$/tran 1e-06 0.0640205 0 2e-07/' run.sp
   ngspice -b run.sp > run.log
   cd ../../.. && build/venv/bin/python benches/knee.py build/study/step

``signoff/knee.toml`` is not part of CI. No run went through true gmin stepping or met a singular matrix, and every run kept the fill-in of 1,672 of the ``amp`` testbench. The other corners and common modes were not run.

The study was run again, with the same deck and commands, on the redrawn layouts of commit 1189400 (mirrored floorplan and ladders), which give these figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - Knee
     - Largest fall, 0.1 mV steps
     - Largest fall, 5 uV steps
     - Dip at 0.1, 1, 5, 10 and 20 mV/ms
   * - ss_hot
     - +6.6 mV and -6.6 mV
     - 0
     - 0
     - 0, 0, 1.03, 5.78 and 15.04 mV
   * - ff_cold
     - +7.0 mV and -7.0 mV
     - 0
     - 0.23 uV at 6.995 mV
     - 0.011, 0.13, 0.42, 0.55 and 0.46 mV

The 0.1 mV staircase rises at every step at both corners, so the response at the knee is monotonic on the redrawn layouts too. The fall of 0.23 uV in the 5 uV staircase at ff_cold is as large as the movement of the output over the last 20 us of its levels there (0.23 uV), so it is not resolved, and it is some 4,000 times below the 1 mV of ``amp_fold``. Where the ramps leave saturation at ff_cold they dip by 0.65 mV at most. Both runs went through no true gmin stepping and no singular matrix, with a fill-in of 1,778 (more segments than the first ladders). The figures of the explanation above and the check of the time step are those of commit f3bdcce and were not repeated.
