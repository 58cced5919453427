"""ia_opamp layout"""

import argparse
import dataclasses
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lufoc import devices, magic, netlist  # noqa: E402
from lufoc.magic import LayoutError, Rect  # noqa: E402
from lufoc.primitives import common_centroid_pair, device_row, interleave  # noqa: E402
from lufoc.primitives.device_row import DUMMY, LETTERS  # noqa: E402

CELL = "ia_opamp"
SIZES = ROOT / "cells" / CELL / "sizes.toml"
SCHEMATIC = ROOT / "cells" / CELL / "schematic.spice.j2"
WORK = ROOT / "build" / "magic" / CELL
CACHE = ROOT / "build" / "devices"

# Port order of the schematic, with Magic's class and use of each
PORTS = {
    "inp": ("input", "signal"),
    "inn": ("input", "signal"),
    "out": ("output", "signal"),
    "ibias": ("input", "signal"),
    "vdd": ("inout", "power"),
    "vss": ("inout", "ground"),
}

# The Miller capacitor, and the device whose rail each of its plates joins
CAPACITOR = "miller"
PLATE_RAILS = {"top": "null", "bottom": "out_drive"}

# Matched pairs by size entry, A side first
PAIRS = {
    "input_pair": ("in_p", "in_n"),
    "fold_source": ("fold_p", "fold_n"),
    "casc_p": ("casc_p_p", "casc_p_n"),
    "casc_n": ("casc_n_p", "casc_n_n"),
    "mirror": ("mirror_p", "mirror_n"),
}

# The column from top to bottom. A bank of unit fingers takes the place of its
# first member here, so that out1, fold_p and fold_n stay within a few groups.
COLUMN = ["tail", "fold_p", "in_p", "casc_p_p", "casc_n_p", "null", "out_drive", "mirror_p",
          "out_load", "bias_ref_casc", "casc_bias_p", "casc_bias_n"]

# Trunks from the column outwards. out1 comes first, so that its rails cross no
# other trunk, and the rails of out meet the out1 trunk nowhere.
TRUNKS = ["out1", "out", "fold_p", "fold_n", "mirror_in", "mirror_p", "mirror_n", "tail", "inp", "inn",
          "bias_p", "casc_bias_p", "casc_bias_n", "bias_p_mid", "ibias", "vdd", "vss"]

RING_NETS = {"nfet": "vss", "pfet": "vdd"}

RAIL = 0.37               # met2 rail, as wide as a via2 pad
GROUP_GAP = 2.5           # between groups, above the 2.0 um of HV n-well to n-well (nwell.8)
CHANNEL_GAP = 1.0         # from the column to the first trunk
TRUNK_WIDTH = 0.5
TRUNK_PITCH = TRUNK_WIDTH + magic.METALS["met3"].spacing
TRUNK_MINIMUM = 2.0       # length of a trunk that meets one rail only
VIA1 = magic.CONTACTS[("met1", "met2")].size + 2 * magic.CONTACTS[("met1", "met2")].below
VIA2 = magic.CONTACTS[("met2", "met3")].size
VIA2_PAD = VIA2 + 2 * magic.CONTACTS[("met2", "met3")].below

# Miller capacitor links (um)
CAPM_TO_METAL3 = 1.34     # capm.11, to metal3 of another net
VIA3_MARGIN = 0.1         # beyond capm.11 for the via3 pad of the top plate
PLATE_STRAP = 0.5         # width of the met4 and met3 straps off the plates
LINK_STEP = 0.8           # from the via3 to the via2 of the top plate
PLACE_STEP = 0.5          # of the heights tried for the capacitor
JOG_CLEARANCE = 1.2       # between the two plate straps where either jogs


@dataclasses.dataclass
class Group:
    name: str
    members: list
    draw: object
    row: object = None


@dataclasses.dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    units: int
    nets: tuple


def read_devices(sizes_path=SIZES):
    """Each device of the schematic rendered with sizes_path, with its kind, unit size and nets."""
    lines = []
    for line in netlist.render(SCHEMATIC, sizes_path).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if not models:
            raise LayoutError(f"{SCHEMATIC}: no kit model in device line: {line}")
        model = words[models[0]]
        values = dict(word.split("=", 1) for word in words[models[0] + 1:] if "=" in word)
        kind = {"sky130_fd_pr__nfet_g5v0d10v5": "nfet", "sky130_fd_pr__pfet_g5v0d10v5": "pfet",
                "sky130_fd_pr__cap_mim_m3_1": "mim"}.get(model)
        if kind is None:
            raise LayoutError(f"{SCHEMATIC}: the layout draws no {model}")
        nets = tuple(words[1:models[0]])
        if kind != "mim" and nets[3] != RING_NETS[kind]:
            raise LayoutError(f"{SCHEMATIC}: the body of {words[0]} must be {RING_NETS[kind]}, not {nets[3]}")
        found[words[0][1:]] = Device(kind, float(values["w"]), float(values["l"]), int(values.get("m", 1)), nets)

    if found.get(CAPACITOR, Device("", 0, 0, 0, ())).kind != "mim":
        raise LayoutError(f"{SCHEMATIC}: no MIM capacitor x{CAPACITOR}")
    return found


def unit_size(devices, name):
    device = devices[name]
    return device.kind, device.w, device.l, device.units


def pair_group(parts, entry, first, second):
    kind, w, l, units = unit_size(parts, first)
    (drain_a, gate_a, source_a, _), (drain_b, gate_b, source_b, _) = parts[first].nets, parts[second].nets
    parameters = {
        "device": kind, "w": w, "l": l, "fingers": units,
        "order": "ABAB/BABA" if units >= 4 else "ABBA",
        "drain_a": drain_a, "gate_a": gate_a, "source_a": source_a,
        "drain_b": drain_b, "gate_b": gate_b, "source_b": source_b,
        "ring_net": RING_NETS[kind], "rail_width": RAIL, "name": entry,
    }

    def draw(script, origin):
        return common_centroid_pair(script, parameters, origin, cache=CACHE)
    return Group(entry, [first, second], draw)


def letters(members):
    """One capital letter for each device of a bank, from its name where possible."""
    taken = {DUMMY}
    chosen = {}
    for name in members:
        for letter in name.upper() + "ABCEFGHIJKLMNOPQRSTUVWXYZ":
            if letter in LETTERS and letter not in taken:
                break
        else:
            raise LayoutError(f"a bank of {len(members)} devices has run out of letters")
        taken.add(letter)
        chosen[name] = letter
    return chosen


def bank_group(parts, members, rows):
    kind, w, l, _ = unit_size(parts, members[0])
    chosen = letters(members)
    counts = {chosen[name]: unit_size(parts, name)[3] for name in members}
    nets = {chosen[name]: dict(zip("dgs", parts[name].nets)) for name in members}
    parameters = {
        "device": kind, "w": w, "l": l, "pattern": interleave(counts, rows), "nets": nets,
        "ring_net": RING_NETS[kind], "rail_width": RAIL, "name": f"{members[0]}_bank",
    }

    def draw(script, origin):
        script.comment("Bank units: " + ", ".join(f"{chosen[name]} {name}" for name in members))
        return device_row(script, parameters, origin, cache=CACHE)
    return Group(parameters["name"], members, draw)


def measure(group):
    return group.draw(magic.Script("scratch"), (0.0, 0.0)).bbox


def plan(parts):
    """The groups of the column, top first, each drawn once at the origin to learn its size."""
    groups = [pair_group(parts, entry, *members) for entry, members in PAIRS.items()]
    paired = {name for members in PAIRS.values() for name in members}

    # Bank the other devices by unit size, in column order
    banks = {}
    rest = [name for name, device in parts.items() if device.kind != "mim" and name not in paired]
    for name in sorted(rest, key=lambda name: COLUMN.index(name) if name in COLUMN else len(COLUMN)):
        kind, w, l, _ = unit_size(parts, name)
        banks.setdefault((kind, w, l), []).append(name)

    # Fold each bank into as few rows as keep it within the widest pair
    width = max(measure(group).width for group in groups)
    for members in banks.values():
        total = sum(unit_size(parts, name)[3] for name in members)
        trials = [bank_group(parts, members, rows) for rows in range(1, total + 1)]
        sized = [(measure(group).width, group) for group in trials]
        fitting = [group for size, group in sized if size <= width + 1e-6]
        groups.append(fitting[0] if fitting else min(sized, key=lambda item: item[0])[1])

    def place(group):
        ranks = [COLUMN.index(name) for name in group.members if name in COLUMN]
        return min(ranks) if ranks else len(COLUMN)
    return sorted(groups, key=place)


def trunk_order(needed):
    known = [net for net in TRUNKS if net in needed]
    return known + sorted(needed - set(known))


def build(parts):
    script = magic.Script(CELL)
    groups = plan(parts)
    boxes = {group.name: measure(group) for group in groups}
    right = max(box.width for box in boxes.values())

    # Stack the groups from the bottom up, right-aligned on the channel
    y = 0.0
    for group in reversed(groups):
        box = boxes[group.name]
        group.row = group.draw(script, (right - box.width, y))
        y = group.row.bbox.y1 + GROUP_GAP
        print(f"layout: {group.name:20s} {' over '.join(reversed(group.row.order)):34s} "
              f"{group.row.bbox.width:7.2f} x {group.row.bbox.height:6.2f} um", flush=True)
    owner = {name: group for group in groups for name in group.members}

    # Collect one rail for each net of each group
    links = {}
    for group in groups:
        ring = group.row.ring
        for net, rails in group.row.rails.items():
            if net != ring.net:
                links.setdefault(net, []).append((group, rails[0].rect))
    plates = dict(zip(("top", "bottom"), parts[CAPACITOR].nets))
    plate_rails = {plate: owner[name].row.rails[plates[plate]][0].rect for plate, name in PLATE_RAILS.items()}
    needed = {net for net, found in links.items() if len(found) > 1} | set(PORTS)

    # Lay out one met3 trunk per net in the channel
    channel = right + CHANNEL_GAP + TRUNK_WIDTH / 2
    trunks = {net: channel + index * TRUNK_PITCH for index, net in enumerate(trunk_order(needed))}
    reach = {net: [] for net in trunks}
    script.comment("Rails to trunks")
    for net in trunks:
        for group, rail in links.get(net, []):
            x, y = trunks[net], (rail.y0 + rail.y1) / 2
            script.rect("met2", Rect(rail.x1 - RAIL, rail.y0, x + VIA2_PAD / 2, rail.y1))
            script.via("met2", "met3", x=x, y=y)
            reach[net].append(y)

    # Tap every ring at its lower right corner
    for group in groups:
        ring = group.row.ring
        x = (ring.inner.x1 + ring.outer.x1) / 2
        y = (ring.inner.y0 + ring.outer.y0) / 2
        script.via("met1", "met2", x=x, y=y)
        script.rect("met2", Rect(x - VIA1 / 2, y - RAIL / 2, trunks[ring.net] + VIA2_PAD / 2, y + RAIL / 2))
        script.via("met2", "met3", x=trunks[ring.net], y=y)
        reach[ring.net].append(y)

    script.comment("Trunks")
    for net, x in trunks.items():
        low, high = min(reach[net]), max(reach[net])
        if high - low < TRUNK_MINIMUM:
            middle = (low + high) / 2
            low, high = middle - TRUNK_MINIMUM / 2, middle + TRUNK_MINIMUM / 2
        trunk = script.rect("met3", Rect(x - TRUNK_WIDTH / 2, low - VIA2_PAD / 2, x + TRUNK_WIDTH / 2, high + VIA2_PAD / 2))
        if net in PORTS:
            direction, use = PORTS[net]
            script.port(net, "met3", trunk, list(PORTS).index(net) + 1, direction, use)

    miller(script, parts, groups, plate_rails)
    return script


def miller(script, parts, groups, plate_rails):
    """Place the Miller capacitor left of the narrow groups and join each plate to its rail."""
    size = parts[CAPACITOR]
    capacitor = devices.Capacitor("mim", size.w, size.l)
    unit = capacitor.unit(CACHE)

    # Mirror the unit so that the bottom plate's own met4 strip lies on the far side
    orientation = "FN"
    capm = magic.transform(magic.bounding(unit.layers["mimcap"]), 0, 0, orientation)
    plate = magic.transform(unit.terminals["bottom"], 0, 0, orientation)
    top = magic.transform(unit.terminals["top"], 0, 0, orientation)
    outline = magic.transform(unit.bbox, 0, 0, orientation)
    top_via3 = capm.x1 + CAPM_TO_METAL3 + magic.CONTACTS[("met3", "met4")].size / 2 + VIA3_MARGIN
    link = magic.snap(top_via3 + LINK_STEP)

    # Try heights that keep the plates' centre between the two rails
    net_top, net_bottom = size.nets
    rail_top, rail_bottom = plate_rails["top"], plate_rails["bottom"]
    y_top, y_bottom = (rail_top.y0 + rail_top.y1) / 2, (rail_bottom.y0 + rail_bottom.y1) / 2
    if y_top < y_bottom:
        raise LayoutError(f"the {net_top} rail must lie above the {net_bottom} rail for the Miller links")
    centre = (top.y0 + top.y1) / 2
    steps = int((y_top - y_bottom) / PLACE_STEP)
    heights = [magic.snap(y_bottom - centre + index * PLACE_STEP) for index in range(steps + 1)]

    def landings(y):
        # Where each strap leaves its plate; it jogs to the rail when the rail is beyond the plate
        reach_top = clamp(y_top, top.y0 + y + PLATE_STRAP, top.y1 + y - PLATE_STRAP)
        reach_bottom = clamp(y_bottom, plate.y0 + y + PLATE_STRAP, plate.y1 + y - PLATE_STRAP)
        return reach_top, reach_bottom

    def left_of_neighbours(y):
        span = Rect(outline.x0, outline.y0 + y, link + VIA2_PAD / 2, outline.y1 + y).grow(GROUP_GAP)
        beside = [group.row.bbox.x0 for group in groups
                  if group.row.bbox.y0 < span.y1 and span.y0 < group.row.bbox.y1]
        return magic.snap(min(beside) - span.x1) if beside else 0.0

    # Prefer straight straps, then the place furthest right, then the middle
    feasible = [y for y in heights if landings(y)[0] - landings(y)[1] >= JOG_CLEARANCE]
    if not feasible:
        raise LayoutError(f"a {size.w} by {size.l} um Miller capacitor leaves no room to join "
                          f"{net_top} and {net_bottom} apart")
    middle = (heights[0] + heights[-1]) / 2
    y = max(feasible, key=lambda height: (landings(height) == (y_top, y_bottom),
                                          left_of_neighbours(height), -abs(height - middle)))
    x = left_of_neighbours(y)
    reach_top, reach_bottom = landings(y)

    script.comment(f"Miller capacitor, {size.w} by {size.l} um")
    script.place(capacitor.gencell(script), "miller_cap", x, y, orientation, unit.bbox)

    # Join the top plate through met4, via3 and met3, clear of the bottom plate
    script.wire("met4", [(top.x1 + x - PLATE_STRAP, reach_top), (top_via3 + x, reach_top)], width=PLATE_STRAP)
    script.via("met3", "met4", x=top_via3 + x, y=reach_top)
    script.wire("met3", path([(top_via3 + x, reach_top), (top_via3 + x, y_top), (link + x, y_top)]),
                width=PLATE_STRAP)
    script.via("met2", "met3", x=link + x, y=y_top)
    script.rect("met2", Rect(link + x - VIA2_PAD / 2, rail_top.y0, rail_top.x0 + RAIL, rail_top.y1))

    # Join the bottom plate through a met3 tab
    script.wire("met3", path([(plate.x1 + x - PLATE_STRAP, reach_bottom), (link + x, reach_bottom),
                              (link + x, y_bottom)]), width=PLATE_STRAP)
    script.via("met2", "met3", x=link + x, y=y_bottom)
    script.rect("met2", Rect(link + x - VIA2_PAD / 2, rail_bottom.y0, rail_bottom.x0 + RAIL, rail_bottom.y1))


def clamp(value, low, high):
    return min(max(value, low), high)


def path(points):
    """points without repeats, for a wire that may not need its jog."""
    kept = [points[0]]
    for point in points[1:]:
        if magic.snap(point[0]) != magic.snap(kept[-1][0]) or magic.snap(point[1]) != magic.snap(kept[-1][1]):
            kept.append(point)
    return kept if len(kept) > 1 else kept * 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Draw {CELL} and write its GDS.")
    parser.add_argument("output", type=pathlib.Path, help="GDS file to write")
    parser.add_argument("--sizes", type=pathlib.Path, default=SIZES, help="device sizes (default: the cell's own)")
    parser.add_argument("--work", type=pathlib.Path, default=WORK, help="Magic's work folder")
    arguments = parser.parse_args(argv)
    try:
        script = build(read_devices(arguments.sizes))
        box = script.extent()
        print(f"layout: {CELL} is {box.width:.2f} x {box.height:.2f} um; building in {arguments.work}", flush=True)
        result = magic.run(script, arguments.work)
    except (LayoutError, magic.MagicError, netlist.NetlistError) as error:
        print(f"layout: error: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(result.gds, arguments.output)
    print(f"layout: wrote {arguments.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
