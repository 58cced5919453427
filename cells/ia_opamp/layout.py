"""ia_opamp layout"""

import pathlib
import sys

from lufoc import assembly

CELL = "ia_opamp"

# Port order of the schematic, with Magic's class and use of each
PORTS = {
    "inp": ("input", "signal"),
    "inn": ("input", "signal"),
    "out": ("output", "signal"),
    "ibias": ("input", "signal"),
    "vdd": ("inout", "power"),
    "vss": ("inout", "ground"),
}

# Groups of the schematic's devices. A pair is drawn in common-centroid order;
# a row gives each device a letter of its pattern, written top row first.
GROUPS = {
    "input_pair": {"pair": ["in_p", "in_n"], "order": "ABAB/BABA"},
    "fold_source": {
        "row": {"A": "fold_p", "B": "fold_n", "R": "bias_ref_source"},
        "pattern": "ADA/BRB/BDB/ADA", "pairs": ["AB"], "dummies": True,
    },
    "out_load": {
        "row": {"O": "out_load", "C": "casc_bias_n_source"},
        "pattern": "OOOOO/OOCOO/DOOOD", "dummies": False,
    },
    "casc_p": {
        "row": {"A": "casc_p_p", "B": "casc_p_n", "C": "casc_bias_p", "R": "bias_ref_casc"},
        "pattern": "CABBAR", "pairs": ["AB"], "dummies": True,
    },
    "casc_n": {
        "row": {"A": "casc_n_p", "B": "casc_n_n", "O": "out_drive"},
        "pattern": "OOOOABBAOOOO", "pairs": ["AB"], "dummies": True,
    },
    "mirror": {"pair": ["mirror_p", "mirror_n"], "order": "ABBA"},
    "bias_sink": {
        "row": {"T": "tail", "I": "bias_diode", "P": "bias_sink_p", "C": "bias_sink_c"},
        "pattern": "DTTITTCPT/TITTPTTIT/TPCTTITTD", "dummies": True,
    },
    "casc_bias_p_top": {"row": {"T": "casc_bias_p_top"}, "pattern": "T", "dummies": False},
    "casc_bias_n": {"row": {"N": "casc_bias_n"}, "pattern": "N", "dummies": False},
    "null": {"row": {"N": "null"}, "pattern": "N", "dummies": False},
    "miller": {"capacitor": "miller"},
}

# The two columns, top first
LEFT = ["fold_source", "out_load", "casc_bias_p_top", "mirror", "casc_n", "bias_sink", "null", "casc_bias_n"]
RIGHT = ["casc_p", "miller", "input_pair"]

# Trunks from the left column's side of the channel to the right's
TRUNKS = ["bias_p_mid", "casc_bias_n", "ibias", "tail", "mirror_in", "mirror_p", "mirror_n", "miller", "vss",
          "vdd", "out", "out1", "fold_p", "fold_n", "bias_p", "casc_bias_p", "casc_bias_p_top", "inp", "inn"]

if __name__ == "__main__":
    sys.exit(assembly.main(CELL, pathlib.Path(__file__).parent, GROUPS, LEFT, RIGHT, TRUNKS, PORTS))
