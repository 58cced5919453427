"""Cell assembly: groups in two columns either side of a channel of metal-3 trunks"""

import argparse
import dataclasses
import importlib.util
import itertools
import pathlib
import re
import shutil
import sys

from lufoc import devices, magic, netlist
from lufoc.magic import LayoutError, Rect
from lufoc.primitives import common_centroid_pair, device_row
from lufoc.primitives.cascode_mirror import cascode_mirror
from lufoc.primitives.mim_capacitor import mim_capacitor
from lufoc.primitives.resistor_ladder import matched_pattern, resistor_ladder
from lufoc.primitives.unit_current_array import unit_current_array

KIT_PREFIX = "sky130_fd_pr__"
LADDER_KIND = "xhigh_po"
CAPACITOR_KIND = "mim"

# Net names of a capacitor cell's plates, so that capacitors of one size share one cell
PLATES = ("top", "bottom")

# Tables of a cell's layout.py, in the order that build() takes them
TABLES = ("GROUPS", "LEFT", "RIGHT", "TRUNKS", "PORTS")

CHANNEL_GAP = 1.0         # from a column to the nearest trunk
TRUNK_WIDTH = 0.5
TRUNK_PITCH = TRUNK_WIDTH + magic.METALS["met3"].spacing
TRUNK_MINIMUM = 2.0       # length of a trunk that meets one stub only
VIA2_PAD = magic.VIA2_PAD
MET2_SPACING = magic.METALS["met2"].spacing
SHIFT_STEP = 0.05         # of the heights tried for a jumper between two trunks of one net
JUMPER_REACH = 2.0        # beyond the highest and lowest stub, where a jumper may also run

# A port trunk runs this far past the highest shape of the cell, so that a
# parent's via2 and metal-2 stub on its end keep clear of everything inside
PORT_MARGIN = 1.0
PORT_LENGTH = TRUNK_WIDTH

# Space between two groups of a column by the kinds of their rings (um). Two
# n-wells keep the 2.0 um of HV n-well to n-well (nwell.8) and more; a p-tap
# keeps clear of the other group's n-well; a capacitor has no ring.
GAPS = {
    ("ntap", "ntap"): 2.5,
    ("ntap", "ptap"): 1.3,
    ("ptap", "ptap"): 0.6,
}
CAPACITOR_GAP = 2.0


def ring_kinds(cell):
    """The ring kinds along a group's edges; an assembled cell has those of all its groups."""
    return cell.info.get("ring_kinds", {cell.info.get("ring_kind")})


def gap(upper, lower):
    spaces = [CAPACITOR_GAP if None in (one, other) else GAPS[tuple(sorted((one, other)))]
              for one in ring_kinds(upper) for other in ring_kinds(lower)]
    return max(spaces)


def turned(cell):
    """True for an assembled cell, whose ports lie on its top edge rather than its right one."""
    return cell.info.get("port_edge") == "top"


def footprint(cell):
    """Width and height of a group as its column places it."""
    box = cell.bbox
    return (box.height, box.width) if turned(cell) else (box.width, box.height)


@dataclasses.dataclass(frozen=True)
class Device:
    kind: str
    w: float | None
    l: float | None
    units: int
    nets: tuple
    cell: pathlib.Path | None = None


def device_lines(schematic, sizes):
    lines = []
    for line in netlist.render(schematic, sizes).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_devices(schematic, sizes, cells=None):
    """Each device of the schematic rendered with sizes, with its kind, unit size and nets.

    A line without a kit model places a cell of the project, whose folder of
    that name in cells (by default the folder above the schematic's own)
    holds a layout.py.
    """
    cells = pathlib.Path(schematic).parent.parent if cells is None else pathlib.Path(cells)
    models = {table.model: kind for kind, table in devices.KINDS.items()}
    found = {}
    for line in device_lines(schematic, sizes):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] not in "xX":
            raise LayoutError(f"{schematic}: the library draws only kit devices, not: {line}")
        name = words[0][1:]
        kit = [index for index, word in enumerate(words) if word.startswith(KIT_PREFIX)]
        if not kit:
            found[name] = read_cell(schematic, cells, words, line)
            continue
        model = words[kit[0]]
        kind = models.get(model)
        if kind is None:
            raise LayoutError(f"{schematic}: the library draws no {model}")
        table = devices.KINDS[kind]
        nets = tuple(words[1:kit[0]])
        terminals = 4 if table.transistor else 3 if table.body else 2
        if len(nets) != terminals:
            raise LayoutError(f"{schematic}: {words[0]} needs {terminals} nets, not {len(nets)}: {line}")
        values = dict(word.split("=", 1) for word in words[kit[0] + 1:] if "=" in word)

        # Take the width of a kind that comes in one width only, whose kit model has no w
        fixed = table.width[0] if table.width[0] == table.width[1] else None
        if fixed is not None:
            values.setdefault("w", f"{fixed:g}")
        missing = [key for key in ("w", "l") if key not in values]
        if missing:
            raise LayoutError(f"{schematic}: {words[0]} has no {' or '.join(missing)}: {line}")
        try:
            w, l, units = float(values["w"]), float(values["l"]), int(values.get("m", 1))
        except ValueError:
            raise LayoutError(f"{schematic}: {words[0]} has a size that is not a number: {line}") from None
        if fixed is not None and w != fixed:
            raise LayoutError(f"{schematic}: {words[0]} is {w:g} um wide, and {model} comes in {fixed:g} um only: "
                              f"{line}")
        found[name] = Device(kind, w, l, units, nets)
    if not found:
        raise LayoutError(f"{schematic}: no devices")
    return found


def read_cell(schematic, cells, words, line):
    """A line that places a project cell: its nets and the cell's folder."""
    plain = [word for word in words[1:] if "=" not in word]
    folder = cells / plain[-1] if plain and magic.NAME.match(plain[-1]) else None
    if folder is None or not (folder / "layout.py").is_file():
        word = plain[-1] if plain else ""
        raise LayoutError(f"{schematic}: no kit model in device line: {line} "
                          f"(nor a cell {word} with a layout.py in {cells})")
    if len(plain) != len(words) - 1:
        raise LayoutError(f"{schematic}: {words[0]} places cell {folder.name}, which takes no parameters: {line}")
    return Device("cell", None, None, 1, tuple(plain[:-1]), folder)


def subckt_ports(schematic, sizes):
    """The port order of the schematic's subcircuit."""
    for line in device_lines(schematic, sizes):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[2:]
    raise LayoutError(f"{schematic}: no .subckt line")


# Drawing the groups

def members(name, spec, parts):
    """The devices that a group draws, a ladder's segments in series order."""
    if "pair" in spec:
        return list(spec["pair"])
    if "row" in spec:
        return list(spec["row"].values())
    if "capacitor" in spec:
        return [spec["capacitor"]]
    if "cell" in spec:
        return [spec["cell"]]
    if "mirror" in spec:
        return list(spec["mirror"].values()) + list(spec.get("cascode", {}).values())
    if "array" in spec:
        tables = [spec["array"], spec.get("cascode", {})]
        if not all(isinstance(table, dict) for table in tables):
            raise LayoutError(f"group {name}: an array's array and cascode tables map unit letters to devices")
        return [member for table in tables for member in table.values()]
    if "ladder" in spec:
        return [segment for prefix in spec["ladder"].values() for segment in segments(name, prefix, parts)]
    raise LayoutError(f"group {name}: a group is a pair, row, mirror, array, capacitor, cell or ladder, "
                     f"not {', '.join(spec)}")


def segments(name, prefix, parts):
    """The segments PREFIX_1 .. PREFIX_k of one resistor of a ladder."""
    pattern = re.compile(re.escape(prefix) + r"_([1-9][0-9]*)")
    found = {}
    for part in parts:
        match = pattern.fullmatch(part)
        if match:
            found[int(match[1])] = part
    if not found:
        raise LayoutError(f"group {name}: the schematic has no segment {prefix}_1")
    missing = [f"{prefix}_{index}" for index in range(1, max(found) + 1) if index not in found]
    if missing:
        raise LayoutError(f"group {name}: {prefix} runs to {prefix}_{max(found)} but has no {', '.join(missing)}")
    return [found[index] for index in sorted(found)]


def draw_groups(table, parts, cache):
    """One cell for each group of the table, drawn from the devices of the schematic."""
    used = {}
    for name, spec in table.items():
        for member in members(name, spec, parts):
            if member not in parts:
                raise LayoutError(f"group {name}: the schematic has no device {member}")
            if member in used:
                raise LayoutError(f"device {member} is in groups {used[member]} and {name}")
            used[member] = name
    cells = {name: draw_group(name, spec, parts, cache) for name, spec in table.items()}
    left_out = sorted(set(parts) - set(used))
    if left_out:
        raise LayoutError(f"no group draws {', '.join(left_out)}")
    return cells


def group_nets(table, parts, cells):
    """The parent's net of each port, for the groups whose cell has nets of its own."""
    found = {}
    for name, spec in table.items():
        if "cell" in spec:
            found[name] = dict(zip(cells[name].ports, parts[spec["cell"]].nets))
        elif "capacitor" in spec:
            found[name] = dict(zip(PLATES, parts[spec["capacitor"]].nets))
    return found


def draw_group(name, spec, parts, cache):
    if "capacitor" in spec:
        return draw_capacitor(name, spec["capacitor"], parts[spec["capacitor"]], cache)
    if "cell" in spec:
        return draw_cell(name, spec["cell"], parts[spec["cell"]], cache)
    if "ladder" in spec:
        return draw_ladder(name, spec, parts, cache)
    if "mirror" in spec:
        return draw_mirror(name, spec, parts, cache)
    if "array" in spec:
        return draw_array(name, spec, parts, cache)

    members = spec["pair"] if "pair" in spec else list(spec["row"].values())
    for member in members:
        if parts[member].kind not in devices.TRANSISTORS:
            raise LayoutError(f"group {name}: {member} is a {parts[member].kind}, and a pair or row draws transistors")
    sizes = {(parts[member].kind, parts[member].w, parts[member].l) for member in members}
    if len(sizes) != 1:
        raise LayoutError(f"group {name}: its devices differ in kind or unit size")
    kind, w, l = sizes.pop()
    ring_net = devices.KINDS[kind].body
    for member in members:
        if parts[member].nets[3] != ring_net:
            raise LayoutError(f"group {name}: the body of {member} must be {ring_net}, not {parts[member].nets[3]}")

    if "pair" in spec:
        if len(members) != 2:
            raise LayoutError(f"group {name}: a pair needs two devices, not {len(members)}")
        first, second = (parts[member] for member in members)
        if first.units != second.units:
            raise LayoutError(f"group {name}: the two sides have {first.units} and {second.units} units")
        nets = {f"{word}_{side}": part.nets[index] for side, part in (("a", first), ("b", second))
                for index, word in enumerate(("drain", "gate", "source"))}
        return common_centroid_pair(cache=cache, device=kind, w=w, l=l, fingers=first.units, order=spec["order"],
                                    ring_net=ring_net, **nets)

    letters = spec["row"]
    pattern = spec["pattern"]
    for letter, member in letters.items():
        if pattern.count(letter) != parts[member].units:
            raise LayoutError(f"group {name}: the pattern holds {pattern.count(letter)} units of {member} "
                              f"({letter}), the schematic {parts[member].units}")
    nets = {letter: dict(zip("dgs", parts[member].nets)) for letter, member in letters.items()}
    return device_row(cache=cache, device=kind, w=w, l=l, pattern=pattern, nets=nets, ring_net=ring_net,
                      dummies=spec["dummies"], pairs=spec.get("pairs", ()))


def unit_size(name, members, parts, what="mirror"):
    """The one kind and unit size of a set of transistors, with their body checked."""
    for member in members:
        if parts[member].kind not in devices.TRANSISTORS:
            raise LayoutError(f"group {name}: {member} is a {parts[member].kind}, and a {what} draws transistors")
    sizes = {(parts[member].kind, parts[member].w, parts[member].l) for member in members}
    if len(sizes) != 1:
        raise LayoutError(f"group {name}: {', '.join(members)} differ in kind or unit size")
    kind, w, l = sizes.pop()
    for member in members:
        if parts[member].nets[3] != devices.KINDS[kind].body:
            raise LayoutError(f"group {name}: the body of {member} must be {devices.KINDS[kind].body}, "
                              f"not {parts[member].nets[3]}")
    return kind, w, l


def cascoded(name, units, cascode, parts, group, drawer):
    """Kind, sizes and net tables of a group of units and their cascodes, letter by letter.

    group names the group in a refusal ("a mirror"), drawer the primitive ("mirror").
    """
    if not cascode or set(cascode) != set(units):
        raise LayoutError(f"group {name}: {group} needs a cascode for each of its letters {', '.join(units)}")
    kind, w, l = unit_size(name, list(units.values()), parts, drawer)
    cascode_kind, cascode_w, cascode_l = unit_size(name, list(cascode.values()), parts, drawer)
    if cascode_kind != kind:
        raise LayoutError(f"group {name}: the units are {kind} and their cascodes {cascode_kind}")
    nets = {letter: dict(zip("dgs", parts[member].nets)) for letter, member in units.items()}
    cascode_nets = {letter: dict(zip("dgs", parts[member].nets)) for letter, member in cascode.items()}
    return dict(device=kind, w=w, l=l, cascode_w=cascode_w, cascode_l=cascode_l, nets=nets,
                cascode_nets=cascode_nets, ring_net=devices.KINDS[kind].body)


def draw_mirror(name, spec, parts, cache):
    mirror, cascode = spec["mirror"], spec.get("cascode")
    sizes = cascoded(name, mirror, cascode, parts, "a mirror", "mirror")
    pattern = spec["pattern"]
    for letter in mirror:
        for member in (mirror[letter], cascode[letter]):
            if pattern.count(letter) != parts[member].units:
                raise LayoutError(f"group {name}: the pattern holds {pattern.count(letter)} units of {member} "
                                  f"({letter}), the schematic {parts[member].units}")
    return cascode_mirror(cache=cache, pattern=pattern, pairs=spec.get("pairs", ()), **sizes)


def draw_array(name, spec, parts, cache):
    sources, cascode = spec["array"], spec.get("cascode")
    sizes = cascoded(name, sources, cascode, parts, "an array", "unit array")
    if "rows" not in spec:
        raise LayoutError(f"group {name}: an array needs rows, its number of active rows")

    # Each letter takes its unit count from the schematic's m, and its cascode must have as many
    units = {}
    for letter, member in sources.items():
        units[letter] = parts[member].units
        if parts[cascode[letter]].units != units[letter]:
            raise LayoutError(f"group {name}: cascode {cascode[letter]} has {parts[cascode[letter]].units} units "
                              f"and {member} ({letter}) {units[letter]}")
    try:
        return unit_current_array(cache=cache, units=units, rows=spec["rows"], **sizes)
    except LayoutError as error:
        raise LayoutError(f"group {name}: {error}") from None


def draw_capacitor(name, member, part, cache):
    if part.kind != CAPACITOR_KIND:
        raise LayoutError(f"group {name}: {member} is a {part.kind}, and a capacitor group draws a {CAPACITOR_KIND}")
    if part.units != 1:
        raise LayoutError(f"group {name}: {member} has {part.units} units, and a capacitor group draws one")
    if part.nets[0] == part.nets[1]:
        raise LayoutError(f"group {name}: both plates of {member} are on {part.nets[0]}")

    # Draw the plates on the cell's own nets, and leave their nets to the parent's stubs
    return mim_capacitor(cache=cache, w=part.w, l=part.l, **dict(zip(PLATES, PLATES)))


def draw_cell(name, member, part, cache):
    if part.kind != "cell":
        raise LayoutError(f"group {name}: {member} is a {part.kind}, and a cell group places a cell")
    child = cell_layout(part.cell, cache)
    if len(child.ports) != len(part.nets):
        raise LayoutError(f"group {name}: {member} joins {len(part.nets)} nets, and cell {child.cell} has "
                          f"{len(child.ports)} ports ({' '.join(child.ports)})")
    return child


def matched_order(name, spec, parts):
    """The pattern of a ladder whose resistors are matched pairs, from their segment counts.

    matched lists the pairs as two letters each (side p, side n) from the axis
    outwards, centre names a resistor on their common centroid, and rows the
    number of rows.
    """
    letters = spec["ladder"]

    def count(letter):
        if letter not in letters:
            raise LayoutError(f"group {name}: {letter} is not a letter of the ladder")
        return len(segments(name, letters[letter], parts))

    pairs = []
    for pair in spec["matched"]:
        if not isinstance(pair, str) or len(pair) != 2:
            raise LayoutError(f"group {name}: matched pair {pair!r} must be two letters, side p then side n")
        pairs.append((pair[0], pair[1], count(pair[0])))
        if count(pair[1]) != pairs[-1][2]:
            raise LayoutError(f"group {name}: {letters[pair[0]]} has {pairs[-1][2]} segments and "
                              f"{letters[pair[1]]} {count(pair[1])}, so they cannot be matched")
    centre = spec.get("centre")
    listed = {letter for pair in spec["matched"] for letter in pair} | ({centre} if centre else set())
    left_out = sorted(set(letters) - listed)
    if left_out:
        raise LayoutError(f"group {name}: {', '.join(left_out)} is neither matched nor the centre")
    try:
        return matched_pattern(pairs, spec["rows"], None if centre is None else (centre, count(centre)))
    except LayoutError as error:
        raise LayoutError(f"group {name}: {error}") from None


def draw_ladder(name, spec, parts, cache):
    if not spec["ladder"]:
        raise LayoutError(f"group {name}: the ladder names no resistor")
    pattern = matched_order(name, spec, parts) if "matched" in spec else spec["pattern"]
    if not isinstance(pattern, str):
        raise LayoutError(f"group {name}: the pattern {pattern!r} must be a string of segment letters")
    ring_net = devices.KINDS[LADDER_KIND].body
    resistors = {}
    sizes = set()
    for letter, prefix in spec["ladder"].items():
        chain = segments(name, prefix, parts)
        for segment in chain:
            part = parts[segment]
            if part.kind != LADDER_KIND:
                raise LayoutError(f"group {name}: {segment} is a {part.kind}, and a ladder draws {LADDER_KIND} "
                                  f"segments")
            if part.units != 1:
                raise LayoutError(f"group {name}: {segment} has {part.units} units, and a ladder draws one for "
                                  f"each segment")
            if part.nets[2] != ring_net:
                raise LayoutError(f"group {name}: the body of {segment} must be {ring_net}, not {part.nets[2]}")
            sizes.add((part.w, part.l))

        # Check the series chain, whose inner nodes the ladder keeps to itself
        for before, after in zip(chain, chain[1:]):
            node = parts[before].nets[1]
            if parts[after].nets[0] != node:
                raise LayoutError(f"group {name}: {before} ends on {node} and {after} starts on "
                                  f"{parts[after].nets[0]}, so {prefix} is no series chain")
            others = sorted(part for part, device in parts.items()
                            if node in device.nets and part not in (before, after))
            if others:
                raise LayoutError(f"group {name}: node {node} between {before} and {after} also meets "
                                  f"{', '.join(others)}, and a ladder brings out only the ends of {prefix}")
        if pattern.count(letter) != len(chain):
            raise LayoutError(f"group {name}: the pattern holds {pattern.count(letter)} units of {prefix} ({letter}), "
                              f"the schematic {len(chain)} segments")
        resistors[letter] = (parts[chain[0]].nets[0], parts[chain[-1]].nets[1])
    if len(sizes) != 1:
        listed = ", ".join(f"{w:g} x {l:g}" for w, l in sorted(sizes))
        raise LayoutError(f"group {name}: its segments differ in size ({listed} um)")
    width, length = sizes.pop()
    return resistor_ladder(cache=cache, width=width, length=length, pattern=pattern, resistors=resistors,
                           ring_net=ring_net, dummies=spec["dummies"])


# Cells being built, innermost last, to refuse a cell that places itself
BUILDING = []


def layout_tables(folder):
    """The tables of a cell's layout.py, imported from its path."""
    path = pathlib.Path(folder) / "layout.py"
    spec = importlib.util.spec_from_file_location(f"lufoc_layout_{path.parent.name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    tables = MIRRORED_TABLES if hasattr(module, "ROWS") else TABLES
    missing = [table for table in tables if not hasattr(module, table)]
    if missing:
        raise LayoutError(f"{path} has no {', '.join(missing)}")
    cell = getattr(module, "CELL", path.parent.name)
    if cell != path.parent.name:
        raise LayoutError(f"{path} draws {cell}, not {path.parent.name}")
    return tables is MIRRORED_TABLES, [getattr(module, table) for table in tables]


def cell_layout(folder, cache):
    """The assembled cell of a cell folder, built once from its own tables."""
    folder = pathlib.Path(folder)
    name = folder.name

    def draw():
        if name in BUILDING:
            raise LayoutError(f"cell {name} places itself, through {' > '.join(BUILDING)}")
        BUILDING.append(name)
        try:
            mirror, tables = layout_tables(folder)
            drawer = build_mirrored if mirror else build
            return drawer(name, folder / "schematic.spice.j2", folder / "sizes.toml", *tables, cache)
        finally:
            BUILDING.pop()
    return magic.cached(name, draw)


@dataclasses.dataclass
class Stub:
    net: str
    rect: Rect
    side: str
    via: tuple | None = None   # centre of the via2 onto a metal-3 port, at the port's outer end


def stack(cells, names):
    """Heights of the groups of one column, top first, each below the last with its gap."""
    heights = []
    top = 0.0
    for index, name in enumerate(names):
        if index:
            top -= gap(cells[names[index - 1]], cells[name])
        heights.append(top - footprint(cells[name])[1])
        top = heights[-1]
    return heights


def orientation(cell, side):
    """A group faces the channel with its ports: a primitive's right edge, an assembled cell's top edge."""
    if turned(cell):
        return "90" if side == "left" else "270"
    return "N" if side == "left" else "FN"


def placement(cell, name, side, edge, bottom):
    """An instance of cell whose box starts at bottom and touches the channel's edge from side."""
    turn = orientation(cell, side)
    box = magic.transform(cell.bbox, 0, 0, turn)
    x = edge - box.x1 if side == "left" else edge - box.x0
    return magic.Instance(cell, name, magic.snap(x), magic.snap(bottom - box.y0), turn)


def assemble(name, cells, left, right, trunks, ports, nets=None):
    """Place the groups of left and right, top first, either side of one trunk for each shared net.

    Every group's ports face the channel, and each of its nets runs on metal 2
    to its trunk. ports maps the nets that leave the cell to their direction
    and use; their trunks run up to the cell's top edge, where the ports are.
    nets maps a group's own port nets to the cell's, for a group drawn with
    nets of its own.
    """
    nets = nets or {}
    placed = list(left) + list(right)
    missing = sorted(set(cells) - set(placed))
    twice = sorted({group for group in placed if placed.count(group) > 1})
    unknown = sorted(set(placed) - set(cells))
    if missing or twice or unknown:
        raise LayoutError(f"{name}: column tables leave out {missing}, repeat {twice}, or name unknown groups {unknown}")
    strays = sorted(set(nets) - set(cells))
    if strays:
        raise LayoutError(f"{name}: the net table names unknown groups {strays}")

    # Nets that meet more than one group, or leave the cell, get a trunk
    count = {}
    for group in placed:
        for net in {nets.get(group, {}).get(own, own) for own in cells[group].ports}:
            count[net] = count.get(net, 0) + 1
    needed = {net for net, number in count.items() if number > 1} | set(ports)
    unlisted = sorted(needed - set(trunks))
    if unlisted:
        raise LayoutError(f"{name}: the trunk table has no place for {', '.join(unlisted)}")
    order = [net for net in trunks if net in needed]
    if not order:
        raise LayoutError(f"{name}: no net joins two groups or leaves the cell, so there is nothing to assemble")
    left_edge = -CHANNEL_GAP
    xs = {net: TRUNK_WIDTH / 2 + index * TRUNK_PITCH for index, net in enumerate(order)}
    right_edge = magic.snap(xs[order[-1]] + TRUNK_WIDTH / 2 + CHANNEL_GAP)

    # Left column, each group's channel side on the left edge of the channel
    instances = {}
    for group, bottom in zip(left, stack(cells, left)):
        instances[group] = placement(cells[group], group, "left", left_edge, bottom)

    # Right column, turned the other way so that its ports face the channel too
    bottoms = dict(zip(right, stack(cells, right)))
    for group in right:
        instances[group] = placement(cells[group], group, "right", right_edge, bottoms[group])

    # A net whose stub from the right would cross one from the left gets a second trunk at the far side
    split = {}
    while True:
        stubs = [stub for group in left
                 for stub in group_stubs(instances[group], needed, xs, "left", nets.get(group, {}))]
        stubs += [stub for group in right
                  for stub in group_stubs(instances[group], needed, {**xs, **split}, "right", nets.get(group, {}))]
        crossed = {}
        for one in stubs:
            if one.side == "right":
                for other in stubs:
                    if other.side == "left" and clash(one, other):
                        crossed[one.net] = crossed.get(one.net, 0) + 1
        if not crossed:
            break
        worst = max(sorted(crossed), key=lambda net: crossed[net])
        far = max([*xs.values(), *split.values()])
        split[worst] = magic.snap(far + TRUNK_PITCH)
        right_edge = magic.snap(split[worst] + TRUNK_WIDTH / 2 + CHANNEL_GAP)
        for group in right:
            instances[group] = placement(cells[group], group, "right", right_edge, bottoms[group])
    cell = magic.Drawing()
    for group in placed:
        item = instances[group]
        instances[group] = cell.instance(item.cell, group, item.x, item.y, item.orientation)

    cell.comment("Stubs to the trunks")
    columns = {net: [xs[net]] + ([split[net]] if net in split else []) for net in order}
    reach = {x: [] for xs_of_net in columns.values() for x in xs_of_net}
    for stub in stubs:
        x = split.get(stub.net, xs[stub.net]) if stub.side == "right" else xs[stub.net]
        cell.rect("met2", stub.rect)
        if stub.via is not None:
            cell.via("met2", "met3", x=stub.via[0], y=stub.via[1])
        y = (stub.rect.y0 + stub.rect.y1) / 2
        cell.via("met2", "met3", x=x, y=y)
        reach[x].append(y)

    # Join each pair of trunks of one net with a metal-2 jumper where no stub runs
    jumpers = []
    low = min(stub.rect.y0 for stub in stubs)
    high = max(stub.rect.y1 for stub in stubs)

    # Try the heights among the stubs first, then those above and below them
    heights = [magic.snap(low + step * SHIFT_STEP) for step in range(int((high - low) / SHIFT_STEP) + 1)]
    for step in range(1, int(JUMPER_REACH / SHIFT_STEP) + 1):
        heights += [magic.snap(high + step * SHIFT_STEP), magic.snap(low - step * SHIFT_STEP)]
    for net, far in split.items():
        near = xs[net]
        for y in heights:
            jumper = Stub(net, Rect(near - VIA2_PAD / 2, y - VIA2_PAD / 2, far + VIA2_PAD / 2, y + VIA2_PAD / 2), "jumper")
            if not any(clash(jumper, other) for other in stubs + jumpers):
                break
        else:
            raise LayoutError(f"{name}: no height is free for the jumper of {net}")
        jumpers.append(jumper)
        cell.rect("met2", jumper.rect)
        for x in (near, far):
            cell.via("met2", "met3", x=x, y=y)
            reach[x].append(y)

    # Span each trunk over its vias
    spans = {}
    for net in order:
        for x in columns[net]:
            if not reach[x]:
                raise LayoutError(f"{name}: trunk {net} meets no group")
            low, high = min(reach[x]), max(reach[x])
            if high - low < TRUNK_MINIMUM:
                middle = (low + high) / 2
                low, high = middle - TRUNK_MINIMUM / 2, middle + TRUNK_MINIMUM / 2
            spans[net, x] = Rect(x - TRUNK_WIDTH / 2, low - VIA2_PAD / 2, x + TRUNK_WIDTH / 2, high + VIA2_PAD / 2)

    # Run the near trunk of each port net up to the top edge, which the port ends
    inside = [span for (net, x), span in spans.items() if net not in ports or x != xs[net]]
    top = magic.snap_up(magic.bounding([cell.extent(), *inside]).y1 + PORT_MARGIN)
    ends = {}
    for net in ports:
        trunk = spans[net, xs[net]]
        spans[net, xs[net]] = Rect(trunk.x0, trunk.y0, trunk.x1, top)
        ends[net] = Rect(trunk.x0, top - PORT_LENGTH, trunk.x1, top)
    cell.comment("Trunks")
    for trunk in spans.values():
        cell.rect("met3", trunk)

    labels = {net: [spans[net, xs[net]]] for net in order if net not in ports}
    trunks = {net: columns[net] for net in order}
    return finished(name, cell, ports, {net: [end] for net, end in ends.items()}, labels, trunks, instances,
                    [cells[group] for group in placed], nets)


def finished(name, cell, ports, ends, labels, trunks, instances, groups, nets, **info):
    """The assembled cell of a drawing, moved so that its box starts at the origin.

    ends holds the port rectangles of each port net, labelled in the port
    table's order, and labels the trunks of the other nets, which are named at
    their top end too, since a capacitor or a placed cell carries only its own
    net names. The label sits on a square at the trunk's end, because GDS keeps
    only its centre, which must be on the grid.
    """
    box = cell.extent()
    moved = magic.Cell(name)
    moved.extend(cell.moved(-box.x0, -box.y0))
    for net, (direction, use) in ports.items():
        for end in ends[net]:
            moved.add_port(net, "met3", end.move(-box.x0, -box.y0), direction, use)
    for net, spans in labels.items():
        for trunk in spans:
            trunk = trunk.move(-box.x0, -box.y0)
            moved.label(net, "met3", Rect(trunk.x0, trunk.y1 - PORT_LENGTH, trunk.x1, trunk.y1))
    kinds = set()
    for group in groups:
        kinds |= set(ring_kinds(group))
    moved.info.update(groups={group: magic.Instance(item.cell, item.name, magic.snap(item.x - box.x0),
                                                    magic.snap(item.y - box.y0), item.orientation)
                              for group, item in instances.items()},
                      trunks={net: [magic.snap(x - box.x0) for x in xs] for net, xs in trunks.items()},
                      order=list(trunks), nets=nets, port_edge="top", ring_kinds=frozenset(kinds),
                      **{key: magic.snap(value - box.x0) if key == "axis" else value for key, value in info.items()})
    return moved.finish(Rect(0.0, 0.0, box.width, box.height))


def group_stubs(instance, needed, xs, side, nets):
    """One metal-2 stub for each net of a placed group that has a trunk.

    A metal-2 port is joined where it lies. A metal-3 port, the end of a
    placed cell's trunk, gets a via2 at its outer end.
    """
    found = []
    for own in instance.nets:
        net = nets.get(own, own)
        if net not in needed:
            continue
        port = instance.ports(own)[0]
        rect, x = port.rect, xs[net]
        if port.layer == "met2":
            if side == "left":
                found.append(Stub(net, Rect(rect.x0, rect.y0, x + VIA2_PAD / 2, rect.y1), side))
            else:
                found.append(Stub(net, Rect(x - VIA2_PAD / 2, rect.y0, rect.x1, rect.y1), side))
        elif port.layer == "met3":
            y0 = magic.snap(rect.center[1] - VIA2_PAD / 2)
            if side == "left":
                stub = Rect(rect.x1 - VIA2_PAD, y0, x + VIA2_PAD / 2, y0 + VIA2_PAD)
                via = (rect.x1 - VIA2_PAD / 2, y0 + VIA2_PAD / 2)
            else:
                stub = Rect(x - VIA2_PAD / 2, y0, rect.x0 + VIA2_PAD, y0 + VIA2_PAD)
                via = (rect.x0 + VIA2_PAD / 2, y0 + VIA2_PAD / 2)
            found.append(Stub(net, stub, side, via))
        else:
            raise LayoutError(f"{instance.name}: port {own} is on {port.layer}, and a stub joins metal 2 or metal 3")
    return found


def clash(one, other):
    """Two stubs closer than the metal-2 spacing.

    Two stubs of one net clash too unless they lie at exactly one height,
    because their vias or a notch between them would break the spacing rules.
    """
    apart = max(other.rect.x0 - one.rect.x1, one.rect.x0 - other.rect.x1,
                other.rect.y0 - one.rect.y1, one.rect.y0 - other.rect.y1)
    near = apart < MET2_SPACING - 1e-6
    if one.net != other.net:
        return near
    return near and abs(one.rect.y0 - other.rect.y0) > 1e-6


def drawn_groups(cell_name, schematic, sizes, groups, ports, cache):
    """The parts of the schematic and a cell for each group, with the port order checked."""
    order = subckt_ports(schematic, sizes)
    if order != list(ports):
        raise LayoutError(f"{cell_name}: the port table lists {' '.join(ports)}, and the schematic's subcircuit "
                          f"{' '.join(order)}")
    parts = read_devices(schematic, sizes)
    cells = draw_groups(groups, parts, cache)
    for group, child in cells.items():
        box = child.bbox
        print(f"layout: {group:20s} {child.cell:40s} {box.width:7.2f} x {box.height:6.2f} um", flush=True)
    return parts, cells


def build(cell_name, schematic, sizes, groups, left, right, trunks, ports, cache):
    """The assembled cell of a layout.py's tables."""
    parts, cells = drawn_groups(cell_name, schematic, sizes, groups, ports, cache)
    return assemble(cell_name, cells, left, right, trunks, ports, group_nets(groups, parts, cells))


def build_mirrored(cell_name, schematic, sizes, groups, rows, centre, trunks, ports, cache):
    """The mirrored cell of a layout.py's tables."""
    parts, cells = drawn_groups(cell_name, schematic, sizes, groups, ports, cache)
    return mirrored(cell_name, cells, rows, centre, trunks, ports, group_nets(groups, parts, cells))


def main(cell_name, folder, groups, left, right, trunks, ports, argv=None):
    """The command line of a cell's layout.py: draw the cell and write its GDS."""
    return run_main(cell_name, folder, lambda sizes, cache: build(
        cell_name, pathlib.Path(folder) / "schematic.spice.j2", sizes, groups, left, right, trunks, ports, cache),
        argv)


def main_mirrored(cell_name, folder, groups, rows, centre, trunks, ports, argv=None):
    """The command line of a mirrored cell's layout.py."""
    return run_main(cell_name, folder, lambda sizes, cache: build_mirrored(
        cell_name, pathlib.Path(folder) / "schematic.spice.j2", sizes, groups, rows, centre, trunks, ports, cache),
        argv)


def run_main(cell_name, folder, draw, argv=None):
    folder = pathlib.Path(folder)
    root = folder.parents[1]
    parser = argparse.ArgumentParser(description=f"Draw {cell_name} and write its GDS.")
    parser.add_argument("output", type=pathlib.Path, help="GDS file to write")
    parser.add_argument("--sizes", type=pathlib.Path, default=folder / "sizes.toml", help="device sizes")
    parser.add_argument("--work", type=pathlib.Path, default=root / "build" / "magic" / cell_name,
                        help="Magic's work folder")
    arguments = parser.parse_args(argv)
    try:
        cell = draw(arguments.sizes, root / "build" / "devices")
        box = cell.bbox
        print(f"layout: {cell_name} is {box.width:.2f} x {box.height:.2f} um, {box.width * box.height:.0f} um2; "
              f"building in {arguments.work}", flush=True)
        result = magic.run(cell, arguments.work)
    except (LayoutError, magic.MagicError, netlist.NetlistError) as error:
        print(f"layout: error: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(result.gds, arguments.output)
    print(f"layout: wrote {arguments.output}", flush=True)
    return 0


# Mirrored cells: side p left of a channel on the vertical axis, side n right of it as its mirror
# image, and groups of both sides on the axis, with the channel's trunks passing over them

MIRRORED_TABLES = ("GROUPS", "ROWS", "CENTRE", "TRUNKS", "PORTS")
MET3_SPACING = magic.METALS["met3"].spacing
BAND_PITCH = VIA2_PAD + MET2_SPACING      # of the metal-2 jogs above a cell placed on the axis
BAND_MARGIN = 1.0                         # from the jogs to the groups above and below them
SLACK = 1e-6
CHANNEL_LIMIT = 200.0                    # from the axis to the outermost trunk

# A mirror image about the vertical axis of each orientation that the left side uses
MIRRORED = {"N": "FN", "90": "90h"}


@dataclasses.dataclass(frozen=True)
class Slot:
    net: str
    x: float
    side: str     # left, right or centre


def trunk_slots(name, centre, trunks, blocked=()):
    """Every trunk of the channel: singles nearest the axis, then pairs and twins outwards.

    An entry of trunks is a pair (net of side p, net of side n), which puts the
    two nets at equal distance left and right of the axis, a net, which gets a
    trunk on each side, or None, an empty slot. The singles of centre take the
    innermost slots, alternately left and right. Slots whose position left or
    right of the axis falls within an interval of blocked are passed over.
    """
    def free(x):
        return not any(low < x < high or low < -x < high for low, high in blocked)

    positions = (magic.snap((index + 0.5) * TRUNK_PITCH) for index in range(round(CHANNEL_LIMIT / TRUNK_PITCH)))
    usable = (x for x in positions if free(x))

    def take():
        found = next(usable, None)
        if found is None:
            raise LayoutError(f"{name}: no room for the trunks within {CHANNEL_LIMIT:g} um of the axis, clear of "
                              f"the metal 3 of the groups on it")
        return found

    slots = []
    x = None
    for index, net in enumerate(centre):
        if index % 2 == 0:
            x = take()
        slots.append(Slot(net, -x if index % 2 == 0 else x, "centre"))
    for entry in trunks:
        x = take()
        if entry is None:
            continue
        if isinstance(entry, str):
            left, right = entry, entry
        elif isinstance(entry, (tuple, list)) and len(entry) == 2 and all(isinstance(net, str) for net in entry):
            left, right = entry
            if left == right:
                raise LayoutError(f"{name}: the pair {left}, {right} names one net twice; write it as one net")
        else:
            raise LayoutError(f"{name}: trunk entry {entry!r} must be a net, a pair of nets or None")
        slots += [Slot(left, -x, "left"), Slot(right, x, "right")]
    nets = [slot.net for slot in slots]
    for net in nets:
        magic.net_word(net)
    entries = list(centre) + [net for entry in trunks if entry is not None
                              for net in ([entry] if isinstance(entry, str) else entry)]
    twice = sorted({net for net in entries if entries.count(net) > 1})
    if twice:
        raise LayoutError(f"{name}: the trunk tables name {', '.join(twice)} twice")

    # A single never lies beside only one trunk of a pair
    if centre and trunks and trunks[0] is not None and not isinstance(trunks[0], str):
        raise LayoutError(f"{name}: the pair {trunks[0][0]}, {trunks[0][1]} lies beside the singles on the axis, "
                          f"each trunk beside a different net; put a net with a trunk on each side between them")
    return slots


def shapes_on(cell, layer, known=None):
    """The rectangles of a library cell on one layer, in its own frame, through the cells it places."""
    known = {} if known is None else known
    key = (cell.cell, layer)
    if key not in known:
        found = []
        for operation in cell.operations:
            if operation[0] == "paint" and operation[1] == layer:
                found.append(operation[2])
            elif operation[0] == "via" and layer in operation[2]:
                found.append(operation[2][layer])
            elif operation[0] == "place" and operation[1] in cell.children:
                child = cell.children[operation[1]]
                found += [magic.transform(rect, operation[3], operation[4], operation[5])
                          for rect in shapes_on(child, layer, known)]
        known[key] = found
    return known[key]


def rails_of(cell):
    """The metal-2 rail pieces of a primitive, by net, where a trunk from above may land."""
    rails = cell.info.get("pieces", cell.info.get("rails"))
    if rails is None:
        raise LayoutError(f"{cell.cell} records no rails, so a trunk cannot land on it")
    return rails


def axis_of(cell):
    """The vertical axis of a group drawn on the channel, in its own frame."""
    if "axis" in cell.info:
        return cell.info["axis"]
    box = cell.bbox
    return (box.x0 + box.x1) / 2


def side_columns(entry):
    """The columns of one side of a row, from the channel outwards, each a stack of groups, top first.

    A side is a group, None, or a list of columns side by side, where a column
    is a group or a list of groups one above the other. Groups further out
    reach the channel with stubs over the groups nearer it.
    """
    if entry is None:
        return []
    if isinstance(entry, str):
        return [[entry]]
    if isinstance(entry, (tuple, list)) and entry:
        columns = []
        for column in entry:
            if isinstance(column, str):
                columns.append([column])
            elif isinstance(column, (tuple, list)) and column and all(isinstance(group, str) for group in column):
                columns.append(list(column))
            else:
                raise LayoutError(f"a column of a row's side must be a group or a list of groups, not {column!r}")
        return columns
    raise LayoutError(f"a side of a row must be a group, None or a list of columns, not {entry!r}")


def row_members(row):
    """The groups of one row of ROWS, with the side each takes: left, right or axis."""
    if isinstance(row, str):
        return [(row, "axis")]
    if isinstance(row, (tuple, list)) and len(row) == 2:
        return [(group, side) for entry, side in zip(row, ("left", "right"))
                for column in side_columns(entry) for group in column]
    raise LayoutError(f"a row must be a group on the axis or a pair (left side, right side), not {row!r}")


def side_layout(cells, entry):
    """Where each group of one side of a row goes: (group, distance of its channel edge from the
    side's channel edge, depth of its top below the row's top); and the side's height."""
    placed = []
    height = 0.0
    edge = 0.0
    previous = []
    for column in side_columns(entry):
        if previous:
            edge += max(footprint(cells[group])[0] for group in previous) + max(
                gap(cells[one], cells[other]) for one in previous for other in column)
        depth = 0.0
        for index, group in enumerate(column):
            if index:
                depth += gap(cells[column[index - 1]], cells[group])
            placed.append((group, magic.snap(edge), magic.snap(depth)))
            depth += footprint(cells[group])[1]
        height = max(height, depth)
        previous = column
    return placed, height


def mirrored(name, cells, rows, centre, trunks, ports, nets=None):
    """Place the rows of a differential cell, top first, as two mirror images about its vertical axis.

    rows holds, top first, either a group drawn on the axis, over which the
    trunks pass and land on its metal-2 rails, or a pair (left, right) of
    groups facing the channel from either side, the right one turned as the
    mirror image of the left. A cell of the project on the axis takes the last
    row, and the trunks reach its ports on its top edge through a band of
    metal-2 jogs. Ports leave at the top edge, as in assemble().
    """
    nets = nets or {}
    placed = [(group, side) for row in rows for group, side in row_members(row)]
    groups = [group for group, _ in placed]
    missing = sorted(set(cells) - set(groups))
    twice = sorted({group for group in groups if groups.count(group) > 1})
    unknown = sorted(set(groups) - set(cells))
    if missing or twice or unknown:
        raise LayoutError(f"{name}: the rows leave out {missing}, repeat {twice}, or name unknown groups {unknown}")
    on_axis = [group for group, side in placed if side == "axis"]
    assembled = [group for group in on_axis if turned(cells[group])]
    if assembled and (len(assembled) > 1 or rows[-1] != assembled[0]):
        raise LayoutError(f"{name}: a cell on the axis ({', '.join(assembled)}) takes the last row, and only one may")

    # Nets that meet more than one group, or leave the cell, get trunks
    def own_nets(group):
        return {nets.get(group, {}).get(own, own) for own in cells[group].ports}
    count = {}
    for group in groups:
        for net in own_nets(group):
            count[net] = count.get(net, 0) + 1
    needed = {net for net, number in count.items() if number > 1} | set(ports)
    # Keep the trunks off the metal 3 of every group that they pass over
    known = {}
    blocked = []
    reach_out = MET3_SPACING + TRUNK_WIDTH / 2
    for group in on_axis:
        if group not in assembled:
            axis = axis_of(cells[group])
            for rect in shapes_on(cells[group], "met3", known):
                blocked += [(rect.x0 - axis - reach_out, rect.x1 - axis + reach_out),
                            (axis - rect.x1 - reach_out, axis - rect.x0 + reach_out)]
    slots = trunk_slots(name, centre, trunks, blocked)
    listed = {slot.net for slot in slots}
    unlisted = sorted(needed - listed)
    if unlisted:
        raise LayoutError(f"{name}: the trunk tables have no place for {', '.join(unlisted)}")
    slots = [slot for slot in slots if slot.net in needed]
    if not slots:
        raise LayoutError(f"{name}: no net joins two groups or leaves the cell, so there is nothing to assemble")
    half = max(abs(slot.x) for slot in slots) + TRUNK_WIDTH / 2
    reach = {"left": {}, "right": {}}
    for slot in slots:
        for side in ("left", "right"):
            if slot.side in (side, "centre"):
                reach[side][slot.net] = slot.x

    # Heights of the rows, top first; the cell on the axis leaves room for its band of jogs
    band = plan_band(name, cells[assembled[0]], nets.get(assembled[0], {}), slots) if assembled else None
    tops = []
    top = 0.0
    for index, row in enumerate(rows):
        members = [cells[group] for group, _ in row_members(row)]
        if index:
            above = [cells[group] for group, _ in row_members(rows[index - 1])]
            space = max(gap(one, other) for one in above for other in members)
            if band is not None and row == assembled[0]:
                space = max(space, band.height + 2 * BAND_MARGIN)
            top = magic.snap(top - space)
        tops.append(top)
        if isinstance(row, str):
            top -= cells[row].bbox.height
        else:
            top -= max(side_layout(cells, entry)[1] for entry in row)

    # Place each group: the left side facing the channel, the right as its image, the rest on the axis
    instances = {}
    for row, top in zip(rows, tops):
        if isinstance(row, str):
            cell = cells[row]
            instances[row] = magic.Instance(cell, row, magic.snap(-axis_of(cell)), magic.snap(top - cell.bbox.y1),
                                            "N")
            continue
        for entry, side in zip(row, ("left", "right")):
            for group, offset, depth in side_layout(cells, entry)[0]:
                cell = cells[group]
                bottom = top - depth - footprint(cell)[1]
                edge = -half - CHANNEL_GAP - offset if side == "left" else half + CHANNEL_GAP + offset
                turn = orientation(cell, "left") if side == "left" else MIRRORED[orientation(cell, "left")]
                box = magic.transform(cell.bbox, 0, 0, turn)
                x = edge - box.x1 if side == "left" else edge - box.x0
                instances[group] = magic.Instance(cell, group, magic.snap(x), magic.snap(bottom - box.y0), turn)

    cell = magic.Drawing()
    for group in groups:
        item = instances[group]
        instances[group] = cell.instance(item.cell, group, item.x, item.y, item.orientation)

    # Stubs from the groups beside the channel, each to the trunk of its net on its own side or on the axis
    reach_points = {(slot.net, slot.x): [] for slot in slots}
    stubs = []
    for group, side in placed:
        if side == "axis":
            continue
        strays = sorted((own_nets(group) & needed) - set(reach[side]))
        if strays:
            raise LayoutError(f"{name}: group {group} on the {side} reaches {', '.join(strays)}, which has no "
                              f"trunk on its side of the channel")
        stubs += group_stubs(instances[group], needed, reach[side], side, nets.get(group, {}))
    for one in stubs:
        for other in stubs:
            if one is not other and one.net != other.net and clash(one, other):
                raise LayoutError(f"{name}: the stubs of {one.net} and {other.net} meet at "
                                  f"y = {one.rect.y0:.3f} um")

    # A stub from a group further out passes over the groups nearer the channel on metal 2
    met2 = {}
    for group, side in placed:
        if side == "axis":
            continue
        instance = instances[group]
        for stub in stubs:
            if not stub.rect.touches(instance.bbox) or any(stub.rect.touches(port.rect)
                                                          for own in instance.nets
                                                          for port in instance.ports(own)
                                                          if nets.get(group, {}).get(own, own) == stub.net):
                continue
            if group not in met2:
                met2[group] = [magic.transform(rect, instance.x, instance.y, instance.orientation)
                               for rect in shapes_on(instance.cell, "met2", known)]
            for rect in met2[group]:
                if apart(stub.rect, rect) < MET2_SPACING - SLACK:
                    raise LayoutError(f"{name}: the stub of {stub.net} passes within {MET2_SPACING} um of metal 2 "
                                      f"of group {group} at ({rect.x0:.3f}, {rect.y0:.3f}) um")
    cell.comment("Stubs to the trunks")
    for stub in stubs:
        x = reach["left" if stub.side == "left" else "right"][stub.net]
        cell.rect("met2", stub.rect)
        if stub.via is not None:
            cell.via("met2", "met3", x=stub.via[0], y=stub.via[1])
        y = magic.snap((stub.rect.y0 + stub.rect.y1) / 2)
        cell.via("met2", "met3", x=x, y=y)
        reach_points[(stub.net, x)].append(y)

    # Land every trunk of a net on a rail of that net in each group on the axis
    cell.comment("Landings on the groups on the axis")
    for group in on_axis:
        if group in assembled:
            continue
        instance = instances[group]
        rails = {net: [magic.transform(rect, instance.x, instance.y, instance.orientation) for rect in found]
                 for net, found in rails_of(instance.cell).items()}
        for own in instance.nets:
            net = nets.get(group, {}).get(own, own)
            if net not in needed:
                continue
            for slot in slots:
                if slot.net != net:
                    continue
                landing = [rail for rail in rails.get(own, [])
                           if rail.x0 <= slot.x - VIA2_PAD / 2 + SLACK and rail.x1 >= slot.x + VIA2_PAD / 2 - SLACK
                           and rail.height >= VIA2_PAD - SLACK]
                if landing:
                    rail = max(landing, key=lambda rect: rect.y1)
                    y = magic.snap((rail.y0 + rail.y1) / 2)
                    cell.via("met2", "met3", x=slot.x, y=y)
                    reach_points[(net, slot.x)].append(y)
                    continue

                # A group without a rail of its ring's net is joined on its ring's top side
                ring = instance.cell.info.get("ring")
                if ring is None or own != instance.cell.info.get("ring_net"):
                    raise LayoutError(f"{name}: the trunk of {net} at x = {slot.x:.3f} um crosses no rail of "
                                      f"{own} in group {group}")
                side = magic.transform(ring.info["sides"]["top"], instance.x, instance.y, instance.orientation)
                y = magic.snap((side.y0 + side.y1) / 2)
                cell.via("met1", "met3", x=slot.x, y=y)
                reach_points[(net, slot.x)].append(y)

    # Join the trunks to the ports of a cell on the axis through a band of jogs above it
    if band is not None:
        instance = instances[assembled[0]]
        base = instance.bbox.y1 + BAND_MARGIN
        cell.comment(f"Jogs to the ports of {assembled[0]}")
        for jog in band.jogs:
            port_x = magic.snap(jog.port + instance.x)
            y = magic.snap(base + jog.track * BAND_PITCH + VIA2_PAD / 2)
            port_top = instance.bbox.y1
            if abs(port_x - jog.trunk) < SLACK:
                reach_points[(jog.net, jog.trunk)].append(port_top - PORT_LENGTH / 2)
                continue
            cell.rect("met3", Rect(port_x - TRUNK_WIDTH / 2, port_top - PORT_LENGTH, port_x + TRUNK_WIDTH / 2,
                                   y + VIA2_PAD / 2))
            cell.via("met2", "met3", x=port_x, y=y)
            cell.rect("met2", Rect(min(port_x, jog.trunk) - VIA2_PAD / 2, y - VIA2_PAD / 2,
                                   max(port_x, jog.trunk) + VIA2_PAD / 2, y + VIA2_PAD / 2))
            cell.via("met2", "met3", x=jog.trunk, y=y)
            reach_points[(jog.net, jog.trunk)].append(y)

    # Join the two trunks of every net with one on each side by a jumper above the top row
    twins = sorted({slot.net for slot in slots if slot.side == "left"}
                   & {slot.net for slot in slots if slot.side == "right"})
    highest = max(instance.bbox.y1 for instance in instances.values())
    jumpers = {}
    for index, net in enumerate(twins):
        y = magic.snap(highest + BAND_MARGIN + index * BAND_PITCH + VIA2_PAD / 2)
        xs = [slot.x for slot in slots if slot.net == net]
        cell.rect("met2", Rect(min(xs) - VIA2_PAD / 2, y - VIA2_PAD / 2, max(xs) + VIA2_PAD / 2, y + VIA2_PAD / 2))
        for x in xs:
            cell.via("met2", "met3", x=x, y=y)
            reach_points[(net, x)].append(y)
        jumpers[net] = y

    # Span each trunk over its vias; those of ports run up to the top edge
    spans = {}
    for slot in slots:
        points = reach_points[(slot.net, slot.x)]
        if not points:
            raise LayoutError(f"{name}: trunk {slot.net} at x = {slot.x:.3f} um meets no group")
        low, high = min(points), max(points)
        if high - low < TRUNK_MINIMUM:
            middle = (low + high) / 2
            low, high = middle - TRUNK_MINIMUM / 2, middle + TRUNK_MINIMUM / 2
        spans[slot] = Rect(slot.x - TRUNK_WIDTH / 2, low - VIA2_PAD / 2, slot.x + TRUNK_WIDTH / 2,
                           high + VIA2_PAD / 2)
    inside = [span for slot, span in spans.items() if slot.net not in ports]
    top = magic.snap_up(magic.bounding([cell.extent(), *inside]).y1 + PORT_MARGIN)
    ends = {}
    for slot in slots:
        if slot.net in ports:
            trunk = spans[slot]
            spans[slot] = Rect(trunk.x0, trunk.y0, trunk.x1, top)
            ends.setdefault(slot.net, []).append(Rect(trunk.x0, top - PORT_LENGTH, trunk.x1, top))

    # Check the trunks against the metal 3 of the groups that they pass over
    for group in on_axis:
        if group in assembled:
            continue
        instance = instances[group]
        for rect in shapes_on(instance.cell, "met3", known):
            rect = magic.transform(rect, instance.x, instance.y, instance.orientation)
            for slot, span in spans.items():
                if apart(span, rect) < MET3_SPACING - SLACK:
                    raise LayoutError(f"{name}: the trunk of {slot.net} passes within {MET3_SPACING} um of metal 3 "
                                      f"of group {group} at ({rect.x0:.3f}, {rect.y0:.3f}) um")
    cell.comment("Trunks")
    for span in spans.values():
        cell.rect("met3", span)

    labels = {}
    for slot in slots:
        if slot.net not in ports:
            labels.setdefault(slot.net, []).append(spans[slot])
    trunks = {net: [slot.x for slot in slots if slot.net == net] for net in unique_nets(slots)}
    return finished(name, cell, ports, ends, labels, trunks, instances, [cells[group] for group in groups], nets,
                    axis=0.0, mirrored=True)


def apart(one, other):
    """The distance between two rectangles, negative where they overlap."""
    return max(other.x0 - one.x1, one.x0 - other.x1, other.y0 - one.y1, one.y0 - other.y1)


def unique_nets(slots):
    found = []
    for slot in slots:
        if slot.net not in found:
            found.append(slot.net)
    return found


@dataclasses.dataclass(frozen=True)
class Jog:
    net: str
    trunk: float      # x of the parent's trunk
    port: float       # x of the port in the placed cell's own frame
    track: int


@dataclasses.dataclass(frozen=True)
class Band:
    jogs: tuple
    height: float


def plan_band(name, child, own_nets, slots):
    """The metal-2 jogs from the trunks down to the ports on a cell's top edge, one track each.

    A trunk ends on its jog, and a riser climbs from the port to it, so a
    trunk that lies over another net's riser must take a higher track.
    """
    axis = axis_of(child)
    to_parent = {own: own_nets.get(own, own) for own in child.ports}
    jogs = []
    for own, net in to_parent.items():
        trunks = [slot.x for slot in slots if slot.net == net]
        if not trunks:
            continue
        ports = [(port.rect.x0 + port.rect.x1) / 2 for port in child.ports[own]]
        for x in trunks:
            jogs.append((net, x, min(ports, key=lambda port: abs(port - axis - x))))

    # Order the nets by the trunks that stand over risers of other nets
    above = {net: set() for net, _, _ in jogs}
    for net, trunk, _ in jogs:
        for other, _, port in jogs:
            if other != net and abs(trunk - (port - axis)) < TRUNK_PITCH - SLACK:
                above[net].add(other)
    order = []
    while above:
        ready = sorted(net for net, lower in above.items() if not lower - set(order))
        if not ready:
            raise LayoutError(f"{name}: the trunks of {', '.join(sorted(above))} stand over each other's "
                              f"risers, so no order of jogs reaches the ports of {child.cell}")
        order += ready
        for net in ready:
            del above[net]
    tracks = {net: index for index, net in enumerate(order)}
    planned = tuple(Jog(net, trunk, port, tracks[net]) for net, trunk, port in jogs)
    return Band(planned, len(order) * BAND_PITCH)
