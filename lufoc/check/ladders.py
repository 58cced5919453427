"""Ladders of resistor segments"""

import collections
import math

from lufoc.check import geometry, naming
from lufoc.check.common import (CheckError, SLACK, TOLERANCE, Verdict, centroid, dummy_faults, length, point,
                                rows_of)

PITCH = 0.01              # um, between the row pitches of a ladder
CENTRE = "c"              # the centre resistor's letter in a row's sequence


class Wiring:
    """Which segment heads and other device terminals each net meets."""

    def __init__(self, devices, segments):
        self.heads = collections.defaultdict(list)
        self.others = collections.Counter()
        for unit in segments:
            for net in unit.device.terminals:
                self.heads[net].append(unit)
        for device in devices:
            if device.resistor:
                continue
            for net in {device.body, device.gate, *device.terminals} - {None}:
                self.others[net] += 1


def labelled(names, net):
    # Magic ends the names that it makes up for unlabelled nets with #
    return any(not name.endswith("#") for name in names.nets.get(net, {net}))


def far_head(unit, net):
    first, second = unit.device.terminals
    return second if first == net else first


def trace(resistor, ladder, names, wiring):
    """The segments of resistor, in series from its net a to its net b."""
    what = f"ladder {ladder.name} {resistor.name}"
    try:
        start, end = (names.find(net, what) for net in (resistor.a, resistor.b))
    except naming.NamingError as error:
        raise CheckError(str(error)) from None
    if start == end:
        raise CheckError(f"{what}: {resistor.a} and {resistor.b} are one net in the layout")

    # Follow every segment that leaves a until it reaches b or stops
    chains, stops = [], []
    for first in wiring.heads[start]:
        if len(set(first.device.terminals)) == 1:
            continue
        chain = [first]
        net = far_head(first, start)
        while net != end:
            heads = [unit for unit in wiring.heads[net] if unit is not chain[-1]]
            if len(heads) != 1 or wiring.others[net] or heads[0] in chain or net == start or labelled(names, net):
                stops.append(f"the chain from {point(first.center)} stops after {len(chain)} segments at "
                             f"{names.shown(net)}, which meets {len(heads) + 1} segment heads and "
                             f"{wiring.others[net]} other device terminals"
                             + (" and carries a label" if labelled(names, net) else ""))
                break
            chain.append(heads[0])
            net = far_head(heads[0], net)
        else:
            chains.append(chain)
    if not chains:
        reasons = "; ".join(stops[:4]) or f"no segment has a head on {resistor.a}"
        raise CheckError(f"{what}: no chain of segments runs from {resistor.a} to {resistor.b} ({reasons})")
    if len(chains) > 1:
        raise CheckError(f"{what}: {len(chains)} chains of segments run from {resistor.a} to {resistor.b}")
    return chains[0]


def exchanged(role, sides):
    if role == CENTRE:
        return CENTRE
    return sides[1] if role == sides[0] else sides[0]


def order_faults(rows, sides, tolerance):
    """Each row must read the same backwards with the two sides exchanged, about its own centre."""
    faults = []
    for index, row in enumerate(rows, 1):
        middle = (min(unit.box.x0 for unit in row) + max(unit.box.x1 for unit in row)) / 2
        strays = [unit for unit in row
                  if not any(other.side == exchanged(unit.side, sides)
                             and abs(other.center[0] - (2 * middle - unit.center[0])) <= tolerance
                             for other in row)]
        if strays:
            sequence = "".join(unit.side for unit in row)
            faults.append(f"order: row {index} reads {sequence}, and {len(strays)} of its segments have no "
                          f"segment of the other side at their mirror image about x = {middle:.3f} um")
    return faults


def pitch_fault(rows):
    heights = [sum(unit.center[1] for unit in row) / len(row) for row in rows]
    pitches = [upper - lower for lower, upper in zip(heights, heights[1:])]
    if len(pitches) > 1 and max(pitches) - min(pitches) > PITCH + SLACK:
        listed = ", ".join(f"{pitch:.3f}" for pitch in pitches)
        return [f"pitch: the rows lie at pitches of {listed} um, which differ by more than {PITCH} um"]
    return []


def judge(ladder, names, wiring, layout, segments):
    """The verdict of one [[ladder]] entry; segments are the Units of every resistor segment of the layout."""
    resistors = [*ladder.sides, *([ladder.centre] if ladder.centre else [])]
    members = []
    for resistor in resistors:
        chain = trace(resistor, ladder, names, wiring)
        role = CENTRE if resistor is ladder.centre else resistor.name
        for unit in chain:
            if unit.side is not None:
                raise CheckError(f"ladder {ladder.name}: the segment at {point(unit.center)} belongs to two of "
                                 f"its resistors")
            unit.side = role
        members += chain
    sides = [side.name for side in ladder.sides]
    by_side = {name: [unit for unit in members if unit.side == name] for name in sides}

    faults = []
    sizes = sorted({unit.size for unit in members})
    if len(sizes) > 1:
        words = "; ".join(f"{model} {width:.3f} x {height:.3f} um" for model, width, height in sizes)
        faults.append(f"size: the segments differ ({words})")

    # Centroids of the sides, and of the centre resistor on their common centroid
    box = geometry.bounding(unit.box for unit in members)
    extent = max(box.width, box.height)
    centres = {name: centroid(units) for name, units in by_side.items()}
    offset = math.dist(*centres.values())
    share = offset / extent if extent > 0 else math.inf
    between = f"sides {sides[0]} and {sides[1]}"
    words = f"centroid offset {length(offset)} ({share:.2%} of {length(extent)}) between {between}"
    if share > TOLERANCE:
        faults.append(f"centroid: {words}, more than {TOLERANCE:.0%}")
    if ladder.centre is not None:
        common = centroid(by_side[sides[0]] + by_side[sides[1]])
        away = math.dist(centroid([unit for unit in members if unit.side == CENTRE]), common)
        if away > TOLERANCE * extent:
            faults.append(f"centre: the centre resistor lies {length(away)} ({away / extent:.2%}) from the "
                          f"sides' common centroid {point(common)}, more than {TOLERANCE:.0%}")

    rows = rows_of(members)
    for index, row in enumerate(rows, 1):
        counts = [sum(1 for unit in row if unit.side == name) for name in sides]
        if counts[0] != counts[1]:
            faults.append(f"rows: row {index} holds {counts[0]} segments of {sides[0]} and {counts[1]} of {sides[1]}")
    faults += order_faults(rows, sides, layout.dbu + SLACK)
    if ladder.dummies:
        faults += dummy_faults(rows, segments, sizes[0])
    faults += pitch_fault(rows)
    if not layout.ring_around(ladder.ring, [unit.box for unit in members]):
        faults.append(f"ring: no closed {ladder.ring} ring surrounds the segments")

    counts = ", ".join(f"{name} {len(units)}" for name, units in by_side.items())
    if ladder.centre is not None:
        counts += f", centre {sum(1 for unit in members if unit.side == CENTRE)}"
    summary = f"{len(members)} segments in {len(rows)} row{'s' if len(rows) > 1 else ''} ({counts}), {words}"
    return Verdict(f"ladder {ladder.name}", summary, faults, offset, extent, between)

