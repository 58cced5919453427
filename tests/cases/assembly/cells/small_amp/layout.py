"""small_amp layout"""

CELL = "small_amp"

PORTS = {
    "inp": ("input", "signal"),
    "inn": ("input", "signal"),
    "outp": ("output", "signal"),
    "outn": ("output", "signal"),
    "tail_p": ("inout", "signal"),
    "tail_n": ("inout", "signal"),
    "vdd": ("inout", "power"),
    "vss": ("inout", "ground"),
}

GROUPS = {
    "ota_p": {"cell": "ota_p"},
    "ota_n": {"cell": "ota_n"},
    "ladder": {"ladder": {"P": "rf_p", "G": "rg", "N": "rf_n"}, "pattern": "PPGNN", "dummies": True},
    "cf_p": {"capacitor": "cf_p"},
    "cf_n": {"capacitor": "cf_n"},
}

# Both followers in one column, as the two op-amps of a stage
LEFT = ["ota_p", "ota_n"]
RIGHT = ["ladder", "cf_p", "cf_n"]

TRUNKS = ["inp", "inn", "tail_p", "tail_n", "fbp", "fbn", "outp", "outn", "vdd", "vss"]
