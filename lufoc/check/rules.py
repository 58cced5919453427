"""Rules of the layout check"""

import dataclasses
import math
import pathlib
import tempfile

from lufoc.check import extraction, geometry, intent, ladders, naming, pairs
from lufoc.check.common import (TOLERANCE, CheckError, Unit, Verdict, centroid, dummy_faults, length, point,
                                rows_of)

NET_SPACING = 2.0         # um between a switching and a quiet net on one layer


@dataclasses.dataclass
class Report:
    cell: str
    devices: int
    groups: list
    nets: Verdict | None
    ladders: list = dataclasses.field(default_factory=list)
    pairs: list = dataclasses.field(default_factory=list)

    @property
    def failed(self):
        return [verdict for verdict in self.verdicts if not verdict.passed]

    @property
    def verdicts(self):
        return self.groups + self.ladders + self.pairs + ([self.nets] if self.nets is not None else [])

    @property
    def passed(self):
        return not self.failed

    def group(self, name):
        return next(verdict for verdict in self.groups if verdict.name == f"group {name}")

    def ladder(self, name):
        return next(verdict for verdict in self.ladders if verdict.name == f"ladder {name}")

    def pair(self, first, second):
        return next(verdict for verdict in self.pairs if verdict.name == f"pair {first}/{second}")

    def lines(self):
        if self.devices is None:
            found = [f"check: {self.cell}: no groups, ladders or pairs, so no devices to extract"]
        else:
            found = [f"check: {self.cell}: {self.devices} devices extracted by Magic"]
        for verdict in self.verdicts:
            word = "PASS" if verdict.passed else "FAIL"
            found.append(f"check: {verdict.name} {word}: {verdict.summary}")
            found += [f"check:   {fault}" for fault in verdict.faults]
        if self.passed:
            found.append(f"check: {self.cell} PASS")
        else:
            parts = []
            for kind, verdicts in (("group", self.groups), ("ladder", self.ladders), ("pair", self.pairs)):
                count = sum(1 for verdict in verdicts if not verdict.passed)
                if count:
                    parts.append(f"{count} {kind}{'s' if count != 1 else ''}")
            if self.nets is not None and not self.nets.passed:
                parts.append("nets")
            found.append(f"check: {self.cell} FAIL ({', '.join(parts)})")
        return found


def sides_of(group, extracted, units):
    """Give each transistor of units the side of group whose nets it has; returns the group's units."""
    members = []
    for side in group.sides:
        try:
            nets = {key: extracted.names.find(getattr(side, key), f"group {group.name} side {side.name} {key}")
                    for key in intent.TERMINALS}
        except naming.NamingError as error:
            raise CheckError(str(error)) from None
        wanted = (nets["g"], tuple(sorted((nets["d"], nets["s"]))))
        matched = [unit for unit in units
                   if (unit.device.gate, tuple(sorted(unit.device.terminals))) == wanted]
        if not matched:
            raise CheckError(f"group {group.name}: side {side.name} (d {side.d}, g {side.g}, s {side.s}) "
                             f"matches no device of the layout")
        for unit in matched:
            if unit.side is not None:
                raise CheckError(f"group {group.name}: a transistor at {point(unit.center)} matches "
                                 f"two sides")
            unit.side = side.name
        members += matched
    return members


def centroid_fault(group, members, centre):
    """The worst centroid offset of the group, in um, and the sides that give it."""
    by_side = {side.name: [unit for unit in members if unit.side == side.name] for side in group.sides}
    centres = {name: centroid(units) for name, units in by_side.items()}
    if len(centres) == 2:
        (first, one), (second, other) = centres.items()
        return math.dist(one, other), f"sides {first} and {second}"
    worst = max(sorted(centres), key=lambda name: math.dist(centres[name], centre))
    return math.dist(centres[worst], centre), f"side {worst} and the group's centre"


def order_faults(group, rows, members, centre):
    faults = []
    if group.order == "ABBA":
        for index, row in enumerate(rows, 1):
            sequence = "".join(unit.side for unit in row)
            if sequence != sequence[::-1]:
                faults.append(f"order: row {index} reads {sequence}, which is not mirror symmetric")
        return faults

    if len(rows) < 2:
        faults.append(f"order: {len(rows)} row, and an ABAB/BABA group needs two rows or more")
    strays = []
    for unit in members:
        x, y = 2 * centre[0] - unit.center[0], 2 * centre[1] - unit.center[1]
        if not any(other.side == unit.side and other.gate.holds(x, y) for other in members):
            strays.append(f"{unit.side} at {point(unit.center)}")
    if strays:
        faults.append(f"order: {len(strays)} devices have no device of their own side at their image under "
                      f"a half turn about {point(centre)}: {', '.join(strays[:6])}")
    return faults


def judge_group(group, extracted, layout, units):
    members = sides_of(group, extracted, units)
    faults = []
    sizes = {unit.device.size for unit in members}
    if len(sizes) > 1:
        words = "; ".join(f"{model} w={w} l={l}" for model, w, l in sorted(sizes))
        faults.append(f"size: the group's transistors differ ({words})")
    size = min(sizes)

    box = geometry.bounding(unit.gate for unit in members)
    extent = max(box.width, box.height)
    centre = box.center
    offset, between = centroid_fault(group, members, centre)
    share = offset / extent if extent > 0 else math.inf
    words = f"centroid offset {length(offset)} ({share:.2%} of {length(extent)}) between {between}"
    if share > TOLERANCE:
        faults.append(f"centroid: {words}, more than {TOLERANCE:.0%}")

    rows = rows_of(members)
    faults += order_faults(group, rows, members, centre)
    if group.dummies:
        faults += dummy_faults(rows, units, size)
    if not layout.ring_around(group.ring, [unit.gate for unit in members]):
        faults.append(f"ring: no closed {group.ring} ring surrounds the group")
    if group.dnwell:
        outside = layout.outside_dnwell([unit.gate for unit in members])
        if outside:
            spots = ", ".join(point(box.center) for box in outside[:6])
            faults.append(f"dnwell: {len(outside)} devices lie outside the deep n-well: {spots}")

    counts = ", ".join(f"{side.name} {sum(1 for unit in members if unit.side == side.name)}" for side in group.sides)
    summary = f"{len(members)} devices in {len(rows)} row{'s' if len(rows) > 1 else ''} (sides {counts}), {words}"
    return Verdict(f"group {group.name}", summary, faults, offset, extent, between)


def judge_nets(nets, layout):
    names, shapes = layout.net_shapes()
    found = {}
    for kind, listed in (("switching", nets.switching), ("quiet", nets.quiet)):
        for name in listed:
            if not names.matches(name):
                raise CheckError(f"nets: {name} labels no metal of the layout")
            try:
                found[name] = shapes[names.find(name, f"nets {kind}")]
            except naming.NamingError as error:
                raise CheckError(str(error)) from None
    faults = []
    layers = geometry.LAYERS
    spacing = round(NET_SPACING / layout.dbu)
    for switching in nets.switching:
        for quiet in nets.quiet:
            one, other = found[switching], found[quiet]
            if one is other:
                faults.append(f"nets: {switching} and {quiet} are one net")
                continue
            for index, layer in enumerate(layers):
                if one[layer].is_empty():
                    continue
                if not (one[layer] & other[layer]).is_empty():
                    faults.append(f"nets: {switching} and {quiet} share metal on {layer}")
                    continue
                close = one[layer].separation_check(other[layer], spacing)
                if not close.is_empty():
                    first = next(iter(close.each()))
                    faults.append(f"nets: {switching} runs within {NET_SPACING:g} um of {quiet} on {layer} "
                                  f"({first.distance() * layout.dbu:.3f} um near "
                                  f"{point(layout.box(first.bbox()).center)})")
                for neighbour in layers[max(index - 1, 0):index + 2]:
                    if neighbour == layer:
                        continue
                    crossing = one[layer] & other[neighbour]
                    if not crossing.is_empty():
                        faults.append(f"nets: {switching} on {layer} crosses {quiet} on {neighbour} at "
                                      f"{point(layout.box(crossing.bbox()).center)}")
    summary = f"{len(nets.switching)} switching and {len(nets.quiet)} quiet nets"
    return Verdict("nets", summary, faults)


def judge_pairs(nets, extracted):
    """One verdict for each declared pair, from the extracted wiring capacitance."""
    names = extracted.names
    try:
        switching = {name: names.find(name, "nets switching") for name in nets.switching}
        found = [tuple(names.find(name, f"pair {'/'.join(pair)}") for name in pair) for pair in nets.pairs]
    except naming.NamingError as error:
        raise CheckError(str(error)) from None
    verdicts = []
    for (first, second), (one, other) in zip(nets.pairs, found):
        if one == other:
            raise CheckError(f"pair {first}/{second}: both names are one net of the layout")
        totals = (extracted.total(one), extracted.total(other))
        couplings = {name: (extracted.coupling(one, net), extracted.coupling(other, net))
                     for name, net in switching.items()}
        verdicts.append(pairs.judge(first, second, totals, couplings))
    return verdicts


def extracted_in(cell, gds, work, capacitance):
    if work is not None:
        return extraction.extract(cell, gds, work, capacitance)
    with tempfile.TemporaryDirectory(prefix="lufoc_check_") as folder:
        return extraction.extract(cell, gds, folder, capacitance)


def claim(units, claimed, name, what, owners):
    """Record the units that name took a side of, refusing one that another entry took already."""
    for unit in units:
        if unit.side is not None:
            if unit.device.line in claimed:
                raise CheckError(f"{what} at {point(unit.center)} belongs to {owners} "
                                 f"{claimed[unit.device.line]} and {name}")
            claimed[unit.device.line] = name


def check(cell, gds, match, work=None):
    """Judge the groups, ladders, pairs and nets of match.toml on cell in gds; returns a Report, or raises CheckError."""
    gds, match = pathlib.Path(gds), pathlib.Path(match)
    try:
        declared = intent.read(match)
    except intent.IntentError as error:
        raise CheckError(str(error)) from None
    if not gds.is_file():
        raise CheckError(f"no GDS at {gds}")
    nets = declared.nets
    paired = nets is not None and bool(nets.pairs)
    try:
        layout = geometry.Layout(gds, cell)
        layout.check_names()
        groups, ladder_verdicts, pair_verdicts = [], [], []
        devices = None

        # Extract only when a group, a ladder or a pair needs the devices
        if declared.groups or declared.ladders or paired:
            extracted = extracted_in(cell, gds, work, paired)
            devices = len(extracted.devices)
            transistors = [device for device in extracted.devices if device.transistor]
            resistors = [device for device in extracted.devices if device.resistor]
            gates = layout.gates(transistors, extracted.unit) if declared.groups else {}
            bodies = layout.bodies(resistors, extracted.unit) if declared.ladders else {}

        # Judge each group on fresh units, and refuse a transistor that two groups claim
        claimed = {}
        for group in declared.groups:
            units = [Unit(device, gates[device.line]) for device in transistors]
            groups.append(judge_group(group, extracted, layout, units))
            claim(units, claimed, group.name, "a transistor", "groups")

        # Judge each ladder the same way, on its resistor segments
        for ladder in declared.ladders:
            units = [Unit(device, bodies[device.line]) for device in resistors]
            wiring = ladders.Wiring(extracted.devices, units)
            ladder_verdicts.append(ladders.judge(ladder, extracted.names, wiring, layout, units))
            claim(units, claimed, ladder.name, "a segment", "ladders")

        if paired:
            pair_verdicts = judge_pairs(nets, extracted)
        spaced = judge_nets(nets, layout) if nets is not None and nets.quiet else None
    except (extraction.ExtractionError, geometry.GeometryError) as error:
        raise CheckError(str(error)) from None
    return Report(cell, devices, groups, spaced, ladder_verdicts, pair_verdicts)
