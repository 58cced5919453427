# Layout tables of small_ota

left = ["input_pair", "load_cap"]
right = ["load"]

# The load's mirror port lies level with the pair's out port, so a mirror
# stub from the first trunk would cross out's stub and gets a far trunk.
# spare meets no group and leaves the cell nowhere, so it gets no trunk.
trunks = ["spare", "mirror", "vss", "inp", "inn", "tail", "out", "vdd"]

[ports]
inp = ["input", "signal"]
inn = ["input", "signal"]
out = ["output", "signal"]
tail = ["inout", "signal"]
vdd = ["inout", "power"]
vss = ["inout", "ground"]

[groups.input_pair]
pair = ["in_p", "in_n"]
order = "ABBA"

[groups.load]
row = { A = "load_p", B = "load_n" }
pattern = "AB"
dummies = true

[groups.load_cap]
capacitor = "load_cap"
