"""ia_amp layout"""

import pathlib
import sys

from lufoc import assembly

CELL = "ia_amp"

# Port order of the schematic, with Magic's class and use of each
PORTS = {
    "inp": ("input", "signal"),
    "inn": ("input", "signal"),
    "outp": ("output", "signal"),
    "outn": ("output", "signal"),
    "out1p": ("output", "signal"),
    "out1n": ("output", "signal"),
    "fbp": ("inout", "signal"),
    "fbn": ("inout", "signal"),
    "sump": ("inout", "signal"),
    "sumn": ("inout", "signal"),
    "vocm": ("input", "signal"),
    "ibias_p": ("input", "signal"),
    "ibias_n": ("input", "signal"),
    "ibias_2": ("input", "signal"),
    "vdd": ("inout", "power"),
    "vss": ("inout", "ground"),
}

# The two op-amps and stage 2 are placed as signed-off cells. Each ladder holds the
# resistors of both sides as mirror images, with R_G on the centroid of R_F.
GROUPS = {
    "opamp_p": {"cell": "opamp_p"},
    "opamp_n": {"cell": "opamp_n"},
    "stage2": {"cell": "ota"},
    "ladder1": {
        "ladder": {"P": "rf_p", "G": "rg", "N": "rf_n"}, "matched": ["PN"], "centre": "G", "rows": 2,
        "dummies": True,
    },
    "ladder2": {
        "ladder": {"T": "r3_p", "P": "r4_p", "U": "r3_n", "N": "r4_n"}, "matched": ["TU", "PN"], "rows": 2,
        "dummies": True,
    },
    "cf_p": {"capacitor": "cf_p"},
    "cf_n": {"capacitor": "cf_n"},
}

# Rows, top first: side p left and side n right, or a group of both sides on the axis
ROWS = [
    ("opamp_p", "opamp_n"),
    ("cf_p", "cf_n"),
    "ladder1",
    "ladder2",
    "stage2",
]

# Trunks on the axis, left to right, then pairs and nets with a trunk on each side, outwards
CENTRE = ["vocm", "ibias_2"]
TRUNKS = ["vss", ("sump", "sumn"), ("outp", "outn"), "vdd", ("out1p", "out1n"), ("fbp", "fbn"), ("inp", "inn"),
          ("ibias_p", "ibias_n")]

if __name__ == "__main__":
    sys.exit(assembly.main_mirrored(CELL, pathlib.Path(__file__).parent, GROUPS, ROWS, CENTRE, TRUNKS, PORTS))
