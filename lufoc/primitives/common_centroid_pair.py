"""Common-centroid pair"""

from lufoc import devices, magic
from lufoc.primitives.device_row import VIA_PAD, Placed, Rail, Row, RowError, check_nets, check_rail, check_ring, draw, filled

# One row, or two rows with ABAB above BABA
ORDERS = ("ABBA", "ABAB/BABA")

# A pair is a row of two devices, and keeps the row's geometry and results
Pair = Row
PairError = RowError

__all__ = ["ORDERS", "Pair", "PairError", "Placed", "Rail", "common_centroid_pair",
           "common_centroid_pair_defaults", "sequence"]


def common_centroid_pair_defaults():
    return {
        "device": "nfet",
        "w": 5.0,
        "l": 4.0,
        "fingers": 2,
        "order": "ABBA",
        "drain_a": "DA",
        "gate_a": "GA",
        "source_a": "S",
        "drain_b": "DB",
        "gate_b": "GB",
        "source_b": "S",
        "ring": None,
        "ring_net": None,
        "rail_width": VIA_PAD,
        "name": "pair",
    }


def sequence(order, fingers):
    """The rows of one pair, bottom first, without dummies."""
    if order not in ORDERS:
        raise PairError(f"unknown order {order!r} (one of {', '.join(ORDERS)})")
    if fingers % 2:
        raise PairError(f"{fingers} fingers a side cannot be split into {order}, which needs an even number")
    if order == "ABBA":
        return ("ABBA" * (fingers // 2),)
    top = "AB" * (fingers // 2)
    return (top[::-1], top)


def checked(sizes):
    """The pair's parameters with defaults filled in, or PairError."""
    values = filled(common_centroid_pair_defaults(), sizes, PairError, "pair")

    transistor = devices.Transistor(values["device"], values["w"], values["l"], values["fingers"])
    rows = sequence(values["order"], transistor.fingers)
    nets = check_nets(
        {side: {terminal: values[f"{word}_{side.lower()}"]
                for terminal, word in (("d", "drain"), ("g", "gate"), ("s", "source"))}
         for side in "AB"},
        "AB")
    ring, ring_net = check_ring(transistor, values["ring"], values["ring_net"])
    rail_width = check_rail(values["rail_width"])
    magic.check_name(values["name"], "pair name")
    values.update(transistor=transistor, rows=rows, nets=nets, ring=ring, ring_net=ring_net,
                  rail_width=rail_width)
    return values


def common_centroid_pair(script, sizes=None, origin=(0.0, 0.0), cache=None):
    """Draw two matched transistors in common-centroid order, with dummies and a guard ring.

    The ring's lower left corner (its n-well's, for an n-tap ring) lands on origin.
    """
    values = checked(sizes)
    rows = values["rows"]
    title = f"Common-centroid pair {values['name']}, {' over '.join(reversed(rows))}"
    return draw(script, values["transistor"], rows, values["nets"], values["ring"],
                values["ring_net"], values["rail_width"], values["name"], origin, cache, title)
