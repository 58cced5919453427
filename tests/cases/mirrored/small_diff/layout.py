"""small_diff layout"""

import pathlib
import sys

from lufoc import assembly

CELL = "small_diff"

PORTS = {
    "inp": ("input", "signal"),
    "inn": ("input", "signal"),
    "outp": ("output", "signal"),
    "outn": ("output", "signal"),
    "tail": ("inout", "signal"),
    "vdd": ("inout", "power"),
    "vss": ("inout", "ground"),
}

GROUPS = {
    "loads": {"pair": ["load_p", "load_n"], "order": "ABBA"},
    "input_pair": {"pair": ["in_p", "in_n"], "order": "ABBA"},
    "cap_p": {"capacitor": "cap_p"},
    "cap_n": {"capacitor": "cap_n"},
}

ROWS = [("cap_p", "cap_n"), "loads", "input_pair"]
CENTRE = ["tail"]
TRUNKS = ["vss", ("outp", "outn"), "vdd", ("inp", "inn")]

if __name__ == "__main__":
    sys.exit(assembly.main_mirrored(CELL, pathlib.Path(__file__).parent, GROUPS, ROWS, CENTRE, TRUNKS, PORTS))
