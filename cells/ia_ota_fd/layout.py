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
    "sink": {"pair": ["sink_p", "sink_n"], "order": "ABAB/BABA"},
    "cm_pair": {"pair": ["cm_in", "cm_ref"], "order": "ABAB/BABA"},
    "bias": {
        "row": {"T": "tail", "C": "cm_tail", "I": "bias_diode", "K": "casc_sink"},
        "pattern": "TCITKTICT/TCITKTICT", "dummies": True,
    },
    "cm_other": {"row": {"O": "cm_other"}, "pattern": "O", "dummies": False},
    "casc_diode": {"row": {"C": "casc_diode"}, "pattern": "C", "dummies": False},
    "miller_p": {"capacitor": "miller_p"},
    "miller_n": {"capacitor": "miller_n"},
    "sense_cap_p": {"capacitor": "sense_cap_p"},
    "sense_cap_n": {"capacitor": "sense_cap_n"},
    "sense": {
        "ladder": {"S": "sense_p", "Q": "sense_n"},
        "pattern": "SSSSSSSSSSSSSSSQQQQQQQQQQQQQQQ/QQQQQQQQQQQQQQQSSSSSSSSSSSSSSS", "dummies": True,
    },
}

# The two columns, top first
LEFT = ["loads", "cm_other", "casc_diode", "drive", "cm_pair", "input_pair", "bias", "sink"]
RIGHT = ["miller_p", "miller_n", "sense_cap_p", "sense_cap_n", "sense"]

# Trunks from the left column's side of the channel to the right's
TRUNKS = ["casc_bias", "cm_ctrl", "cm_other", "cm_tail", "cm_sense", "vocm", "tail", "ibias", "inp", "inn",
          "stage_p", "stage_n", "outp", "outn", "vdd", "vss"]

if __name__ == "__main__":
    sys.exit(assembly.main(CELL, pathlib.Path(__file__).parent, GROUPS, LEFT, RIGHT, TRUNKS, PORTS))
