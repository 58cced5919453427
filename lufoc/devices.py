"""Device wrappers and layout rules"""

import dataclasses
import json
import math
import numbers
import pathlib
import re

from lufoc import magic
from lufoc.magic import LayoutError, Rect

# Front-end rules for the thick-oxide devices and taps (um)
DIFF_SPACING = 0.31       # the kit's generator spacing for g5v0d10v5 diffusion
POLY_SPACING = 0.21       # poly.2
DIFF_TO_TAP = 0.38        # the kit's generator spacing from any MV diffusion to its guard ring
NWELL_OVER_NTAP = 0.33    # diff/tap.19
TAP_CONTACT = 0.17        # licon.1
TAP_OVER_CONTACT = 0.12   # licon.7
LI_OVER_CONTACT = 0.08    # li.5


@dataclasses.dataclass(frozen=True)
class Kind:
    """A device that the library draws. Widths and lengths are (least, greatest) in um."""
    model: str
    transistor: bool
    body: str | None
    ring: str | None
    diffusion: str | None
    width: tuple
    length: tuple
    resistor: bool = False


# The kit's res_xhigh_po widths (um), each with a model of its own
XHIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# The kit's generator takes 0.5 um, but draws the body 0.16 um shorter than
# l, and a body under 0.35 um fails P+ poly.1a in Magic's full rules
XHIGH_PO_LENGTH = 0.51


def xhigh_po_model(width):
    """The kit's res_xhigh_po model of a width, such as sky130_fd_pr__res_xhigh_po_1p41 for 1.41 um."""
    return "sky130_fd_pr__res_xhigh_po_" + f"{width:.2f}".replace(".", "p")


# Device kinds
KINDS = {
    "nfet": Kind("sky130_fd_pr__nfet_g5v0d10v5", transistor=True, body="vss", ring="ptap", diffusion="mvndiff",
                 width=(0.42, math.inf), length=(0.5, math.inf)),
    "pfet": Kind("sky130_fd_pr__pfet_g5v0d10v5", transistor=True, body="vdd", ring="ntap", diffusion="mvpdiff",
                 width=(0.42, math.inf), length=(0.5, math.inf)),
    "mim": Kind("sky130_fd_pr__cap_mim_m3_1", transistor=False, body=None, ring=None, diffusion=None,
                width=(2.0, 30.0), length=(2.0, 30.0)),
    "xhigh_po": Kind(xhigh_po_model(1.41), transistor=False, body="vss", ring="ptap", diffusion=None,
                     width=(1.41, 1.41), length=(XHIGH_PO_LENGTH, math.inf), resistor=True),
}
TRANSISTORS = {name: kind.model for name, kind in KINDS.items() if kind.transistor}
RESISTORS = {name: kind.model for name, kind in KINDS.items() if kind.resistor}
CAPACITORS = {name: kind.model for name, kind in KINDS.items() if not kind.transistor and not kind.resistor}
BODY_NETS = {name: kind.body for name, kind in KINDS.items() if kind.body is not None}

# A unit count above this is taken for a typing slip. It is four times the 64
# units of a 6-bit trim DAC, and Magic draws every unit as its own instance.
MAX_UNITS = 256


class DeviceError(LayoutError):
    pass


def device_kind(name):
    if not isinstance(name, str) or name not in KINDS:
        raise DeviceError(f"unknown device kind {name!r} (one of {', '.join(KINDS)})")
    return KINDS[name]


def positive_size(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise DeviceError(f"{what} must be a number, not {value!r}")

    # Refuse NaN before comparing, because every comparison with NaN is false
    try:
        finite = math.isfinite(value)
    except OverflowError:
        finite = False
    if not finite:
        raise DeviceError(f"{what} must be a finite number, not {value}")
    if value <= 0:
        raise DeviceError(f"{what} must be above zero, not {value}")
    # Generators centre the unit on its origin, so half a size must be on the grid
    if not magic.on_grid(value, 2 * magic.GRID):
        raise DeviceError(f"{what} of {value} um is not a multiple of 0.01 um")
    return float(value)


def device_size(kind, what, value):
    """value as the width or length of a device of kind, within the kind's limits."""
    low, high = getattr(device_kind(kind), what)
    value = positive_size(value, what)
    if value < low and high == math.inf:
        raise DeviceError(f"{what} {value} um is below the minimum of {low:g} um")
    if not low <= value <= high:
        raise DeviceError(f"{what} {value} um is outside {low:g} um to {high:g} um")
    return value


def finger_count(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise DeviceError(f"finger count must be a whole number, not {value!r}")
    if value <= 0:
        raise DeviceError(f"finger count must be above zero, not {value}")
    return int(value)


def unit_count(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise DeviceError(f"unit count must be a whole number, not {value!r}")
    if value < 1:
        raise DeviceError(f"unit count must be at least 1, not {value}")
    if value > MAX_UNITS:
        raise DeviceError(f"unit count must be at most {MAX_UNITS}, not {value}")
    return int(value)


# Generated unit cells are kept here unless a caller names another folder
CACHE = pathlib.Path("build") / "devices"


@dataclasses.dataclass(frozen=True)
class Unit:
    """Geometry of one generated cell, in microns about its own origin."""
    cell: str
    bbox: Rect
    terminals: dict
    layers: dict
    diffusion: Rect | None = None


class Device:
    name = ""
    kind = ""
    kinds = {}

    def __init__(self, kind, w, l):
        if kind not in self.kinds:
            raise DeviceError(f"unknown {self.__class__.__name__.lower()} {kind!r} (one of {', '.join(self.kinds)})")
        self.kind = kind
        self.name = self.kinds[kind]
        self.w = device_size(kind, "width", w)
        self.l = device_size(kind, "length", l)

    def parameters(self):
        raise NotImplementedError

    def key(self):
        words = [self.kind] + [f"{key}{magic.tcl_value(value)}" for key, value in self.parameters().items()
                               if key in ("w", "l")]
        return re.sub(r"[^A-Za-z0-9_]", "p", "_".join(words))

    def gencell(self, script):
        return script.gencell(self.name, self.parameters())

    def unit(self, cache=None):
        """The geometry of the unit cell, generated once by Magic into cache."""
        cache = pathlib.Path(cache or CACHE)
        record = cache / f"{self.key()}.json"
        parameters = {key: magic.tcl_value(value) for key, value in self.parameters().items()}
        if record.is_file():
            saved = json.loads(record.read_text())
            if saved.get("parameters") == parameters:
                return self.describe(saved["cell"], read_mag(cache / f"{saved['cell']}.mag"))

        # Generate the unit on its own and keep its .mag
        words = " ".join(f"{key} {value}" for key, value in parameters.items())
        tcl = (f"set cell [magic::gencell_makecell sky130::{self.name} {words}]\n"
               "load $cell\nwriteall force $cell\nputs \"lufoc: cell $cell\"\n")
        text = magic.batch(cache, self.key(), tcl)
        found = re.search(r"^lufoc: cell (\S+)$", text, re.M)
        if found is None or not (cache / f"{found[1]}.mag").is_file():
            raise magic.MagicError(f"Magic did not write the unit cell of {self.key()} into {cache}")
        unit = self.describe(found[1], read_mag(cache / f"{found[1]}.mag"))
        record.write_text(json.dumps({"cell": found[1], "parameters": parameters}, indent=1))
        return unit


class Transistor(Device):
    """A g5v0d10v5 MOSFET drawn as fingers of nf = 1 units, each w wide and l long."""

    kinds = TRANSISTORS

    def __init__(self, kind, w, l, fingers=1):
        super().__init__(kind, w, l)
        self.fingers = finger_count(fingers)

    @property
    def ring(self):
        return KINDS[self.kind].ring

    @property
    def body(self):
        return KINDS[self.kind].body

    def parameters(self):
        # One finger per unit, no guard ring of the generator's own, gate contact on top
        return {"w": self.w, "l": self.l, "m": 1, "nf": 1, "guard": 0,
                "topc": 1, "botc": 0, "full_metal": 1}

    def describe(self, cell, layers):
        strips = groups(layers.get("metal1", []))
        if len(strips) != 3:
            raise magic.MagicError(f"{cell}: expected three metal1 shapes, found {len(strips)}")
        gate = max(strips, key=lambda rect: rect.y1)
        drain, source = sorted((rect for rect in strips if rect is not gate), key=lambda rect: rect.x0)
        diffusion = magic.bounding(layers.get(KINDS[self.kind].diffusion, []))
        everything = magic.bounding(rect for name, rects in layers.items() for rect in rects)
        return Unit(cell, everything, {"d": drain, "g": gate, "s": source}, layers, diffusion)


class Capacitor(Device):
    """A cap_mim_m3_1 unit of w by l."""

    kinds = CAPACITORS

    def parameters(self):
        return {"w": self.w, "l": self.l, "nx": 1, "ny": 1}

    def describe(self, cell, layers):
        plate = magic.bounding(layers.get("mimcapcontact", []))
        top = [rect for rect in groups(layers.get("metal4", [])) if rect.touches(plate)]
        bottom = magic.bounding(layers.get("metal3", []))
        everything = magic.bounding(rect for name, rects in layers.items() for rect in rects)
        if len(top) != 1:
            raise magic.MagicError(f"{cell}: no single top plate in metal4")
        return Unit(cell, everything, {"top": top[0], "bottom": bottom}, layers)


class Resistor(Device):
    """One res_xhigh_po segment: a body w wide and l long between a head at each end.

    Kind xhigh_po, which schematics name, is the 1.41 um segment. The kit's
    other widths have models of their own but no kind; give kind None for
    them, and the model follows the width.
    """

    kinds = RESISTORS

    def __init__(self, kind, w, l):
        if kind is not None:
            super().__init__(kind, w, l)
            return
        w = positive_size(w, "width")
        if not any(abs(w - width) < 1e-9 for width in XHIGH_PO_WIDTHS):
            raise DeviceError(f"width {w:g} um is none of the kit's res_xhigh_po widths "
                              f"({', '.join(f'{width:g}' for width in XHIGH_PO_WIDTHS)} um)")
        self.name = xhigh_po_model(w)
        self.kind = next((name for name, model in RESISTORS.items() if model == self.name), None)
        self.w = w
        self.l = device_size("xhigh_po", "length", l)

    @property
    def ring(self):
        return KINDS["xhigh_po"].ring

    @property
    def body(self):
        return KINDS["xhigh_po"].body

    def key(self):
        words = f"{self.name.removeprefix('sky130_fd_pr__')}_l{magic.tcl_value(self.l)}"
        return re.sub(r"[^A-Za-z0-9_]", "p", words)

    def parameters(self):
        # One segment, no guard ring of the generator's own, metal 1 over both heads
        return {"w": self.w, "l": self.l, "m": 1, "nx": 1, "guard": 0, "snake": 0, "vias": 1}

    def describe(self, cell, layers):
        heads = groups(layers.get("metal1", []) + layers.get("viali", []))
        if len(heads) != 2:
            raise magic.MagicError(f"{cell}: expected two metal1 heads, found {len(heads)}")
        bottom, top = sorted(heads, key=lambda rect: rect.y0)
        everything = magic.bounding(rect for name, rects in layers.items() for rect in rects)
        return Unit(cell, everything, {"top": top, "bottom": bottom}, layers)


def device(kind, w, l, fingers=1):
    if kind in TRANSISTORS:
        return Transistor(kind, w, l, fingers)
    if kind in CAPACITORS:
        if fingers != 1:
            raise DeviceError("a MIM unit has no fingers")
        return Capacitor(kind, w, l)
    if kind in RESISTORS:
        if fingers != 1:
            raise DeviceError("a resistor segment has no fingers")
        return Resistor(kind, w, l)
    raise DeviceError(f"unknown device {kind!r} (one of {', '.join(KINDS)})")


# Reading .mag files

def read_mag(path):
    """Rectangles of each layer in a .mag file, in microns; the checkpaint layer is left out."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise magic.MagicError(f"no such cell file: {path}")
    layers = {}
    for layer, words, microns in magic.mag_lines(path.read_text()):
        if words[0] == "rect" and layer not in (None, "checkpaint"):
            layers.setdefault(layer, []).append(Rect(*(microns(word) for word in words[1:5])))
    if not layers:
        raise magic.MagicError(f"{path}: no shapes")
    return layers


def groups(rects):
    """Bounding boxes of the sets of rectangles that touch one another."""
    rects = list(rects)
    parent = list(range(len(rects)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(rects)):
        for second in range(first + 1, len(rects)):
            if rects[first].touches(rects[second]):
                parent[root(first)] = root(second)
    found = {}
    for index, rect in enumerate(rects):
        found.setdefault(root(index), []).append(rect)
    return [magic.bounding(members) for members in found.values()]
