"""Common-centroid pair"""

import dataclasses

from lufoc import devices, magic
from lufoc.magic import LayoutError, Rect
from lufoc.primitives.guard_ring import Ring, check_kind, guard_ring, margin

# One row, or two rows with ABAB above BABA
ORDERS = ("ABBA", "ABAB/BABA")

RAIL_SPACING = magic.METALS["met2"].spacing
ENCLOSURE = magic.CONTACTS[("met1", "met2")].below
VIA_PAD = magic.CONTACTS[("met1", "met2")].size + 2 * ENCLOSURE
METAL_SPACING = magic.METALS["met1"].spacing
GAP = 0.14                # between a row's cells and its nearest rails
CAP_OVERLAP = 0.05        # of a dummy's cap over its drain and source strips
STRAP_PITCH = VIA_PAD + METAL_SPACING


class PairError(LayoutError):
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
class Pair:
    bbox: Rect
    rails: dict
    order: tuple
    units: tuple
    ring: Ring
    pitch: float


def common_centroid_pair_defaults():
    return {
        "device": "nfet",
        "w": 5.0,
        "l": 4.0,
        "fingers": 2,
        "order": "ABBA",
        "drain_a": "DA",
        "gate_a": "GA",
        "source_a": "S",
        "drain_b": "DB",
        "gate_b": "GB",
        "source_b": "S",
        "ring": None,
        "ring_net": None,
        "rail_width": VIA_PAD,
        "name": "pair",
    }


def sequence(order, fingers):
    """The rows of one pair, bottom first, without dummies."""
    if order not in ORDERS:
        raise PairError(f"unknown order {order!r} (one of {', '.join(ORDERS)})")
    if fingers % 2:
        raise PairError(f"{fingers} fingers a side cannot be split into {order}, which needs an even number")
    if order == "ABBA":
        return ("ABBA" * (fingers // 2),)
    top = "AB" * (fingers // 2)
    return (top[::-1], top)


def checked(sizes):
    """The pair's parameters with defaults filled in, or PairError."""
    values = common_centroid_pair_defaults()
    unknown = set(sizes or {}) - set(values)
    if unknown:
        raise PairError(f"unknown pair parameters: {', '.join(sorted(unknown))}")
    values.update(sizes or {})

    transistor = devices.Transistor(values["device"], values["w"], values["l"], values["fingers"])
    rows = sequence(values["order"], transistor.fingers)
    ring = transistor.ring if values["ring"] is None else check_kind(values["ring"])
    if ring != transistor.ring:
        raise PairError(f"a {transistor.kind} pair needs a {transistor.ring} ring, not {ring}")
    ring_net = values["ring_net"] or ("VDD" if ring == "ntap" else "VSS")
    for key in ("drain_a", "gate_a", "source_a", "drain_b", "gate_b", "source_b"):
        magic.net_word(values[key])
    magic.net_word(ring_net)
    rail = values["rail_width"]
    if not isinstance(rail, (int, float)) or rail < VIA_PAD or not magic.on_grid(rail):
        raise PairError(f"rail width {rail!r} must be at least {VIA_PAD} um, on the 0.005 um grid")
    magic.check_name(values["name"], "pair name")
    values.update(transistor=transistor, rows=rows, ring=ring, ring_net=ring_net)
    return values


def landing(x, rail):
    """The via1 area where a metal1 line at x meets a rail."""
    return Rect(x - VIA_PAD / 2 + ENCLOSURE, rail.y0 + ENCLOSURE, x + VIA_PAD / 2 - ENCLOSURE, rail.y1 - ENCLOSURE)


def unique(items):
    return list(dict.fromkeys(items))


def common_centroid_pair(script, sizes=None, origin=(0.0, 0.0), cache=None):
    """Draw two matched transistors in common-centroid order, with dummies and a guard ring.

    The ring's lower left corner (its n-well's, for an n-tap ring) lands on origin.
    """
    values = checked(sizes)
    transistor, rows = values["transistor"], values["rows"]
    unit = transistor.unit(cache)
    cell = transistor.gencell(script)
    drain, gate, source = (unit.terminals[key] for key in ("d", "g", "s"))
    nets = {
        "A": {"d": values["drain_a"], "g": values["gate_a"], "s": values["source_a"]},
        "B": {"d": values["drain_b"], "g": values["gate_b"], "s": values["source_b"]},
    }
    below = unique([nets["A"]["d"], nets["A"]["s"], nets["B"]["d"], nets["B"]["s"]])
    above = unique([nets["A"]["g"], nets["B"]["g"]])
    rail_width = values["rail_width"]
    rail_pitch = rail_width + RAIL_SPACING
    stub = drain.width

    # Space the fingers by the widest of the diffusion, metal and poly rules
    pitch = magic.snap_up(max(
        unit.diffusion.width + devices.DIFF_SPACING,
        source.x1 - drain.x0 + (VIA_PAD - stub) + METAL_SPACING,
        gate.width + devices.POLY_SPACING))
    columns = len(rows[0]) + 2
    last = (columns - 1) * pitch

    local = magic.Drawing()
    rails = {}
    placed = []
    ties = []
    bottom = 0.0
    for row, pattern in enumerate(rows):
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

        for column, side in enumerate("D" + pattern + "D"):
            x = column * pitch
            count = sum(1 for item in placed if item.side == side)
            instance = f"{values['name']}_{'dummy' if side == 'D' else side.lower()}{count}"
            local.place(cell, instance, x, y, "N", unit.bbox)
            placed.append(Placed(instance, side, row, x, y))
            if side == "D":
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

        # Short each dummy's drain, gate and source under a cap of metal1
        for column in (0, columns - 1):
            x = column * pitch
            cap = Rect(x + drain.x0, y + min(drain.y1 - CAP_OVERLAP, gate.y1 - VIA_PAD),
                       x + source.x1, y + gate.y1)
            local.rect("met1", cap)
            outer = drain if column == 0 else source
            ties.append((magic.snap(x + (outer.x0 + outer.x1) / 2), magic.snap(cap.center[1]), column == 0))
            local.via("met1", "met2", x=ties[-1][0], y=ties[-1][1])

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
    reach = margin(values["ring"])
    dx = origin[0] - (content.x0 - reach)
    dy = origin[1] - (content.y0 - reach)
    script.comment(f"Common-centroid pair {values['name']}, {' over '.join(reversed(rows))}")
    script.extend(local.moved(dx, dy))
    ring = guard_ring(script, content.move(dx, dy), values["ring"], values["ring_net"])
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
    if values["ring_net"] in rails:
        rails[values["ring_net"]] = [Rect(left_side - VIA_PAD / 2, rect.y0, right_side + VIA_PAD / 2, rect.y1)
                                     for rect in rails[values["ring_net"]]]
        for rect in rails[values["ring_net"]]:
            script.rect("met2", rect)
            for side in (left_side, right_side):
                script.via("met1", "met2", landing(side, rect))

    for net, rects in rails.items():
        for rect in rects:
            script.label(net, "met2", rect)

    order = tuple("D" + pattern + "D" for pattern in rows)
    units = tuple(Placed(item.instance, item.side, item.row, item.x + dx, item.y + dy) for item in placed)
    rails = {net: [Rail("met2", rect) for rect in rects] for net, rects in rails.items()}
    return Pair(ring.bbox, rails, order, units, ring, pitch)
