* two-pole model cut short inside its subcircuit, as a file that was only partly written
.subckt ia_opamp inp inn out ibias vdd vss
rn inp noisy {rn}
vos shifted noisy {vos}
rbias ibias vss 1meg noisy=0
cin inn vss {cin}
gin vss first shifted inn {a0 / 1e7}
rfirst first vss 1e7 noisy=0
cfirst first vss {1 / (6.283185307 * p1 * 1e7)}
esecond buffered vss first vss 1
rsecond buffered second 1k nois
