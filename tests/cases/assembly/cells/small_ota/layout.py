"""small_ota layout"""

CELL = "small_ota"

PORTS = {
    "inp": ("input", "signal"),
    "inn": ("input", "signal"),
    "out": ("output", "signal"),
    "tail": ("inout", "signal"),
    "vdd": ("inout", "power"),
    "vss": ("inout", "ground"),
}

GROUPS = {
    "input_pair": {"pair": ["in_p", "in_n"], "order": "ABBA"},
    "load": {"row": {"A": "load_p", "B": "load_n"}, "pattern": "AB", "dummies": True},
    "load_cap": {"capacitor": "load_cap"},
}

LEFT = ["input_pair", "load_cap"]
RIGHT = ["load"]

# The load's mirror port lies level with the pair's out port, so a mirror
# stub from the first trunk would cross out's stub and gets a far trunk.
# spare meets no group and leaves the cell nowhere, so it gets no trunk.
TRUNKS = ["spare", "mirror", "vss", "inp", "inn", "tail", "out", "vdd"]
