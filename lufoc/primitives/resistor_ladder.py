"""Ladder of res_xhigh_po segments"""

import dataclasses
import string

from lufoc import devices, magic
from lufoc.magic import LayoutError, Rect
from lufoc.primitives.guard_ring import guard_ring

DUMMY = "D"
LETTERS = set(string.ascii_uppercase) - {DUMMY}
TOP, BOTTOM = "top", "bottom"

SEGMENT_SPACING = 0.48    # the kit generator's space between two segments
RING_CLEARANCE = 0.48     # poly.9, from a segment to the ring's tap diffusion
ROW_SPACING = 0.48        # between two rows that have no track between them
GAP = 0.14                # between the segments and their nearest track
METAL_SPACING = magic.METALS["met1"].spacing
VIA_PAD = magic.CONTACTS[("met1", "met2")].size + 2 * magic.CONTACTS[("met1", "met2")].below
TRACK_WIDTH = magic.VIA2_PAD
TRACK_SPACING = magic.METALS["met2"].spacing
TRACK_PITCH = TRACK_WIDTH + TRACK_SPACING
STRAP_PITCH = VIA_PAD + METAL_SPACING

# Between two rows, the stubs of the upper row run left of the column's middle
# and those of the lower row right of it, so that the two never meet
STUB_OFFSET = magic.snap_up(STRAP_PITCH / 2)

# Costs of a series link when the heads of a chain are chosen: a strap, a
# track in one channel, and a link or end net split over two channels
STRAP_COST, TRACK_COST, SPLIT_COST = 0, 1, 4


class LadderError(LayoutError):
    pass


@dataclasses.dataclass(frozen=True)
class Segment:
    """One placed segment; entry is the head on the side of its resistor's first net."""
    instance: str
    letter: str
    row: int
    column: int
    x: float
    y: float
    entry: str | None


@dataclasses.dataclass
class Piece:
    """The metal-2 track of one net in one channel, with the stubs that land on it."""
    net: object
    channel: int
    kind: str
    stubs: list
    x0: float = 0.0
    x1: float = 0.0
    track: int = 0
    y: float = 0.0


def other(side):
    return BOTTOM if side == TOP else TOP


def is_link(net):
    return isinstance(net, tuple)


def named(name, check, *values):
    """check(*values), with the parameter's name put in front of any refusal."""
    try:
        return check(*values)
    except LadderError:
        raise
    except LayoutError as error:
        raise LadderError(f"{name}: {error}") from None


def split_pattern(pattern):
    """The rows of a pattern, top row first."""
    if not isinstance(pattern, str) or not pattern:
        raise LadderError(f"pattern: {pattern!r} must be a string of segment letters")
    rows = pattern.split("/")
    if any(not row for row in rows):
        raise LadderError(f"pattern: {pattern!r} has an empty row")
    unknown = set(pattern) - LETTERS - {DUMMY, "/"}
    if unknown:
        raise LadderError(f"pattern: {pattern!r} holds {''.join(sorted(unknown))}, which are no segment letters")
    if len({len(row) for row in rows}) != 1:
        raise LadderError(f"pattern: the rows of {pattern!r} differ in length; pad the short ones with {DUMMY}")
    count = sum(1 for letter in pattern if letter in LETTERS)
    if count == 0:
        raise LadderError(f"pattern: {pattern!r} has no active segment")
    named("pattern", devices.unit_count, count)
    return rows


def check_resistors(resistors, pattern):
    if not isinstance(resistors, dict) or not resistors:
        raise LadderError("resistors: the table must map segment letters to their first and last nets")
    checked = {}
    for letter, ends in resistors.items():
        if letter not in LETTERS:
            raise LadderError(f"resistors: key {letter!r} must be one capital letter other than {DUMMY}")
        if not isinstance(ends, (tuple, list)) or len(ends) != 2:
            raise LadderError(f"resistors: {letter} needs its first and last net, not {ends!r}")
        for net in ends:
            named("resistors", magic.net_word, net)
        if ends[0] == ends[1]:
            raise LadderError(f"resistors: both ends of {letter} are on {ends[0]}")
        checked[letter] = tuple(ends)
    missing = sorted(set(pattern) - set(checked) - {DUMMY, "/"})
    if missing:
        raise LadderError(f"resistors: the table has no entry for {', '.join(missing)}")
    unused = sorted(set(checked) - set(pattern))
    if unused:
        raise LadderError(f"resistors: entries {', '.join(unused)} are not in the pattern")
    return checked


def resistor_ladder(cache=None, *, width, length, pattern, resistors, ring_net, dummies=True):
    """res_xhigh_po segments of one size side by side, those of each resistor in series, as a cell.

    Each capital letter of the pattern is one segment of the resistor that
    resistors names for it, D is an extra dummy, and a slash starts the next
    row down. A resistor's segments are joined in reading order, from the free
    head of its first segment on its first net to that of its last on its last
    net. With dummies, every row also gets one at each end. Dummies have both
    heads on ring_net, the net of the p-tap ring.
    """
    segment = named("width", devices.Resistor, None, width, devices.KINDS["xhigh_po"].length[0])
    segment = named("length", devices.Resistor, None, segment.w, length)
    rows = split_pattern(pattern)
    resistors = check_resistors(resistors, pattern)
    named("ring_net", magic.net_word, ring_net)
    if not isinstance(dummies, bool):
        raise LadderError(f"dummies: {dummies!r} must be true or false")

    values = dict(width=segment.w, length=segment.l, pattern=pattern, resistors=tuple(sorted(resistors.items())),
                  ring_net=ring_net, dummies=dummies)
    count = sum(1 for letter in pattern if letter in LETTERS)
    name = magic.cell_name("ladder", values, ["xhigh", "po", f"w{segment.w:g}", f"l{segment.l:g}", f"u{count}"])
    return magic.cached(name, lambda: Drawer(name, segment, rows, resistors, ring_net, dummies, cache).cell)


class Drawer:
    """Draws one ladder: its rows of segments, straps, tracks, rails and ring."""

    def __init__(self, name, segment, rows, resistors, ring_net, dummies, cache):
        self.segment = segment
        self.unit = segment.unit(cache)
        self.resistors = resistors
        self.ring_net = ring_net
        self.cell = magic.Cell(name)
        self.word = segment.gencell(self.cell)
        self.local = magic.Drawing()

        self.rows = tuple(DUMMY + row + DUMMY if dummies else row for row in rows)
        self.channels = len(self.rows) + 1
        self.chains = {}
        for row, line in enumerate(self.rows):
            for column, letter in enumerate(line):
                if letter != DUMMY:
                    self.chains.setdefault(letter, []).append((row, column))

        self.place_columns()
        self.choose_heads()
        self.plan_wiring()
        self.assign_tracks()
        self.stack_rows()
        self.draw_segments()
        self.draw_wiring()
        self.surround()

    # Placement and series order

    def place_columns(self):
        # Reach past a segment's middle: its poly, its heads, or the stubs of two rows
        reach = max(self.unit.bbox.x1, self.unit.terminals[TOP].x1, STUB_OFFSET + VIA_PAD / 2)
        self.pitch = magic.snap_up(max(self.segment.w + SEGMENT_SPACING, 2 * reach + METAL_SPACING))
        self.xs = [magic.snap(column * self.pitch) for column in range(len(self.rows[0]))]
        self.right = magic.snap(self.xs[-1] + reach)

    def channel(self, row, side):
        """Channel 0 lies above the top row, channel r + 1 below row r."""
        return row if side == TOP else row + 1

    def link_cost(self, before, after, exit_side, entry_side):
        if self.channel(before[0], exit_side) != self.channel(after[0], entry_side):
            return SPLIT_COST
        if before[0] == after[0] and after[1] == before[1] + 1 and exit_side == entry_side:
            return STRAP_COST
        return TRACK_COST

    def choose_heads(self):
        """The entry head of every segment, so that most series links are straps or short tracks.

        Resistors are taken in reading order of their first segments, and each
        end net prefers the channels where earlier resistors left that net. On
        a tie a resistor enters on the side that faces the middle of the
        ladder, so that a resistor and its match in the other half are wired
        as images of each other.
        """
        self.nets = {}
        self.entries = {}
        for row, line in enumerate(self.rows):
            for column, letter in enumerate(line):
                if letter == DUMMY:
                    self.nets[(row, column, TOP)] = self.nets[(row, column, BOTTOM)] = self.ring_net

        seen = {}
        middle = (len(self.rows) - 1) / 2
        for letter in sorted(self.chains, key=lambda letter: self.chains[letter][0]):
            chain = self.chains[letter]
            first, last = self.resistors[letter]
            facing = TOP if chain[0][0] > middle else BOTTOM

            def end_cost(net, position, side):
                channels = seen.get(net)
                if net == self.ring_net or not channels or self.channel(position[0], side) in channels:
                    return 0
                return SPLIT_COST

            def rank(cost, path):
                return cost, path[0] != facing

            # Carry the cheapest path to each entry side along the chain
            paths = {side: (end_cost(first, chain[0], side), [side]) for side in (BOTTOM, TOP)}
            for before, after in zip(chain, chain[1:]):
                paths = {side: min(((cost + self.link_cost(before, after, other(path[-1]), side), path + [side])
                                    for cost, path in paths.values()), key=lambda item: rank(*item))
                         for side in (BOTTOM, TOP)}
            ends = [(cost + end_cost(last, chain[-1], other(path[-1])), path) for cost, path in paths.values()]
            entries = min(ends, key=lambda item: rank(*item))[1]

            for index, ((row, column), entry) in enumerate(zip(chain, entries)):
                self.entries[(row, column)] = entry
                self.nets[(row, column, entry)] = first if index == 0 else (letter, index - 1)
                self.nets[(row, column, other(entry))] = last if index == len(chain) - 1 else (letter, index)
            seen.setdefault(first, set()).add(self.channel(chain[0][0], entries[0]))
            seen.setdefault(last, set()).add(self.channel(chain[-1][0], other(entries[-1])))

    # Wiring plan

    def tied(self, row, column):
        """A dummy at the end of a row, tied to the ring on its own side."""
        return self.rows[row][column] == DUMMY and column in (0, len(self.rows[row]) - 1)

    def plan_wiring(self):
        """Straps between neighbouring heads, and the stubs of every other head, by net and channel."""
        columns = len(self.rows[0])
        self.straps = []
        parent = {}

        def root(head):
            while parent.get(head, head) != head:
                head = parent[head]
            return head

        for row in range(len(self.rows)):
            for side in (TOP, BOTTOM):
                for column in range(columns - 1):
                    one, next_one = (row, column, side), (row, column + 1, side)
                    net = self.nets[one]
                    if net == self.nets[next_one] and (is_link(net) or net == self.ring_net):
                        self.straps.append(one)
                        parent[root(next_one)] = root(one)

        # Ring heads strapped to a tied dummy need no stub
        anchored = {root((row, column, side)) for row in range(len(self.rows)) for column in range(columns)
                    for side in (TOP, BOTTOM) if self.tied(row, column)}

        strapped = set(self.straps)
        stubs = {}
        for (row, column, side), net in self.nets.items():
            head = (row, column, side)
            if is_link(net) and (head in strapped or (row, column - 1, side) in strapped):
                continue
            if net == self.ring_net and root(head) in anchored:
                continue
            stubs.setdefault(net, []).append(head)

        self.pieces = []
        self.split = []
        for net, heads in stubs.items():
            kind = "link" if is_link(net) else "ring" if net == self.ring_net else "rail"
            channels = sorted({self.channel(row, side) for row, _, side in heads})
            for channel in channels:
                own = sorted(head for head in heads if self.channel(head[0], head[2]) == channel)
                self.pieces.append(Piece(net, channel, kind, own))
            if len(channels) > 1 and kind != "ring":
                self.split.append(net)

        # Give each net split over channels a vertical strap right of the rows
        self.strap_x = {net: magic.snap(self.right + METAL_SPACING + VIA_PAD / 2 + index * STRAP_PITCH)
                        for index, net in enumerate(self.split)}
        self.rail_end = magic.snap(max([self.right] + [x + VIA_PAD / 2 for x in self.strap_x.values()]))

        # Start every rail at one place, so that matched resistors see rails of one length
        rails = [self.stub_x(head) for piece in self.pieces if piece.kind != "link" for head in piece.stubs]
        self.rail_start = magic.snap(min(rails) - TRACK_WIDTH / 2)
        for piece in self.pieces:
            xs = [self.stub_x(head) for head in piece.stubs]
            if piece.kind == "link":
                if piece.net in self.strap_x:
                    xs.append(self.strap_x[piece.net])
                piece.x0, piece.x1 = min(xs) - TRACK_WIDTH / 2, max(xs) + TRACK_WIDTH / 2
            else:
                piece.x0, piece.x1 = self.rail_start, self.rail_end

    def stub_x(self, head):
        row, column, side = head
        channel = self.channel(row, side)
        offset = 0.0
        if 0 < channel < len(self.rows):
            offset = -STUB_OFFSET if side == BOTTOM else STUB_OFFSET
        return magic.snap(self.xs[column] + offset)

    def assign_tracks(self):
        """Tracks of each channel, counted from the row that it serves first.

        Links share tracks where they do not overlap; each end net's rail has a
        track of its own, and the ring's net lies furthest out.
        """
        self.tracks = [0] * self.channels
        for channel in range(self.channels):
            mine = [piece for piece in self.pieces if piece.channel == channel]
            ends = []
            for piece in sorted((piece for piece in mine if piece.kind == "link"), key=lambda piece: piece.x0):
                for index, end in enumerate(ends):
                    if piece.x0 >= end + TRACK_SPACING - 1e-9:
                        ends[index] = piece.x1
                        piece.track = index
                        break
                else:
                    piece.track = len(ends)
                    ends.append(piece.x1)
            count = len(ends)
            rails = sorted((piece for piece in mine if piece.kind == "rail"), key=lambda piece: min(piece.stubs))
            for piece in rails + [piece for piece in mine if piece.kind == "ring"]:
                piece.track = count
                count += 1
            self.tracks[channel] = count

    def stack_rows(self):
        """Heights of the rows and tracks, from the bottom channel up."""
        unit = self.unit.bbox
        last = self.channels - 1
        self.row_y = [0.0] * len(self.rows)
        base = 0.0
        for channel in range(last, -1, -1):
            count = self.tracks[channel]
            band = count * TRACK_PITCH - TRACK_SPACING if count else 0.0
            edge = channel in (0, last)
            height = (band + GAP if count else 0.0) if edge else (band + 2 * GAP if count else ROW_SPACING)
            height = magic.snap_up(height)
            for piece in self.pieces:
                if piece.channel != channel:
                    continue
                if channel == last and channel != 0:
                    y0 = base + height - GAP - TRACK_WIDTH - piece.track * TRACK_PITCH
                else:
                    y0 = base + GAP + piece.track * TRACK_PITCH
                piece.y = magic.snap(y0 + TRACK_WIDTH / 2)
            base = magic.snap(base + height)
            if channel > 0:
                self.row_y[channel - 1] = magic.snap(base - unit.y0)
                base = magic.snap(base + unit.height)

    # Drawing

    def head(self, row, column, side):
        return self.unit.terminals[side].move(self.xs[column], self.row_y[row])

    def draw_segments(self):
        local = self.local
        counts = {}
        self.placed = []
        for row, line in enumerate(self.rows):
            for column, letter in enumerate(line):
                if letter == DUMMY:
                    instance = f"dummy{counts.get(DUMMY, 0)}"
                else:
                    instance = f"{letter.lower()}{counts.get(letter, 0)}"
                counts[letter] = counts.get(letter, 0) + 1
                x, y = self.xs[column], self.row_y[row]
                local.place(self.word, instance, x, y, "N", self.unit.bbox)
                self.placed.append(Segment(instance, letter, row, column, x, y, self.entries.get((row, column))))

    def draw_wiring(self):
        local = self.local

        # Strap neighbouring heads of one link or of the ring's net
        for row, column, side in self.straps:
            left, right = self.head(row, column, side), self.head(row, column + 1, side)
            local.rect("met1", Rect(left.x0, left.y0, right.x1, right.y1))

        # Run a stub from every other head to its track
        for piece in self.pieces:
            for row, column, side in piece.stubs:
                head = self.head(row, column, side)
                x = self.stub_x((row, column, side))
                middle = head.center[1]
                if side == TOP:
                    local.rect("met1", Rect(x - VIA_PAD / 2, middle, x + VIA_PAD / 2, piece.y + VIA_PAD / 2))
                else:
                    local.rect("met1", Rect(x - VIA_PAD / 2, piece.y - VIA_PAD / 2, x + VIA_PAD / 2, middle))
                local.via("met1", "met2", x=x, y=piece.y)
            local.rect("met2", Rect(piece.x0, piece.y - TRACK_WIDTH / 2, piece.x1, piece.y + TRACK_WIDTH / 2))

        # Join the tracks of a net split over several channels at the right of the rows
        for net, x in self.strap_x.items():
            heights = [piece.y for piece in self.pieces if piece.net == net]
            local.rect("met1", Rect(x - VIA_PAD / 2, min(heights) - VIA_PAD / 2, x + VIA_PAD / 2,
                                    max(heights) + VIA_PAD / 2))
            for y in heights:
                local.via("met1", "met2", x=x, y=y)

    def surround(self):
        """Put the ring round the rows, tie the end dummies to it, and run the rails to the right edge."""
        cell, local = self.cell, self.local
        content = local.extent()
        ring = guard_ring(kind=self.segment.ring, net=self.ring_net, width=magic.snap_up(content.width),
                          height=magic.snap_up(content.height), clearance=RING_CLEARANCE)
        origin = ring.info["content"]
        dx, dy = magic.snap(origin[0] - content.x0), magic.snap(origin[1] - content.y0)
        cell.comment(" over ".join(self.rows))
        cell.extend(local.moved(dx, dy))
        cell.instance(ring, "ring", 0.0, 0.0)
        box = ring.bbox
        sides = ring.info["sides"]
        left_side = magic.snap((sides["left"].x0 + sides["left"].x1) / 2)
        right_side = magic.snap((sides["right"].x0 + sides["right"].x1) / 2)
        bottom_side = magic.snap((sides["bottom"].y0 + sides["bottom"].y1) / 2)

        # Tie both heads of each end dummy to the ring's side next to it, on metal 2
        for row, line in enumerate(self.rows):
            for column in sorted({0, len(line) - 1}):
                if not self.tied(row, column):
                    continue
                side_x = left_side if column == 0 else right_side
                for side in (TOP, BOTTOM):
                    head = self.head(row, column, side).move(dx, dy)
                    x, y = magic.snap(head.center[0]), magic.snap(head.center[1])
                    cell.via("met1", "met2", x=x, y=y)
                    cell.via("met1", "met2", x=side_x, y=y)
                    cell.rect("met2", Rect(min(x, side_x) - VIA_PAD / 2, y - VIA_PAD / 2,
                                           max(x, side_x) + VIA_PAD / 2, y + VIA_PAD / 2))

        # Run every rail across the ring to the right edge; a rail of the ring's net also meets both sides
        ends, rails = {}, {}
        for piece in self.pieces:
            if piece.kind == "link":
                continue
            y = piece.y + dy
            band = Rect(piece.x1 + dx - TRACK_WIDTH, y - TRACK_WIDTH / 2, box.x1, y + TRACK_WIDTH / 2)
            start = piece.x0 + dx
            if piece.kind == "ring":
                band = Rect(left_side - VIA_PAD / 2, band.y0, box.x1, band.y1)
                start = band.x0
                for side_x in (left_side, right_side):
                    cell.via("met1", "met2", x=side_x, y=y)
            cell.rect("met2", band)
            rails.setdefault(piece.net, []).append(Rect(start, band.y0, box.x1, band.y1))
            ends.setdefault(piece.net, []).append(Rect(box.x1 - magic.VIA2_PAD, band.y0, box.x1, band.y1))

        # Tap the ring at its lower right corner
        cell.via("met1", "met2", x=right_side, y=bottom_side)
        tap = Rect(right_side - VIA_PAD / 2, bottom_side - TRACK_WIDTH / 2, box.x1, bottom_side + TRACK_WIDTH / 2)
        cell.rect("met2", tap)
        ends.setdefault(self.ring_net, []).append(Rect(box.x1 - magic.VIA2_PAD, tap.y0, box.x1, tap.y1))

        for net in sorted(ends, key=lambda net: min(rect.y0 for rect in ends[net])):
            for rect in sorted(ends[net], key=lambda rect: rect.y0):
                cell.add_port(net, "met2", rect)

        segments = tuple(dataclasses.replace(item, x=magic.snap(item.x + dx), y=magic.snap(item.y + dy))
                         for item in self.placed)
        chains = {letter: tuple(item.instance for item in segments if item.letter == letter)
                  for letter in self.chains}
        cell.info.update(
            rows=self.rows, pitch=self.pitch, ring=ring, ring_kind=ring.info["kind"], ring_net=self.ring_net,
            segments=segments, chains=chains, resistors=dict(self.resistors), rails=rails,
            device=self.segment.kind, model=self.segment.name, w=self.segment.w, l=self.segment.l)
        cell.finish(box)
