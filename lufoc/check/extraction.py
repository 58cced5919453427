"""Devices of a GDS, extracted by Magic"""

import dataclasses
import pathlib
import re
import shutil

from lufoc import magic

FLAT = "lufoc_check_flat"

EXTRACT = """
gds readonly true
gds read input.gds
if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{
    error "the GDS holds no cell {cell}"
}}
load {cell}
select top cell
expand
flatten {flat}
load {flat}
select top cell
extract do local
extract no all
extract all
for {{set index 1}} {{$index <= [feedback count]}} {{incr index}} {{
    feedback find $index
}}
puts "lufoc: unit [cif scale output]"
"""

# Magic warns on stderr that it rescaled its units when the GDS holds a point
# off its grid, such as a label placed at 0.001 um. The warning is let through,
# because the unit is read back from Magic after the read and every device
# point must still land on a gate corner of the GDS.
ALLOWED = re.compile(rf"{magic.WARNINGS.pattern}|^CIF file read warning: .*units rescaled by factor of \d+ / \d+$")

# Magic merges the two diffusion terminals of a transistor whose drain and
# source are one net in the flattened cell, such as a dummy, and warns of it.
# It does the same with the two heads of a dummy resistor segment.
MERGED = "device missing 1 terminal;"

FETS = {"msubckt", "mosfet", "asymmetric"}
RESISTORS = {"rsubckt", "resistor"}
IGNORED = {"timestamp", "version", "tech", "style", "resistclasses", "parameters", "port", "attr"}
SEPARATOR = re.compile(r"[./]")


class ExtractionError(RuntimeError):
    """Magic failed, or wrote something that the check cannot read."""


@dataclasses.dataclass(frozen=True)
class Device:
    """One device line of the .ext file.

    point is the lower left corner of the device, a transistor's gate, in Magic's units.
    """
    line: int
    kind: str
    model: str
    point: tuple
    parameters: dict
    body: str
    gate: str | None
    terminals: tuple
    merged: bool

    @property
    def transistor(self):
        return self.kind in FETS

    @property
    def size(self):
        return self.model, self.parameters.get("w"), self.parameters.get("l")


@dataclasses.dataclass
class Extraction:
    """The devices and nets of a flattened cell; unit is microns per Magic unit."""
    devices: list
    names: dict
    unit: float

    def resolve(self, name):
        """The nets that carry name, as a label of the cell itself or of a cell it places."""
        return sorted(net for net, names in self.names.items()
                      if name in names or any(SEPARATOR.split(each)[-1] == name for each in names))


def run_magic(cell, gds, folder):
    """Flatten cell of gds in Magic and extract it in folder; returns the .ext path and the unit."""
    try:
        magic.check_name(cell, "cell name")
    except magic.LayoutError as error:
        raise ExtractionError(str(error)) from None
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{FLAT}.ext").unlink(missing_ok=True)
    shutil.copyfile(gds, folder / "input.gds")
    try:
        text = magic.batch(folder, "check_extract", EXTRACT.format(cell=cell, flat=FLAT), allow=ALLOWED)
    except magic.MagicError as error:
        raise ExtractionError(str(error)) from None
    ext = folder / f"{FLAT}.ext"
    if not ext.is_file():
        raise ExtractionError(f"Magic wrote no {ext}")

    feedback = [found[1] for found in map(magic.FEEDBACK.match, text.splitlines()) if found]
    unit = re.search(r"^lufoc: unit (\S+)$", text, re.M)
    if unit is None:
        raise ExtractionError("Magic gave no scale of its units")
    try:
        unit = round(float(unit[1]), 9)
    except ValueError:
        raise ExtractionError(f"Magic gave an unreadable scale: {unit[1]}") from None
    if not unit > 0:
        raise ExtractionError(f"Magic gave a scale of {unit} um per unit")
    return ext, unit, feedback


def words_of(line):
    words = line.split()
    return [word[1:-1] if len(word) > 1 and word[0] == word[-1] == '"' else word for word in words]


def parse_device(number, words):
    # device kind model x0 y0 x1 y1 parameters... body, then (net length attributes) for the gate and each terminal
    if len(words) < 8:
        raise ExtractionError(f"line {number}: device line is too short")
    kind, model = words[1], words[2]
    try:
        point = (int(words[3]), int(words[4]))
        int(words[5]), int(words[6])
    except ValueError:
        raise ExtractionError(f"line {number}: device position is not four whole numbers") from None
    index = 7
    parameters = {}
    while index < len(words) and "=" in words[index]:
        key, value = words[index].split("=", 1)
        parameters[key] = value
        index += 1
    if index >= len(words):
        raise ExtractionError(f"line {number}: device line has no body net")
    body = words[index]
    rest = words[index + 1:]
    if len(rest) % 3:
        raise ExtractionError(f"line {number}: terminals are not in threes of net, length and attributes")
    triples = [rest[start:start + 3] for start in range(0, len(rest), 3)]
    for net, length, _ in triples:
        if not length.lstrip("-").isdigit():
            raise ExtractionError(f"line {number}: terminal {net} has length {length!r}")
    if kind in FETS:
        if len(triples) != 3:
            raise ExtractionError(f"line {number}: a transistor needs a gate and two terminals, not {len(triples)}")
        for key in ("w", "l"):
            if key not in parameters:
                raise ExtractionError(f"line {number}: transistor has no {key}")
        gate = triples[0][0]
        terminals = tuple(triple[0] for triple in triples[1:])
        merged = any(int(triple[1]) == 0 for triple in triples[1:])
    elif kind in RESISTORS:
        if len(triples) != 3:
            raise ExtractionError(f"line {number}: a resistor needs a body and two heads, not {len(triples)}")
        gate = None
        terminals = tuple(triple[0] for triple in triples[1:])
        merged = any(int(triple[1]) == 0 for triple in triples[1:])
    else:
        gate = None
        terminals = tuple(triple[0] for triple in triples)
        merged = False
    return Device(number, kind, model, point, parameters, body, gate, terminals, merged)


def parse_ext(text):
    """Devices and net names of a flat .ext file; every line must be understood."""
    devices = []
    aliases = {}
    scale = False
    for number, line in enumerate(text.splitlines(), 1):
        words = words_of(line)
        if not words:
            continue
        keyword = words[0]
        if keyword in IGNORED:
            continue
        if keyword == "scale":
            scale = True
        elif keyword in ("node", "substrate"):
            if len(words) < 2:
                raise ExtractionError(f"line {number}: {keyword} line has no name: {line}")
            aliases.setdefault(words[1], words[1])
        elif keyword == "equiv":
            if len(words) != 3:
                raise ExtractionError(f"line {number}: equiv line needs two names: {line}")
            first, second = (aliases.get(word, word) for word in words[1:])
            for name, net in list(aliases.items()):
                if net == second:
                    aliases[name] = first
            aliases[words[1]] = first
            aliases[words[2]] = first
        elif keyword == "device":
            devices.append(parse_device(number, words))
        else:
            raise ExtractionError(f"line {number}: unparsed line of Magic's extraction: {line}")
    if not scale:
        raise ExtractionError("the extraction has no scale line")

    # Name every net by its first name, and give each device its nets' names
    names = {}
    for name, net in aliases.items():
        names.setdefault(net, set()).add(name)
    for device in devices:
        for net in (device.body, device.gate, *device.terminals):
            if net is not None and net not in aliases:
                aliases[net] = net
                names[net] = {net}
    resolved = [dataclasses.replace(device, body=aliases[device.body],
                                    gate=None if device.gate is None else aliases[device.gate],
                                    terminals=tuple(aliases[net] for net in device.terminals))
                for device in devices]
    return resolved, names


def extract(cell, gds, folder):
    """The devices and nets of cell in gds, flattened and extracted by Magic in folder."""
    ext, unit, feedback = run_magic(cell, gds, folder)
    devices, names = parse_ext(ext.read_text())

    # Only the merged terminals of dummies are expected; any other complaint stops the check
    others = [reason for reason in feedback if reason.strip() != MERGED]
    if others:
        raise ExtractionError(f"Magic's extraction of {cell} reported {len(others)} problems:\n"
                              + "\n".join(others[:20]))
    merged = sum(1 for device in devices if device.merged)
    if len(feedback) != merged:
        raise ExtractionError(f"Magic warned of {len(feedback)} devices with one terminal missing, "
                              f"but {merged} device lines show one")
    return Extraction(devices, names, unit)
