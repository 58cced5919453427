"""trim_dac layout"""

import pathlib
import sys

from lufoc import assembly

CELL = "trim_dac"

# Port order of the schematic, with Magic's class and use of each
PORTS = {
    **{f"trim{bit}": ("input", "signal") for bit in range(6)},
    "out": ("output", "signal"),
    "ibias": ("input", "signal"),
    "vdd": ("inout", "power"),
    "vss": ("inout", "ground"),
}

# Groups of the schematic's devices. The unit array places each bit, the pedestal P and
# the reference R in common-centroid order inside a ring of dummies.
GROUPS = {
    "units": {
        "array": {"A": "source0", "B": "source1", "C": "source2", "E": "source3", "F": "source4",
                  "G": "source5", "P": "source_ped", "R": "source_ref"},
        "cascode": {"A": "cascode0", "B": "cascode1", "C": "cascode2", "E": "cascode3", "F": "cascode4",
                    "G": "cascode5", "P": "cascode_ped", "R": "cascode_ref"},
        "rows": 7,
    },
    "bias": {
        "row": {"I": "bias_diode", "R": "reference_sink", "K": "cascode_sink"},
        "pattern": "IRKRI/IRKRI", "dummies": True,
    },
    "cascode_diode": {"row": {"C": "cascode_diode"}, "pattern": "C", "dummies": False},
    "decouple": {"capacitor": "decouple"},
    "switches": {
        "row": {"A": "on0", "B": "on1", "C": "on2", "E": "on3", "F": "on4", "G": "on5",
                "H": "off0", "I": "off1", "J": "off2", "K": "off3", "L": "off4", "M": "off5"},
        "pattern": "ABCEFG/HIJKLM", "dummies": False,
    },
    "drivers_n": {
        "row": {"A": "invert_n0", "B": "invert_n1", "C": "invert_n2", "E": "invert_n3", "F": "invert_n4",
                "G": "invert_n5", "H": "buffer_n0", "I": "buffer_n1", "J": "buffer_n2", "K": "buffer_n3",
                "L": "buffer_n4", "M": "buffer_n5"},
        "pattern": "ABCEFG/HIJKLM", "dummies": False,
    },
    "drivers_p": {
        "row": {"A": "invert_p0", "B": "invert_p1", "C": "invert_p2", "E": "invert_p3", "F": "invert_p4",
                "G": "invert_p5", "H": "buffer_p0", "I": "buffer_p1", "J": "buffer_p2", "K": "buffer_p3",
                "L": "buffer_p4", "M": "buffer_p5"},
        "pattern": "ABCEFG/HIJKLM", "dummies": False,
    },
}

# The two columns, top first
LEFT = ["units", "bias"]
RIGHT = ["decouple", "drivers_p", "drivers_n", "cascode_diode", "switches"]

# Trunks from the left column's side of the channel to the right's
TRUNKS = ["vdd", "pcasc", "pbias", "ibias", "out", *[f"bit{bit}" for bit in range(6)],
          *[f"sel{bit}" for bit in range(6)], *[f"selb{bit}" for bit in range(6)],
          *[f"trim{bit}" for bit in range(6)], "vss"]

if __name__ == "__main__":
    sys.exit(assembly.main(CELL, pathlib.Path(__file__).parent, GROUPS, LEFT, RIGHT, TRUNKS, PORTS))
