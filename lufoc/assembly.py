"""Cell assembly: groups in two columns either side of a channel of metal-3 trunks"""

import argparse
import dataclasses
import importlib.util
import pathlib
import re
import shutil
import sys

from lufoc import devices, magic, netlist
from lufoc.magic import LayoutError, Rect
from lufoc.primitives import common_centroid_pair, device_row
from lufoc.primitives.cascode_mirror import cascode_mirror
from lufoc.primitives.mim_capacitor import mim_capacitor
from lufoc.primitives.resistor_ladder import resistor_ladder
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


def draw_ladder(name, spec, parts, cache):
    pattern = spec["pattern"]
    if not isinstance(pattern, str):
        raise LayoutError(f"group {name}: the pattern {pattern!r} must be a string of segment letters")
    if not spec["ladder"]:
        raise LayoutError(f"group {name}: the ladder names no resistor")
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
    missing = [table for table in TABLES if not hasattr(module, table)]
    if missing:
        raise LayoutError(f"{path} has no {', '.join(missing)}")
    cell = getattr(module, "CELL", path.parent.name)
    if cell != path.parent.name:
        raise LayoutError(f"{path} draws {cell}, not {path.parent.name}")
    return [getattr(module, table) for table in TABLES]


def cell_layout(folder, cache):
    """The assembled cell of a cell folder, built once from its own tables."""
    folder = pathlib.Path(folder)
    name = folder.name

    def draw():
        if name in BUILDING:
            raise LayoutError(f"cell {name} places itself, through {' > '.join(BUILDING)}")
        BUILDING.append(name)
        try:
            return build(name, folder / "schematic.spice.j2", folder / "sizes.toml", *layout_tables(folder), cache)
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

    # Move the cell so that its box starts at the origin, and label its ports in their order
    box = cell.extent()
    moved = magic.Cell(name)
    moved.extend(cell.moved(-box.x0, -box.y0))
    for net, (direction, use) in ports.items():
        moved.add_port(net, "met3", ends[net].move(-box.x0, -box.y0), direction, use)

    # Name the other trunks too, since a capacitor or a placed cell carries only its own net names. The
    # label sits on a square at the trunk's end, because GDS keeps only its centre, which must be on the grid.
    for net in order:
        if net not in ports:
            trunk = spans[net, xs[net]].move(-box.x0, -box.y0)
            moved.label(net, "met3", Rect(trunk.x0, trunk.y1 - PORT_LENGTH, trunk.x1, trunk.y1))
    kinds = set()
    for group in placed:
        kinds |= set(ring_kinds(cells[group]))
    moved.info.update(groups={group: magic.Instance(item.cell, item.name, magic.snap(item.x - box.x0),
                                                    magic.snap(item.y - box.y0), item.orientation)
                              for group, item in instances.items()},
                      trunks={net: [magic.snap(x - box.x0) for x in columns[net]] for net in order}, order=order,
                      nets=nets, port_edge="top", ring_kinds=frozenset(kinds))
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


def build(cell_name, schematic, sizes, groups, left, right, trunks, ports, cache):
    """The assembled cell of a layout.py's tables."""
    order = subckt_ports(schematic, sizes)
    if order != list(ports):
        raise LayoutError(f"{cell_name}: the port table lists {' '.join(ports)}, and the schematic's subcircuit "
                          f"{' '.join(order)}")
    parts = read_devices(schematic, sizes)
    cells = draw_groups(groups, parts, cache)
    for group in list(left) + list(right):
        child = cells[group]
        width, height = footprint(child)
        print(f"layout: {group:20s} {child.cell:40s} {width:7.2f} x {height:6.2f} um", flush=True)
    return assemble(cell_name, cells, left, right, trunks, ports, group_nets(groups, parts, cells))


def main(cell_name, folder, groups, left, right, trunks, ports, argv=None):
    """The command line of a cell's layout.py: draw the cell and write its GDS."""
    folder = pathlib.Path(folder)
    root = folder.parents[1]
    parser = argparse.ArgumentParser(description=f"Draw {cell_name} and write its GDS.")
    parser.add_argument("output", type=pathlib.Path, help="GDS file to write")
    parser.add_argument("--sizes", type=pathlib.Path, default=folder / "sizes.toml", help="device sizes")
    parser.add_argument("--work", type=pathlib.Path, default=root / "build" / "magic" / cell_name,
                        help="Magic's work folder")
    arguments = parser.parse_args(argv)
    try:
        cell = build(cell_name, folder / "schematic.spice.j2", arguments.sizes, groups, left, right, trunks, ports,
                     root / "build" / "devices")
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
