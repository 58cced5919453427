"""Devices and wiring of a GDS, extracted by Magic"""

import collections
import dataclasses
import pathlib
import re
import shutil

from lufoc import magic, measure
from lufoc.check import naming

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
{options}
extract all
for {{set index 1}} {{$index <= [feedback count]}} {{incr index}} {{
    feedback find $index
}}
{netlist}
puts "lufoc: unit [cif scale output]"
"""

DEVICES_ONLY = "extract no all"

# The wiring capacitance of the flattened cell, to the substrate and between
# nets. Magic's hierarchical extraction gives 1 % to 4 % less capacitance to
# the substrate on the nets of ia_amp, so the cell is flattened here as well.
# Every option is set on its own, because Magic 8.3.629 writes coupling
# capacitors hundreds of times too large after "extract no all".
PARASITICS = """extract do capacitance
extract do coupling
extract do adjust
extract no length
extract no resistance"""
NETLIST = f"""ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o {FLAT}.spice"""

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
SPICE_DEVICES = set("xmrdq")
SPICE_IGNORED = {".subckt", ".ends", ".end", ".global"}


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
    def resistor(self):
        return self.kind in RESISTORS

    @property
    def size(self):
        return self.model, self.parameters.get("w"), self.parameters.get("l")


@dataclasses.dataclass
class Extraction:
    """The devices, nets and wiring capacitors of a flattened cell; unit is microns per Magic unit.

    capacitors is {(net, net): femtofarads} with the two nets sorted, or None
    when the wiring was not extracted.
    """
    devices: list
    names: naming.Names
    unit: float
    capacitors: dict | None = None

    def total(self, net):
        """All wiring capacitance on net, in fF."""
        return sum(value for pair, value in self.capacitors.items() if net in pair)

    def coupling(self, one, other):
        return self.capacitors.get(tuple(sorted((one, other))), 0.0)


def run_magic(cell, gds, folder, capacitance=False):
    """Flatten cell of gds in Magic and extract it in folder; returns the .ext path, the unit and the feedback."""
    try:
        magic.check_name(cell, "cell name")
    except magic.LayoutError as error:
        raise ExtractionError(str(error)) from None
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (f"{FLAT}.ext", f"{FLAT}.spice"):
        (folder / stale).unlink(missing_ok=True)
    shutil.copyfile(gds, folder / "input.gds")
    script = EXTRACT.format(cell=cell, flat=FLAT, options=PARASITICS if capacitance else DEVICES_ONLY,
                            netlist=NETLIST if capacitance else "")
    try:
        text = magic.batch(folder, "check_extract", script, allow=ALLOWED)
    except magic.MagicError as error:
        raise ExtractionError(str(error)) from None
    ext = folder / f"{FLAT}.ext"
    if not ext.is_file():
        raise ExtractionError(f"Magic wrote no {ext}")
    if capacitance and not (folder / f"{FLAT}.spice").is_file():
        raise ExtractionError(f"Magic wrote no {folder / FLAT}.spice")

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
    """Devices and net names of a flat .ext file; every line must be understood.

    Returns the devices, with every net given by its first name, and the names
    of each net with Magic's dots turned into the check's separator.
    """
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
        elif keyword == "cap":
            if len(words) != 4 or measure.femtofarads(words[3]) is None:
                raise ExtractionError(f"line {number}: cap line needs two nets and a value: {line}")
        elif keyword == "device":
            devices.append(parse_device(number, words))
        else:
            raise ExtractionError(f"line {number}: unparsed line of Magic's extraction: {line}")
    if not scale:
        raise ExtractionError("the extraction has no scale line")

    # Name every net by its first name, and give each device its nets' names
    for device in devices:
        for net in (device.body, device.gate, *device.terminals):
            if net is not None and net not in aliases:
                aliases[net] = net
    names = {}
    for name, net in aliases.items():
        names.setdefault(net, set()).add(name.replace(naming.FLATTENED, naming.SEPARATOR))
    resolved = [dataclasses.replace(device, body=aliases[device.body],
                                    gate=None if device.gate is None else aliases[device.gate],
                                    terminals=tuple(aliases[net] for net in device.terminals))
                for device in devices]
    return resolved, naming.Names(names), aliases


def parse_spice(path, text, aliases):
    """The capacitors of a flat netlist from ext2spice, as {(net, net): fF} on the nets of aliases."""
    try:
        cards = measure.cards(path, text)
    except measure.MeasureError as error:
        raise ExtractionError(str(error)) from None
    capacitors = collections.Counter()
    for number, card in cards:
        words = card.split()
        keyword = words[0].lower()
        if keyword in SPICE_IGNORED or keyword[0] in SPICE_DEVICES:
            continue
        if keyword[0] != "c":
            raise ExtractionError(f"{path}:{number}: unparsed line of ext2spice: {card}")
        value = measure.femtofarads(words[3]) if len(words) == 4 else None
        if value is None or value < 0:
            raise ExtractionError(f"{path}:{number}: unparsed capacitor: {card}")
        unknown = [word for word in words[1:3] if word not in aliases]
        if unknown:
            raise ExtractionError(f"{path}:{number}: capacitor on {', '.join(unknown)}, which the .ext "
                                  f"file does not name")
        capacitors[tuple(sorted(aliases[word] for word in words[1:3]))] += value
    if not capacitors:
        raise ExtractionError(f"{path} holds no capacitor")
    return dict(capacitors)


def extract(cell, gds, folder, capacitance=False):
    """The devices and nets of cell in gds, flattened and extracted by Magic in folder.

    With capacitance, the wiring's capacitors come from ext2spice as well.
    """
    ext, unit, feedback = run_magic(cell, gds, folder, capacitance)
    devices, names, aliases = parse_ext(ext.read_text())

    # Only the merged terminals of dummies are expected; any other complaint stops the check
    others = [reason for reason in feedback if reason.strip() != MERGED]
    if others:
        raise ExtractionError(f"Magic's extraction of {cell} reported {len(others)} problems:\n"
                              + "\n".join(others[:20]))
    merged = sum(1 for device in devices if device.merged)
    if len(feedback) != merged:
        raise ExtractionError(f"Magic warned of {len(feedback)} devices with one terminal missing, "
                              f"but {merged} device lines show one")
    capacitors = None
    if capacitance:
        netlist = ext.with_suffix(".spice")
        capacitors = parse_spice(netlist, netlist.read_text(), aliases)
    return Extraction(devices, names, unit, capacitors)
