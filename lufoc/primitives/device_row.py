"""Row of unit fingers"""

import dataclasses
import importlib
import math
import numbers
import string

from lufoc import devices, magic
from lufoc.magic import LayoutError, Rect

# The module itself, for its strap rules: the package exports a function of the same name
rings = importlib.import_module("lufoc.primitives.guard_ring")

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

# Crossover of two rails in a one-row group: each net leaves its rail this far
# either side of the crossing, one net on metal 1 and the other on metal 3
CROSS_REACH = 0.4
CROSS_WIDTH = 0.33      # as wide as a via2 pad on metal 3, which leaves no notch
CROSS_STEP = 0.7          # between the crossings of two pairs, so that their metal 3 stays 0.3 um apart
VIA2_PAD = magic.VIA2_PAD

REQUIRED = ("device", "w", "l", "pattern", "nets", "ring_net", "dummies")

# Rails are as wide as a via2 pad, so that a crossing or the cell above may land on them
OPTIONAL = {"pairs": (), "rail_width": VIA2_PAD, "pitch": 0.0, "flip": True}


class RowError(LayoutError):
    pass


@dataclasses.dataclass(frozen=True)
class Placed:
    instance: str
    side: str
    row: int
    x: float
    y: float
    orientation: str


def split_pattern(pattern):
    """The rows of a pattern written top row first, such as "ABAB/BABA", returned bottom first."""
    if not isinstance(pattern, str) or not pattern:
        raise RowError(f"pattern: {pattern!r} must be a string of unit letters")
    rows = pattern.split("/")
    if any(not row for row in rows):
        raise RowError(f"pattern: {pattern!r} has an empty row")
    if len({len(row) for row in rows}) != 1:
        raise RowError(f"pattern: the rows of {pattern!r} differ in length; pad the short ones with {DUMMY}")
    unknown = set(pattern) - LETTERS - {DUMMY, "/"}
    if unknown:
        raise RowError(f"pattern: {pattern!r} holds {''.join(sorted(unknown))}, which are no unit letters")
    if set(pattern) <= {DUMMY, "/"}:
        raise RowError(f"pattern: {pattern!r} has no active unit")
    return tuple(reversed(rows))


def check_nets(nets, used):
    if not isinstance(nets, dict) or not nets:
        raise RowError("nets: the net table must map unit letters to their d, g and s nets")
    for letter, terminals in nets.items():
        if letter not in LETTERS:
            raise RowError(f"nets: key {letter!r} must be one capital letter other than {DUMMY}")
        if not isinstance(terminals, dict) or set(terminals) != set(TERMINALS):
            raise RowError(f"nets: unit {letter} needs exactly the nets d, g and s, not {terminals!r}")
        for net in terminals.values():
            try:
                magic.net_word(net)
            except LayoutError as error:
                raise RowError(f"nets: {error}") from None
    missing = sorted(set(used) - set(nets) - {DUMMY, "/"})
    if missing:
        raise RowError(f"nets: the net table has no entry for {', '.join(missing)}")
    unused = sorted(set(nets) - set(used))
    if unused:
        raise RowError(f"nets: entries {', '.join(unused)} are not in the pattern")
    return {letter: dict(terminals) for letter, terminals in nets.items()}


def check_pairs(pairs, nets):
    checked = []
    for pair in pairs:
        if not (isinstance(pair, (tuple, list, str)) and len(pair) == 2 and all(letter in nets for letter in pair)
                and pair[0] != pair[1]):
            raise RowError(f"pairs: {pair!r} must be two different letters of the net table")
        checked.append(tuple(pair))
    return tuple(checked)


def check_rail(width):
    if (isinstance(width, bool) or not isinstance(width, numbers.Real) or not width >= VIA2_PAD - 1e-9
            or width == float("inf") or not magic.on_grid(width)):
        raise RowError(f"rail_width: {width!r} must be at least {VIA2_PAD:.2f} um, on the 0.005 um grid")
    return float(width)


def check_pitch(pitch):
    if (isinstance(pitch, bool) or not isinstance(pitch, numbers.Real) or not pitch >= 0
            or pitch == float("inf") or not magic.on_grid(pitch)):
        raise RowError(f"pitch: {pitch!r} must be a column pitch of 0 um or more, on the 0.005 um grid")
    return float(pitch)


def by_name(name, check, *values):
    """check(*values), with the parameter's name put in front of any refusal."""
    try:
        return check(*values)
    except RowError:
        raise
    except LayoutError as error:
        raise RowError(f"{name}: {error}") from None


def filled(what, parameters, required, optional, error=RowError):
    """parameters with the optional ones filled in, or error naming those unknown or missing."""
    unknown = sorted(set(parameters) - set(required) - set(optional))
    if unknown:
        raise error(f"unknown {what} parameters: {', '.join(unknown)}")
    missing = [name for name in required if name not in parameters]
    if missing:
        raise error(f"missing {what} parameters: {', '.join(missing)}")
    return {**optional, **parameters}


def checked(parameters):
    """The row's parameters, checked one by one, or RowError naming the first one refused."""
    values = filled("row", parameters, REQUIRED, OPTIONAL)

    by_name("device", devices.device_kind, values["device"])
    if values["device"] not in devices.TRANSISTORS:
        raise RowError(f"device: {values['device']!r} is no transistor (one of {', '.join(devices.TRANSISTORS)})")
    by_name("w", devices.device_size, values["device"], "width", values["w"])
    by_name("l", devices.device_size, values["device"], "length", values["l"])
    transistor = devices.Transistor(values["device"], values["w"], values["l"])
    rows = split_pattern(values["pattern"])
    by_name("pattern", devices.unit_count, sum(1 for letter in values["pattern"] if letter in LETTERS))
    nets = check_nets(values["nets"], values["pattern"])
    by_name("ring_net", magic.net_word, values["ring_net"])
    if not isinstance(values["dummies"], bool):
        raise RowError(f"dummies: {values['dummies']!r} must be true or false")
    checked_values = dict(device=transistor.kind, w=transistor.w, l=transistor.l, pattern=values["pattern"],
                          nets=nets, ring_net=values["ring_net"], dummies=values["dummies"],
                          pairs=check_pairs(values["pairs"], nets), rail_width=check_rail(values["rail_width"]))

    # A row whose columns must line up with another's takes the larger pitch; 0 keeps its own
    if check_pitch(values["pitch"]):
        checked_values["pitch"] = check_pitch(values["pitch"])
    if not isinstance(values["flip"], bool):
        raise RowError(f"flip: {values['flip']!r} must be true or false")
    if not values["flip"]:
        checked_values["flip"] = False
    return checked_values, transistor, rows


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


def unique(items):
    return list(dict.fromkeys(items))


def stacks(nets, letters, pairs, ring_net):
    """The drain-and-source rails and the gate rails, nearest the devices first.

    The nets of the two sides of a pair lie next to each other, so that a row
    can swap them, and the ring's own net lies furthest out.
    """
    partner = {}
    bands = {}
    for group, terminals in (("ds", ("d", "s")), ("g", ("g",))):
        order = []
        for first, second in pairs:
            for terminal in terminals:
                one, other = nets[first][terminal], nets[second][terminal]
                if one == other or one in order or other in order:
                    continue
                for net, mate in ((one, other), (other, one)):
                    if partner.setdefault((group, net), mate) != mate:
                        raise RowError(f"pairs: net {net} belongs to two pairs")
                order += [one, other]
        for letter in letters:
            for terminal in terminals:
                if nets[letter][terminal] not in order and nets[letter][terminal] != ring_net:
                    order.append(nets[letter][terminal])
        if any(nets[letter][terminal] == ring_net for letter in letters for terminal in terminals):
            order.append(ring_net)
        bands[group] = order
    for (group, net), mate in partner.items():
        order = bands[group]
        if abs(order.index(net) - order.index(mate)) != 1:
            raise RowError(f"pairs: the rails of {net} and {mate} cannot lie side by side")
    return bands, partner


def swapped(order, group, partner):
    """order with the two nets of every pair that it holds exchanged."""
    return [partner[(group, net)] if partner.get((group, net)) in order else net for net in order]


def device_row(cache=None, **parameters):
    """Unit fingers of one size in the order of a pattern, with rails and a guard ring, as a cell.

    Each capital letter of the pattern is one unit of the device that the net
    table gives for it, D is an extra dummy, and a slash starts the next row
    down. With dummies, every row also gets one at each end. For each pair of
    letters in pairs, the rails of the two sides lie at equal distance from
    the devices, taken over the group. pitch, if given, is the least pitch of
    the columns, for a row that must line up with another. Every second row
    is flipped to face the row below across their gate rails, which leaves
    two row pitches; flip=False keeps every row upright at one pitch, for a
    group that a half turn must map onto itself with an odd number of rows.
    Every parameter but pairs, rail_width, pitch and flip must be given.
    """
    values, transistor, rows = checked(parameters)
    return build("row", values, transistor, rows, cache)


def build(kind, values, transistor, rows, cache):
    count = sum(values["pattern"].count(letter) for letter in values["nets"])
    words = [values["device"], f"w{values['w']:g}", f"l{values['l']:g}", f"u{count}"]
    name = magic.cell_name(kind, values, words)
    return magic.cached(name, lambda: Drawer(name, transistor, rows, values, cache).cell)


@dataclasses.dataclass
class Rail:
    """One rail of a net: its band, its row, and its height left and right of a crossing."""
    net: str
    group: str
    row: int
    left: float
    right: float


class Drawer:
    """Draws one group: rows of units, their rails, straps, crossings and ring."""

    def __init__(self, name, transistor, rows, values, cache):
        self.values = values
        self.nets = values["nets"]
        self.ring_net = values["ring_net"]
        self.rail_width = values["rail_width"]
        self.rail_pitch = self.rail_width + RAIL_SPACING
        self.transistor = transistor
        self.unit = transistor.unit(cache)
        self.cell = magic.Cell(name)
        self.word = transistor.gencell(self.cell)
        self.local = magic.Drawing()

        self.order = tuple(DUMMY + row + DUMMY if values["dummies"] else row for row in rows)
        letters = unique(letter for row in self.order for letter in row if letter != DUMMY)
        self.bands, self.partner = stacks(self.nets, letters, values["pairs"], self.ring_net)

        # Each row carries the rails of its own units, padded with the ring's net to one count for every row
        self.row_bands = []
        for row in self.order:
            own = [letter for letter in letters if letter in row]
            bands, _ = stacks(self.nets, own, [pair for pair in values["pairs"] if set(pair) <= set(own)],
                              self.ring_net)
            self.row_bands.append(bands)
        for group in ("ds", "g"):
            most = max(len(bands[group]) for bands in self.row_bands)
            for bands in self.row_bands:
                bands[group] += [self.ring_net] * (most - len(bands[group]))

        # One row swaps its pairs at its centre; several rows swap them from row to row
        self.crossing = {}
        if len(self.order) == 1:
            for group in ("ds", "g"):
                first = [net for net in self.bands[group] if (group, net) in self.partner
                         and self.bands[group].index(net) % 2 == 0]
                for index, net in enumerate(first):
                    self.crossing[(group, net)] = (index - (len(first) - 1) / 2) * CROSS_STEP

        self.place_columns()
        self.rails = []
        self.ties = []
        self.placed = []
        self.strap_heights = []
        self.stack_rows()
        self.join_rows()
        self.draw_rails()
        self.surround()

    def place_columns(self):
        drain, gate, source = (self.unit.terminals[key] for key in TERMINALS)
        self.stub = drain.width
        self.pitch = magic.snap_up(max(
            self.unit.diffusion.width + devices.DIFF_SPACING,
            source.x1 - drain.x0 + (VIA_PAD - self.stub) + METAL_SPACING,
            gate.width + devices.POLY_SPACING, self.values.get("pitch", 0.0)))
        columns = len(self.order[0])
        extra = 0.0
        if self.crossing:
            if columns % 2:
                raise RowError(f"pattern: a one-row group with pairs needs an even number of columns, not {columns}")
            most = max(sum(1 for group, _ in self.crossing if group == band) for band in ("ds", "g"))
            extra = magic.snap_up(2 * CROSS_REACH + VIA2_PAD + 2 * METAL_SPACING + (most - 1) * CROSS_STEP)
        self.xs = [magic.snap(column * self.pitch + (extra if column >= columns // 2 else 0.0))
                   for column in range(columns)]
        self.centre = magic.snap((self.xs[0] + self.xs[-1]) / 2)

    def row_boxes(self):
        return [magic.transform(self.unit.bbox, 0, 0, self.orientation(index)) for index in range(len(self.order))]

    def orientation(self, index):
        # Flip every second row, so that two rows face each other across their gate rails
        flipped = self.values.get("flip", True) and len(self.order) > 1 and index % 2
        return "FS" if flipped else "N"

    def stack_rows(self):
        pitch = self.rail_pitch
        heights = [len(self.row_bands[0][group]) * pitch - RAIL_SPACING for group in ("ds", "g")]
        unit_height = self.unit.bbox.height
        row_height = sum(max(height, 0.0) + GAP for height in heights) + unit_height
        total = len(self.order) * row_height + (len(self.order) - 1) * RAIL_SPACING
        tall = (total + 2 * devices.DIFF_TO_TAP) / 2 > rings.STRAP_HALF_HEIGHT
        if tall and len(self.order) == 1:
            raise RowError(f"pattern: one row of {self.transistor.w:g} um units is too tall for the taps of "
                           f"its ring (LU.2); fold it into rows")

        bottom = 0.0
        last_top = None
        for index, pattern in enumerate(self.order):
            orientation = self.orientation(index)
            box = magic.transform(self.unit.bbox, 0, 0, orientation)
            swap = index % 2 == 1
            bands = self.row_bands[index]
            ds = swapped(bands["ds"], "ds", self.partner) if swap else list(bands["ds"])
            gates = swapped(bands["g"], "g", self.partner) if swap else list(bands["g"])
            below, above = ((gates, "g"), (ds, "ds")) if orientation == "FS" else ((ds, "ds"), (gates, "g"))

            # Leave room for a tap strap between two units' boxes in a tall group
            below_height = len(below[0]) * pitch - RAIL_SPACING + GAP if below[0] else 0.0
            if tall and last_top is not None:
                room = bottom + below_height - last_top
                if room < rings.STRAP_BAND:
                    bottom += magic.snap_up(rings.STRAP_BAND - room)
                self.strap_heights.append(magic.snap((last_top + bottom + below_height) / 2))

            # A unit runs to the nearest rail of its net; padding repeats the ring's net further out
            heights = []
            for position, net in enumerate(below[0]):
                heights.append((below[1], net, bottom + (len(below[0]) - 1 - position) * pitch))
            y = magic.snap(bottom + below_height - box.y0)
            for position, net in enumerate(above[0]):
                heights.append((above[1], net, y + box.y1 + GAP + position * pitch))
            last_top = y + box.y1
            bottom = magic.snap(y + box.y1 + (len(above[0]) * pitch + GAP if above[0] else 0.0))
            ys = {}
            for group, net, height in heights:
                ys.setdefault((group, net), height)

            for group, net, height in heights:
                mate = self.partner.get((group, net))
                right = ys[(group, mate)] if (self.crossing and mate is not None) else height
                self.rails.append(Rail(net, group, index, magic.snap(height), magic.snap(right)))
            self.draw_units(index, pattern, y, orientation, ys)
        self.top = bottom

    def draw_units(self, index, pattern, y, orientation, ys):
        unit, local = self.unit, self.local
        drain, gate, source = (unit.terminals[key] for key in TERMINALS)
        for column, side in enumerate(pattern):
            x = self.xs[column]
            count = sum(1 for item in self.placed if item.side == side)
            instance = f"{'dummy' if side == DUMMY else side.lower()}{count}"
            local.place(self.word, instance, x, y, orientation, unit.bbox)
            self.placed.append(Placed(instance, side, index, x, y, orientation))
            terminals = {key: magic.transform(rect, x, y, orientation) for key, rect in unit.terminals.items()}

            # Short a dummy's drain, gate and source under a cap of metal1
            if side == DUMMY:
                cap = Rect(drain.x0, min(drain.y1 - CAP_OVERLAP, gate.y1 - VIA_PAD), source.x1, gate.y1)
                cap = magic.transform(cap, x, y, orientation)
                local.rect("met1", cap)
                left = x < self.centre
                outer = terminals["d"] if left else terminals["s"]
                tie = (magic.snap((outer.x0 + outer.x1) / 2), magic.snap(cap.center[1]), left)
                self.ties.append(tie)
                local.via("met1", "met2", x=tie[0], y=tie[1])
                continue

            # Run each terminal to its rail, to the partner's height past a crossing
            for key, strip in terminals.items():
                group = "g" if key == "g" else "ds"
                net = self.nets[side][key]
                rail_y = ys[(group, net)]
                if self.crossing and x > self.centre and (group, net) in self.partner:
                    rail_y = ys[(group, self.partner[(group, net)])]
                middle = (strip.x0 + strip.x1) / 2
                if rail_y < strip.y0:
                    local.rect("met1", Rect(middle - self.stub / 2, rail_y, middle + self.stub / 2, strip.y1))
                else:
                    local.rect("met1", Rect(middle - self.stub / 2, strip.y0, middle + self.stub / 2,
                                            rail_y + self.rail_width))
                local.via("met1", "met2", landing(middle, rail_y, self.rail_width))

    def join_rows(self):
        """Strap the rails of each net that has more than one, at the right of the rows.

        The two straps of a pair run over the same heights, side by side
        between two shields on the ring's net, so that each sees the same
        neighbours at the same distance.
        """
        local = self.local
        by_net = {}
        for rail in self.rails:
            if rail.net != self.ring_net:
                by_net.setdefault(rail.net, []).append(rail)
        joined = {net: rails for net, rails in by_net.items() if len(rails) > 1}
        mates = {net: mate for (_, net), mate in self.partner.items() if net in joined and mate in joined}

        # Plain straps first, then each pair between shields
        columns = [net for net in joined if net not in mates]
        for net in joined:
            if net in mates and mates[net] not in columns:
                columns += [None, net, mates[net]]
        if None in columns:
            columns.append(None)

        x = local.extent().x1 + METAL_SPACING + VIA_PAD / 2
        self.strap_x = {}
        self.shields = []
        for net in columns:
            x = magic.snap(x)
            if net is None:
                self.shields.append(x)
                x += STRAP_PITCH
                continue
            self.strap_x[net] = x
            spanned = joined[net] + joined.get(mates.get(net), [])
            low = min(rail.right for rail in spanned)
            high = max(rail.right for rail in spanned) + self.rail_width
            local.rect("met1", Rect(x - self.stub / 2, low + ENCLOSURE, x + self.stub / 2, high - ENCLOSURE))
            for rail in joined[net]:
                local.via("met1", "met2", landing(x, rail.right, self.rail_width))
            x += STRAP_PITCH
        ends = [local.extent().x1] + [value + VIA_PAD / 2 for value in [*self.strap_x.values(), *self.shields]]
        self.rail_end = magic.snap(max(ends))

    def draw_rails(self):
        """Every rail from the first column to one common end, crossing its partner's where it must.

        Rails start over the first column, dummies included, so that a trunk of
        the parent crossing the group anywhere over its units can land on them.
        Each piece of metal-2 rail is kept by net for that landing.
        """
        local, width = self.local, self.rail_width
        end = self.rail_end
        start = self.rail_start = magic.snap(
            self.xs[0] + min(rect.x0 for rect in self.unit.terminals.values()) - (VIA_PAD - self.stub) / 2)
        self.pieces = {}
        for rail in self.rails:
            pieces = self.pieces.setdefault(rail.net, [])
            offset = self.crossing.get((rail.group, rail.net))
            mate = self.partner.get((rail.group, rail.net))
            if offset is None and (mate is None or (rail.group, mate) not in self.crossing):
                pieces.append(local.rect("met2", Rect(start, rail.left, end, rail.left + width)))
                continue

            # Cross at the centre: the first net of a pair on metal 1, its partner on metal 3
            first = offset is not None
            offset = offset if first else self.crossing[(rail.group, mate)]
            at = magic.snap(self.centre + offset)
            low, high = at - CROSS_REACH, at + CROSS_REACH
            layer = "met1" if first else "met3"
            pieces.append(local.rect("met2", Rect(start, rail.left, low + VIA2_PAD / 2, rail.left + width)))
            pieces.append(local.rect("met2", Rect(high - VIA2_PAD / 2, rail.right, end, rail.right + width)))
            left_y, right_y = rail.left + width / 2, rail.right + width / 2
            local.wire(layer, [(low, left_y), (at, left_y), (at, right_y), (high, right_y)], width=CROSS_WIDTH)
            for x, y in ((low, left_y), (high, right_y)):
                if first:
                    local.via("met1", "met2", x=x, y=y)
                else:
                    local.via("met2", "met3", x=x, y=y)

    def surround(self):
        """Put the ring round the rows, run the rails to the cell's right edge, and add the ports."""
        cell, local, width = self.cell, self.local, self.rail_width
        content = local.extent()
        ring = rings.guard_ring(kind=self.transistor.ring, net=self.ring_net, width=content.width,
                                height=content.height,
                                straps=[height - content.y0 for height in self.strap_heights])
        origin = ring.info["content"]
        dx, dy = origin[0] - content.x0, origin[1] - content.y0
        cell.comment(f"{' over '.join(reversed(self.order))}")
        cell.extend(local.moved(dx, dy))
        cell.instance(ring, "ring", 0.0, 0.0)
        box = ring.bbox
        sides = ring.info["sides"]
        left_side = (sides["left"].x0 + sides["left"].x1) / 2
        right_side = (sides["right"].x0 + sides["right"].x1) / 2
        bottom_side = (sides["bottom"].y0 + sides["bottom"].y1) / 2

        # Run every rail across the ring to the right edge; the ring's own net also meets both sides
        ends = {}
        for rail in self.rails:
            y = rail.right + dy
            if rail.net == self.ring_net:
                cell.rect("met2", Rect(left_side - VIA_PAD / 2, y, box.x1, y + width))
                for side in (left_side, right_side):
                    cell.via("met1", "met2", landing(side, y, width))
            else:
                cell.rect("met2", Rect(self.rail_end + dx - VIA_PAD, y, box.x1, y + width))
            ends.setdefault(rail.net, []).append(Rect(box.x1 - VIA2_PAD, y, box.x1, y + width))

        # Run each shield between the straps of a pair from the ring's bottom side to its top
        for x in self.shields:
            cell.rect("met1", Rect(x + dx - self.stub / 2, sides["bottom"].y0, x + dx + self.stub / 2,
                                   sides["top"].y1))

        # Tie the dummies to the ring with metal2
        for x, y, left in self.ties:
            x, y = x + dx, y + dy
            side = left_side if left else right_side
            cell.rect("met2", Rect(min(x, side) - VIA_PAD / 2, y - VIA_PAD / 2,
                                   max(x, side) + VIA_PAD / 2, y + VIA_PAD / 2))
            cell.via("met1", "met2", x=side, y=y)

        # Tap the ring at its lower right corner
        cell.via("met1", "met2", x=right_side, y=bottom_side)
        tap = Rect(right_side - VIA_PAD / 2, bottom_side - width / 2, box.x1, bottom_side + width / 2)
        cell.rect("met2", tap)
        ends.setdefault(self.ring_net, []).append(Rect(box.x1 - VIA2_PAD, tap.y0, box.x1, tap.y1))

        for net in sorted(ends, key=lambda net: min(rect.y0 for rect in ends[net])):
            for rect in sorted(ends[net], key=lambda rect: rect.y0):
                cell.add_port(net, "met2", rect)
        cell.info.update(
            order=self.order, pitch=self.pitch, ring=ring, ring_kind=ring.info["kind"], ring_net=self.ring_net,
            units=tuple(Placed(item.instance, item.side, item.row, magic.snap(item.x + dx), magic.snap(item.y + dy),
                               item.orientation) for item in self.placed),
            rails={net: [Rect(self.rail_start + dx, rail.left + dy, box.x1, rail.left + dy + width)
                         for rail in self.rails if rail.net == net] for net in unique(rail.net for rail in self.rails)},
            pieces={net: [piece.move(dx, dy) for piece in pieces] for net, pieces in self.pieces.items()},
            axis=magic.snap(self.centre + dx + (self.unit.bbox.x0 + self.unit.bbox.x1) / 2),
            straps=tuple(height + dy for height in self.strap_heights), device=self.transistor.kind,
            w=self.transistor.w, l=self.transistor.l)
        cell.finish(box)

def landing(x, y0, width):
    """The via1 area where a metal1 line at x meets a rail whose lower edge is at y0."""
    return Rect(x - VIA_PAD / 2 + ENCLOSURE, y0 + ENCLOSURE, x + VIA_PAD / 2 - ENCLOSURE, y0 + width - ENCLOSURE)
