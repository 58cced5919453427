"""Reading what Magic writes: flat netlists and the labels of a cell"""

import pathlib

from lufoc import devices, magic
from lufoc.magic import Rect

# Models whose card carries no w, because the kit's subcircuit has one width
FIXED_WIDTHS = {devices.xhigh_po_model(width): width for width in devices.XHIGH_PO_WIDTHS}


def read_netlist(path):
    """The port list and (model, nets, w, l) of every device card of a flat netlist.

    A res_xhigh_po card holds no w, which is taken from the model's one width.
    """
    path = pathlib.Path(path)
    cards = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    ports, found = None, []
    for card in cards:
        words = card.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".ends", ".end"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        values = dict(word.split("=", 1) for word in words if "=" in word)
        if len(models) == 1 and "w" not in values and words[models[0]] in FIXED_WIDTHS:
            values["w"] = str(FIXED_WIDTHS[words[models[0]]])
        if words[0][0] not in "xX" or len(models) != 1 or not {"w", "l"} <= set(values):
            raise AssertionError(f"unparsed netlist card in {path}: {card}")
        found.append((words[models[0]], tuple(words[1:models[0]]), float(values["w"]), float(values["l"])))
    if ports is None:
        raise AssertionError(f"no .subckt card in {path}")
    return ports, found


def transistors(path):
    """(model, drain, gate, source, body) of every device card of a flat netlist."""
    found = []
    for model, nets, _, _ in read_netlist(path)[1]:
        if len(nets) != 4:
            raise AssertionError(f"{path}: {model} has {len(nets)} nets, not 4")
        found.append((model, *nets))
    return found


def port_labels(mag):
    """(net, layer, box, index, use, class) of every label of a .mag file, box in microns."""
    found = []
    for section, words, microns in magic.mag_lines(mag.read_text()):
        line = " ".join(words)
        if section == "labels" and words[0] in ("rlabel", "flabel"):
            box = Rect(*(microns(word) for word in words[2:6]))
            found.append([words[-1], words[1], box, None, None, None])
        elif section == "labels" and words[0] == "port":
            # A port without a use or class is written as "port N nsew"
            if not found or len(words) not in (3, 5):
                raise AssertionError(f"unparsed port line in {mag}: {line}")
            found[-1][3:] = [int(words[1]), *(words[3:5] if len(words) == 5 else [None, None])]
    return [tuple(label) for label in found]
