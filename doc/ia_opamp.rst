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

Every matched pair (input pair, folding sources, both cascode pairs and the mirror) is a ``common_centroid_pair`` in its own guard ring. The other transistors are grouped by unit size into rows of unit fingers (``device_row``) with dummies and a ring. The groups are stacked in one column beside a channel of metal-3 trunks, one for each net. The cell is 145 um by 188 um.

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

The figures below are from ``make`` (``signoff run signoff/lufoc.toml``) on commit 48a41b8, after extraction, at the common modes 1.35 V, 1.65 V and 1.95 V. Each cell gives the worst value over the three.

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
     - 115.4
     - 84.7
     - 171.3
     - 98.8
   * - ``opamp_pm`` (degrees)
     - 60 or more
     - 92.1
     - 93.6
     - 90.9
     - 92.1
   * - ``opamp_pm_unity`` (degrees)
     - 60 or more
     - 74.5
     - 66.5
     - 66.2
     - 76.8
   * - ``opamp_idd`` (uA)
     - 25 or less
     - 18.2
     - 18.1
     - 18.2
     - 18.1

The input offset over 40 mismatch samples at tt has a standard deviation of 1.22 mV against the limit of 1.8 mV (row ``opamp_vos``, same run). A second set of 40 seeds on the same commit, ``signoff sim signoff/lufoc.toml opamp --corner tt --seed 2``, gave 1.28 mV.

Extraction costs about 10 degrees of follower phase margin at ff_cold, measured on the earlier layout with a 28 um capacitor by removing groups of extracted capacitors from the netlist. The wiring capacitance of ``fold_n``, ``fold_p``, ``inn`` and ``mirror_in`` accounts for most of it, about 3 degrees each, from the long rails of the folding sources (L = 20 um) and the trunks of the channel.
