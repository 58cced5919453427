* two-pole op-amp with an input offset and a clipped output, in place of ia_opamp
* The parameters a0, p1, p2, vos, cin, rn, clip_high and clip_low are set by the test.
* rn is the only noisy resistor, so that the input noise of the model is 4kT rn.
.subckt ia_opamp inp inn out ibias vdd vss
rn inp noisy {rn}
vos shifted noisy {vos}
rbias ibias vss 1meg noisy=0
cin inn vss {cin}

* first pole
gin vss first shifted inn {a0 / 1e7}
rfirst first vss 1e7 noisy=0
cfirst first vss {1 / (6.283185307 * p1 * 1e7)}

* hold the first pole within 50 mV of the clip levels
* While the output is clipped, the loop is open and the first pole would otherwise wind up
* to tens of volts. At p1 = 1 kHz it takes hundreds of microseconds to come back, longer
* than a power-up transient runs.
bhold first vss i = max(v(first, vss) - (clip_high - 1.6), 0) + min(v(first, vss) - (clip_low - 1.7), 0)

* second pole and the clipped output
esecond buffered vss first vss 1
rsecond buffered second 1k noisy=0
csecond second vss {1 / (6.283185307 * p2 * 1e3)}
bout out vss v = max(min(1.65 + v(second, vss), clip_high), clip_low)
.ends ia_opamp
