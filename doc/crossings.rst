Corner crossings
================

Outside CI, the shortest testbench of each block runs once at the corners that cross the specification's four: ss at -40 °C, sf and fs hot and cold, and passives against transistors. ``signoff/crossings.toml`` holds these corners and includes the project's own rows from ``signoff/rows.toml``, so each testbench is judged by the same limits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - res and cap
   * - ss_cold
     - ss
     - 3.0 V
     - -40 °C
     - nominal
   * - sf_hot, fs_hot
     - sf, fs
     - 3.0 V
     - 85 °C
     - nominal
   * - sf_cold, fs_cold
     - sf, fs
     - 3.6 V
     - -40 °C
     - nominal
   * - ss_low_passives
     - ss
     - 3.0 V
     - 85 °C
     - low
   * - ff_high_passives
     - ff
     - 3.6 V
     - -40 °C
     - high

ia_opamp
--------

Run with ``signoff sim signoff/crossings.toml opamp --corner NAME --samples 0 --at vcm=1.35,1.65,1.95`` on the extracted layout of commit 184f75e. Each value is the worst over the three common modes.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain (dB)
     - bw (kHz)
     - pm (degrees)
     - pm_unity (degrees)
   * - ss_cold
     - 105.4
     - 149.4
     - 93.9
     - 58.0, missed
   * - sf_hot
     - 91.3
     - 92.4
     - 92.3
     - 76.3
   * - sf_cold
     - no value at 1.35 V
     - no value at 1.35 V
     - no value at 1.35 V
     - no value at 1.35 V
   * - fs_hot
     - 96.3
     - 89.8
     - 93.3
     - 65.0
   * - fs_cold
     - 105.0
     - 153.8
     - 91.7
     - 68.7
   * - ss_low_passives
     - 95.0
     - 96.0
     - 92.8
     - 67.8
   * - ff_high_passives
     - 106.4
     - 145.6
     - 91.3
     - 67.9

Two cases are open and listed here rather than mended:

- At ss_cold the follower's phase margin misses 60 degrees at every common mode, with 59.4 degrees at 1.35 V, 58.9 at 1.65 V and 58.0 at 1.95 V. On the layout of commit 48a41b8 only 1.65 V and 1.95 V missed, at 59.7 and 58.8. The follower crosses over at 5.8 to 6.1 MHz at ss_cold, against 3.1 to 4.5 MHz at the other corners, and that is where the pole of R_F with the input capacitance costs most. A feedback capacitor of a few hundred femtofarads across each R_F in ``ia_amp`` would remove that pole, and should be weighed when stage 1 is assembled.
- At sf_cold with a common mode of 1.35 V the run gives no value. At the start of each of its three analyses ngspice prints ``Error: 6.36672e+183, 2 out of range for ^`` in line ``b.xrg_gain.x0.brbody``, and signoff voids a run with any ngspice error. Newton does not converge from the testbench's guesses at sf_cold, and one of its steps puts some 3e184 V across the body of R_G in the gain-of-20 testbench, so the square in the voltage coefficient of the PDK's xhigh_po resistor model overflows. Gmin stepping then finds an operating point inside the rails, and the log shows 106.0 dB, 158.3 kHz, 91.1 degrees and 67.7 degrees, but these figures are not judged. The guesses were taken from the tt, ss and ff solutions, and sf at 3.6 V and -40 °C moves the PMOS bias nets outside their reach.

At sf_cold with a common mode of 1.65 V, where the layout of commit 48a41b8 gave no operating point, gmin stepping now converges and every row is met (106.4 dB, 163.0 kHz, 91.1 degrees and 67.4 degrees). The 1.95 V common mode also meets every row.
