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

# The two op-amps and stage 2 are placed as signed-off cells. Each ladder keeps its
# gain resistors on the centroid of their feedback resistors.
GROUPS = {
    "opamp_p": {"cell": "opamp_p"},
    "opamp_n": {"cell": "opamp_n"},
    "stage2": {"cell": "ota"},
    "ladder1": {
        "ladder": {"P": "rf_p", "G": "rg", "N": "rf_n"},
        "pattern": "PPPPPPPPPGPPPPPPPPPP/NNNNNNNNNNGNNNNNNNNN", "dummies": True,
    },
    "ladder2": {
        "ladder": {"T": "r3_p", "P": "r4_p", "U": "r3_n", "N": "r4_n"},
        "pattern": "PPPPPPPPPPTNNNNNNNNNN/NNNNNNNNNNUPPPPPPPPPP/PPPPPPPPPPUNNNNNNNNNN/NNNNNNNNNNTPPPPPPPPPP",
        "dummies": True,
    },
    "cf_p": {"capacitor": "cf_p"},
    "cf_n": {"capacitor": "cf_n"},
}

# The two columns, top first
LEFT = ["opamp_p", "opamp_n"]
RIGHT = ["ladder1", "cf_p", "cf_n", "ladder2", "stage2"]

# Trunks from the left column's side of the channel to the right's
TRUNKS = ["ibias_p", "ibias_n", "inp", "inn", "fbp", "fbn", "out1p", "out1n", "sump", "sumn", "outp", "outn",
          "vocm", "ibias_2", "vdd", "vss"]

if __name__ == "__main__":
    sys.exit(assembly.main(CELL, pathlib.Path(__file__).parent, GROUPS, LEFT, RIGHT, TRUNKS, PORTS))
