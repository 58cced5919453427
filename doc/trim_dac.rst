Trim DAC (trim_dac)
===================

``trim_dac`` sets the standing current of the subtraction pair. It is a 6-bit binary current-steering DAC whose code current is added to a fixed pedestal, so its output is 4 uA plus 0.125 uA for each step of the code, 4 uA at code 0 and 11.875 uA at code 63. The current flows out of ``out`` into MREF, the diode-connected reference of the subtraction pair in ``ia_core``, whose gate sits near 1.3 V. Because of the pedestal the pair is never unbiased, whatever the code (finding 4 of the design review).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``trim0`` to ``trim5``
     - input
     - code, 3.3 V logic, ``trim0`` the least significant bit
   * - ``out``
     - output
     - output current, sourced from ``vdd`` into a node near 1.3 V
   * - ``ibias``
     - input
     - 1 uA reference current sunk into a diode-connected NMOS
   * - ``vdd``, ``vss``
     - supply
     - 3.0 V to 3.6 V

Circuit
-------

Every current comes from one array of cascoded PMOS unit sources of 0.125 uA each. Bit k has 2^k units, the pedestal 32 and the reference 8, so the array holds 103 units. The 1 uA into ``ibias`` is mirrored by ``reference_sink`` and drawn from ``pbias`` through the 8 reference units and their cascodes, whose gates are both tied to ``pbias`` at the cascodes' drain. The unit current is therefore 1 uA / 8, and the unit sources and the reference see the same drain voltage behind their cascodes. ``cascode_sink`` feeds 0.5 uA into ``cascode_diode``, which sets the cascode gates ``pcasc`` about 1.7 V below ``vdd``. That leaves 0.44 V (ff_cold) to 0.63 V (ss_hot) across each unit source, whose saturation voltage is about 0.18 V.

Each bit's cascodes drive a pair of NMOS switches. ``on`` steers the bit's current to ``out`` when its trim input is high, and ``off`` steers it to ``vss`` when it is low. An NMOS switch passes the 1.3 V output with its gate at ``vdd``, where a PMOS switch with its body at ``vdd`` would lose its gate drive to the body effect. Two inverters for each bit give the switches their gates ``sel`` and ``selb`` from the 3.3 V logic input. The pedestal's cascodes drive ``out`` directly.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Current
   * - unit sources (PMOS), ``source0`` to ``source5``, ``source_ped``, ``source_ref``
     - 2.5 um / 20 um, 1 to 32 units
     - 0.125 uA a unit
   * - their cascodes (PMOS)
     - 2.5 um / 4 um, one for each unit
     - as their units
   * - ``bias_diode``, ``reference_sink``, ``cascode_sink`` (NMOS)
     - 1 um / 8 um, 4, 4 and 2 units
     - 1 uA, 1 uA and 0.5 uA
   * - ``cascode_diode`` (PMOS)
     - 1 um / 20 um
     - 0.5 uA
   * - ``decouple``, cap_mim_m3_1 from ``pcasc`` to ``vdd``
     - 30 um square, about 1.8 pF
     -
   * - switches (NMOS) and inverters (NMOS and PMOS)
     - 1 um / 0.5 um
     -

The unit is 50 um² of gate. The kit gives the g5v0d10v5 PMOS a threshold mismatch of 12 mV um / sqrt(W L), so the mismatch of the current falls with the length alone while the device is in strong inversion. In a 60-unit Monte Carlo run in ngspice at 0.125 uA, 2.5 um / 20 um gave a sigma(I)/I of 1.0 % to 1.25 % over the four corners, against 1.5 % to 1.9 % for 4 um / 12.5 um and 1.7 % to 2.2 % for 5 um / 10 um. 20 um is close to the longest length that the kit's models cover (20.2 um). At 1.1 % a unit, the step at the major carry (code 31 to 32) has a sigma of about sqrt(63) x 1.1 % = 0.09 LSB.

The cascodes are 4 um long. At 2 um the kit's model gives each cascode an impact-ionisation current from its n-well, 1.55 uA in bit 5 at ff_cold (38 % of its current), which raised every output current by up to 50 % and gave a DNL of -0.28 LSB at the major carry, because bit 5's larger switch drop lowers its cascode's drain voltage. At 3 um and longer that current stays below 0.1 nA.

Each bit that switches swings its cascode drain by about 1.3 V, between ``out`` and ``vss``, and kicks ``pcasc`` through the cascodes' gate-drain capacitance. Without ``decouple`` the schematic at ff_cold showed a tail of 0.4 LSB to 0.5 LSB from 50 ns to 100 ns after the step from code 0 to 63, and the settling time read 54 ns at a 5 ns maximum step against 20 ns with error control. With 1.8 pF the tail stays within 0.3 LSB, and both readings are 12 ns.

Layout
------

``cells/trim_dac/layout.py`` places five groups in the right column (the capacitor, the two rows of inverters, ``cascode_diode`` and the switches) and the unit array with the NMOS bias row in the left column. The array is drawn by ``unit_current_array``. It fills 7 rows of 15 units in a palindromic order, so that a half turn maps the array onto itself and every bit, the pedestal and the reference have their centroid at its centre, with bit 0 as its centre unit. A full row of dummies above and below and a dummy at each end of every row surround the active units. The cascodes stand in the columns of their units, in an array of their own below. The rows are drawn upright at one pitch, because ``device_row`` turns every second row by default, which leaves two row pitches, and a half turn about an odd number of rows would then miss the rows beside the centre.

The cell measures 428.20 um by 174.95 um, and signoff reports 75,006 um² for it. The array alone is 368.07 um by 162.69 um. Its rails run the full width of every row, so each bit's drain rail lies beside the source rails of other bits in the cascode rows (see Settling below).

``cells/trim_dac/match.toml`` declares three groups for the layout check: ``units`` and ``cascodes`` (eight sides each, ABAB/BABA order, n-tap ring, dummies) and ``bias`` (ABBA order, p-tap ring, dummies). All three pass with a centroid offset of 0.000 um.

Testbench
---------

The ``dac`` testbench holds ``out`` at 1.3 V with a voltage source, feeds 1 uA into ``ibias``, and drives each trim input from the sum of two sources: a bit of the swept source ``vcode`` for the DC analysis and a step source for the transient, each zero while the other drives. A DC sweep of ``vcode`` from 0 to 63 gives the current of every code, and a transient steps the code through 0, 63, 0, 31, 32 and 31, each held 10 us, with input edges of 10 ns. The transient uses Gear integration with reltol = 1e-4 and lets ngspice's error control choose the time points, with a maximum step as long as the hold. The trapezoidal rule rings from one time point to the next in the current of the output source and was not used.

From 0 V Newton does not converge at ff_cold, and ngspice fell back to gmin stepping at every point of the sweep, which also tripled the run's time. The testbench therefore guesses half the supply for ``pbias`` and ``pcasc``, a value that belongs to no corner, and no run at the four corners, the 40 samples or the seven crossings reports gmin stepping or a singular matrix.

``benches/dac.py`` runs after each run of the testbench and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured as
   * - ``dnl_lsb``
     - largest magnitude of (I(k+1) - I(k)) / LSB - 1 over the 63 steps, with LSB = (I(63) - I(0)) / 63
   * - ``least_step_lsb``
     - smallest step of the 63, in LSB (negative for a fall)
   * - ``pedestal_ua``, ``full_scale_ua``
     - I(0) and I(63)
   * - ``lsb_na``
     - the LSB from the end points
   * - ``settle_ns``
     - longest time from a code step, at the half point of the input's edge, to the last entry of the current into a band of 0.5 LSB about its value at the end of the hold, interpolated between time points

The script stops with an error, and the run gives no figures, when a code is missing or appears twice, a value is not a number, the transfer has no LSB (flat or falling from code 0 to 63), the transient holds no code step, or a step leaves the current within the band at every time point.

Results
-------

From the sign-off run of ``.ci/run`` on commit 0a039e1, on the extracted layout, at the specification's corners and over 40 mismatch samples at tt (``signoff sim signoff/lufoc.toml dac`` gives the same figures):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
     - 40 samples at tt
     - Row
   * - ``dnl_lsb``
     - 0.00001
     - 0.00005
     - 0.00001
     - 0.00001
     - 0.024 to 0.216
     - ``dnl``, ``dnl_mc``: at most 0.5
   * - ``least_step_lsb``
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 0.815 to 0.989
     - ``dac_monotonic``: at least 0
   * - ``pedestal_ua``
     - 4.038
     - 4.031
     - 4.046
     - 4.037
     - 3.897 to 4.233
     - ``dac_pedestal``: 3.6 to 4.4
   * - ``full_scale_ua``
     - 11.989
     - 11.967
     - 12.012
     - 11.986
     - 11.555 to 12.605
     - ``dac_full_scale``: 10.6875 to 13.0625
   * - ``lsb_na``
     - 126.2
     - 126.0
     - 126.4
     - 126.2
     - 121.6 to 132.9
     -
   * - ``settle_ns``
     - 4112
     - 4420
     - 3379
     - 4325
     - 3810 to 4221
     -

The LSB is 1 % above 125 nA at every corner, because the reference sink sits at ``pbias`` (about 2 V) while the diode that it mirrors sits at 1 V. The pedestal and the full scale follow the 1 uA into ``ibias``, which the testbench gives exactly. At the seven crossings of ``signoff/crossings.toml`` every row of the testbench is met, the largest DNL is 0.00005 LSB, and the pedestal lies between 4.022 uA and 4.046 uA (see Corner crossings).

The extracted DNL of the 40 samples, 0.216 LSB at worst with a sigma of 0.044 LSB over the largest step of each sample, agrees with the schematic's 0.253 LSB, where the kit draws one sample for each device of m units.

Settling
--------

The schematic settles in 12 ns to 15 ns at the four corners, most of it the inverters' delay. The extracted cell takes 3.4 us to 4.4 us. At tt its output lies up to 20 LSB from its final value 50 ns after a step, 6 LSB to 10 LSB after 100 ns to 300 ns and 3 LSB after 3 us. The cause is the coupling of the rails in the cascode array, where every row carries the drain rails of its bits beside the source rails (``mid``) of other bits. The extraction gives 279 fF from ``bit5`` to ``mid5``, 276 fF from ``bit4`` to ``mid5`` and 275 fF from ``bit3`` to ``mid4``, and 305 fF and 297 fF from ``mid_ref`` and ``mid3`` to ``pbias``, where the reference's cascode drain rail runs. A switching bit kicks the high-impedance source nodes of the other bits, and through them ``pbias``, which carries about 15 pF of gate (103 units of 50 um² on the kit's 11.75 nm oxide) and recovers through the reference's 1 uA in microseconds.

The code changes only between calibrations, and the reset phase that follows lasts 4 ms, so no row holds the settling time. Two changes would remove the tail: steering the off current into a node held near the output voltage, so that the cascode drains do not swing, or a rail order in the cascode rows that puts the drain rails and the source rails in bands of their own with a shield between them.

Checks of the figures
---------------------

``tests/test_dac_bench.py`` holds the DNL computation to its limits and to a hand calculation, and compares one real run of the testbench at tt on the schematic with a second simulation of its own, an operating point at codes 0, 31, 32 and 63. The pedestal and full scale agree within 3e-7, the DNL of the step from 31 to 32 within 2e-5 LSB, and the settling time of the error-controlled transient (12.98 ns) with a run at a 1 ns maximum step (12.94 ns). On the extracted cell at tt the testbench read 4112 ns, and the same deck with a 5 ns maximum step 4144 ns, at 5.6 s and 31.3 s of one core.

The fault ``dac_unit_doubled`` (``tests/faults/dac_unit_doubled.patch``) gives bit 0 two units in place of one, which draws and netlists its unit at twice its width as two unit fingers in parallel. The array still passes drc, lvs and the layout check, and the ``dnl`` row reads 1.0 LSB at the step from code 1 to 2 and fails.
