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

The NMOS input pair (``in_p``, ``in_n``) carries 2 uA a side from a 4 uA tail. The PMOS folding sources carry 3 uA each, so 1 uA flows in each cascode branch. The PMOS cascodes lead to ``out1`` and to ``mirror_in``, where a low-voltage NMOS cascode mirror folds the signal back. ``out1`` drives ``out_drive``, whose PMOS load ``out_load`` shares the gate bias of the folding sources. The Miller capacitor of 1.74 pF (cap_mim_m3_1, 29.5 um square) returns from ``out`` to ``out1`` through ``null``, an NMOS in triode whose resistance sets a left-half-plane zero.

Every bias comes from the 1 uA at ``ibias``. ``bias_p`` is made by a cascoded replica of a folding source, ``casc_bias_p`` by two stacked PMOS diodes, and ``casc_bias_n`` by a long NMOS diode.

Note that each op-amp of stage 1 is a unity-gain follower for common-mode signals, because no current flows in R_G then. The follower loop through R_F sees a pole that R_F forms with the input capacitance, so its phase margin is the tightest figure of the cell. The Miller capacitor was set for it.

Layout
------

The cell is drawn from the tables of ``cells/ia_opamp/layout.py`` by ``lufoc.assembly``. Each group of devices is a cell of its own with its guard ring, and the groups stand in two columns either side of a channel of metal-3 trunks, one for each of the 19 nets that join two groups or leave the cell. The right column is mirrored, so that every group's rails end at the channel. Where a stub from the right column would cross one from the left, its net gets a second trunk at the far side of the channel, joined to the first by a metal-2 jumper (six nets, ``bias_p``, ``bias_p_mid``, ``mirror_in``, ``mirror_p``, ``mirror_n`` and ``out1``). The cell is 164.67 um by 87.28 um, and signoff measures 14,380 um2 from its GDS (commit 184f75e), against 27,138 um2 for the first layout of commit 48a41b8.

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
     - ABBA ABBA, with dummies
     - 31.7 x 14.7
   * - ``mirror``
     - ``mirror_p``, ``mirror_n``
     - ABBA, with dummies
     - 68.1 x 6.2
   * - ``bias_sink``
     - ``tail`` (T), ``bias_diode`` (I), ``bias_sink_p`` (P), ``bias_sink_c`` (C)
     - DTTITTCPT / TITTPTTIT / TPCTTITTD
     - 100.9 x 15.8
   * - ``miller``
     - ``miller``
     - one cap_mim_m3_1
     - 33.9 x 29.9
   * - ``casc_bias_p_top``, ``casc_bias_n``, ``null``
     - one device each
     - a single unit in its ring
     - 5.6 x 8.6, 12.7 x 4.7, 9.2 x 4.7

The left column holds, from the top, ``fold_source``, ``out_load``, ``casc_bias_p_top``, ``mirror``, ``bias_sink``, ``null`` and ``casc_bias_n``. The right column holds ``casc_p``, ``miller``, ``input_pair`` and ``casc_n``. The 20 um long folding sources are folded into four rows, and ``bias_ref_source``, the replica that sets ``bias_p``, sits at the centre of their array. Dummies are drawn only on the matched groups.

The rails of the two sides of every pair lie at equal distance from the devices. In a one-row group (``input_pair``, ``casc_p``, ``casc_n``, ``mirror``) the two rails cross over at the centre of the row, one on metal 1 and the other on metal 3. In a group of several rows the order of the pair's rails swaps from row to row, and the vertical straps that join a net's rails are drawn at equal length between two shields on the ring's net. After extraction, the coupling from ``inp`` to ``fold_p`` equals that from ``inn`` to ``fold_n`` (3.02 fF each), against 3.3 fF and 5.2 fF in the first layout.

Testbench
---------

The ``opamp`` testbench holds three copies of the op-amp, each with its stage-1 load of res_xhigh_po devices: R_F from ``out`` to the inverting input, R_G/2 from there to the common mode, and R3 from ``out`` to the common mode.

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
   * - ``vos_mv``
     - v(inn) - v(inp) at the operating point of the gain-of-20 loop
   * - ``idd_ua``
     - supply current of one op-amp, the 1 uA into ``ibias`` included

Each resistor is one res_xhigh_po device with the resistance of its 10 kOhm segments in series. Simulated segment by segment, the chains give Newton many nodes on which it can reach the branch where the model's voltage coefficient turns the resistance negative, tens of volts outside the rails. The testbench therefore gives Newton a guess for every inner net of the op-amp, and it stops with an error when any output or feedback node lies outside the rails. The testbench is checked against a two-pole model with known poles, gain and offset in ``tests/test_opamp_bench.py``.

Results
-------

The figures below are from ``.ci/run`` (``signoff run signoff/lufoc.toml``) on commit 184f75e, after extraction, at the common modes 1.35 V, 1.65 V and 1.95 V. Each cell gives the worst value over the three, and ``opamp_idd`` is taken at the corner's own operating point.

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
     - 100.9
     - 97.6
     - 103.8
     - 92.1
   * - ``opamp_bw`` (kHz)
     - 75 or more
     - 114.7
     - 84.3
     - 170.1
     - 98.0
   * - ``opamp_pm`` (degrees)
     - 60 or more
     - 92.0
     - 93.5
     - 90.8
     - 92.0
   * - ``opamp_pm_unity`` (degrees)
     - 60 or more
     - 74.1
     - 65.9
     - 66.1
     - 76.7
   * - ``opamp_idd`` (uA)
     - 25 or less
     - 18.2
     - 18.1
     - 18.2
     - 18.1

The input offset over 40 mismatch samples at tt has a standard deviation of 1.64 mV against the limit of 1.8 mV (row ``opamp_vos``, same run). A run of 300 samples on the same commit, ``signoff sim signoff/lufoc.toml opamp --corner tt --samples 300``, gave 1.38 mV. A standard deviation taken from 40 samples is uncertain by about 11 %, and the order of the extracted devices decides which draw each one gets, so the 40-sample figure moves when the layout changes (1.22 mV on commit 48a41b8).

The extracted wiring adds 1,600 fF to the cell. It costs about 9 degrees of follower phase margin at ss_hot and ff_cold with a common mode of 1.95 V, where the margin is 65.9 and 66.1 degrees with the extracted netlist and 74.9 and 75.0 degrees with its wiring capacitors removed. The capacitance of ``fold_p`` and ``fold_n`` (78 fF each, most of it on the 109 um rails of the folding sources) accounts for about 5 degrees of that, and ``out1`` for 2 degrees. These figures come from rerunning the sign-off decks of the same run in ngspice with groups of extracted capacitors removed, in the hsa compatibility mode that signoff also uses.
