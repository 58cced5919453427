"""Magic Tcl writer and batch runner"""

import dataclasses
import hashlib
import math
import os
import pathlib
import re
import shutil
import subprocess

from lufoc import kit

GRID = 0.005
TIMEOUT = 900
FINISHED = "lufoc: finished"


class LayoutError(ValueError):
    """Input that the library refuses before it writes anything."""


class MagicError(RuntimeError):
    """Magic could not be run, stopped early or reported an error."""


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def mag_lines(text):
    """Each line of a .mag file as (section, words, microns), microns turning a count into um.

    A file with no magscale line counts in whole lambda (0.01 um)."""
    scale = 1.0
    section = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            scale = int(words[2]) / int(words[1])
        elif words[0] == "<<":
            section = words[1] if len(words) == 3 else None
        else:
            yield section, words, lambda count, scale=scale: int(count) * GRID * 2 / scale


def on_grid(value, step=GRID):
    steps = value / step
    return abs(steps - round(steps)) < 1e-6


def microns(value):
    return f"{snap(value):.3f}um"


@dataclasses.dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        for field in ("x0", "y0", "x1", "y1"):
            object.__setattr__(self, field, snap(getattr(self, field)))
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise LayoutError(f"rectangle {self.as_tuple()} has its corners swapped")

    @classmethod
    def around(cls, x, y, width, height=None):
        # Snap the corner and keep the size exact, since a centre may fall between grid points
        height = width if height is None else height
        x0, y0 = snap(x - width / 2), snap(y - height / 2)
        return cls(x0, y0, x0 + width, y0 + height)

    @property
    def width(self):
        return snap(self.x1 - self.x0)

    @property
    def height(self):
        return snap(self.y1 - self.y0)

    @property
    def center(self):
        return (self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2

    def as_tuple(self):
        return (self.x0, self.y0, self.x1, self.y1)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def move(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def touches(self, other):
        return (self.x0 <= other.x1 and other.x0 <= self.x1
                and self.y0 <= other.y1 and other.y0 <= self.y1)

    def contains(self, other):
        return (self.x0 <= other.x0 and self.y0 <= other.y0
                and other.x1 <= self.x1 and other.y1 <= self.y1)


def bounding(rects):
    rects = list(rects)
    if not rects:
        raise LayoutError("no shapes to bound")
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


# Routing layers with their minimum width and spacing (um)
@dataclasses.dataclass(frozen=True)
class Metal:
    magic: str
    width: float
    spacing: float


METALS = {
    "li": Metal("locali", 0.17, 0.17),
    "met1": Metal("metal1", 0.14, 0.14),
    "met2": Metal("metal2", 0.14, 0.14),
    "met3": Metal("metal3", 0.30, 0.30),
    "met4": Metal("metal4", 0.30, 0.30),
}
STACK = ["li", "met1", "met2", "met3", "met4"]


# Contacts between routing layers (um). A Magic contact area already holds the
# metal of both layers and the cut's own enclosure, so size is the smallest
# such area, and below and above are the extra metal that the full rules ask
# for around it (met1.5, via.5a, met2.5, via2.4a, met3.4, via3.5, met4.3).
@dataclasses.dataclass(frozen=True)
class Contact:
    magic: str
    size: float
    below: float
    above: float


CONTACTS = {
    ("li", "met1"): Contact("mcon", 0.17, 0.0, 0.06),
    ("met1", "met2"): Contact("via1", 0.26, 0.03, 0.03),
    ("met2", "met3"): Contact("via2", 0.28, 0.045, 0.025),
    ("met3", "met4"): Contact("via3", 0.32, 0.03, 0.005),
}

# A via2 with its metal 2 enclosure on every side, the narrowest metal that a via2 lands on
VIA2_PAD = CONTACTS[("met2", "met3")].size + 2 * CONTACTS[("met2", "met3")].below

# Magic types that a script may paint directly
PAINTABLE = {
    "nwell", "pwell", "dnwell",
    "poly", "polycont",
    "mvndiff", "mvpdiff", "mvnsubdiff", "mvpsubdiff", "mvnsc", "mvpsc",
    "xhrpoly", "xpc",
    "locali", "mcon", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4",
    "mimcap", "mimcc",
}
ALIASES = {"li": "locali", "met1": "metal1", "met2": "metal2", "met3": "metal3", "met4": "metal4"}

ORIENTATIONS = {
    "N": "0", "S": "180", "FN": "h", "FS": "v", "E": "90", "W": "270",
    "0": "0", "90": "90", "180": "180", "270": "270", "h": "h", "v": "v", "90h": "90h",
}

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
NET = re.compile(r"[A-Za-z0-9_.:/<>\[\]-]+\Z")


def magic_type(layer):
    name = ALIASES.get(layer, layer)
    if name not in PAINTABLE:
        raise LayoutError(f"unknown layer {layer!r}")
    return name


def check_name(name, what):
    if not isinstance(name, str) or not NAME.match(name):
        raise LayoutError(f"{what} {name!r} must be letters, digits and underscores")
    return name


def net_word(net):
    if not isinstance(net, str) or not NET.match(net):
        raise LayoutError(f"net name {net!r} has characters that a label cannot hold")
    return "{" + net + "}" if "[" in net else net


def tcl_value(value):
    if isinstance(value, bool):
        return "1" if value else "0"
    if isinstance(value, float):
        return f"{value:g}"
    return str(value)


def via_contacts(lower, upper, rect=None, x=None, y=None):
    """The contacts of a via stack and the metal pad on each layer.

    Give either the contact area (rect), which Magic fills with as many cuts as fit,
    or a centre (x, y) for one contact of the smallest size.
    """
    try:
        first, last = STACK.index(lower), STACK.index(upper)
    except ValueError:
        raise LayoutError(f"no via between {lower!r} and {upper!r}") from None
    if first >= last:
        raise LayoutError(f"a via runs upwards, not from {lower} to {upper}")
    contacts = [CONTACTS[(STACK[index], STACK[index + 1])] for index in range(first, last)]
    if rect is None:
        if x is None or y is None:
            raise LayoutError("a via needs an area or a centre")
        areas = [Rect.around(x, y, contact.size) for contact in contacts]
    else:
        for contact in contacts:
            if min(rect.width, rect.height) < contact.size - 1e-9:
                raise LayoutError(f"{contact.magic} area {rect.as_tuple()} is smaller than {contact.size} um")
        areas = [rect] * len(contacts)

    # Pad each metal with the larger enclosure of the contacts it touches
    pads = {}
    for index, (contact, area) in enumerate(zip(contacts, areas)):
        for layer, enclosure in ((STACK[first + index], contact.below), (STACK[first + index + 1], contact.above)):
            pad = area.grow(enclosure)
            pads[layer] = pad if layer not in pads else pads[layer].union(pad)
    return list(zip(contacts, areas)), pads


def transform(rect, x, y, orientation):
    """Where a cell's rect lands when the cell is placed at (x, y) in orientation."""
    turn = ORIENTATIONS[orientation]
    corners = [(rect.x0, rect.y0), (rect.x1, rect.y1)]
    maps = {
        "0": lambda u, v: (u, v), "90": lambda u, v: (v, -u), "180": lambda u, v: (-u, -v),
        "270": lambda u, v: (-v, u), "h": lambda u, v: (-u, v), "v": lambda u, v: (u, -v),
        "90h": lambda u, v: (-v, -u),
    }
    points = [maps[turn](u, v) for u, v in corners]
    xs, ys = [point[0] for point in points], [point[1] for point in points]
    return Rect(min(xs) + x, min(ys) + y, max(xs) + x, max(ys) + y)


class Drawing:
    """Shapes, vias, labels and cell placements, in microns on the 0.005 um grid.

    A primitive collects its drawing here in its own frame, moves it into place
    and adds it to the cell's Script.
    """

    def __init__(self):
        self.operations = []
        self.instances = set()
        self.children = {}

    # Shapes

    def comment(self, text):
        self.operations.append(("comment", text))

    def paint(self, layer, rect):
        magic_type(layer)
        if rect.width <= 0 or rect.height <= 0:
            raise LayoutError(f"{layer} shape {rect.as_tuple()} has no area")
        self.operations.append(("paint", layer, rect))
        return rect

    def rect(self, layer, rect):
        metal = metal_rule(layer)
        if min(rect.width, rect.height) < metal.width - 1e-9:
            raise LayoutError(f"{layer} shape {rect.as_tuple()} is narrower than {metal.width} um")
        return self.paint(layer, rect)

    def wire(self, layer, points, width=None):
        """A Manhattan path through points; each segment runs half a width past its ends."""
        metal = metal_rule(layer)
        width = metal.width if width is None else width
        if width < metal.width - 1e-9:
            raise LayoutError(f"{layer} wire of {width} um is narrower than {metal.width} um")
        if len(points) < 2:
            raise LayoutError("a wire needs two points or more")
        shapes = []
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if snap(xa) != snap(xb) and snap(ya) != snap(yb):
                raise LayoutError(f"wire segment ({xa}, {ya}) to ({xb}, {yb}) is not Manhattan")
            shapes.append(self.paint(layer, Rect(min(xa, xb) - half, min(ya, yb) - half,
                                                 max(xa, xb) + half, max(ya, yb) + half)))
        return shapes

    def via(self, lower, upper, rect=None, x=None, y=None):
        """A via stack from lower to upper (see via_contacts); returns the pad on each layer."""
        contacts, pads = via_contacts(lower, upper, rect, x, y)
        self.operations.append(("via", contacts, pads))
        return pads

    # Labels

    def label(self, net, layer, rect):
        """A plain net label over rect."""
        magic_type(layer)
        net_word(net)
        self.operations.append(("label", net, layer, rect, None))

    def port(self, net, layer, rect, index, direction=None, use=None):
        magic_type(layer)
        net_word(net)
        if isinstance(index, bool) or not isinstance(index, int) or index < 0:
            raise LayoutError(f"port index {index!r} must be a whole number")
        self.operations.append(("label", net, layer, rect, (index, direction, use)))

    # Cells

    def place(self, cell, instance, x, y, orientation="N", bbox=None):
        """Place cell with its own origin at (x, y); bbox, in the cell's frame, counts towards the extent."""
        check_name(instance, "instance name")
        if instance in self.instances:
            raise LayoutError(f"instance {instance} is placed twice")
        if orientation not in ORIENTATIONS:
            raise LayoutError(f"unknown orientation {orientation!r}")
        if not cell.startswith("$"):
            check_name(cell, "cell name")
        self.instances.add(instance)
        placed = None if bbox is None else transform(bbox, x, y, orientation)
        self.operations.append(("place", cell, instance, snap(x), snap(y), orientation, placed))

    def instance(self, cell, instance, x, y, orientation="N"):
        """Place a Cell of the library; returns the Instance, whose ports are in this drawing's frame."""
        if not isinstance(cell, Cell):
            raise LayoutError(f"instance {instance} must place a Cell, not {cell!r}")
        known = self.children.get(cell.cell)
        if known is not None and known is not cell and known.text() != cell.text():
            raise LayoutError(f"two different cells are named {cell.cell}")
        self.place(cell.cell, instance, x, y, orientation, cell.bbox)
        self.children[cell.cell] = cell
        return Instance(cell, instance, snap(x), snap(y), orientation)

    # Whole drawings

    def extent(self):
        """The bounding box of every shape, pad and placed cell whose box is known."""
        rects = []
        for operation in self.operations:
            if operation[0] == "paint":
                rects.append(operation[2])
            elif operation[0] == "via":
                rects += list(operation[2].values())
            elif operation[0] == "place" and operation[6] is not None:
                rects.append(operation[6])
        return bounding(rects)

    def moved(self, dx, dy):
        copy = Drawing()
        copy.instances = set(self.instances)
        copy.children = dict(self.children)
        for operation in self.operations:
            kind = operation[0]
            if kind == "paint":
                operation = (kind, operation[1], operation[2].move(dx, dy))
            elif kind == "via":
                contacts = [(contact, area.move(dx, dy)) for contact, area in operation[1]]
                pads = {layer: pad.move(dx, dy) for layer, pad in operation[2].items()}
                operation = (kind, contacts, pads)
            elif kind == "label":
                operation = (kind, operation[1], operation[2], operation[3].move(dx, dy), operation[4])
            elif kind == "place":
                placed = None if operation[6] is None else operation[6].move(dx, dy)
                operation = (kind, *operation[1:3], snap(operation[3] + dx), snap(operation[4] + dy),
                             operation[5], placed)
            copy.operations.append(operation)
        return copy

    def extend(self, other):
        twice = self.instances & other.instances
        if twice:
            raise LayoutError(f"instances placed twice: {', '.join(sorted(twice))}")
        for name, cell in other.children.items():
            if name in self.children and self.children[name] is not cell and self.children[name].text() != cell.text():
                raise LayoutError(f"two different cells are named {name}")
        self.instances |= other.instances
        self.children.update(other.children)
        self.operations += other.operations


def box_command(rect):
    return (f"box values {microns(rect.x0)} {microns(rect.y0)} "
            f"{microns(rect.x1)} {microns(rect.y1)}")


class Script(Drawing):
    """The drawing of one cell, written out as Magic Tcl."""

    def __init__(self, cell):
        super().__init__()
        self.cell = check_name(cell, "cell name")
        self.gencells = {}

    def gencell(self, device, parameters):
        """A cell drawn by the kit's own generator; returns the Tcl word that names it.

        Every script of one build shares the array lufoc_device, so a device of
        the same parameters is generated once however many cells place it.
        """
        check_name(device, "device")
        words = " ".join(f"{key} {tcl_value(value)}" for key, value in parameters.items())
        key = "d" + hashlib.sha1(f"{device} {words}".encode()).hexdigest()[:10]
        self.gencells[(device, words)] = key
        return f"$lufoc_device({key})"

    def text(self):
        lines = [f"# {self.cell}", "", f"load {self.cell} -silent", "box values 0 0 0 0"]
        if self.gencells:
            lines += ["", "# Generate the device cells"]
            for (device, words), key in self.gencells.items():
                lines.append(f"if {{![info exists lufoc_device({key})]}} {{")
                lines.append(f"    set lufoc_device({key}) [magic::gencell_makecell sky130::{device} {words}]")
                lines.append("}")
            lines += [f"load {self.cell}", "box values 0 0 0 0"]

        for operation in self.operations:
            kind = operation[0]
            if kind == "comment":
                lines += ["", f"# {operation[1]}"]
            elif kind == "paint":
                lines += [box_command(operation[2]), f"paint {magic_type(operation[1])}"]
            elif kind == "via":
                for layer, pad in operation[2].items():
                    lines += [box_command(pad), f"paint {magic_type(layer)}"]
                for contact, area in operation[1]:
                    lines += [box_command(area), f"paint {contact.magic}"]
            elif kind == "place":
                _, cell, instance, x, y, orientation, _ = operation
                lines += [box_command(Rect(x, y, x, y)),
                          f"getcell {cell} {ORIENTATIONS[orientation]} child 0 0",
                          f"identify {instance}"]

        labels = [operation for operation in self.operations if operation[0] == "label"]
        if labels:
            lines += ["", "# Labels"]
            for _, net, layer, rect, port in labels:
                lines += [box_command(rect), f"label {net_word(net)} c {magic_type(layer)}"]
                if port is not None:
                    index, direction, use = port
                    lines.append(f"port make {index}")
                    if direction is not None:
                        lines.append(f"port class {direction}")
                    if use is not None:
                        lines.append(f"port use {use}")
        return "\n".join(lines) + "\n"


@dataclasses.dataclass(frozen=True)
class Port:
    """Where a net of a cell may be joined: a rectangle on one layer."""
    layer: str
    rect: Rect


class Cell(Script):
    """A Magic cell of the library, with its ports.

    A primitive or an assembled cell is drawn once into a Cell and placed as
    an instance wherever it is used. ports maps each net to the rectangles
    where it may be joined, in the cell's own frame, and bbox is the box that
    its neighbours keep clear of.
    """

    def __init__(self, name):
        super().__init__(name)
        self.ports = {}
        self.classes = {}
        self.bbox = None
        self.info = {}

    def add_port(self, net, layer, rect, direction=None, use=None):
        """A place where net may be joined.

        Only the first of a net is labelled, because Magic warns of a label on
        two pieces that only a placed cell joins.
        """
        magic_type(layer)
        net_word(net)
        if net not in self.ports:
            self.label(net, layer, rect)
            self.classes[net] = (direction, use)
        self.ports.setdefault(net, []).append(Port(layer, rect))

    def text(self):
        # The first label of each port net becomes a Magic port, in order of the nets
        text = super().text()
        order = {net: index + 1 for index, net in enumerate(self.ports)}
        lines, made = [], set()
        for line in text.splitlines():
            lines.append(line)
            words = line.split()
            if len(words) == 4 and words[0] == "label" and words[2] == "c":
                net = words[1].strip("{}")
                if net in order and net not in made:
                    made.add(net)
                    lines.append(f"port make {order[net]}")
                    direction, use = self.classes.get(net, (None, None))
                    if direction is not None:
                        lines.append(f"port class {direction}")
                    if use is not None:
                        lines.append(f"port use {use}")
        return "\n".join(lines) + "\n"

    def finish(self, bbox=None):
        """Fix the cell's box, by default the extent of its drawing."""
        self.bbox = self.extent() if bbox is None else bbox
        return self


@dataclasses.dataclass(frozen=True)
class Instance:
    cell: Cell
    name: str
    x: float
    y: float
    orientation: str

    @property
    def bbox(self):
        return transform(self.cell.bbox, self.x, self.y, self.orientation)

    def ports(self, net):
        if net not in self.cell.ports:
            raise LayoutError(f"{self.cell.cell} has no port {net}")
        return [Port(port.layer, transform(port.rect, self.x, self.y, self.orientation))
                for port in self.cell.ports[net]]

    @property
    def nets(self):
        return list(self.cell.ports)


# Cells drawn so far, by name, so that one drawn twice is the same cell
LIBRARY = {}


def cached(name, draw):
    """The cell called name, drawn by draw() the first time it is asked for."""
    check_name(name, "cell name")
    if name not in LIBRARY:
        cell = draw()
        if cell.cell != name:
            raise LayoutError(f"asked for {name}, drew {cell.cell}")
        LIBRARY[name] = cell
    return LIBRARY[name]


def cell_name(kind, parameters, words=()):
    """A cell name from a kind, readable words and a digest of every parameter."""
    digest = hashlib.sha1(repr(sorted(parameters.items())).encode()).hexdigest()[:6]
    readable = "_".join(re.sub(r"[^A-Za-z0-9]", "p", str(word)) for word in words)
    return "_".join(part for part in (kind, readable, digest) if part)


def metal_rule(layer):
    if layer not in METALS:
        raise LayoutError(f"{layer!r} is not a routing layer (one of {', '.join(METALS)})")
    return METALS[layer]


# Running Magic

# Lines that Magic writes to stderr in every run with the kit's rc file
BENIGN = [
    re.compile(r"Warning:  snap setting is also changing units\."),
    re.compile(r"and may be removed in the future\.  Use \"units\" to change units"),
    re.compile(r"change units before setting snap to keep this message"),
    re.compile(r"Box tool must be present"),
]
TROUBLE = re.compile(r"^lufoc: error|^Error|Unrecognized layer|Unknown layer|couldn't be read"
                     r"|invalid command name")


@dataclasses.dataclass
class Build:
    cell: str
    folder: pathlib.Path
    mag: pathlib.Path
    gds: pathlib.Path
    log: pathlib.Path


def rcfile():
    try:
        return kit.magic_rcfile()
    except kit.KitError as error:
        raise MagicError(str(error)) from error


def executable():
    program = os.environ.get("MAGIC", "magic")
    path = shutil.which(program)
    if path is None:
        raise MagicError(f"Magic ({program}) is not on PATH")
    return path


def batch(folder, name, tcl, allow=None):
    """Run tcl in Magic in folder; returns the text of stdout. Raises MagicError on any trouble.

    allow is a pattern of stderr lines that the caller judges itself.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{name}.tcl"
    log = folder / f"{name}.log"
    script.write_text(
        "crashbackups stop\n"
        "drc off\n"
        f"if {{[catch {{\n{tcl}\n}} message]}} {{\n"
        "    puts \"lufoc: error: $message\"\n"
        "    puts $::errorInfo\n"
        "} else {\n"
        f"    puts \"{FINISHED}\"\n"
        "}\n"
        "quit -noprompt\n")
    command = [executable(), "-dnull", "-noconsole", "-rcfile", str(rcfile()), script.name]
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, errors="replace", timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MagicError(f"Magic ran longer than {TIMEOUT} s on {script}") from None
    log.write_text(done.stdout + "\n# stderr\n" + done.stderr)

    problems = [line for line in done.stdout.splitlines() if TROUBLE.search(line)]
    problems += [line for line in done.stderr.splitlines()
                 if line.strip() and not any(pattern.search(line) for pattern in BENIGN)
                 and not (allow is not None and allow.search(line))]
    if done.returncode != 0:
        problems.insert(0, f"Magic exited with status {done.returncode}")
    elif FINISHED not in done.stdout.splitlines():
        problems.insert(0, "Magic stopped before the end of the script")
    if problems:
        tail = "\n".join(done.stdout.splitlines()[-15:])
        raise MagicError(f"Magic failed on {script}:\n" + "\n".join(problems[:20])
                         + f"\nlast lines of {log}:\n{tail}")
    return done.stdout


SAVE = """
proc lufoc_save {cell} {
    foreach child [cellname list children $cell] { lufoc_save $child }
    writeall force $cell
}
"""


def descendants(script):
    """The library cells below script, each once, every cell after the cells it places."""
    ordered = {}
    path = [script.cell]

    def visit(cell):
        for child in cell.children.values():
            if child.cell in path:
                raise LayoutError(f"{child.cell} places itself, through {' > '.join(path)}")
            if child.cell not in ordered:
                path.append(child.cell)
                visit(child)
                path.pop()
                ordered[child.cell] = child
    visit(script)
    return list(ordered.values())


def run(script, folder, gds=True):
    """Build script's cell and every library cell below it in folder; the .mag files and the GDS are written there."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = script.cell
    mag, layout = folder / f"{cell}.mag", folder / f"{cell}.gds"
    cells = descendants(script) + [script]

    # Remove the last build, which load would otherwise open and draw over
    for stale in [*folder.glob("*.mag"), layout]:
        stale.unlink(missing_ok=True)
    for each in cells:
        (folder / f"{each.cell}.tcl").write_text(each.text())

    tcl = "".join(f"source {each.cell}.tcl\n" for each in cells)
    tcl += f"{SAVE}\nload {cell}\nlufoc_save {cell}\n"
    if gds:
        tcl += f"gds write {cell}.gds\n"
    batch(folder, f"{cell}_build", tcl)
    for path in [mag] + ([layout] if gds else []):
        if not path.is_file():
            raise MagicError(f"Magic wrote no {path}")
    return Build(cell, folder, mag, layout, folder / f"{cell}_build.log")


@dataclasses.dataclass(frozen=True)
class Violation:
    rule: str
    rect: Rect


DRC = """
load {cell}
select top cell
expand
flatten {cell}_drc
load {cell}_drc
select top cell
expand
drc euclidean on
drc style drc(full)
puts "lufoc: style [drc list style]"
box grow c 10um
drc check
drc catchup
units microns print
puts "lufoc: count [drc list count total]"
foreach {{why boxes}} [drc listall why] {{
    foreach box $boxes {{
        puts "lufoc: mark [lmap value $box {{string trimright $value um}}] $why"
    }}
}}
"""


def drc(cell, folder):
    """Magic's full DRC of the built cell, flattened; returns the violations, empty when clean."""
    check_name(cell, "cell name")
    folder = pathlib.Path(folder)
    if not (folder / f"{cell}.mag").is_file():
        raise MagicError(f"no layout of {cell} in {folder}")
    text = batch(folder, f"{cell}_drc", DRC.format(cell=cell))
    if "lufoc: style drc(full)" not in text:
        raise MagicError(f"Magic did not take its full rules for {cell}")
    count = re.search(r"^lufoc: count (\d+)$", text, re.M)
    if count is None:
        raise MagicError(f"Magic gave no DRC count for {cell}")
    found = []
    for line in text.splitlines():
        if line.startswith("lufoc: mark "):
            words = line.split(None, 6)
            try:
                rect = Rect(*map(float, words[2:6]))
                found.append(Violation(words[6], rect))
            except (ValueError, IndexError):
                raise MagicError(f"unparsed DRC line: {line}") from None
    if len(found) < int(count[1]):
        raise MagicError(f"Magic counted {count[1]} DRC errors in {cell} but listed {len(found)}")
    return found


EXTRACT = """
load {cell}
select top cell
expand
extract do local
{parasitics}
extract all
for {{set index 1}} {{$index <= [feedback count]}} {{incr index}} {{
    feedback find $index
}}
{netlist}
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {cell}.spice
"""
DEVICES_ONLY = ("extract no all", "ext2spice lvs")
WITH_CAPACITANCE = ("extract do capacitance\nextract do coupling\nextract no resistance", "ext2spice format ngspice")

FEEDBACK = re.compile(r"^Feedback #\d+: (.*)$")

# Magic's summary of extraction warnings, which batch() would report without their reasons
WARNINGS = re.compile(r"^Total of \d+ warnings?\.$|^\S+: \d+ warnings?$")


def extract(cell, folder, capacitance=False):
    """A flat SPICE netlist of the built cell, extracted by Magic; returns its path.

    With capacitance, the netlist also holds the wiring's capacitors, to the substrate and between nets.
    """
    check_name(cell, "cell name")
    folder = pathlib.Path(folder)
    if not (folder / f"{cell}.mag").is_file():
        raise MagicError(f"no layout of {cell} in {folder}")
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    parasitics, form = WITH_CAPACITANCE if capacitance else DEVICES_ONLY
    text = batch(folder, f"{cell}_extract", EXTRACT.format(cell=cell, parasitics=parasitics, netlist=form),
                 allow=WARNINGS)
    reasons = [found[1] for found in map(FEEDBACK.match, text.splitlines()) if found]
    if reasons:
        raise MagicError(f"Magic's extraction of {cell} found {len(reasons)} problems:\n" + "\n".join(reasons[:20]))
    if any(WARNINGS.match(line) for line in text.splitlines()):
        raise MagicError(f"Magic's extraction of {cell} warned, but gave no reason; see {folder / (cell + '_extract.log')}")
    if not netlist.is_file():
        raise MagicError(f"Magic wrote no netlist for {cell}")
    return netlist
