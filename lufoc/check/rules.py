"""Rules of the layout check"""

import dataclasses
import math
import pathlib
import tempfile

from lufoc.check import extraction, geometry, intent

TOLERANCE = 0.01          # of the group's extent, between centroids
NET_SPACING = 2.0         # um between a switching and a quiet net on one layer
ROW_REACH = 2.0           # times the group's smallest gap, between neighbours of one row
SLACK = 1e-6              # um, for positions read back from the GDS


class CheckError(RuntimeError):
    """The check could not run, so it gives no verdict."""


@dataclasses.dataclass(eq=False)
class Unit:
    """One transistor of the layout, with its gate box in microns."""
    device: extraction.Device
    gate: geometry.Box
    side: str | None = None

    @property
    def center(self):
        return self.gate.center


@dataclasses.dataclass
class Verdict:
    """A group's or the nets' verdict; offset and extent in um, between naming the sides that set the offset."""
    name: str
    summary: str
    faults: list
    offset: float | None = None
    extent: float | None = None
    between: str | None = None

    @property
    def passed(self):
        return not self.faults


@dataclasses.dataclass
class Report:
    cell: str
    devices: int
    groups: list
    nets: Verdict | None

    @property
    def failed(self):
        return [verdict for verdict in self.verdicts if not verdict.passed]

    @property
    def verdicts(self):
        return self.groups + ([self.nets] if self.nets is not None else [])

    @property
    def passed(self):
        return not self.failed

    def group(self, name):
        return next(verdict for verdict in self.groups if verdict.name == f"group {name}")

    def lines(self):
        if self.devices is None:
            found = [f"check: {self.cell}: no groups, so no devices to extract"]
        else:
            found = [f"check: {self.cell}: {self.devices} devices extracted by Magic"]
        for verdict in self.verdicts:
            word = "PASS" if verdict.passed else "FAIL"
            found.append(f"check: {verdict.name} {word}: {verdict.summary}")
            found += [f"check:   {fault}" for fault in verdict.faults]
        if self.passed:
            found.append(f"check: {self.cell} PASS")
        else:
            groups = sum(1 for verdict in self.failed if verdict is not self.nets)
            parts = [f"{groups} group{'s' if groups != 1 else ''}"] if groups else []
            if self.nets is not None and not self.nets.passed:
                parts.append("nets")
            found.append(f"check: {self.cell} FAIL ({', '.join(parts)})")
        return found


def length(value):
    return f"{value:.3f} um"


def sides_of(group, extracted, units):
    """Give each transistor of units the side of group whose nets it has; returns the group's units."""
    members = []
    for side in group.sides:
        nets = {}
        for key in intent.TERMINALS:
            name = getattr(side, key)
            found = extracted.resolve(name)
            if len(found) > 1:
                raise CheckError(f"group {group.name}: net {name} labels {len(found)} unconnected nets "
                                 f"({', '.join(found[:4])})")
            nets[key] = found[0] if found else None
        if None in nets.values():
            missing = [getattr(side, key) for key in intent.TERMINALS if nets[key] is None]
            raise CheckError(f"group {group.name}: side {side.name} names nets that the layout does not hold: "
                             f"{', '.join(missing)}")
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


def point(xy):
    return f"({xy[0]:.3f}, {xy[1]:.3f}) um"


def centroid(units):
    return (sum(unit.center[0] for unit in units) / len(units),
            sum(unit.center[1] for unit in units) / len(units))


def rows_of(members):
    """The group's rows, bottom first, each left to right; a row holds gates that overlap in y."""
    rows = []
    for unit in sorted(members, key=lambda unit: unit.gate.y0):
        if rows and unit.gate.y0 < max(other.gate.y1 for other in rows[-1]) - SLACK:
            rows[-1].append(unit)
        else:
            rows.append([unit])
    return [sorted(row, key=lambda unit: unit.center[0]) for row in rows]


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


def gap(first, second):
    return max(second.gate.x0 - first.gate.x1, first.gate.x0 - second.gate.x1)


def is_dummy(unit):
    device = unit.device
    return len({device.gate, *device.terminals}) == 1 or device.gate == device.body


def dummy_faults(rows, units, size):
    """Each row's end on either side must be a dummy of the group's size."""
    faults = []
    for index, row in enumerate(rows, 1):
        low = min(unit.gate.y0 for unit in row)
        high = max(unit.gate.y1 for unit in row)
        band = sorted((unit for unit in units if unit.gate.y0 < high - SLACK and unit.gate.y1 > low + SLACK),
                      key=lambda unit: unit.center[0])
        first, last = band.index(row[0]), band.index(row[-1])

        # Take the group's smallest gap between neighbours, or the nearest neighbour's for a lone device
        inner = [gap(band[position], band[position + 1]) for position in range(first, last)]
        outer = [gap(band[first - 1], band[first])] if first > 0 else []
        outer += [gap(band[last], band[last + 1])] if last + 1 < len(band) else []
        gaps = inner or outer
        if not gaps:
            faults.append(f"dummies: row {index} holds no device beside the group's own")
            continue
        reach = ROW_REACH * max(min(gaps), SLACK)

        for end, step, start in (("left", -1, first), ("right", 1, last)):
            position = start
            while 0 <= position + step < len(band):
                neighbour = band[position + step]
                if gap(band[position], neighbour) > reach + SLACK or neighbour.device.size != size:
                    break
                position += step
            unit = band[position]
            if position == start or not is_dummy(unit):
                what = "the group's own device" if position == start else "an active device"
                faults.append(f"dummies: row {index} ends on the {end} in {what} at {point(unit.center)}, "
                              f"not in a dummy of the group's size")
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
    shapes = layout.net_shapes()
    for name in (*nets.switching, *nets.quiet):
        if name not in shapes:
            raise CheckError(f"nets: {name} labels no metal of the layout")
    faults = []
    layers = geometry.LAYERS
    spacing = round(NET_SPACING / layout.dbu)
    for switching in nets.switching:
        for quiet in nets.quiet:
            one, other = shapes[switching], shapes[quiet]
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


def check(cell, gds, match, work=None):
    """Judge the groups and nets of match.toml on cell in gds; returns a Report, or raises CheckError."""
    gds, match = pathlib.Path(gds), pathlib.Path(match)
    try:
        declared = intent.read(match)
    except intent.IntentError as error:
        raise CheckError(str(error)) from None
    if not gds.is_file():
        raise CheckError(f"no GDS at {gds}")
    try:
        layout = geometry.Layout(gds, cell)
        groups = []
        devices = None

        # Extract only when a group needs the devices
        if declared.groups:
            if work is None:
                with tempfile.TemporaryDirectory(prefix="lufoc_check_") as folder:
                    extracted = extraction.extract(cell, gds, folder)
            else:
                extracted = extraction.extract(cell, gds, work)
            transistors = [device for device in extracted.devices if device.transistor]
            gates = layout.gates(transistors, extracted.unit)
            devices = len(extracted.devices)

        # Judge each group on fresh units, and refuse a transistor that two groups claim
        claimed = {}
        for group in declared.groups:
            units = [Unit(device, gates[device.line]) for device in transistors]
            verdict = judge_group(group, extracted, layout, units)
            for unit in units:
                if unit.side is not None:
                    if unit.device.line in claimed:
                        raise CheckError(f"a transistor at {point(unit.center)} belongs to groups "
                                         f"{claimed[unit.device.line]} and {group.name}")
                    claimed[unit.device.line] = group.name
            groups.append(verdict)
        nets = judge_nets(declared.nets, layout) if declared.nets is not None else None
    except (extraction.ExtractionError, geometry.GeometryError) as error:
        raise CheckError(str(error)) from None
    return Report(cell, devices, groups, nets)
