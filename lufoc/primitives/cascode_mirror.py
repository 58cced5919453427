"""Cascode current mirror"""

import math

from lufoc import magic
from lufoc.magic import Rect
from lufoc.primitives.device_row import (CROSS_REACH, CROSS_STEP, CROSS_WIDTH, LETTERS, RAIL_SPACING, TERMINALS,
                                         VIA2_PAD, Placed, RowError, checked, device_row, filled, split_pattern)

REQUIRED = ("device", "w", "l", "cascode_w", "cascode_l", "pattern", "nets", "cascode_nets", "ring_net")
OPTIONAL = {"pairs": (), "rail_width": VIA2_PAD, "flip": True}

MirrorError = RowError

# Space between the two rows' boxes. Two pfet rows abut, so that their n-wells
# merge into one well; two p-tap rings keep their li apart (li.3).
ROW_GAP = {"ntap": 0.0, "ptap": 0.6}

VIA2 = magic.CONTACTS[("met2", "met3")]
MET3_SPACING = magic.METALS["met3"].spacing
VERTICAL_WIDTH = VIA2.size + 2 * VIA2.above      # as wide as a via2's metal 3, which leaves no notch
VERTICAL_PITCH = VERTICAL_WIDTH + MET3_SPACING


def check_pairs(pairs, letters):
    try:
        listed = list(pairs)
    except TypeError:
        raise MirrorError(f"pairs: {pairs!r} must be a list of letter pairs") from None
    for pair in listed:
        if isinstance(pair, (str, tuple, list)):
            outside = sorted({letter for letter in pair if letter not in letters}, key=str)
            if outside:
                raise MirrorError(f"pairs: {pair!r} names {', '.join(map(str, outside))}, which the pattern "
                                  f"{''.join(sorted(letters))} does not hold")
    return listed


def check_cascode(parameters):
    """The cascode row's checked values, any refusal named by the cascode's own parameter."""
    try:
        return checked(parameters)
    except RowError as error:
        message = str(error)
        for name in ("w", "l", "nets"):
            if message.startswith(f"{name}: "):
                raise MirrorError(f"cascode_{name}: {message[len(name) + 2:]}") from None
        raise


def tidy(nets):
    """A net table in one order, letters sorted and terminals d, g, s, so that one mirror gets one name."""
    return {letter: {terminal: nets[letter][terminal] for terminal in TERMINALS} for letter in sorted(nets)}


def checked_mirror(parameters):
    values = filled("cascode mirror", parameters, REQUIRED, OPTIONAL, MirrorError)

    # Check the pattern and pairs first, so that a stray pair is named here and not as a net table entry
    split_pattern(values["pattern"])
    letters = {letter for letter in values["pattern"] if letter in LETTERS}
    check_pairs(values["pairs"], letters)

    # Check the mirror row
    shared = dict(device=values["device"], pattern=values["pattern"], ring_net=values["ring_net"], dummies=True,
                  pairs=values["pairs"], rail_width=values["rail_width"], flip=values["flip"])
    mirror, transistor, _ = checked(dict(shared, w=values["w"], l=values["l"], nets=values["nets"]))

    # Check the cascode row against the mirror's units
    cascode_nets = values["cascode_nets"]
    if not isinstance(cascode_nets, dict):
        raise MirrorError("cascode_nets: the cascode net table must map the mirror's unit letters to their "
                          "d, g and s nets")
    if set(cascode_nets) != set(mirror["nets"]):
        raise MirrorError(f"cascode_nets: the cascode net table has units {''.join(sorted(map(str, cascode_nets)))}"
                          f" and the mirror's {''.join(sorted(mirror['nets']))}")
    cascode, cascode_transistor, _ = check_cascode(dict(shared, w=values["cascode_w"], l=values["cascode_l"],
                                                        nets=cascode_nets))
    for letter in sorted(mirror["nets"]):
        source, drain = cascode["nets"][letter]["s"], mirror["nets"][letter]["d"]
        if source != drain:
            raise MirrorError(f"cascode_nets: the cascode source of {letter} is {source}, not its mirror drain "
                              f"{drain}")

    checked_values = dict(device=transistor.kind, w=transistor.w, l=transistor.l, cascode_w=cascode_transistor.w,
                          cascode_l=cascode_transistor.l, pattern=mirror["pattern"], nets=tidy(mirror["nets"]),
                          cascode_nets=tidy(cascode["nets"]), ring_net=mirror["ring_net"], pairs=mirror["pairs"],
                          rail_width=mirror["rail_width"])

    # Name upright rows only, so that every mirror drawn before the option keeps its name
    if not mirror.get("flip", True):
        checked_values["flip"] = False
    return checked_values, transistor.ring


def cascode_mirror(cache=None, **parameters):
    """A current mirror and its cascode, in one common-centroid pattern with dummies, as a cell.

    Each row is a device_row of its own, the mirror placed nearer the rail of
    its kind. Each unit's cascode has the same letter as its mirror unit, and
    its source must be that unit's drain. The nets of both rows are joined on
    metal 3 beside the rows, and every net ends on metal 2 at the cell's right
    edge. flip is passed to both rows (see device_row). Every parameter but
    pairs, rail_width and flip must be given.
    """
    values, ring_kind = checked_mirror(parameters)
    count = sum(1 for letter in values["pattern"] if letter in LETTERS)
    words = [values["device"], f"w{values['w']:g}", f"l{values['l']:g}", f"cw{values['cascode_w']:g}",
             f"cl{values['cascode_l']:g}", f"u{count}"]
    name = magic.cell_name("cascode_mirror", values, words)
    return magic.cached(name, lambda: draw(name, values, ring_kind, cache))


def row_centre(row):
    xs = [unit.x for unit in row.info["units"]]
    return (min(xs) + max(xs)) / 2


def crossed_pairs(row, table, pairs, ring_net, rails):
    """(upper, lower) nets of each pair whose two rails lie side by side at the right end of a one-row group.

    Such a row swaps the pair once at its centre, which balances the row but
    not the metal 2 that carries the rails on to the cell's edge.
    """
    if len(row.info["order"]) != 1:
        return []
    found, taken = [], set()
    for first, second in pairs:
        for terminal in TERMINALS:
            one, other = table[first][terminal], table[second][terminal]
            if one == other or ring_net in (one, other) or {one, other} & taken:
                continue
            taken |= {one, other}
            if len(rails[one]) != 1 or len(rails[other]) != 1:
                continue
            upper, lower = sorted((one, other), key=lambda net: -rails[net][0].y0)
            if not math.isclose(rails[upper][0].y0 - rails[lower][0].y0, RAIL_SPACING + rails[upper][0].height,
                                abs_tol=1e-6):
                continue
            found.append((upper, lower))
    return sorted(found, key=lambda pair: -rails[pair[0]][0].y0)


def draw(name, values, ring_kind, cache):
    shared = dict(device=values["device"], pattern=values["pattern"], ring_net=values["ring_net"], dummies=True,
                  pairs=values["pairs"], rail_width=values["rail_width"], flip=values.get("flip", True))
    sizes = {"mirror": dict(w=values["w"], l=values["l"], nets=values["nets"]),
             "cascode": dict(w=values["cascode_w"], l=values["cascode_l"], nets=values["cascode_nets"])}
    rows = {key: device_row(cache, **shared, **size) for key, size in sizes.items()}

    # Draw both rows at the larger pitch, so that each cascode stands in its mirror unit's column
    pitch = max(row.info["pitch"] for row in rows.values())
    rows = {key: row if row.info["pitch"] == pitch else device_row(cache, **shared, **sizes[key], pitch=pitch)
            for key, row in rows.items()}
    tables = {"mirror": values["nets"], "cascode": values["cascode_nets"]}
    ring_net = values["ring_net"]
    cell = magic.Cell(name)

    # Stack the rows, the pfet mirror towards vdd and the nfet mirror towards vss
    lower, upper = ("cascode", "mirror") if ring_kind == "ntap" else ("mirror", "cascode")
    axis = max(row_centre(rows[key]) - rows[key].bbox.x0 for key in rows)
    heights = {lower: -rows[lower].bbox.y0,
               upper: rows[lower].bbox.height + ROW_GAP[ring_kind] - rows[upper].bbox.y0}
    instances = {}
    for key in (lower, upper):
        cell.comment(f"{key.capitalize()} row")
        instances[key] = cell.instance(rows[key], key, magic.snap(axis - row_centre(rows[key])), heights[key])

    # Collect the rails that end on each row's right edge
    rails = {key: {net: [port.rect for port in instance.ports(net)] for net in instance.nets}
             for key, instance in instances.items()}

    # Plan one vertical for each net of both rows, each matched pair between two on the ring's net
    joined = [net for net in rails[lower] if net in rails[upper]]
    matched = []
    for first, second in values["pairs"]:
        for table in tables.values():
            for terminal in TERMINALS:
                one, other = table[first][terminal], table[second][terminal]
                taken = {net for pair in matched for net in pair}
                if (one != other and {one, other} <= set(joined) and ring_net not in (one, other)
                        and not {one, other} & taken):
                    matched.append((one, other))
    paired = {net for pair in matched for net in pair}
    columns = [ring_net]
    for one, other in matched:
        columns += [one, other, ring_net]
    columns += [net for net in joined if net != ring_net and net not in paired]

    # Leave room for each one-row group to swap its pairs again halfway to the edge
    crossings = {key: crossed_pairs(rows[key], tables[key], values["pairs"], ring_net, rails[key])
                 for key in instances}
    reach = 2 * MET3_SPACING + VERTICAL_WIDTH + (len(columns) - 1) * VERTICAL_PITCH + VIA2_PAD
    start = max(instance.bbox.x1 for instance in instances.values())
    for key, pairs in crossings.items():
        if pairs:
            half = CROSS_REACH + VIA2_PAD / 2 + (len(pairs) - 1) * CROSS_STEP / 2
            start = max(start, instances[key].bbox.x1 + reach + 2 * half)
    start = magic.snap_up(start)
    xs = [magic.snap(start + MET3_SPACING + VERTICAL_WIDTH / 2 + index * VERTICAL_PITCH)
          for index in range(len(columns))]
    edge = magic.snap(start + reach)

    # Run every rail of both rows to the right edge on metal 2
    cell.comment("Rails to the right edge")
    ends = {key: {} for key in instances}
    for key, instance in instances.items():
        crossing = {net for pair in crossings[key] for net in pair}
        for net, rects in rails[key].items():
            for rail in rects:
                if net not in crossing:
                    cell.rect("met2", Rect(rail.x0, rail.y0, edge, rail.y1))
                    ends[key].setdefault(net, []).append(rail)

        # Swap each pair at the middle of its run, the upper net on metal 1 and the lower on metal 3
        middle = (instance.bbox.x1 + edge) / 2
        for index, (high_net, low_net) in enumerate(crossings[key]):
            at = magic.snap(middle + (index - (len(crossings[key]) - 1) / 2) * CROSS_STEP)
            left, right = at - CROSS_REACH, at + CROSS_REACH
            high, low = rails[key][high_net][0], rails[key][low_net][0]
            for net, rail, other, layer in ((high_net, high, low, "met1"), (low_net, low, high, "met3")):
                centre, target = (rail.y0 + rail.y1) / 2, (other.y0 + other.y1) / 2
                cell.rect("met2", Rect(rail.x0, rail.y0, left + VIA2_PAD / 2, rail.y1))
                cell.rect("met2", Rect(right - VIA2_PAD / 2, other.y0, edge, other.y1))
                cell.wire(layer, [(left, centre), (at, centre), (at, target), (right, target)], width=CROSS_WIDTH)
                for x, y in ((left, centre), (right, target)):
                    if layer == "met1":
                        cell.via("met1", "met2", x=x, y=y)
                    else:
                        cell.via("met2", "met3", x=x, y=y)
                ends[key].setdefault(net, []).append(Rect(right, other.y0, edge, other.y1))

    # Land each vertical on every rail of its net
    cell.comment("Verticals joining the rows")
    landings = {net: [rail for key in instances for rail in ends[key].get(net, [])] for net in set(columns)}
    spans = {net: (min(rail.y0 for rail in found), max(rail.y1 for rail in found)) for net, found in landings.items()}
    for one, other in matched:
        spans[ring_net] = (min(spans[one][0], spans[other][0], spans[ring_net][0]),
                           max(spans[one][1], spans[other][1], spans[ring_net][1]))
    placed = {}
    for net, x in zip(columns, xs):
        placed.setdefault(net, []).append(x)
        for rail in landings[net]:
            cell.via("met2", "met3", Rect(x - VIA2.size / 2, rail.y0 + VIA2.below, x + VIA2.size / 2,
                                          rail.y1 - VIA2.below))
        low, high = spans[net]
        cell.rect("met3", Rect(x - VERTICAL_WIDTH / 2, low + VIA2.below - VIA2.above, x + VERTICAL_WIDTH / 2,
                               high - VIA2.below + VIA2.above))

    # Add the ports, lowest first
    found = {}
    for key in instances:
        for net, rects in ends[key].items():
            found.setdefault(net, []).extend(Rect(edge - VIA2_PAD, rect.y0, edge, rect.y1) for rect in rects)
    for net in sorted(found, key=lambda net: min(rect.y0 for rect in found[net])):
        for rect in sorted(found[net], key=lambda rect: rect.y0):
            cell.add_port(net, "met2", rect)

    # Record the rows, their units and the joined nets
    top = max(instance.bbox.y1 for instance in instances.values())
    units = {key: tuple(Placed(unit.instance, unit.side, unit.row, magic.snap(unit.x + instances[key].x),
                               magic.snap(unit.y + instances[key].y), unit.orientation)
                        for unit in rows[key].info["units"])
             for key in rows}
    pieces = {}
    for key, instance in instances.items():
        for net, found in rows[key].info["pieces"].items():
            pieces.setdefault(net, []).extend(piece.move(instance.x, instance.y) for piece in found)
    cell.info.update(
        mirror=rows["mirror"], cascode=rows["cascode"], instances=instances, joined=placed, pieces=pieces,
        axis=magic.snap(rows[lower].info["axis"] + instances[lower].x),
        matched=tuple(matched), crossings=crossings, units=units, order=rows["mirror"].info["order"],
        ring_kind=ring_kind, ring_net=ring_net, device=values["device"], w=values["w"], l=values["l"],
        cascode_w=values["cascode_w"], cascode_l=values["cascode_l"])
    return cell.finish(Rect(0.0, 0.0, edge, top))
