"""Matched wiring and tap reach"""

import hashlib
import importlib
import json
import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

import pytest

from lufoc import magic, measure
from lufoc.primitives import common_centroid_pair, device_row

# The package binds the name guard_ring to the function, so take the module from the import system
rings = importlib.import_module("lufoc.primitives.guard_ring")

TESTS = pathlib.Path(__file__).parent
CASES = TESTS / "cases" / "matched"
PAIRS = tomllib.loads((CASES / "pairs.toml").read_text())
TALL = tomllib.loads((CASES / "tall_group.toml").read_text())
FAULT = TESTS / "faults" / "rails_in_net_order.patch"
PACKAGE = pathlib.Path(magic.__file__).parent
PATCHED_FILE = pathlib.Path("primitives") / "device_row.py"

# Largest mismatch of a net from its partner on the other side
TOLERANCE = {"length": 0.01, "area": 0.01, "capacitance": 0.02}
UNITS = {"length": "um", "area": "um2", "capacitance": "fF"}

# Every gate must lie within this of a tap contact (LU.2)
TAP_REACH = 15.0
LATCH_UP = "(LU.2)"

# Build each pair with the lufoc found first on the path, and print where its files are
BUILD = """
import json, pathlib, sys
import lufoc
from lufoc import magic
from lufoc.primitives import common_centroid_pair

cases, cache, folder = json.loads(sys.argv[1]), sys.argv[2], pathlib.Path(sys.argv[3])
print("package " + json.dumps(lufoc.__file__), flush=True)
for name, parameters in cases.items():
    cell = common_centroid_pair(cache=cache, **parameters)
    build = magic.run(cell, folder / name)
    netlist = magic.extract(cell.cell, build.folder, capacitance=True)
    found = {"name": name, "cell": cell.cell, "gds": str(build.gds), "netlist": str(netlist)}
    print("built " + json.dumps(found), flush=True)
"""


def matched_nets(case):
    """(A net, B net) of each terminal that the two sides of a pair do not share."""
    return [(case[f"{terminal}_a"], case[f"{terminal}_b"]) for terminal in ("drain", "gate", "source")
            if case[f"{terminal}_a"] != case[f"{terminal}_b"]]


def figures_of(name, cell, gds, netlist, label, say):
    """The wiring mismatch of each matched net pair of one built pair, reported as it is measured."""
    metal = measure.net_metal(gds, cell)
    capacitance = measure.net_capacitance(netlist)
    found = {}
    for first, second in matched_nets(PAIRS[name]):
        found[(first, second)] = measure.wiring_mismatch(metal, capacitance, first, second)
        words = ", ".join(f"{figure} {one:.3f}/{other:.3f} {UNITS[figure]} ({difference:.2%})"
                          for figure, (one, other, difference) in found[(first, second)].items())
        say(f"{label} {name} {first}/{second}: {words}")
    return found


def outside(figures, kinds=tuple(TOLERANCE)):
    """(nets, figure, mismatch) of every comparison past its tolerance."""
    return [(nets, figure, found[figure][2]) for nets, found in figures.items() for figure in kinds
            if not found[figure][2] <= TOLERANCE[figure]]


def capacitors(netlist):
    """{(net, net): fF} of the capacitor cards of a flat netlist, and the count of device cards."""
    found, devices = {}, 0
    for number, card in measure.cards(netlist, netlist.read_text()):
        words = card.split()
        if words[0][0] in "Xx":
            devices += 1
        elif words[0][0] in "Cc":
            value = measure.femtofarads(words[3]) if len(words) == 4 else None
            if value is None:
                raise AssertionError(f"{netlist}:{number}: unparsed capacitor: {card}")
            key = tuple(sorted(words[1:3]))
            found[key] = found.get(key, 0.0) + value
    return found, devices


# Pairs drawn by the library

@pytest.fixture(scope="module")
def real_pairs(tools, devices_folder, tmp_path_factory, say):
    folder = tmp_path_factory.mktemp("matched")
    built = {}
    for name, parameters in PAIRS.items():
        say(f"building {name} in {folder / name}")
        cell = common_centroid_pair(cache=devices_folder, **parameters)
        build = magic.run(cell, folder / name)
        say(f"extracting {name} with its wiring capacitance")
        netlist = magic.extract(cell.cell, build.folder, capacitance=True)
        built[name] = (cell, build, netlist)
    return built


@pytest.fixture(scope="module")
def real_figures(real_pairs, say):
    return {name: figures_of(name, cell.cell, build.gds, netlist, "library", say)
            for name, (cell, build, netlist) in real_pairs.items()}


@pytest.mark.parametrize("name", PAIRS)
def test_capacitance_netlist_couples_the_two_sides(real_pairs, name, say):
    cell, _, netlist = real_pairs[name]
    case = PAIRS[name]
    found, devices = capacitors(netlist)
    say(f"{name}: {devices} devices and {len(found)} capacitors in {netlist.name}")
    assert devices == 2 * case["fingers"] + 2 * len(cell.info["order"])
    for first, second in matched_nets(case):
        assert found.get(tuple(sorted((first, second))), 0.0) > 0
        for net in (first, second):
            assert found.get(tuple(sorted((net, case["source_a"]))), 0.0) > 0


@pytest.mark.parametrize("name", PAIRS)
def test_metal_of_each_side_matches(real_figures, name):
    assert outside(real_figures[name], ("length", "area")) == []


@pytest.mark.parametrize("name", PAIRS)
def test_capacitance_of_each_side_matches(real_figures, name):
    assert outside(real_figures[name], ("capacitance",)) == []


# Pairs drawn with the rails in net order

@pytest.fixture(scope="module")
def patched_pairs(tools, devices_folder, tmp_path_factory, say):
    """Each pair built by a patched copy of the package in a process of its own."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH, so the planted fault cannot be applied")
    if not FAULT.is_file():
        pytest.fail(f"no planted fault at {FAULT}")
    original = hashlib.sha256((PACKAGE / PATCHED_FILE).read_bytes()).hexdigest()
    root = tmp_path_factory.mktemp("patched")

    # Copy the package and patch the copy
    copy = root / "lufoc"
    shutil.copytree(PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "--no-backup-if-mismatch",
                              "-i", str(FAULT)], cwd=root, capture_output=True, text=True)
    if applied.returncode != 0:
        pytest.fail(f"{FAULT.name} does not apply to a copy of {PACKAGE}:\n{applied.stdout}{applied.stderr}")
    say(f"{FAULT.name} applied to {copy}")

    # Build in a child whose path finds the copy first
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(
        [str(root)] + ([os.environ["PYTHONPATH"]] if os.environ.get("PYTHONPATH") else [])))
    errors = root / "build.stderr"
    built, package = {}, None
    say(f"building {len(PAIRS)} pairs with the patched copy in {root}")
    with errors.open("w") as stderr:
        child = subprocess.Popen([sys.executable, "-c", BUILD, json.dumps(PAIRS), str(devices_folder),
                                  str(root / "build")], cwd=root, env=environment, stdout=subprocess.PIPE,
                                 stderr=stderr, text=True)
        for line in child.stdout:
            word, _, rest = line.rstrip("\n").partition(" ")
            if word == "package":
                package = json.loads(rest)
            elif word == "built":
                found = json.loads(rest)
                built[found["name"]] = found
                say(f"patched {found['name']} built and extracted as {found['cell']}")
            else:
                child.kill()
                child.wait()
                pytest.fail(f"unparsed line from the patched build: {line!r}")
        status = child.wait()
    if status != 0 or set(built) != set(PAIRS):
        pytest.fail(f"the patched build stopped with status {status} after {sorted(built)}:\n"
                    f"{errors.read_text()[-3000:]}")
    after = hashlib.sha256((PACKAGE / PATCHED_FILE).read_bytes()).hexdigest()
    return {"root": root, "package": package, "built": built, "original": original, "after": after}


@pytest.fixture(scope="module")
def patched_figures(patched_pairs, say):
    return {name: figures_of(name, found["cell"], pathlib.Path(found["gds"]), pathlib.Path(found["netlist"]),
                             "net order", say)
            for name, found in patched_pairs["built"].items()}


def test_fault_is_built_from_the_copy_alone(patched_pairs):
    copy = patched_pairs["root"] / "lufoc"
    assert pathlib.Path(patched_pairs["package"]).resolve() == (copy / "__init__.py").resolve()
    assert (copy / PATCHED_FILE).read_bytes() != (PACKAGE / PATCHED_FILE).read_bytes()
    assert patched_pairs["after"] == patched_pairs["original"]


@pytest.mark.parametrize("name", PAIRS)
def test_rails_in_net_order_break_the_match(patched_figures, name, say):
    misses = outside(patched_figures[name])
    say(f"net order {name}: " + "; ".join(f"{first}/{second} {figure} {difference:.2%}"
                                          for (first, second), figure, difference in misses))
    assert misses


# Tap reach of a tall group

def build_tall(label, folder, devices_folder, say):
    cell = device_row(cache=devices_folder, **TALL)
    build = magic.run(cell, folder)
    distances = measure.gate_tap_distances(build.gds, cell.cell)
    say(f"checking the {label} group with Magic's full DRC")
    violations = magic.drc(cell.cell, folder)
    box, worst = max(distances, key=lambda item: item[1])
    say(f"{label} group {cell.cell}: box {cell.bbox.width:.2f} x {cell.bbox.height:.2f} um, "
        f"straps at {list(cell.info['straps'])}, {len(distances)} gates, farthest {worst:.3f} um from a tap "
        f"contact (gate {box}), {len(violations)} DRC errors")
    return cell, distances, violations


@pytest.fixture(scope="module")
def tall_groups(tools, devices_folder, tmp_path_factory, say):
    folder = tmp_path_factory.mktemp("tall")
    built = {}
    say(f"building the tall group in {folder / 'strapped'}")
    built["strapped"] = build_tall("strapped", folder / "strapped", devices_folder, say)

    # Raise the strap limit out of reach and draw into an empty library, since the cell keeps its name
    say(f"building the tall group without straps in {folder / 'unstrapped'}")
    with pytest.MonkeyPatch.context() as patcher:
        patcher.setattr(rings, "STRAP_HALF_HEIGHT", 1e6)
        patcher.setattr(magic, "LIBRARY", {})
        built["unstrapped"] = build_tall("unstrapped", folder / "unstrapped", devices_folder, say)
    return built


@pytest.mark.parametrize("label", ["strapped", "unstrapped"])
def test_tall_group_has_a_gate_out_of_reach_of_its_ring(tall_groups, label, say):
    cell, distances, _ = tall_groups[label]
    inner = cell.info["ring"].info["inner"]
    clearance, box = max((min(x0 - inner.x0, inner.x1 - x1, y0 - inner.y0, inner.y1 - y1), (x0, y0, x1, y1))
                         for (x0, y0, x1, y1), _ in distances)
    say(f"{label} group: gate {box} lies {clearance:.3f} um inside every side of its ring")
    assert clearance > TAP_REACH


def test_strapped_group_keeps_every_gate_within_reach(tall_groups):
    cell, distances, _ = tall_groups["strapped"]
    assert len(cell.info["straps"]) == len(cell.info["order"]) - 1
    assert len(distances) == sum(len(row) for row in cell.info["order"])
    assert max(distance for _, distance in distances) <= TAP_REACH


def test_group_without_strap_has_a_gate_past_reach(tall_groups):
    cell, distances, _ = tall_groups["unstrapped"]
    assert cell.info["straps"] == ()
    assert cell.cell == tall_groups["strapped"][0].cell
    assert max(distance for _, distance in distances) > TAP_REACH


def test_strapped_group_is_drc_clean(tall_groups):
    assert tall_groups["strapped"][2] == []


def test_group_without_strap_breaks_latch_up_alone(tall_groups):
    # Magic's own deck flags the far diffusion, which agrees with the gate distances above
    violations = tall_groups["unstrapped"][2]
    assert violations
    assert [violation for violation in violations if LATCH_UP not in violation.rule] == []
