"""Row of unit fingers"""

import dataclasses
import math
import numbers
import string

from lufoc import devices, magic
from lufoc.magic import LayoutError, Rect
from lufoc.primitives.guard_ring import Ring, check_kind, guard_ring, margin

DUMMY = "D"
LETTERS = set(string.ascii_uppercase) - {DUMMY}
TERMINALS = ("d", "g", "s")

RAIL_SPACING = magic.METALS["met2"].spacing
ENCLOSURE = magic.CONTACTS[("met1", "met2")].below
VIA_PAD = magic.CONTACTS[("met1", "met2")].size + 2 * ENCLOSURE
METAL_SPACING = magic.METALS["met1"].spacing
GAP = 0.14                # between a row's cells and its nearest rails
CAP_OVERLAP = 0.05        # of a dummy's cap over its drain and source strips
STRAP_PITCH = VIA_PAD + METAL_SPACING


class RowError(LayoutError):
    pass


@dataclasses.dataclass(frozen=True)
class Rail:
    layer: str
    rect: Rect


@dataclasses.dataclass(frozen=True)
class Placed:
    instance: str
    side: str
    row: int
    x: float
    y: float


@dataclasses.dataclass(frozen=True)
class Row:
    bbox: Rect
    rails: dict
    order: tuple
    units: tuple
    ring: Ring
    pitch: float


def device_row_defaults():
    return {
        "device": "nfet",
        "w": 2.0,
        "l": 1.0,
        "pattern": "AB",
        "nets": {"A": {"d": "DA", "g": "G", "s": "S"}, "B": {"d": "DB", "g": "G", "s": "S"}},
        "ring": None,
        "ring_net": None,
        "rail_width": VIA_PAD,
        "name": "row",
    }


def split_pattern(pattern):
    """The rows of a pattern written top row first, such as "ABAB/BABA", returned bottom first."""
    if not isinstance(pattern, str) or not pattern:
        raise RowError(f"pattern {pattern!r} must be a string of unit letters")
    rows = pattern.split("/")
    if any(not row for row in rows):
        raise RowError(f"pattern {pattern!r} has an empty row")
    if len({len(row) for row in rows}) != 1:
        raise RowError(f"the rows of pattern {pattern!r} differ in length; pad the short ones with {DUMMY}")
    unknown = set(pattern) - LETTERS - {DUMMY, "/"}
    if unknown:
        raise RowError(f"pattern {pattern!r} holds {''.join(sorted(unknown))}, which are no unit letters")
    if set(pattern) <= {DUMMY, "/"}:
        raise RowError(f"pattern {pattern!r} has no active unit")
    return tuple(reversed(rows))


def check_nets(nets, used):
    if not isinstance(nets, dict) or not nets:
        raise RowError("the net table must map unit letters to their d, g and s nets")
    for letter, terminals in nets.items():
        if letter not in LETTERS:
            raise RowError(f"net table key {letter!r} must be one capital letter other than {DUMMY}")
        if not isinstance(terminals, dict) or set(terminals) != set(TERMINALS):
            raise RowError(f"unit {letter} needs exactly the nets d, g and s, not {terminals!r}")
        for net in terminals.values():
            magic.net_word(net)
    missing = sorted(set(used) - set(nets) - {DUMMY, "/"})
    if missing:
        raise RowError(f"the net table has no entry for {', '.join(missing)}")
    unused = sorted(set(nets) - set(used))
    if unused:
        raise RowError(f"net table entries {', '.join(unused)} are not in the pattern")
    return {letter: dict(terminals) for letter, terminals in nets.items()}


def check_ring(transistor, ring, ring_net):
    ring = transistor.ring if ring is None else check_kind(ring)
    if ring != transistor.ring:
        raise RowError(f"a {transistor.kind} row needs a {transistor.ring} ring, not {ring}")
    ring_net = ring_net or ("VDD" if ring == "ntap" else "VSS")
    magic.net_word(ring_net)
    return ring, ring_net


def check_rail(width):
    if (isinstance(width, bool) or not isinstance(width, numbers.Real) or width < VIA_PAD
            or not magic.on_grid(width)):
        raise RowError(f"rail width {width!r} must be at least {VIA_PAD} um, on the 0.005 um grid")
    return float(width)


def filled(defaults, sizes, error, what):
    """defaults updated with sizes, or error if sizes hold a key that defaults lack."""
    unknown = set(sizes or {}) - set(defaults)
    if unknown:
        raise error(f"unknown {what} parameters: {', '.join(sorted(unknown))}")
    return {**defaults, **(sizes or {})}


def checked(sizes):
    """The row's parameters with defaults filled in, or RowError."""
    values = filled(device_row_defaults(), sizes, RowError, "row")

    transistor = devices.Transistor(values["device"], values["w"], values["l"])
    rows = split_pattern(values["pattern"])
    nets = check_nets(values["nets"], values["pattern"])
    ring, ring_net = check_ring(transistor, values["ring"], values["ring_net"])
    magic.check_name(values["name"], "row name")
    values.update(transistor=transistor, rows=rows, nets=nets, ring=ring, ring_net=ring_net,
                  rail_width=check_rail(values["rail_width"]))
    return values


def interleave(counts, rows=1):
    """A pattern that spreads each device's units over the row and is symmetric about its centre.

    The units fill the rows in reading order, so that a palindrome is also
    symmetric under a half turn of the array. Rows are padded with dummies at the
    two ends of the sequence, and a device with an odd count keeps one unit at
    the centre.
    """
    if not isinstance(counts, dict) or not counts:
        raise RowError("interleave needs a count for each unit letter")
    for letter, count in counts.items():
        if letter not in LETTERS:
            raise RowError(f"unit letter {letter!r} must be one capital letter other than {DUMMY}")
        devices.finger_count(count)
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise RowError(f"row count {rows!r} must be a whole number above zero")
    total = sum(counts.values())
    if rows > total:
        raise RowError(f"{total} units cannot fill {rows} rows")
    columns = math.ceil(total / rows)
    padding = rows * columns - total

    # Spread half of each device's units evenly over one half of the sequence
    slots = []
    for rank, (letter, count) in enumerate(counts.items()):
        half = count // 2
        slots += [((index + 0.5) / half, rank, letter) for index in range(half)]
    half = "".join(letter for *_, letter in sorted(slots))
    centre = "".join(letter for letter, count in counts.items() if count % 2) + DUMMY * (padding % 2)
    ends = DUMMY * (padding // 2)
    sequence = ends + half[::-1] + centre + half + ends
    return "/".join(sequence[row * columns:(row + 1) * columns] for row in range(rows))


def landing(x, rail):
    """The via1 area where a metal1 line at x meets a rail."""
    return Rect(x - VIA_PAD / 2 + ENCLOSURE, rail.y0 + ENCLOSURE, x + VIA_PAD / 2 - ENCLOSURE, rail.y1 - ENCLOSURE)


def unique(items):
    return list(dict.fromkeys(items))


def draw(script, transistor, rows, nets, ring_kind, ring_net, rail_width, name, origin, cache, title):
    """Draw rows of unit fingers with a dummy at each end, their rails and a guard ring.

    rows are patterns bottom first, and nets maps each letter to its d, g and s
    nets. The ring's lower left corner (its n-well's, for an n-tap ring) lands on
    origin.
    """
    unit = transistor.unit(cache)
    cell = transistor.gencell(script)
    drain, gate, source = (unit.terminals[key] for key in TERMINALS)
    rail_pitch = rail_width + RAIL_SPACING
    stub = drain.width

    # Space the fingers by the widest of the diffusion, metal and poly rules
    pitch = magic.snap_up(max(
        unit.diffusion.width + devices.DIFF_SPACING,
        source.x1 - drain.x0 + (VIA_PAD - stub) + METAL_SPACING,
        gate.width + devices.POLY_SPACING))
    order = tuple(DUMMY + pattern + DUMMY for pattern in rows)
    columns = len(order[0])
    last = (columns - 1) * pitch

    local = magic.Drawing()
    rails = {}
    placed = []
    ties = []
    bottom = 0.0
    for row, pattern in enumerate(order):
        present = [letter for letter in nets if letter in pattern]
        below = unique(nets[letter][terminal] for letter in present for terminal in ("d", "s"))
        above = unique(nets[letter]["g"] for letter in present)

        # Stack the row: drain and source rails, then the cells, then gate rails
        y = bottom + len(below) * rail_pitch - RAIL_SPACING + GAP - unit.bbox.y0
        lower, upper = {}, {}
        for index, net in enumerate(below):
            y0 = bottom + (len(below) - 1 - index) * rail_pitch
            lower[net] = Rect(0.0, y0, last, y0 + rail_width)
        for index, net in enumerate(above):
            y0 = y + unit.bbox.y1 + GAP + index * rail_pitch
            upper[net] = Rect(0.0, y0, last, y0 + rail_width)
        bottom = y + unit.bbox.y1 + GAP + len(above) * rail_pitch
        for net, rect in [*lower.items(), *upper.items()]:
            rails.setdefault(net, []).append(rect)

        for column, side in enumerate(pattern):
            x = column * pitch
            count = sum(1 for item in placed if item.side == side)
            instance = f"{name}_{'dummy' if side == DUMMY else side.lower()}{count}"
            local.place(cell, instance, x, y, "N", unit.bbox)
            placed.append(Placed(instance, side, row, x, y))

            # Short a dummy's drain, gate and source under a cap of metal1
            if side == DUMMY:
                cap = Rect(x + drain.x0, y + min(drain.y1 - CAP_OVERLAP, gate.y1 - VIA_PAD),
                           x + source.x1, y + gate.y1)
                local.rect("met1", cap)
                left = column < (columns - 1) / 2
                outer = drain if left else source
                ties.append((magic.snap(x + (outer.x0 + outer.x1) / 2), magic.snap(cap.center[1]), left))
                local.via("met1", "met2", x=ties[-1][0], y=ties[-1][1])
                continue

            # Run drain and source down, and the gate up, to their rails
            for terminal, strip in (("d", drain), ("s", source), ("g", gate)):
                centre = x + (strip.x0 + strip.x1) / 2
                if terminal == "g":
                    rail = upper[nets[side][terminal]]
                    local.rect("met1", Rect(centre - stub / 2, y + strip.y0, centre + stub / 2, rail.y1))
                else:
                    rail = lower[nets[side][terminal]]
                    local.rect("met1", Rect(centre - stub / 2, rail.y0, centre + stub / 2, y + strip.y1))
                local.via("met1", "met2", landing(centre, rail))

    # Join the rails of a net that has more than one with a metal1 strap at the right
    strap_x = local.extent().x1 + METAL_SPACING + VIA_PAD / 2
    for net in [net for net, rects in rails.items() if len(rects) > 1]:
        rails[net] = [Rect(rect.x0, rect.y0, strap_x + VIA_PAD / 2, rect.y1) for rect in rails[net]]
        local.rect("met1", Rect(strap_x - stub / 2, min(rect.y0 for rect in rails[net]),
                                strap_x + stub / 2, max(rect.y1 for rect in rails[net])))
        for rect in rails[net]:
            local.via("met1", "met2", landing(strap_x, rect))
        strap_x += STRAP_PITCH
    for rects in rails.values():
        for rect in rects:
            local.rect("met2", rect)

    # Move the group so that the ring's corner lands on origin
    content = local.extent()
    reach = margin(ring_kind)
    dx = origin[0] - (content.x0 - reach)
    dy = origin[1] - (content.y0 - reach)
    script.comment(title)
    script.extend(local.moved(dx, dy))
    ring = guard_ring(script, content.move(dx, dy), ring_kind, ring_net)
    rails = {net: [rect.move(dx, dy) for rect in rects] for net, rects in rails.items()}

    # Tie the dummies to the ring with metal2
    left_side = (ring.inner.x0 + ring.outer.x0) / 2
    right_side = (ring.inner.x1 + ring.outer.x1) / 2
    for x, y, left in ties:
        x, y = x + dx, y + dy
        side = left_side if left else right_side
        script.rect("met2", Rect(min(x, side) - VIA_PAD / 2, y - VIA_PAD / 2,
                                 max(x, side) + VIA_PAD / 2, y + VIA_PAD / 2))
        script.via("met1", "met2", x=side, y=y)

    # Run any rail of the ring's own net across to both sides of the ring
    if ring_net in rails:
        rails[ring_net] = [Rect(left_side - VIA_PAD / 2, rect.y0, right_side + VIA_PAD / 2, rect.y1)
                           for rect in rails[ring_net]]
        for rect in rails[ring_net]:
            script.rect("met2", rect)
            for side in (left_side, right_side):
                script.via("met1", "met2", landing(side, rect))

    for net, rects in rails.items():
        for rect in rects:
            script.label(net, "met2", rect)

    units = tuple(Placed(item.instance, item.side, item.row, item.x + dx, item.y + dy) for item in placed)
    rails = {net: [Rail("met2", rect) for rect in rects] for net, rects in rails.items()}
    return Row(ring.bbox, rails, order, units, ring, pitch)


def device_row(script, sizes=None, origin=(0.0, 0.0), cache=None):
    """Draw unit fingers of one size in the order of a pattern, with dummies and a guard ring.

    Each capital letter of the pattern is one unit of the device that the net
    table gives for it, D is an extra dummy, and a slash starts the next row down.
    """
    values = checked(sizes)
    rows = values["rows"]
    title = f"Device row {values['name']}, {' over '.join(reversed(rows))}"
    return draw(script, values["transistor"], rows, values["nets"], values["ring"], values["ring_net"],
                values["rail_width"], values["name"], origin, cache, title)
