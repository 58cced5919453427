"""Common-centroid pair"""

from lufoc import devices, magic
from lufoc.primitives.device_row import VIA2_PAD, RowError, build, by_name, check_rail, checked, filled

# One row, or two rows with ABAB above BABA
ORDERS = ("ABBA", "ABAB/BABA")

REQUIRED = ("device", "w", "l", "fingers", "order", "drain_a", "gate_a", "source_a",
            "drain_b", "gate_b", "source_b", "ring_net")
OPTIONAL = {"rail_width": VIA2_PAD}

PairError = RowError


def sequence(order, fingers):
    """The rows of one pair, bottom first, without dummies."""
    if order not in ORDERS:
        raise PairError(f"order: unknown order {order!r} (one of {', '.join(ORDERS)})")
    if fingers % 2:
        raise PairError(f"fingers: {fingers} fingers a side cannot be split into {order}, which needs an even number")
    if order == "ABBA":
        return ("ABBA" * (fingers // 2),)
    top = "AB" * (fingers // 2)
    return (top[::-1], top)


def common_centroid_pair(cache=None, **parameters):
    """Two matched transistors in common-centroid order, with dummies, matched rails and a guard ring, as a cell.

    fingers counts the units of one side. Every parameter but rail_width must be given.
    """
    values = filled("pair", parameters, REQUIRED, OPTIONAL)
    fingers = by_name("fingers", devices.unit_count, values["fingers"])
    rows = sequence(values["order"], fingers)
    for name in REQUIRED:
        if name.startswith(("drain_", "gate_", "source_")) or name == "ring_net":
            by_name(name, magic.net_word, values[name])
    nets = {side: {terminal: values[f"{word}_{side.lower()}"]
                   for terminal, word in (("d", "drain"), ("g", "gate"), ("s", "source"))}
            for side in "AB"}
    row_values, transistor, rows = checked(dict(
        device=values["device"], w=values["w"], l=values["l"], pattern="/".join(reversed(rows)), nets=nets,
        ring_net=values["ring_net"], dummies=True, pairs=[("A", "B")], rail_width=check_rail(values["rail_width"])))
    return build("pair", row_values, transistor, rows, cache)
