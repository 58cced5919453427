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

Run with ``signoff sim signoff/crossings.toml opamp --corner NAME --samples 0 --at vcm=1.35,1.65,1.95`` on the extracted layout of commit 48a41b8. Each value is the worst over the three common modes.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain (dB)
     - bw (kHz)
     - pm (degrees)
     - pm_unity (degrees)
   * - ss_cold
     - 105.4
     - 150.2
     - 94.0
     - 58.8, missed
   * - sf_hot
     - 91.3
     - 93.1
     - 92.4
     - 76.7
   * - sf_cold
     - no value at 1.65 V
     - no value at 1.65 V
     - no value at 1.65 V
     - no value at 1.65 V
   * - fs_hot
     - 96.3
     - 90.4
     - 93.4
     - 65.3
   * - fs_cold
     - 105.0
     - 154.7
     - 91.7
     - 68.9
   * - ss_low_passives
     - 95.0
     - 96.9
     - 92.9
     - 67.8
   * - ff_high_passives
     - 106.4
     - 146.3
     - 91.3
     - 68.1

Two cases are open and listed here rather than mended:

- At ss_cold the follower's phase margin is 58.8 degrees at a common mode of 1.95 V and 59.7 degrees at 1.65 V, against 60. The cold corners raise the input pair's transconductance and so the follower's crossover, where the pole of R_F with the input capacitance costs most. A feedback capacitor of a few hundred femtofarads across each R_F in ``ia_amp`` would remove that pole, and should be weighed when stage 1 is assembled.
- At sf_cold with a common mode of 1.65 V the testbench finds no operating point. Newton does not converge from the testbench's guesses, gmin stepping lands outside the rails, and the testbench stops with its error as intended. The guesses were taken from the tt, ss and ff solutions, and sf at 3.6 V and -40 °C moves the PMOS bias nets outside their reach. The other two common modes at sf_cold met every row.
