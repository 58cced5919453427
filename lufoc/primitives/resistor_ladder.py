"""Ladder of res_xhigh_po segments"""

import dataclasses
import functools
import itertools
import math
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

# In a mirrored ladder a link also costs its length, so that short links win
SPAN_COST = 0.05          # per column that a link runs
FACING_COST = 0.001       # breaks a tie towards entering on the side that faces the middle
JOINT_LIMIT = 20000       # head choices searched jointly, past which resistors are taken one by one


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


# Order of matched resistors

SEARCH_WIDTHS = 8          # widths tried past the least one that holds the segments
KEPT_SPREADS = 30          # row counts kept for each pair, best first
KEPT_PLANS = 60            # joint row counts tried with the sign search
NEAREST_SUMS = 5           # per-row centroid sums carried into the choice over rows
FILL_SHIFTS = 2            # slots by which a fill pair may move in from the row end
KEPT_CENTRES = 4           # choices of the rows that hold the centre resistor


def check_letter(name, letter, used):
    if not isinstance(letter, str) or len(letter) != 1 or letter not in LETTERS | {DUMMY}:
        raise LadderError(f"{name}: {letter!r} must be one capital letter")
    if letter == DUMMY:
        raise LadderError(f"{name}: {DUMMY} marks a dummy and cannot name a resistor")
    if letter in used:
        raise LadderError(f"{name}: letter {letter} is used twice")
    used.add(letter)


def check_count(name, count):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise LadderError(f"{name}: segment count {count!r} must be a whole number of 1 or more")
    return count


def check_matched(pairs, rows, centre):
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise LadderError(f"rows: {rows!r} must be a whole number of 1 or more")
    if not isinstance(pairs, (list, tuple)) or not pairs:
        raise LadderError("pairs: give at least one (letter of side p, letter of side n, segments each)")
    used = set()
    checked = []
    for pair in pairs:
        if not isinstance(pair, (list, tuple)) or len(pair) != 3:
            raise LadderError(f"pairs: {pair!r} must be (letter of side p, letter of side n, segments each)")
        check_letter("pairs", pair[0], used)
        check_letter("pairs", pair[1], used)
        count = check_count("pairs", pair[2])
        if count == 1:
            raise LadderError(f"pairs: {pair[0]}/{pair[1]} of one segment each cannot have its centroid on the "
                              f"axis, since a segment and its image never share a column")
        checked.append((pair[0], pair[1], count))
    if centre is not None:
        if not isinstance(centre, (list, tuple)) or len(centre) != 2:
            raise LadderError(f"centre: {centre!r} must be (letter, segments)")
        check_letter("centre", centre[0], used)
        count = check_count("centre", centre[1])
        if count > 2 * rows:
            raise LadderError(f"centre: {count} segments of {centre[0]} need more middle columns than {rows} rows "
                              f"have ({rows} at an odd width, {2 * rows} at an even one)")
        odd_pairs = [f"{p}/{n}" for p, n, segments in checked if segments % 2]
        if count > rows and (count % 2 or odd_pairs):
            reason = f"{count} is odd" if count % 2 else f"{', '.join(odd_pairs)} have an odd count"
            raise LadderError(f"centre: {count} segments of {centre[0]} need the two middle columns of an even "
                              f"width, and {reason}")
        centre = (centre[0], count)
    total = sum(2 * count for _, _, count in checked) + (centre[1] if centre else 0)
    named("pairs", devices.unit_count, total)
    if rows > sum(count for _, _, count in checked):
        raise LadderError(f"rows: {rows} rows leave a row without a matched segment")
    return checked, centre


def spreads(count, rows, capacity):
    """Segments of one side in each row, nearest an even spread first."""
    base = count // rows
    choices = range(max(0, base - 1), min(capacity, base + 2) + 1)
    middle = (rows - 1) / 2
    found = []

    def extend(prefix, left):
        if len(prefix) == rows:
            if left == 0:
                found.append(tuple(prefix))
            return
        for value in choices:
            if value <= left and left - value <= (rows - len(prefix) - 1) * choices[-1]:
                extend(prefix + [value], left - value)

    extend([], count)
    found.sort(key=lambda spread: (abs(sum(value * (row - middle) for row, value in enumerate(spread))),
                                   sum((value - count / rows) ** 2 for value in spread)))
    return found[:KEPT_SPREADS]


@functools.lru_cache(maxsize=None)
def row_sums(magnitudes):
    """{sum: (cost, signs)} of the signed magnitudes of one band, with no run of three equal signs.

    A sign of +1 puts the segment of side p right of the axis. The cost counts
    the changes of side first, so that runs of two keep neighbours strapped,
    and then adds the size of every running sum from the axis outwards, so
    that near segments cancel each other.
    """
    states = {(0, 0, 0): ((0, 0), ())}
    for magnitude in magnitudes:
        following = {}
        for (total, last, run), ((changes, drift), signs) in states.items():
            for sign in (-1, 1):
                length = run + 1 if sign == last else 1
                if length > 2:
                    continue
                key = (total + sign * magnitude, sign, length)
                cost = (changes + (sign != last and last != 0), drift + abs(total + sign * magnitude))
                value = (cost, signs + (sign,))
                if key not in following or value < following[key]:
                    following[key] = value
        states = following
    found = {}
    for (total, _, _), value in states.items():
        if total not in found or value < found[total]:
            found[total] = value
    return found


def rank(entry):
    """Fewest changes of side, then the least sums, then the nearest cancelling."""
    size, (changes, drift) = entry[:2]
    return changes, size, drift


def balance(options, rows):
    """One sum from each row's options, adding to zero, with the least tilt; None when there is none.

    The tilt is the sum's moment about the middle row, the cross term that a
    gradient in x and y would leave between the two sides.
    """
    states = {(0, 0): (0, (0, 0), ())}
    for row, found in enumerate(options):
        nearest = sorted(found, key=abs)[:NEAREST_SUMS]
        following = {}
        for (total, moment), (size, cost, chosen) in states.items():
            for value in nearest:
                key = (total + value, moment + value * (2 * row - rows + 1))
                added = tuple(one + two for one, two in zip(cost, found[value][0]))
                entry = (size + abs(value), added, chosen + (value,))
                if key not in following or rank(entry) < rank(following[key]):
                    following[key] = entry
        states = following
    ends = [(abs(moment), size, cost, chosen) for (total, moment), (size, cost, chosen) in states.items()
            if total == 0]
    return min(ends, key=lambda end: (end[0],) + rank(end[1:])) if ends else None


def plans(pairs, rows, capacity):
    """Joint row counts of all pairs that fit each row's capacity, the best first."""
    choices = [spreads(count, rows, max(capacity)) for _, _, count in pairs]
    found = []

    def extend(index, used, chosen):
        if len(found) >= KEPT_PLANS:
            return
        if index == len(pairs):
            if all(value > 0 for value in used):
                found.append(chosen)
            return
        for spread in choices[index]:
            total = [one + two for one, two in zip(used, spread)]
            if all(value <= limit for value, limit in zip(total, capacity)):
                extend(index + 1, total, chosen + (spread,))

    extend(0, [0] * rows, ())
    return found


def arrange(pairs, rows, centre, width):
    """The best rows of letters at one width, or None.

    Fill pairs sit next to the row ends. Only when no arrangement balances
    there are they moved inwards, by as few slots as will do.
    """
    odd = width % 2 == 1
    slots = width // 2
    centre_letter, centre_count = centre if centre else (None, 0)
    if not odd and (centre_count % 2 or any(count % 2 for _, _, count in pairs)):
        return None
    on_axis = centre_count if odd else centre_count // 2
    if on_axis > rows:
        return None

    # Keep the rows for the centre whose middle lies nearest the ladder's
    middle = (rows - 1) / 2
    centres = sorted(itertools.combinations(range(rows), on_axis),
                     key=lambda chosen: (abs(sum(chosen) / max(len(chosen), 1) - middle),
                                         sum(abs(row - middle) for row in chosen)))[:KEPT_CENTRES]

    best = None
    shifts = sorted(itertools.product(range(FILL_SHIFTS + 1), repeat=rows), key=lambda shift: (sum(shift), shift))
    for shift in shifts:
        if best is not None and sum(shift) > sum(best[1]):
            break
        for centre_rows in centres:
            capacity = [slots - (0 if odd or row not in centre_rows else 1) for row in range(rows)]
            for plan in plans(pairs, rows, capacity):
                free = []
                for row in range(rows):
                    fill = capacity[row] - sum(spread[row] for spread in plan)
                    if fill == 0 and shift[row]:
                        break
                    taken = set(range(slots - fill - shift[row], slots - shift[row]))
                    if not odd and row in centre_rows:
                        taken.add(0)
                    free.append([slot for slot in range(slots) if slot not in taken])
                else:
                    found = place(pairs, rows, plan, free, odd)
                    if found is None:
                        continue
                    score, signs = found
                    weight = sum(sum(spread) for spread in plan)
                    sides = sum(row * value for spread in plan for row, value in enumerate(spread)) / weight
                    error = abs(sum(centre_rows) / len(centre_rows) - sides) if centre_rows else 0.0
                    score = (round(error, 9),) + score
                    if best is None or score < best[0]:
                        best = (score, shift, centre_rows, plan, free, signs)
    if best is None:
        return None

    # Write the letters, side p left of the axis for a sign of -1
    _, _, centre_rows, plan, free, signs = best
    lines = []
    for row in range(rows):
        line = [DUMMY] * width
        if row in centre_rows:
            if odd:
                line[slots] = centre_letter
            else:
                line[slots - 1] = line[slots] = centre_letter
        start = 0
        for (p, n, _), spread, chosen in zip(pairs, plan, signs):
            for slot, sign in zip(free[row][start:start + spread[row]], chosen[row]):
                left, right = slots - 1 - slot, slots + slot + (1 if odd else 0)
                line[left], line[right] = (p, n) if sign < 0 else (n, p)
            start += spread[row]
        lines.append("".join(line))
    return lines


def place(pairs, rows, plan, free, odd):
    """Signs of every pair's segments on its slots, and the arrangement's score; None when a pair cannot balance."""
    tilt = size = 0
    cost = (0, 0)
    spread_error = centroid = 0.0
    middle = (rows - 1) / 2
    signs = []
    for index, (_, _, count) in enumerate(pairs):
        options = []
        for row in range(rows):
            start = sum(plan[before][row] for before in range(index))
            chosen_slots = free[row][start:start + plan[index][row]]
            options.append(row_sums(tuple(2 * slot + (2 if odd else 1) for slot in chosen_slots)))
        chosen = balance(options, rows)
        if chosen is None:
            return None
        tilt += chosen[0]
        size += chosen[1]
        cost = tuple(one + two for one, two in zip(cost, chosen[2]))
        signs.append([options[row][value][1] for row, value in enumerate(chosen[3])])
        centroid += abs(sum(value * (row - middle) for row, value in enumerate(plan[index]))) / count
        spread_error += sum((value - count / rows) ** 2 for value in plan[index])
    return (round(centroid, 9), round(spread_error, 9), tilt) + rank((size, cost)), signs


def matched_pattern(pairs, rows, centre=None):
    """A ladder pattern in which each pair of resistors is a mirror image about the vertical axis.

    pairs holds (letter of side p, letter of side n, segments each), placed
    from the axis outwards in that order, and centre an optional (letter,
    segments) of a resistor on the axis. Every row reads backwards as itself
    with the sides exchanged, the segments of each side have their centroid on
    the axis, no row holds more than two neighbouring segments of one letter,
    and D fills only what the widths' parity leaves over. The end dummies are
    left to the ladder.
    """
    pairs, centre = check_matched(pairs, rows, centre)
    least = 2 * math.ceil(sum(count for _, _, count in pairs) / rows)

    # Take the narrowest width that balances, so the fewest segments
    for width in range(least, least + 2 * SEARCH_WIDTHS):
        lines = arrange(pairs, rows, centre, width)
        if lines is not None:
            return "/".join(lines)
    names = ", ".join(f"{p}/{n} of {count}" for p, n, count in pairs)
    raise LadderError(f"pairs: {names} cannot be placed in {rows} row{'s' * (rows != 1)} with a common centroid")


def mirror_of(rows, resistors, ring_net):
    """(image of each letter, whether each image runs backwards, image of each net), or None.

    A pattern is mirrored when every row reads backwards as itself with the
    letters exchanged. A resistor and its image run backwards when the image
    of its first net is the image's last net, as for R_F of the two sides of a
    feedback ladder. The nets must map one to one, the ring's net onto itself.
    """
    letters = {}
    for line in rows:
        for one, two in zip(line, reversed(line)):
            if letters.setdefault(one, two) != two or letters.setdefault(two, one) != one:
                return None
    if letters.get(DUMMY, DUMMY) != DUMMY:
        return None

    # Try every direction of every pair, backwards first
    pairs = sorted({tuple(sorted((letter, image))) for letter, image in letters.items() if letter != DUMMY})
    for backwards in itertools.product((True, False), repeat=len(pairs)):
        nets = {ring_net: ring_net}
        consistent = True
        for (one, two), flip in zip(pairs, backwards):
            first, last = resistors[one]
            image_first, image_last = resistors[two]
            ends = [(first, image_last), (last, image_first)] if flip else [(first, image_first), (last, image_last)]
            for net, image in ends:
                if nets.setdefault(net, image) != image or nets.setdefault(image, net) != net:
                    consistent = False
        if consistent:
            flips = {}
            for (one, two), flip in zip(pairs, backwards):
                flips[one] = flips[two] = flip
            return {letter: image for letter, image in letters.items() if letter != DUMMY}, flips, nets
    return None


def resistor_ladder(cache=None, *, width, length, pattern, resistors, ring_net, dummies=True):
    """res_xhigh_po segments of one size side by side, those of each resistor in series, as a cell.

    Each capital letter of the pattern is one segment of the resistor that
    resistors names for it, D is an extra dummy, and a slash starts the next
    row down. A resistor's segments are joined in reading order, from the free
    head of its first segment on its first net to that of its last on its last
    net. With dummies, every row also gets one at each end. Dummies have both
    heads on ring_net, the net of the p-tap ring.

    When every row reads backwards as itself with the letters exchanged, as
    matched_pattern writes it, each resistor is wired as the mirror image of
    its match instead: the series order of each resistor is chosen so that no
    end net needs rails in two channels, and the rails of the two sides are
    nested between shields of ring_net.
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

        self.mirror = mirror_of(self.rows, resistors, ring_net)
        self.place_columns()
        if self.mirror:
            self.choose_mirrored_heads()
        else:
            self.choose_heads()
        self.plan_wiring()
        if self.mirror:
            self.assign_mirrored_tracks()
        else:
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

    def tie_dummies(self):
        """Start the nets of the heads afresh, with both heads of every dummy on the ring's net."""
        self.nets = {}
        self.entries = {}
        for row, line in enumerate(self.rows):
            for column, letter in enumerate(line):
                if letter == DUMMY:
                    self.nets[(row, column, TOP)] = self.nets[(row, column, BOTTOM)] = self.ring_net

    def choose_heads(self):
        """The entry head of every segment, so that most series links are straps or short tracks.

        Resistors are taken in reading order of their first segments, and each
        end net prefers the channels where earlier resistors left that net. On
        a tie a resistor enters on the side that faces the middle of the
        ladder, so that a resistor and its match in the other half are wired
        as images of each other.
        """
        self.tie_dummies()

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

    def image(self, position):
        row, column = position
        return row, len(self.rows[row]) - 1 - column

    def orders(self, letter):
        """Series orders of one resistor's segments: rows down or up, each row either way."""
        places = self.chains[letter]
        rows = sorted({row for row, _ in places})
        found = []
        for sequence in (rows, rows[::-1]):
            for leftward in (False, True):
                for snake in (True, False):
                    order = []
                    for index, row in enumerate(sequence):
                        columns = sorted(column for line, column in places if line == row)
                        if leftward != (snake and index % 2 == 1):
                            columns.reverse()
                        order += [(row, column) for column in columns]
                    if order not in found:
                        found.append(order)
        return found

    def mirrored_link_cost(self, before, after, exit_side, entry_side):
        last = len(self.rows[0]) - 1
        if self.channel(before[0], exit_side) != self.channel(after[0], entry_side):
            return SPLIT_COST + SPAN_COST * (2 * last - before[1] - after[1])
        if before[0] == after[0] and abs(after[1] - before[1]) == 1 and exit_side == entry_side:
            return STRAP_COST
        return TRACK_COST + SPAN_COST * abs(after[1] - before[1])

    def head_options(self, chain):
        """(cost, first entry, last exit, entries) of the cheapest heads for each pair of end sides."""
        found = []
        for start in (BOTTOM, TOP):
            paths = {start: (0.0, [start])}
            for before, after in zip(chain, chain[1:]):
                paths = {side: min(((cost + self.mirrored_link_cost(before, after, other(path[-1]), side),
                                     path + [side]) for cost, path in paths.values()), key=lambda item: item[0])
                         for side in (BOTTOM, TOP)}
            for side, (cost, path) in paths.items():
                found.append((cost, start, other(side), path))
        return found

    def imaged(self, letter, order, entries):
        """The order and entries of the image of a resistor, mirrored about the vertical axis."""
        if self.mirror[1][letter]:
            return [self.image(place) for place in reversed(order)], [other(side) for side in reversed(entries)]
        return [self.image(place) for place in order], list(entries)

    def choose_mirrored_heads(self):
        """Series order and heads of every resistor, each image wired as the mirror of its resistor.

        A resistor whose first segment comes first in reading order is chosen,
        and its image follows. The choices of all resistors are searched
        together for the fewest end nets split over channels, then the
        cheapest links.
        """
        letters, _, _ = self.mirror
        middle = (len(self.rows) - 1) / 2
        free = [letter for letter in sorted(self.chains, key=lambda letter: self.chains[letter][0])
                if self.chains[letter][0] <= self.chains[letters[letter]][0]]

        # Options of each resistor that is no image of an earlier one
        options = {}
        for letter in free:
            facing = TOP if self.chains[letter][0][0] > middle else BOTTOM
            found = []
            for order in self.orders(letter):
                for cost, start, end, entries in self.head_options(order):
                    chains = {letter: (order, entries)}
                    if letters[letter] != letter:
                        chains[letters[letter]] = self.imaged(letter, order, entries)
                        cost *= 2
                    found.append((cost + (FACING_COST if start != facing else 0.0), chains))
            options[letter] = sorted(found, key=lambda item: item[0])

        def ends(chains):
            found = []
            for letter, (order, entries) in chains.items():
                first, last = self.resistors[letter]
                found.append((first, self.channel(order[0][0], entries[0])))
                found.append((last, self.channel(order[-1][0], other(entries[-1]))))
            return found

        # A rail more runs the whole width, and leaves the pair unmatched
        rail_cost = SPLIT_COST + SPAN_COST * 2 * (len(self.rows[0]) - 1)

        def total(choice):
            cost, channels = 0.0, {}
            for item in choice:
                cost += item[0]
                for net, channel in ends(item[1]):
                    if net != self.ring_net:
                        channels.setdefault(net, set()).add(channel)
            return cost + rail_cost * sum(len(found) - 1 for found in channels.values())

        if math.prod(len(found) for found in options.values()) <= JOINT_LIMIT:
            best = min(itertools.product(*options.values()), key=total)
        else:
            best = []
            for letter in free:
                best.append(min(options[letter], key=lambda item: total(best + [item])))

        self.tie_dummies()
        for _, chains in best:
            for letter, (order, entries) in chains.items():
                first, last = self.resistors[letter]
                self.chains[letter] = order
                for index, ((row, column), entry) in enumerate(zip(order, entries)):
                    self.entries[(row, column)] = entry
                    self.nets[(row, column, entry)] = first if index == 0 else (letter, index - 1)
                    self.nets[(row, column, other(entry))] = last if index == len(order) - 1 else (letter, index)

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

    def image_net(self, net):
        letters, flips, nets = self.mirror
        if is_link(net):
            letter, index = net
            if flips[letter]:
                return letters[letter], len(self.chains[letter]) - 2 - index
            return letters[letter], index
        return nets.get(net)

    def assign_mirrored_tracks(self):
        """Tracks of each channel of a mirrored ladder, counted from the lower row or from the only row.

        A link and its image share a track where they do not overlap. Between
        two rows the links of the lower row come first, then links that meet
        both rows, the rails, and the links of the upper row. The rails of each
        pair of image nets are nested about the middle of the rails, and a
        shield of the ring's net runs on each side of them. Each rail then has
        either its image or a shield for a neighbour, never a link that runs
        beside one side only, so both sides see the same coupling.
        """
        self.tracks = [0] * self.channels
        for channel in range(self.channels):
            mine = [piece for piece in self.pieces if piece.channel == channel]
            inner = 0 < channel < self.channels - 1

            # Pair each link with its image
            links = sorted((piece for piece in mine if piece.kind == "link"), key=lambda piece: (piece.x0, piece.x1))
            groups, grouped = [], set()
            for piece in links:
                if id(piece) in grouped:
                    continue
                image = self.image_net(piece.net)
                group = [piece] + [item for item in links
                                   if item.net == image and item is not piece and id(item) not in grouped][:1]
                grouped.update(id(item) for item in group)
                groups.append(group)

            def served(group):
                sides = {side for piece in group for _, _, side in piece.stubs}
                return 0 if not inner else 0 if sides == {TOP} else 2 if sides == {BOTTOM} else 1

            # Nest the rails of each pair of image nets
            rails = sorted((piece for piece in mine if piece.kind == "rail"), key=lambda piece: min(piece.stubs))
            outer, middle, placed = [], [], set()
            for piece in rails:
                if id(piece) in placed:
                    continue
                image = next((item for item in rails if item.net == self.image_net(piece.net) and item is not piece),
                             None)
                if image is None:
                    middle.append(piece)
                    placed.add(id(piece))
                else:
                    outer.append((piece, image))
                    placed.update((id(piece), id(image)))
            nest = [one for one, _ in outer] + middle + [two for _, two in reversed(outer)]

            used = []
            for band in range(3):
                floor = len(used)
                for group in (group for group in groups if served(group) == band):
                    self.fit(group, used, floor)
                if band == 1 and nest:
                    shields = [Piece(self.ring_net, channel, "ring", [], nest[0].x0, nest[0].x1) for _ in range(2)]
                    self.pieces.extend(shields)
                    for piece in [shields[0]] + nest + [shields[1]]:
                        piece.track = len(used)
                        used.append([(piece.x0, piece.x1)])
            for piece in mine:
                if piece.kind == "ring":
                    piece.track = len(used)
                    used.append([(piece.x0, piece.x1)])
            self.tracks[channel] = len(used)

    @staticmethod
    def fit(group, used, floor):
        """Put a link and its image on the first free track from floor, on one track where they do not overlap."""
        members = sorted(group, key=lambda piece: piece.x0)
        together = len(members) == 1 or members[1].x0 >= members[0].x1 + TRACK_SPACING - 1e-9
        for part in ([members] if together else [[piece] for piece in members]):
            for index in range(floor, len(used) + 1):
                if index == len(used):
                    used.append([])
                spans = used[index]
                if all(piece.x0 >= x1 + TRACK_SPACING - 1e-9 or piece.x1 <= x0 - TRACK_SPACING + 1e-9
                       for piece in part for x0, x1 in spans):
                    spans.extend((piece.x0, piece.x1) for piece in part)
                    for piece in part:
                        piece.track = index
                    break

    def stack_rows(self):
        """Heights of the rows and tracks, from the bottom channel up.

        Every channel between two rows is as high as the fullest of them, so
        the rows lie at one pitch; a channel with fewer tracks centres them.
        """
        unit = self.unit.bbox
        last = self.channels - 1
        fullest = max(self.tracks[1:last], default=0)
        self.row_y = [0.0] * len(self.rows)
        base = 0.0
        for channel in range(last, -1, -1):
            count = self.tracks[channel]
            edge = channel in (0, last)
            if edge:
                band = count * TRACK_PITCH - TRACK_SPACING if count else 0.0
                height = band + GAP if count else 0.0
                shift = 0.0
            else:
                band = fullest * TRACK_PITCH - TRACK_SPACING if fullest else 0.0
                height = band + 2 * GAP if fullest else ROW_SPACING
                shift = magic.snap((fullest - count) * TRACK_PITCH / 2)
            height = magic.snap_up(height)
            for piece in self.pieces:
                if piece.channel != channel:
                    continue
                if channel == last and channel != 0:
                    y0 = base + height - GAP - TRACK_WIDTH - piece.track * TRACK_PITCH
                else:
                    y0 = base + GAP + shift + piece.track * TRACK_PITCH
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
        instances = {(item.row, item.column): item.instance for item in segments}
        chains = {letter: tuple(instances[place] for place in places) for letter, places in self.chains.items()}
        cell.info.update(
            rows=self.rows, pitch=self.pitch, ring=ring, ring_kind=ring.info["kind"], ring_net=self.ring_net,
            segments=segments, chains=chains, resistors=dict(self.resistors), rails=rails,
            axis=magic.snap((self.xs[0] + self.xs[-1]) / 2 + (self.unit.bbox.x0 + self.unit.bbox.x1) / 2 + dx),
            device=self.segment.kind, model=self.segment.name, w=self.segment.w, l=self.segment.l)
        cell.finish(box)
