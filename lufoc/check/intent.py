"""Design intent of match.toml"""

import dataclasses
import pathlib
import re
import tomllib

from lufoc.check import naming

ORDERS = ("ABBA", "ABAB/BABA")
LADDER_ORDERS = ("mirror",)
RINGS = ("ptap", "ntap")
TERMINALS = ("d", "g", "s")
ENDS = ("a", "b")

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
SIDE = re.compile(r"[A-Z]\Z")
NET = re.compile(r"[A-Za-z0-9_<>\[\]:-]+\Z")

TOP_KEYS = {"group", "nets", "ladder"}
GROUP_REQUIRED = ("name", "order", "ring", "dummies", "sides")
GROUP_OPTIONAL = {"dnwell": False}
NETS_KEYS = ("switching", "quiet", "pairs")
LADDER_REQUIRED = ("name", "order", "ring", "dummies", "sides")
LADDER_OPTIONAL = {"centre": None}


class IntentError(ValueError):
    """A match.toml that the check refuses."""


@dataclasses.dataclass(frozen=True)
class Side:
    name: str
    d: str
    g: str
    s: str


@dataclasses.dataclass(frozen=True)
class Group:
    name: str
    order: str
    ring: str
    dummies: bool
    sides: tuple
    dnwell: bool = False


@dataclasses.dataclass(frozen=True)
class Nets:
    switching: tuple
    quiet: tuple
    pairs: tuple = ()


@dataclasses.dataclass(frozen=True)
class Resistor:
    """One resistor of a ladder, between the nets a and b."""
    name: str
    a: str
    b: str


@dataclasses.dataclass(frozen=True)
class Ladder:
    name: str
    order: str
    ring: str
    dummies: bool
    sides: tuple
    centre: Resistor | None = None


@dataclasses.dataclass(frozen=True)
class Intent:
    groups: tuple
    nets: Nets | None
    ladders: tuple = ()


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise IntentError(f"no match.toml at {path}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise IntentError(f"{path} is not valid TOML: {error}") from None
    try:
        return parse(table)
    except IntentError as error:
        raise IntentError(f"{path}: {error}") from None


def parse(table):
    unknown = sorted(set(table) - TOP_KEYS)
    if unknown:
        raise IntentError(f"unknown keys {', '.join(unknown)} (a match.toml holds [[group]], [[ladder]] "
                          f"and [nets] only)")
    parsed = tuple(parse_group(index, group) for index, group in enumerate(tables(table, "group")))
    ladders = tuple(parse_ladder(index, ladder) for index, ladder in enumerate(tables(table, "ladder")))
    for kind, items in (("groups", parsed), ("ladders", ladders)):
        names = [item.name for item in items]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise IntentError(f"{kind} named twice: {', '.join(twice)}")
    nets = parse_nets(table["nets"]) if "nets" in table else None
    if not parsed and not ladders and nets is None:
        raise IntentError("declares no group, no ladder and no nets")
    claim_once(parsed)
    claim_resistors(ladders)
    return Intent(parsed, nets, ladders)


def tables(table, key):
    found = table.get(key, [])
    if not isinstance(found, list) or not all(isinstance(item, dict) for item in found):
        raise IntentError(f"{key} must be an array of tables, written [[{key}]]")
    return found


def known_keys(table, required, optional, what):
    unknown = sorted(set(table) - set(required) - set(optional))
    if unknown:
        raise IntentError(f"{what}: unknown keys {', '.join(unknown)}")
    missing = [key for key in required if key not in table]
    if missing:
        raise IntentError(f"{what}: missing keys {', '.join(missing)}")
    return {**optional, **table}


def net_name(value, what):
    """A net's name, or its path through the placed cells with their names joined by slashes."""
    if not isinstance(value, str) or not all(NET.match(part) for part in value.split(naming.SEPARATOR)):
        raise IntentError(f"{what}: net name {value!r} must be letters, digits and _<>[]:-, or a path of "
                          f"such names joined by {naming.SEPARATOR}")
    return value


def flag(value, what):
    if not isinstance(value, bool):
        raise IntentError(f"{what}: {value!r} must be true or false")
    return value


def entry(kind, index, table, required, optional, orders):
    """The keys of one [[group]] or [[ladder]] table, with its name, order and ring checked, and its label."""
    label = f"{kind} {index + 1}"
    if isinstance(table.get("name"), str):
        label = f"{kind} {table['name']}"
    values = known_keys(table, required, optional, label)
    name = values["name"]
    if not isinstance(name, str) or not NAME.match(name):
        raise IntentError(f"{label}: name {name!r} must be letters, digits and underscores")
    if values["order"] not in orders:
        raise IntentError(f"{label}: order {values['order']!r} is not one of {', '.join(orders)}")
    if values["ring"] not in RINGS:
        raise IntentError(f"{label}: ring {values['ring']!r} is not one of {', '.join(RINGS)}")
    return values, name, label


def parse_group(index, table):
    values, name, label = entry("group", index, table, GROUP_REQUIRED, GROUP_OPTIONAL, ORDERS)
    sides = values["sides"]
    if not isinstance(sides, dict) or len(sides) < 2:
        raise IntentError(f"{label}: sides must be a table of two sides or more")
    parsed = []
    for side, nets in sides.items():
        if not SIDE.match(side):
            raise IntentError(f"{label}: side {side!r} must be named by one capital letter")
        if not isinstance(nets, dict) or set(nets) != set(TERMINALS):
            raise IntentError(f"{label}: side {side} needs exactly the nets d, g and s, not {nets!r}")
        parsed.append(Side(side, *(net_name(nets[key], f"{label} side {side} {key}") for key in TERMINALS)))
    return Group(name, values["order"], values["ring"], flag(values["dummies"], f"{label} dummies"),
                 tuple(parsed), flag(values["dnwell"], f"{label} dnwell"))


def signature(side):
    """What a transistor must show to belong to side: its gate and its two diffusion nets."""
    return side.g, tuple(sorted((side.d, side.s)))


def claim_once(groups):
    # Refuse two sides that the same transistor would match, within a group or across groups
    owners = {}
    for group in groups:
        for side in group.sides:
            key = signature(side)
            if key in owners:
                raise IntentError(f"side {side.name} of group {group.name} has the nets of side "
                                  f"{owners[key]}, so their devices cannot be told apart")
            owners[key] = f"{side.name} of group {group.name}"


def name_list(values, what):
    if not isinstance(values, list) or not values:
        raise IntentError(f"{what} must be a list of one net name or more")
    names = [net_name(name, what) for name in values]
    if len(set(names)) != len(names):
        raise IntentError(f"{what} names a net twice")
    return tuple(names)


def parse_nets(table):
    if not isinstance(table, dict):
        raise IntentError("nets must be a table")
    values = known_keys(table, (), dict.fromkeys(NETS_KEYS), "nets")
    if values["pairs"] is None:
        missing = [key for key in ("switching", "quiet") if values[key] is None]
        if missing:
            raise IntentError(f"nets: missing keys {', '.join(missing)} (without pairs, both switching and "
                              f"quiet are needed)")
    elif values["quiet"] is not None and values["switching"] is None:
        raise IntentError("nets: quiet nets need switching nets to keep clear of")
    lists = {key: () if values[key] is None else name_list(values[key], f"nets: {key}")
             for key in ("switching", "quiet")}
    both = sorted(set(lists["switching"]) & set(lists["quiet"]))
    if both:
        raise IntentError(f"nets: {', '.join(both)} cannot be both switching and quiet")
    pairs = () if values["pairs"] is None else parse_pairs(values["pairs"], lists["switching"])
    return Nets(lists["switching"], lists["quiet"], pairs)


def parse_pairs(values, switching):
    if not isinstance(values, list) or not values:
        raise IntentError("nets: pairs must be a list of one pair or more, each a list of two net names")
    pairs = []
    for value in values:
        if not isinstance(value, list) or len(value) != 2:
            raise IntentError(f"nets: pair {value!r} must be a list of two net names")
        pair = tuple(net_name(name, "nets: pairs") for name in value)
        if pair[0] == pair[1]:
            raise IntentError(f"nets: pair {value!r} names one net twice")
        pairs.append(pair)
    names = [name for pair in pairs for name in pair]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise IntentError(f"nets: {', '.join(twice)} belongs to two pairs")
    switched = sorted(set(names) & set(switching))
    if switched:
        raise IntentError(f"nets: {', '.join(switched)} cannot be both in a pair and switching")
    return tuple(pairs)


def resistor(name, ends, what):
    if not isinstance(ends, dict) or set(ends) != set(ENDS):
        raise IntentError(f"{what} needs exactly the nets a and b, not {ends!r}")
    a, b = (net_name(ends[key], f"{what} {key}") for key in ENDS)
    if a == b:
        raise IntentError(f"{what} has both ends on {a}")
    return Resistor(name, a, b)


def parse_ladder(index, table):
    values, name, label = entry("ladder", index, table, LADDER_REQUIRED, LADDER_OPTIONAL, LADDER_ORDERS)
    sides = values["sides"]
    if not isinstance(sides, dict) or len(sides) != 2:
        raise IntentError(f"{label}: sides must be a table of exactly two sides")
    parsed = []
    for side, ends in sides.items():
        if not SIDE.match(side):
            raise IntentError(f"{label}: side {side!r} must be named by one capital letter")
        parsed.append(resistor(side, ends, f"{label} side {side}"))
    centre = values["centre"]
    if centre is not None:
        centre = resistor("centre", centre, f"{label} centre")
    return Ladder(name, values["order"], values["ring"], flag(values["dummies"], f"{label} dummies"),
                  tuple(parsed), centre)


def claim_resistors(ladders):
    # Refuse two resistors with the same ends, which one chain of segments would both match
    owners = {}
    for ladder in ladders:
        for item in (*ladder.sides, *([ladder.centre] if ladder.centre else [])):
            key = tuple(sorted((item.a, item.b)))
            if key in owners:
                raise IntentError(f"{item.name} of ladder {ladder.name} runs between the nets of "
                                  f"{owners[key]}, so their segments cannot be told apart")
            owners[key] = f"{item.name} of ladder {ladder.name}"
