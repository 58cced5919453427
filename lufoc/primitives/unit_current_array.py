"""Unit current array"""

import math
import numbers

from lufoc import devices, magic
from lufoc.primitives.cascode_mirror import cascode_mirror, checked_mirror
from lufoc.primitives.device_row import DUMMY, LETTERS, VIA2_PAD, RowError, by_name, filled, interleave

REQUIRED = ("device", "w", "l", "cascode_w", "cascode_l", "units", "rows", "nets", "cascode_nets", "ring_net")
OPTIONAL = {"rail_width": VIA2_PAD}


class ArrayError(RowError):
    pass


def check_units(units):
    """The unit table with its letters sorted, so that one set of units gives one pattern and one name."""
    if not isinstance(units, dict) or not units:
        raise ArrayError("units: the unit table must map unit letters to their unit counts")
    for letter, count in units.items():
        if letter not in LETTERS:
            raise ArrayError(f"units: key {letter!r} must be one capital letter other than {DUMMY}")
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
            raise ArrayError(f"units: the count of {letter} must be a whole number of 1 or more, not {count!r}")
    by_name("units", devices.unit_count, sum(units.values()))
    return {letter: int(units[letter]) for letter in sorted(units)}


def check_rows(rows, total):
    if isinstance(rows, bool) or not isinstance(rows, numbers.Integral) or rows < 1:
        raise ArrayError(f"rows: {rows!r} must be a whole number of 1 or more")
    if rows > total:
        raise ArrayError(f"rows: {rows} rows need {rows} units or more, and units holds {total}")
    return int(rows)


def padding(total, rows):
    return rows * math.ceil(total / rows) - total


def centre(units, rows):
    """What a palindromic fill leaves for the array's centre: each odd count's last unit and an odd dummy."""
    odd = [letter for letter, count in units.items() if count % 2]
    return odd + [DUMMY] * (padding(sum(units.values()), rows) % 2)


def empty_ends(units, rows):
    """True when the padding at the two ends of the fill covers a whole row."""
    total = sum(units.values())
    return padding(total, rows) // 2 >= math.ceil(total / rows)


def check_placeable(units, rows):
    odd = [letter for letter, count in units.items() if count % 2]
    if len(odd) > 1:
        raise ArrayError(f"units: {', '.join(odd)} have odd counts, and a half-turn symmetric array holds one odd "
                         f"count at most, at its centre; make every count but one even")
    total = sum(units.values())
    columns, extra = math.ceil(total / rows), padding(total, rows)
    if len(centre(units, rows)) > 1:
        problem = (f"leave {extra} {'dummy' if extra == 1 else 'dummies'} beside the centre unit of {odd[0]}, so no "
                   f"half turn maps the array onto itself")
    elif empty_ends(units, rows):
        problem = f"leave {extra} dummies, which fill the top and bottom rows"
    else:
        return

    # Name the nearest row counts that place the units
    workable = [count for count in range(1, total + 1)
                if len(centre(units, count)) <= 1 and not empty_ends(units, count)]
    nearest = sorted(sorted(workable, key=lambda count: (abs(count - rows), count))[:2])
    raise ArrayError(f"rows: {rows} rows of {columns} {problem}; {' or '.join(map(str, nearest))} rows would "
                     f"place it")


def framed_pattern(units, rows):
    """interleave's rows between two full rows of dummies, top row first, checked before it is drawn."""
    lines = interleave(units, rows).split("/")
    frame = DUMMY * len(lines[0])
    framed = [frame, *lines, frame]

    # Rows of one length read as one sequence: a half turn reverses it
    sequence = "".join(framed)
    counts = {letter: sequence.count(letter) for letter in units}
    if (len(lines) != rows or len({len(line) for line in framed}) != 1 or sequence != sequence[::-1]
            or counts != units or set(sequence) - set(units) - {DUMMY}):
        raise ArrayError(f"units: interleave placed {'/'.join(lines)} for {units} in {rows} rows, which is not "
                         f"a half-turn symmetric array of those counts")
    return "/".join(framed)


def check_letters(name, table, units):
    if not isinstance(table, dict):
        raise ArrayError(f"{name}: the net table must map the unit letters to their d, g and s nets")
    if set(table) != set(units):
        raise ArrayError(f"{name}: the net table has units {''.join(sorted(map(str, table)))} and units holds "
                         f"{''.join(units)}")


def checked(parameters):
    values = filled("unit current array", parameters, REQUIRED, OPTIONAL, ArrayError)

    # Place the units
    units = check_units(values["units"])
    rows = check_rows(values["rows"], sum(units.values()))
    check_placeable(units, rows)
    pattern = framed_pattern(units, rows)

    # Check the nets and sizes as the mirror will draw them
    for name in ("nets", "cascode_nets"):
        check_letters(name, values[name], units)
    mirror, ring_kind = checked_mirror({**{key: values[key] for key in REQUIRED if key not in ("units", "rows")},
                                        "pattern": pattern, "rail_width": values["rail_width"], "flip": False})
    del mirror["pairs"]
    return {**mirror, "units": units, "rows": rows}, ring_kind


def unit_current_array(cache=None, **parameters):
    """Unit current sources and their cascodes in one half-turn symmetric array, as a cell.

    units maps each letter (a bit, the pedestal or the reference) to its unit
    count, and the units of one letter are wired in parallel. rows is the
    number of active rows. The pattern is interleave's, framed by a full row of
    dummies above and below, and every row also ends in a dummy, so the
    active units sit inside a closed ring of dummies. The array is drawn as a
    cascode_mirror with upright rows at one pitch, so that a half turn maps it
    onto itself, and every net ends on metal 2 at the cell's right edge.
    Every parameter but rail_width must be given.
    """
    values, ring_kind = checked(parameters)
    total = sum(values["units"].values())
    words = [values["device"], f"w{values['w']:g}", f"l{values['l']:g}", f"cw{values['cascode_w']:g}",
             f"cl{values['cascode_l']:g}", f"u{total}", f"r{values['rows']}"]
    name = magic.cell_name("unit_current_array", values, words)
    return magic.cached(name, lambda: draw(name, values, ring_kind, cache))


def draw(name, values, ring_kind, cache):
    mirror = cascode_mirror(cache, device=values["device"], w=values["w"], l=values["l"],
                            cascode_w=values["cascode_w"], cascode_l=values["cascode_l"], pattern=values["pattern"],
                            nets=values["nets"], cascode_nets=values["cascode_nets"], ring_net=values["ring_net"],
                            rail_width=values["rail_width"], flip=False)
    cell = magic.Cell(name)
    cell.comment("Array")
    instance = cell.instance(mirror, "array", 0.0, 0.0)

    # Repeat each port's metal in this cell. Magic joins a label only to paint of the label's own cell, so a
    # label over the mirror's rail alone would leave the port unconnected.
    cell.comment("Ports")
    for net in mirror.ports:
        for port in instance.ports(net):
            cell.rect(port.layer, port.rect)
            cell.add_port(net, port.layer, port.rect)

    cell.info.update(
        mirror=mirror, instance=instance, pattern=values["pattern"], units=dict(values["units"]),
        rows=values["rows"], order=mirror.info["order"], placed=mirror.info["units"], ring_kind=ring_kind,
        ring_net=values["ring_net"], device=values["device"], w=values["w"], l=values["l"],
        cascode_w=values["cascode_w"], cascode_l=values["cascode_l"])
    return cell.finish(mirror.bbox)
