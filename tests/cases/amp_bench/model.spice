* behavioural ia_amp for the amp testbench
* Every parameter is set by the test with .param, and none has a default here.
* rn is the only noisy element, so the input noise of the model is 4kT rn.
* Each lift_<node> is a DC step on one stage node. Stage 2 and the common-mode sense take the
* lifts back out, so a lift moves that node alone.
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
bfbn fbn vss v = v(inn) + lift_fbn
bsump sump vss v = v(vocm) + lift_sump
bsumn sumn vss v = v(vocm) + lift_sumn

* stage 2: one pole, the clip and the fold
* Beyond fold_from at the stage-1 input (in volts, after the first pole) the differential
* output turns back toward zero by fold_high millivolts above and fold_low millivolts below
* for every millivolt of input.
bsecond vss second i = (v(out1p) - lift_out1p - v(out1n) + lift_out1n) * 1m
rsecond second vss 1k noisy=0
csecond second vss {1 / (6.283185307 * p2 * 1k)}
bdifference difference vss v = flip * (max(min(g2 * v(second), clip), -clip) - fold_high * max(v(first) - fold_from, 0) + fold_low * max(-v(first) - fold_from, 0))

* common-mode loop T = t0 / ((1 + s / cm_p1) (1 + s / cm_p2)), closed by the outputs themselves
bcm_first vss cm_first i = t0 * (v(vocm) - (v(outp) - lift_outp + v(outn) - lift_outn) / 2) * 1m
rcm_first cm_first vss 1k noisy=0
ccm_first cm_first vss {1 / (6.283185307 * cm_p1 * 1k)}
bcm_second vss cm_second i = v(cm_first) * 1m
rcm_second cm_second vss 1k noisy=0
ccm_second cm_second vss {1 / (6.283185307 * cm_p2 * 1k)}

* outputs
boutp outp vss v = v(cm_second) + v(difference) / 2 + lift_outp
boutn outn vss v = v(cm_second) - v(difference) / 2 + lift_outn
.ends ia_amp
