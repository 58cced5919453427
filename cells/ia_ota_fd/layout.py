"""ia_ota_fd layout"""

import pathlib
import sys

from lufoc import assembly

CELL = "ia_ota_fd"

# Port order of the schematic, with Magic's class and use of each
PORTS = {
    "inp": ("input", "signal"),
    "inn": ("input", "signal"),
    "outp": ("output", "signal"),
    "outn": ("output", "signal"),
    "vocm": ("input", "signal"),
    "ibias": ("input", "signal"),
    "vdd": ("inout", "power"),
    "vss": ("inout", "ground"),
}

# Groups of the schematic's devices. The loads mirror the common-mode reference R,
# which lies inside their array.
GROUPS = {
    "input_pair": {"pair": ["in_p", "in_n"], "order": "ABAB/BABA"},
    "loads": {
        "mirror": {"A": "load_p", "B": "load_n", "R": "load_r"},
        "cascode": {"A": "casc_p", "B": "casc_n", "R": "casc_r"},
        "pattern": "ABRBA/BARAB", "pairs": ["AB"],
    },
    "drive": {"pair": ["drive_p", "drive_n"], "order": "ABBA"},
    "sink": {"row": {"A": "sink_p", "B": "sink_n"}, "pattern": "ABABA/BABAB/BABAB/ABABA", "pairs": ["AB"],
             "dummies": True},
    "cm_pair": {"row": {"A": "cm_in", "B": "cm_ref"}, "pattern": "A/B/B/A", "pairs": ["AB"], "dummies": True},
    "bias": {
        "row": {"T": "tail", "C": "cm_tail", "I": "bias_diode", "K": "casc_sink"},
        "pattern": "TCKCT/ITDTI/ITDTI/TCKCT", "dummies": True,
    },
    "cm_other": {"row": {"O": "cm_other"}, "pattern": "O", "dummies": False},
    "casc_diode": {"row": {"C": "casc_diode"}, "pattern": "C", "dummies": False},
    "miller_p": {"capacitor": "miller_p"},
    "miller_n": {"capacitor": "miller_n"},
    "sense_cap_p": {"capacitor": "sense_cap_p"},
    "sense_cap_n": {"capacitor": "sense_cap_n"},
    "sense": {"ladder": {"S": "sense_p", "Q": "sense_n"}, "matched": ["SQ"], "rows": 2, "dummies": True},
}

# Rows, top first: a group of both sides on the axis, or side p left and side n right. The two
# single devices share a column slot with the sense capacitors.
ROWS = [
    ("miller_p", "miller_n"),
    ([["sense_cap_p", "cm_other"]], [["sense_cap_n", "casc_diode"]]),
    "loads",
    "drive",
    "input_pair",
    "cm_pair",
    "bias",
    "sink",
    "sense",
]

# Trunks on the axis, left to right, then pairs and nets with a trunk on each side, outwards
CENTRE = ["cm_ctrl", "casc_bias", "cm_other", "tail", "cm_tail", "cm_sense", "vocm", "ibias"]
TRUNKS = ["vdd", ("stage_p", "stage_n"), "vss", ("inp", "inn"), ("outp", "outn")]

if __name__ == "__main__":
    sys.exit(assembly.main_mirrored(CELL, pathlib.Path(__file__).parent, GROUPS, ROWS, CENTRE, TRUNKS, PORTS))
