Stage-1 op-amp (ia_opamp)
=========================

``ia_opamp`` is the op-amp of stage 1 of the instrumentation amplifier. Two of them form the non-inverting input stage, each driving its feedback resistor R_F = 190 kOhm, half of R_G (10 kOhm) and the 20 kOhm input resistor R3 of stage 2. That load of about 18 kOhm is too heavy for a simple pair and common-source stage to reach 80 dB, so the first stage is a folded cascode and the second a class-A common-source stage with Miller compensation.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - input
     - non-inverting and inverting inputs, common mode 1.35 V to 1.95 V
   * - ``out``
     - output
     - output, class A, 9 uA of standing current
   * - ``ibias``
     - input
     - 1 uA reference current sunk by the cell into a diode-connected NMOS
   * - ``vdd``, ``vss``
     - supply
     - 3.0 V to 3.6 V

Circuit
-------

The NMOS input pair (``in_p``, ``in_n``) carries 2 uA a side from a 4 uA tail. Each side is 160 um wide and 4 um long, 640 um2 of gate, for low 1/f noise. The PMOS folding sources carry 3 uA each, so 1 uA flows in each cascode branch. The PMOS cascodes lead to ``out1`` and to ``mirror_in``, where a low-voltage NMOS cascode mirror folds the signal back. The mirror devices are 2 um wide and 12 um long, long for noise and narrow, so that the pole at ``mirror_in`` stays well above the follower's crossover. ``out1`` drives ``out_drive``, whose PMOS load ``out_load`` shares the gate bias of the folding sources. The Miller capacitor of 1.58 pF (cap_mim_m3_1, 28 um square) returns from ``out`` to ``out1`` through ``null``, an NMOS in triode whose resistance sets a left-half-plane zero.

Every bias comes from the 1 uA at ``ibias``. ``bias_p`` is made by a cascoded replica of a folding source, ``casc_bias_p`` by two stacked PMOS diodes, and ``casc_bias_n`` by a long NMOS diode.

Note that each op-amp of stage 1 is a unity-gain follower for common-mode signals, because no current flows in R_G then. The follower loop through R_F sees a pole that R_F forms with the input capacitance, which the 640 um2 input pair makes large. About 1 pF of cap_mim_m3_1 across each R_F, which ``ia_amp`` carries, cancels that pole, so the follower's phase margin is set by the op-amp's own poles.

Noise
-----

The input-referred noise from 10 Hz to 10 kHz is dominated by the 1/f noise of the input pair. At ff_hot, the worst corner, each input device gives 3.3 uV of 1/f and 2.3 uV of thermal noise, each mirror device 1.7 uV and 1.0 uV, and each folding source 0.8 uV and 0.8 uV, for 6.5 uV in all at 1.65 V (``.noise`` of the schematic with the contribution of each device, run while the op-amp was sized, with the Miller capacitor of 29.5 um). The first op-amp, with 80 um2 a side and a mirror 10 um long, gave 12.5 uV at tt and 13.8 uV at ff_hot.

.. list-table::
   :header-rows: 1

   * - Input pair, a side
     - Mirror
     - Noise, worst corner (uV)
     - Follower margin, worst corner (degrees)
   * - 40 um / 2 um (first op-amp)
     - 4 um / 10 um
     - 13.9
     - 106.8
   * - 160 um / 4 um
     - 4 um / 10 um
     - 7.0
     - 80.0
   * - 160 um / 4 um
     - 4 um / 20 um
     - 6.4
     - 66.8
   * - 160 um / 4 um
     - 2 um / 12 um
     - 6.6
     - 79.3

The table gives the worst value over the eleven corners of the specification and the crossings, at common modes of 1.35 V and 1.95 V, from runs of the ``opamp`` testbench on the schematic with the capacitor across R_F and the Miller capacitor of 29.5 um, made in ngspice while the op-amp was sized. Their decks were not kept. A longer mirror lowers its noise but slows the pole at ``mirror_in``, which costs follower margin. The narrower mirror, 12 um long, comes within 0.3 uV of the noise of the 20 um one and within 1 degree of the margin of the 10 um one. The Miller capacitor was then cut to 28 um square, which raised the bandwidth at ss_hot by 9 % for 1.5 degrees of follower margin.

``null``, the fully-on NMOS of the Miller branch, contributes 2 nV to 8 nV of the 4.8 uV to 6.6 uV at the eight corners where it was taken, so a negative thermal noise of the kit's model in that device could not make the figure read low. Its contribution was shown rather than replaced by a resistor. Note also that the body of the kit's res_xhigh_po model is a voltage-dependent resistor, which ngspice treats as noiseless, so the figure leaves out the thermal noise of R_F and R_G/2. By hand that is 4kT (R_F || R_G/2), 1.24 uV over the band, which raises the worst figure from 6.63 uV to 6.74 uV when added in quadrature. The same model keeps its body resistance at its 25 C value at every temperature in ngspice.

Layout
------

The cell is drawn from the tables of ``cells/ia_opamp/layout.py`` by ``lufoc.assembly``. Each group of devices is a cell of its own with its guard ring, and the groups stand in two columns either side of a channel of metal-3 trunks, one for each of the 19 nets that join two groups or leave the cell. The right column is mirrored, so that every group's rails end at the channel. Where a stub from the right column would cross one from the left, its net gets a second trunk at the far side of the channel, joined to the first by a metal-2 jumper. The cell is 183.82 um by 103.11 um, and signoff measures 18,984 um2 from its GDS (commit 4f748a3). The first layout of this assembly measured 14,380 um2 (commit 184f75e), and the input pair, eight times larger for noise, accounts for most of the growth. The trunks of the ports now run to the cell's top edge, where ``ia_amp`` joins them, which makes the cell 104.11 um high and 19,168 um2 in signoff (commit 8484eb8).

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Pattern (top row first)
     - Size (um)
   * - ``fold_source``
     - ``fold_p`` (A), ``fold_n`` (B), ``bias_ref_source`` (R)
     - ADA / BRB / BDB / ADA, with dummies
     - 109.0 x 22.1
   * - ``out_load``
     - ``out_load`` (O), ``casc_bias_n_source`` (C)
     - OOOOO / OOCOO / DOOOD
     - 107.7 x 17.1
   * - ``casc_p``
     - ``casc_p_p`` (A), ``casc_p_n`` (B), ``casc_bias_p`` (C), ``bias_ref_casc`` (R)
     - CABBAR, with dummies
     - 20.0 x 17.6
   * - ``casc_n``
     - ``casc_n_p`` (A), ``casc_n_n`` (B), ``out_drive`` (O)
     - OOOOABBAOOOO, with dummies
     - 30.4 x 16.2
   * - ``input_pair``
     - ``in_p``, ``in_n``
     - ABABABAB / BABABABA, with dummies
     - 53.9 x 48.0
   * - ``mirror``
     - ``mirror_p``, ``mirror_n``
     - ABBA, with dummies
     - 80.1 x 5.2
   * - ``bias_sink``
     - ``tail`` (T), ``bias_diode`` (I), ``bias_sink_p`` (P), ``bias_sink_c`` (C)
     - DTTITTCPT / TITTPTTIT / TPCTTITTD
     - 100.9 x 15.8
   * - ``miller``
     - ``miller``
     - one cap_mim_m3_1
     - 32.4 x 28.4
   * - ``casc_bias_p_top``, ``casc_bias_n``, ``null``
     - one device each
     - a single unit in its ring
     - 5.6 x 8.6, 12.7 x 4.7, 9.2 x 4.7

The left column holds, from the top, ``fold_source``, ``out_load``, ``casc_bias_p_top``, ``mirror``, ``casc_n``, ``bias_sink``, ``null`` and ``casc_bias_n``. The right column holds ``casc_p``, ``miller`` and ``input_pair``. The 20 um long folding sources are folded into four rows, and ``bias_ref_source``, the replica that sets ``bias_p``, sits at the centre of their array. The input pair is drawn in two rows of 20 um wide fingers, ABAB over BABA. Dummies are drawn only on the matched groups.

The rails of the two sides of every pair lie at equal distance from the devices. In a one-row group (``casc_p``, ``casc_n``, ``mirror``) the two rails cross over at the centre of the row, one on metal 1 and the other on metal 3. In a group of several rows the order of the pair's rails swaps from row to row, and the vertical straps that join a net's rails are drawn at equal length between two shields on the ring's net.

Testbench
---------

The ``opamp`` testbench holds four copies of the op-amp, each with its stage-1 load of res_xhigh_po devices and cap_mim_m3_1: R_F from ``out`` to the inverting input with about 1 pF across it, R_G/2 from there to the common mode, and R3 from ``out`` to the common mode. The two copies of the linear range draw I0 = 0.75 uA from the inverting input, as the subtraction pair will, and return R3 to a source that the control script sets to the output's operating point, where the virtual ground of stage 2 would hold it. The gain-of-20 loop serves the loop gain, the closed-loop gain and the noise, one source at a time, in place of a second copy of the same circuit. The two copies of the linear range are the same circuit at DC but stay apart, because one transient drives them in opposite directions. The ``offset`` testbench holds the gain-of-20 loop alone and serves the 40 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Connection and method
   * - ``gain_db``
     - gain-of-20 loop broken by a voltage source in series with the inverting input, -v(out)/v(inn) at 1 mHz
   * - ``pm_deg``
     - the same loop, T = -v(fb)/v(inn)
   * - ``bw_khz``
     - -3 dB frequency of the closed-loop gain of 20
   * - ``pm_unity_deg``
     - follower through R_F, with R_G returned to the inverting input, by Middlebrook's voltage and current injection
   * - ``noise_uv``
     - input-referred noise of the closed-loop gain of 20 from ``.noise``, integrated from 10 Hz to 10 kHz
   * - ``swing_mv``
     - the smaller of ``rise_mv`` and ``fall_mv``: the output excursion from its operating point at which the gain from that point, excursion over input, first departs by 1 % from the copy's small-signal gain of the AC run
   * - ``vos_mv``
     - v(inn) - v(inp) at the operating point of the gain-of-20 loop (``offset`` testbench for the samples)
   * - ``idd_ua``
     - supply current of one op-amp, the 1 uA into ``ibias`` included

The input of the two linear-range copies climbs and falls in a staircase after ten holds at 0 V: 60 steps of 0.25 mV, 5 mV at the output, then 53 steps of 2 mV, each held 10 us. The transient uses Gear integration with steps of 1 us at most, because time points chosen by ngspice's error control put the first step 1.5 % to 3.7 % off (see CI times), and the settled output at the end of each step is compared with the small-signal gain. The excursion at 1 % is interpolated between the last step within it and the next, which reads up to 2 mV low in the fine steps. A run whose first step is already more than 1 % off, or whose last step is still within 1 %, stops with an error rather than give a figure.

ngspice searches the operating point by dynamic gmin stepping from guesses for the outputs and feedback nodes only, equal to the common mode, with node damping (``.option nodedamping``), which scales every Newton step in which a node would move more than 10 V. Without damping, gmin stepping met singular matrices at nets between res_xhigh_po segments of the extracted ``ia_amp`` and went on to true gmin stepping at 12 of 33 corners and common modes (see Design review, M1). The plain Newton search from the guesses failed within its 100 iterations at nearly every point, so it is skipped (``noopiter``). Each output and feedback node has two diodes without capacitance to its own rails. They are reverse biased at every operating point inside the rails and keep the search off the branch where the res_xhigh_po model's voltage coefficient turns the resistance of a 10 kOhm segment negative, beyond about 48 V across it, where Newton, gmin stepping, source stepping and a power-up transient each settled on some corners without them. Where the point found still lies outside the rails, the testbench powers the circuit up from 0 V with ngspice's ``optran`` (the sources ramp over 100 us and the circuit settles for 200 us more) and takes that point. It stops with an error when an output or feedback node lies outside the rails after both. Each resistor is one device with the resistance of its 10 kOhm segments in series, which keeps the count of such nodes low.

The testbenches are checked against a two-pole model with known poles, gain, offset, input noise and output clip in ``tests/test_opamp_bench.py`` and ``tests/test_offset_bench.py``. ``tests/test_operating_point.py`` extracts the cell and finds its operating point at sf_cold and ss_cold at the three common modes, with each output within 50 mV of its expected value, and forces the power-up, which must reach the same point.

Results
-------

The figures below are from ``signoff run signoff/lufoc.toml`` on the extracted layout of commit 4f748a3 (area 18,984 um2), at the common modes 1.35 V, 1.65 V and 1.95 V. Each cell gives the worst value over the three. No run needed the power-up.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``opamp_gain`` (dB)
     - 80 or more
     - 93.8
     - 90.0
     - 97.4
     - 84.9
   * - ``opamp_bw`` (kHz)
     - 75 or more
     - 113.3
     - 83.8
     - 166.2
     - 101.0
   * - ``opamp_pm`` (degrees)
     - 60 or more
     - 99.2
     - 100.6
     - 98.6
     - 96.2
   * - ``opamp_pm_unity`` (degrees)
     - 60 or more
     - 80.0
     - 93.2
     - 66.5
     - 75.6
   * - ``opamp_noise`` (uV)
     - 7 or less
     - 5.85
     - 6.61
     - 4.92
     - 6.63
   * - ``opamp_swing`` (mV)
     - 50 or more
     - 142.0
     - 154.9
     - 124.5
     - 109.2
   * - ``opamp_idd`` (uA)
     - 25 or less
     - 18.2
     - 18.1
     - 18.3
     - 18.2

The linear range is limited by the rise in every case, where the class-A output runs out of current; the fall reaches 1.44 V or more. The input offset over 40 mismatch samples at tt has a standard deviation of 0.63 mV against the limit of 1.8 mV (row ``opamp_vos``, same run), against 1.64 mV for the first op-amp, whose input pair had an eighth of the gate area.

Extraction costs about 11 degrees of follower margin at ff_cold (77.8 degrees on the schematic, 66.5 after extraction) and 4 % of bandwidth at ss_hot (86.9 kHz against 83.8 kHz).
