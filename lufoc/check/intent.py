"""Design intent of match.toml"""

import dataclasses
import pathlib
import re
import tomllib

ORDERS = ("ABBA", "ABAB/BABA")
RINGS = ("ptap", "ntap")
TERMINALS = ("d", "g", "s")

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
SIDE = re.compile(r"[A-Z]\Z")
NET = re.compile(r"[A-Za-z0-9_<>\[\]:-]+\Z")

TOP_KEYS = {"group", "nets"}
GROUP_REQUIRED = ("name", "order", "ring", "dummies", "sides")
GROUP_OPTIONAL = {"dnwell": False}
NETS_REQUIRED = ("switching", "quiet")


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


@dataclasses.dataclass(frozen=True)
class Intent:
    groups: tuple
    nets: Nets | None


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
        raise IntentError(f"unknown keys {', '.join(unknown)} (a match.toml holds [[group]] and [nets] only)")
    groups = table.get("group", [])
    if not isinstance(groups, list) or not all(isinstance(group, dict) for group in groups):
        raise IntentError("group must be an array of tables, written [[group]]")
    parsed = tuple(parse_group(index, group) for index, group in enumerate(groups))
    names = [group.name for group in parsed]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise IntentError(f"groups named twice: {', '.join(twice)}")
    nets = parse_nets(table["nets"]) if "nets" in table else None
    if not parsed and nets is None:
        raise IntentError("declares no group and no nets")
    claim_once(parsed)
    return Intent(parsed, nets)


def known_keys(table, required, optional, what):
    unknown = sorted(set(table) - set(required) - set(optional))
    if unknown:
        raise IntentError(f"{what}: unknown keys {', '.join(unknown)}")
    missing = [key for key in required if key not in table]
    if missing:
        raise IntentError(f"{what}: missing keys {', '.join(missing)}")
    return {**optional, **table}


def net_name(value, what):
    if not isinstance(value, str) or not NET.match(value):
        raise IntentError(f"{what}: net name {value!r} must be letters, digits, _<>[]:- and no dot or slash")
    return value


def flag(value, what):
    if not isinstance(value, bool):
        raise IntentError(f"{what}: {value!r} must be true or false")
    return value


def parse_group(index, table):
    label = f"group {index + 1}"
    if isinstance(table.get("name"), str):
        label = f"group {table['name']}"
    values = known_keys(table, GROUP_REQUIRED, GROUP_OPTIONAL, label)
    name = values["name"]
    if not isinstance(name, str) or not NAME.match(name):
        raise IntentError(f"{label}: name {name!r} must be letters, digits and underscores")
    if values["order"] not in ORDERS:
        raise IntentError(f"{label}: order {values['order']!r} is not one of {', '.join(ORDERS)}")
    if values["ring"] not in RINGS:
        raise IntentError(f"{label}: ring {values['ring']!r} is not one of {', '.join(RINGS)}")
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


def parse_nets(table):
    if not isinstance(table, dict):
        raise IntentError("nets must be a table")
    values = known_keys(table, NETS_REQUIRED, {}, "nets")
    lists = {}
    for key in NETS_REQUIRED:
        names = values[key]
        if not isinstance(names, list) or not names:
            raise IntentError(f"nets: {key} must be a list of one net name or more")
        names = [net_name(name, f"nets {key}") for name in names]
        if len(set(names)) != len(names):
            raise IntentError(f"nets: {key} names a net twice")
        lists[key] = tuple(names)
    both = sorted(set(lists["switching"]) & set(lists["quiet"]))
    if both:
        raise IntentError(f"nets: {', '.join(both)} cannot be both switching and quiet")
    return Nets(lists["switching"], lists["quiet"])
