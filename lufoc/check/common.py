"""Units, rows and verdicts of the layout check"""

import dataclasses

from lufoc.check import extraction, geometry

TOLERANCE = 0.01          # of the group's extent, between centroids
ROW_REACH = 2.0           # times the group's smallest gap, between neighbours of one row
SLACK = 1e-6              # um, for positions read back from the GDS


class CheckError(RuntimeError):
    """The check could not run, so it gives no verdict."""


@dataclasses.dataclass(eq=False)
class Unit:
    """One device of the layout with its box in microns: a transistor's gate or a resistor's body."""
    device: extraction.Device
    box: geometry.Box
    side: str | None = None

    @property
    def gate(self):
        return self.box

    @property
    def center(self):
        return self.box.center

    @property
    def size(self):
        if self.device.resistor:
            return self.device.model, round(self.box.width, 3), round(self.box.height, 3)
        return self.device.size


@dataclasses.dataclass
class Verdict:
    """A verdict of one group, ladder, pair or of the nets; offset and extent in um, between naming the sides that set the offset."""
    name: str
    summary: str
    faults: list
    offset: float | None = None
    extent: float | None = None
    between: str | None = None

    @property
    def passed(self):
        return not self.faults


def length(value):
    return f"{value:.3f} um"


def point(xy):
    return f"({xy[0]:.3f}, {xy[1]:.3f}) um"


def centroid(units):
    return (sum(unit.center[0] for unit in units) / len(units),
            sum(unit.center[1] for unit in units) / len(units))


def rows_of(members):
    """The rows of members, bottom first, each left to right; a row holds boxes that overlap in y."""
    rows = []
    for unit in sorted(members, key=lambda unit: unit.box.y0):
        if rows and unit.box.y0 < max(other.box.y1 for other in rows[-1]) - SLACK:
            rows[-1].append(unit)
        else:
            rows.append([unit])
    return [sorted(row, key=lambda unit: unit.center[0]) for row in rows]


def gap(first, second):
    return max(second.box.x0 - first.box.x1, first.box.x0 - second.box.x1)


def is_dummy(unit):
    device = unit.device
    if device.resistor:
        return len(set(device.terminals)) == 1
    return len({device.gate, *device.terminals}) == 1 or device.gate == device.body


def dummy_faults(rows, units, size):
    """Each row's end on either side must be a dummy of the group's size."""
    faults = []
    for index, row in enumerate(rows, 1):
        low = min(unit.box.y0 for unit in row)
        high = max(unit.box.y1 for unit in row)
        band = sorted((unit for unit in units if unit.box.y0 < high - SLACK and unit.box.y1 > low + SLACK),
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
                if gap(band[position], neighbour) > reach + SLACK or neighbour.size != size:
                    break
                position += step
            unit = band[position]
            if position == start or not is_dummy(unit):
                what = "the group's own device" if position == start else "an active device"
                faults.append(f"dummies: row {index} ends on the {end} in {what} at {point(unit.center)}, "
                              f"not in a dummy of the group's size")
    return faults
