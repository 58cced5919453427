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

Run with ``signoff sim signoff/crossings.toml opamp --corner NAME --samples 0 --at vcm=1.35,1.65,1.95`` on the extracted layout of commit 1189400. Each value is the worst over the three common modes, and every row is met at every crossing. No run went through true gmin stepping or met a singular matrix, and none needed the power-up that follows a point outside the rails.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain (dB)
     - bw (kHz)
     - pm (degrees)
     - pm_unity (degrees)
     - noise (uV)
     - swing (mV)
   * - ss_cold
     - 98.9
     - 143.4
     - 103.8
     - 88.2
     - 4.89
     - 144.6
   * - sf_hot
     - 83.7
     - 93.2
     - 97.9
     - 81.7
     - 6.62
     - 122.0
   * - sf_cold
     - 99.5
     - 149.5
     - 101.1
     - 72.2
     - 4.91
     - 146.8
   * - fs_hot
     - 89.0
     - 91.1
     - 98.8
     - 87.7
     - 6.62
     - 134.9
   * - fs_cold
     - 98.0
     - 146.5
     - 101.5
     - 76.4
     - 4.91
     - 147.0
   * - ss_low_passives
     - 87.4
     - 99.4
     - 96.8
     - 79.8
     - 6.61
     - 111.6
   * - ff_high_passives
     - 100.0
     - 133.1
     - 103.7
     - 77.6
     - 4.92
     - 169.7

The two cases that this table listed for the first op-amp are closed. At ss_cold the follower's margin was 58.0 to 59.4 degrees, with its crossover at about 6 MHz, where the pole of R_F with the input capacitance cost most. The capacitor across R_F cancels that pole, and the margin there is now 88.2 degrees. At sf_cold and 1.35 V the testbench found no operating point, because its guesses for the inner nets were taken from other corners. It now searches from guesses for the outputs and feedback nodes only, with each of those nodes clamped to its rails, and finds the point at every crossing. The gain at sf_hot, 83.7 dB, is the smallest margin of the table.

ia_amp
------

Run with ``signoff sim signoff/crossings.toml amp --corner NAME --samples 0 --at vcm=1.35,1.65,1.95`` on the extracted layouts of commit 1189400. Each value is the worst over the three common modes. Every row is met at every crossing, the fall of the saturated output (``amp_fold``) is 0 at every crossing, and no run went through true gmin stepping or met a singular matrix.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain (V/V)
     - bw1 (kHz)
     - bw2 (kHz)
     - swing gain (V/V)
     - cm_pm (degrees)
     - noise (uV)
   * - ss_cold
     - 399.6
     - 136.8
     - 191.4
     - 399.5
     - 67.8
     - 6.97
   * - sf_hot
     - 398.6
     - 84.7
     - 125.1
     - 398.4
     - 68.2
     - 9.43
   * - sf_cold
     - 399.6
     - 142.4
     - 195.2
     - 399.6
     - 64.6
     - 7.00
   * - fs_hot
     - 399.2
     - 83.3
     - 123.1
     - 399.1
     - 71.4
     - 9.43
   * - fs_cold
     - 399.7
     - 139.8
     - 190.6
     - 399.6
     - 67.8
     - 7.01
   * - ss_low_passives
     - 398.9
     - 87.8
     - 138.3
     - 398.8
     - 69.6
     - 9.42
   * - ff_high_passives
     - 399.7
     - 127.6
     - 174.0
     - 399.7
     - 66.3
     - 7.01

At sf_hot and 1.95 V the search from the guesses of commit 8484eb8 settled with the stage-1 outputs and feedback nodes against the clamps, and the power-up with steps of 1 us stopped with a timestep too small. The testbenches power up with 0.1 us steps since, but with node damping no crossing needs the power-up. At ss_cold and 1.95 V ngspice reported an overflow in the body of one res_xhigh_po segment on the way to the operating point ("out of range for ^"), and signoff discarded the run. With node damping that run is clean and meets every row.

trim_dac
--------

Run with ``signoff sim signoff/crossings.toml dac --corner NAME`` on the extracted layout of commit 0a039e1. Every row of the ``dac`` testbench is met at every crossing, and no run reports gmin stepping or a singular matrix. The DNL is the locked row's figure, which the crossings configuration does not include, and is given here as printed.

.. list-table::
   :header-rows: 1

   * - Corner
     - DNL (LSB)
     - least step (LSB)
     - pedestal (uA)
     - full scale (uA)
     - settling (ns)
   * - ss_cold
     - 0.00002
     - 1.000
     - 4.022
     - 11.941
     - 3701
   * - sf_hot
     - 0.00002
     - 1.000
     - 4.034
     - 11.979
     - 4257
   * - sf_cold
     - 0.00001
     - 1.000
     - 4.044
     - 12.006
     - 3669
   * - fs_hot
     - 0.00002
     - 1.000
     - 4.033
     - 11.974
     - 4083
   * - fs_cold
     - 0.00001
     - 1.000
     - 4.043
     - 12.001
     - 3370
   * - ss_low_passives
     - 0.00005
     - 1.000
     - 4.031
     - 11.967
     - 4450
   * - ff_high_passives
     - 0.00001
     - 1.000
     - 4.046
     - 12.012
     - 3552

The DAC holds no resistor, so the study with linear resistors that carry the temperature coefficients does not apply to it. The low and high passives change only the MIM capacitor and the wiring. The DC figures at ss_low_passives and ff_high_passives equal those of ss_hot and ff_cold, and the settling times differ from them by 1 % and 5 %.
