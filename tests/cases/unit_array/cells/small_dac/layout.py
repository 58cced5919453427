"""small_dac layout"""

CELL = "small_dac"

PORTS = {
    "bit0": ("output", "signal"),
    "bit1": ("output", "signal"),
    "bit2": ("output", "signal"),
    "pbias": ("inout", "signal"),
    "pcasc": ("inout", "signal"),
    "vdd": ("inout", "power"),
}

GROUPS = {
    "array": {"array": {"A": "source0", "B": "source1", "C": "source2", "R": "source_ref"},
              "cascode": {"A": "cascode0", "B": "cascode1", "C": "cascode2", "R": "cascode_ref"}, "rows": 3},
    "bias": {"row": {"A": "cascode_diode"}, "pattern": "A", "dummies": True},
}

LEFT = ["array"]
RIGHT = ["bias"]

TRUNKS = ["bit0", "bit1", "bit2", "pbias", "pcasc", "vdd"]
