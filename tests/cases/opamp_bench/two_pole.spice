* two-pole op-amp with an input offset, in place of ia_opamp
* The parameters a0, p1, p2, vos and cin are set by the test.
.subckt ia_opamp inp inn out ibias vdd vss
vos shifted inp {vos}
rbias ibias vss 1meg
cin inn vss {cin}
vmid mid vss 1.65
gin vss first shifted inn {a0 / 1e7}
rfirst first vss 1e7
cfirst first vss {1 / (6.283185307 * p1 * 1e7)}
esecond buffered vss first vss 1
rsecond buffered second 1k
csecond second vss {1 / (6.283185307 * p2 * 1e3)}
eout out mid second vss 1
* the inner nets that the bench guesses, each tied off
rbias_p bias_p vss 1meg
rbias_p_mid bias_p_mid vss 1meg
rcasc_bias_p_top casc_bias_p_top vss 1meg
rcasc_bias_p casc_bias_p vss 1meg
rcasc_bias_n casc_bias_n vss 1meg
rfold_p fold_p vss 1meg
rfold_n fold_n vss 1meg
rtail tail vss 1meg
rmirror_p mirror_p vss 1meg
rmirror_n mirror_n vss 1meg
rmirror_in mirror_in vss 1meg
rout1 out1 vss 1meg
rmiller miller vss 1meg
.ends ia_opamp
