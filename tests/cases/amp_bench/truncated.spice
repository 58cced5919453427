* behavioural ia_amp cut short inside its subcircuit, as a file that was only partly written
.subckt ia_amp inp inn outp outn out1p out1n fbp fbn sump sumn vocm ibias_p ibias_n ibias_2 vdd vss

* bias inputs
rbias_p ibias_p vss 100k noisy=0
rbias_n ibias_n vss 100k noisy=0
rbias_2 ibias_2 vss 100k noisy=0

* input noise
rn inp noisy {rn}

* stage 1: the input offset, one pole, then each output bent about its operating point
* The bend of each output is a quadratic and a cubic term in the input, scaled so that the
* secant gain from zero to +5 mV departs from the small-signal gain by bend_p_high percent
* and the one from zero to -5 mV by bend_p_low percent (and likewise for out1n).
bfirst vss first i = (v(noisy) - v(inn) + vos) * 1m
rfirst first vss 1k noisy=0
cfirst first vss {1 / (6.283185307 * p1 * 1k)}
bout1p out1p vss v = (v(inp) + v(inn)) / 2 + lift_out1p + g1 / 2 * v(first) * (1 + (bend_p_high - bend_p_low) / 200 * v(first) / 5m + (bend_p_high + bend_p_low) / 200 * (v(first) / 5m) ^ 2)
bout1n out1n vss v = (v(inp) + v(inn)) / 2 + lift_out1n - g1 / 2 * v(first) * (1 + (bend_n_high - bend_n_low) / 200 * v(first) / 5m + (bend_n_high + bend_n_low) / 200 * (v(first) / 5m) ^ 2)

* inverting inputs of stage 1 and the summing nodes of stage 2 at their virtual grounds
bfbp fbp vss v = v(inp) + lift_fbp
bfbn fbn vss v = v(in