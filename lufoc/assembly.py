"""Cell assembly: groups in two columns either side of a channel of metal-3 trunks"""

import argparse
import dataclasses
import pathlib
import shutil
import sys

from lufoc import devices, magic, netlist
from lufoc.magic import LayoutError, Rect
from lufoc.primitives import common_centroid_pair, device_row
from lufoc.primitives.mim_capacitor import mim_capacitor

MODELS = {table.model: kind for kind, table in devices.KINDS.items()}

CHANNEL_GAP = 1.0         # from a column to the nearest trunk
TRUNK_WIDTH = 0.5
TRUNK_PITCH = TRUNK_WIDTH + magic.METALS["met3"].spacing
TRUNK_MINIMUM = 2.0       # length of a trunk that meets one stub only
VIA2_PAD = magic.VIA2_PAD
MET2_SPACING = magic.METALS["met2"].spacing
SHIFT_STEP = 0.05         # of the heights tried for a jumper between two trunks of one net
JUMPER_REACH = 2.0        # beyond the highest and lowest stub, where a jumper may also run

# Space between two groups of a column by the kinds of their rings (um). Two
# n-wells keep the 2.0 um of HV n-well to n-well (nwell.8) and more; a p-tap
# keeps clear of the other group's n-well; a capacitor has no ring.
GAPS = {
    ("ntap", "ntap"): 2.5,
    ("ntap", "ptap"): 1.3,
    ("ptap", "ptap"): 0.6,
}
CAPACITOR_GAP = 2.0


def gap(upper, lower):
    kinds = (upper.info.get("ring_kind"), lower.info.get("ring_kind"))
    if None in kinds:
        return CAPACITOR_GAP
    return GAPS[tuple(sorted(kinds))]


@dataclasses.dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    units: int
    nets: tuple


def read_devices(schematic, sizes):
    """Each device of the schematic rendered with sizes, with its kind, unit size and nets."""
    lines = []
    for line in netlist.render(schematic, sizes).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] not in "xX":
            raise LayoutError(f"{schematic}: the library draws only kit devices, not: {line}")
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if not models:
            raise LayoutError(f"{schematic}: no kit model in device line: {line}")
        model = words[models[0]]
        kind = MODELS.get(model)
        if kind is None:
            raise LayoutError(f"{schematic}: the library draws no {model}")
        nets = tuple(words[1:models[0]])
        terminals = 4 if devices.KINDS[kind].transistor else 2
        if len(nets) != terminals:
            raise LayoutError(f"{schematic}: {words[0]} needs {terminals} nets, not {len(nets)}: {line}")
        values = dict(word.split("=", 1) for word in words[models[0] + 1:] if "=" in word)
        missing = [key for key in ("w", "l") if key not in values]
        if missing:
            raise LayoutError(f"{schematic}: {words[0]} has no {' or '.join(missing)}: {line}")
        try:
            sizes = float(values["w"]), float(values["l"]), int(values.get("m", 1))
        except ValueError:
            raise LayoutError(f"{schematic}: {words[0]} has a size that is not a number: {line}") from None
        found[words[0][1:]] = Device(kind, *sizes, nets)
    if not found:
        raise LayoutError(f"{schematic}: no devices")
    return found


def draw_groups(table, parts, cache):
    """One cell for each group of the table, drawn from the devices of the schematic."""
    used = {}
    cells = {}
    for name, spec in table.items():
        members = spec.get("pair") or list(spec.get("row", {}).values()) or [spec.get("capacitor")]
        for member in members:
            if member not in parts:
                raise LayoutError(f"group {name}: the schematic has no device {member}")
            if member in used:
                raise LayoutError(f"device {member} is in groups {used[member]} and {name}")
            used[member] = name
        cells[name] = draw_group(name, spec, parts, cache)
    left_out = sorted(set(parts) - set(used))
    if left_out:
        raise LayoutError(f"no group draws {', '.join(left_out)}")
    return cells


def draw_group(name, spec, parts, cache):
    if "capacitor" in spec:
        part = parts[spec["capacitor"]]
        if part.units != 1:
            raise LayoutError(f"group {name}: {spec['capacitor']} has {part.units} units, and a capacitor "
                              f"group draws one")
        return mim_capacitor(cache=cache, w=part.w, l=part.l, top=part.nets[0], bottom=part.nets[1])

    members = spec["pair"] if "pair" in spec else list(spec["row"].values())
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


@dataclasses.dataclass
class Stub:
    net: str
    rect: Rect
    side: str


def stack(cells, names):
    """Heights of the groups of one column, top first, each below the last with its gap."""
    heights = []
    top = 0.0
    for index, name in enumerate(names):
        if index:
            top -= gap(cells[names[index - 1]], cells[name])
        heights.append(top - cells[name].bbox.height)
        top = heights[-1]
    return heights


def assemble(name, cells, left, right, trunks, ports):
    """Place the groups of left and right, top first, either side of one trunk for each shared net.

    Every group's ports face the channel, and each of its nets runs on metal 2
    to its trunk. ports maps the nets that leave the cell to their direction and use.
    """
    placed = list(left) + list(right)
    missing = sorted(set(cells) - set(placed))
    twice = sorted({group for group in placed if placed.count(group) > 1})
    unknown = sorted(set(placed) - set(cells))
    if missing or twice or unknown:
        raise LayoutError(f"{name}: column tables leave out {missing}, repeat {twice}, or name unknown groups {unknown}")

    # Nets that meet more than one group, or leave the cell, get a trunk
    count = {}
    for group in placed:
        for net in cells[group].ports:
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

    cell = magic.Drawing()
    instances = {}
    labels = {}

    # Left column, each group's right edge on the channel
    for group, top in zip(left, stack(cells, left)):
        child = cells[group]
        instances[group] = cell.instance(child, group, magic.snap(left_edge - child.bbox.width), top)

    # Right column, mirrored so that its ports face the channel
    for group, top in zip(right, stack(cells, right)):
        child = cells[group]
        instances[group] = cell.instance(child, group, magic.snap(right_edge + child.bbox.width), top, "FN")

    # A net whose stub from the right would cross one from the left gets a second trunk at the far side
    split = {}
    while True:
        stubs = [stub for group in left for stub in group_stubs(instances[group], needed, xs, "left")]
        stubs += [stub for group in right for stub in group_stubs(instances[group], needed, {**xs, **split}, "right")]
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
            item = instances[group]
            instances[group] = magic.Instance(item.cell, item.name, magic.snap(right_edge + item.cell.bbox.width),
                                              item.y, "FN")
    cell = magic.Drawing()
    for group in list(left) + list(right):
        item = instances[group]
        instances[group] = cell.instance(item.cell, group, item.x, item.y, item.orientation)

    cell.comment("Stubs to the trunks")
    columns = {net: [xs[net]] + ([split[net]] if net in split else []) for net in order}
    reach = {x: [] for xs_of_net in columns.values() for x in xs_of_net}
    for stub in stubs:
        x = split.get(stub.net, xs[stub.net]) if stub.side == "right" else xs[stub.net]
        cell.rect("met2", stub.rect)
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

    cell.comment("Trunks")
    for net in order:
        for x in columns[net]:
            if not reach[x]:
                raise LayoutError(f"{name}: trunk {net} meets no group")
            low, high = min(reach[x]), max(reach[x])
            if high - low < TRUNK_MINIMUM:
                middle = (low + high) / 2
                low, high = middle - TRUNK_MINIMUM / 2, middle + TRUNK_MINIMUM / 2
            trunk = cell.rect("met3", Rect(x - TRUNK_WIDTH / 2, low - VIA2_PAD / 2, x + TRUNK_WIDTH / 2,
                                           high + VIA2_PAD / 2))
            if net in ports and net not in labels:
                labels[net] = trunk

    # Move the cell so that its box starts at the origin, and label its ports in their order
    box = cell.extent()
    moved = magic.Cell(name)
    moved.extend(cell.moved(-box.x0, -box.y0))
    for net, (direction, use) in ports.items():
        moved.add_port(net, "met3", labels[net].move(-box.x0, -box.y0), direction, use)
    moved.info.update(groups={group: magic.Instance(item.cell, item.name, magic.snap(item.x - box.x0),
                                                    magic.snap(item.y - box.y0), item.orientation)
                              for group, item in instances.items()},
                      trunks={net: [magic.snap(x - box.x0) for x in columns[net]] for net in order}, order=order)
    return moved.finish(Rect(0.0, 0.0, box.width, box.height))


def group_stubs(instance, needed, xs, side):
    """One metal-2 stub for each net of a placed group that has a trunk."""
    found = []
    for net in instance.nets:
        if net not in needed:
            continue
        port = instance.ports(net)[0].rect
        x = xs[net]
        if side == "left":
            rect = Rect(port.x0, port.y0, x + VIA2_PAD / 2, port.y1)
        else:
            rect = Rect(x - VIA2_PAD / 2, port.y0, port.x1, port.y1)
        found.append(Stub(net, rect, side))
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
    parts = read_devices(schematic, sizes)
    cells = draw_groups(groups, parts, cache)
    for group in list(left) + list(right):
        child = cells[group]
        print(f"layout: {group:20s} {child.cell:40s} {child.bbox.width:7.2f} x {child.bbox.height:6.2f} um", flush=True)
    return assemble(cell_name, cells, left, right, trunks, ports)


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
