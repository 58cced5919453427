"""Layout check"""

import dataclasses
import importlib.util
import math
import pathlib
import subprocess
import sys
import time
import tomllib

import klayout.db as db
import pytest

from lufoc import assembly, magic
from lufoc.check import CheckError, check, extraction, geometry, rules
from lufoc.primitives import common_centroid_pair, device_row

TESTS = pathlib.Path(__file__).parent
ROOT = TESTS.parent
CASES = TESTS / "cases" / "check"
LAYOUTS = tomllib.loads((CASES / "layouts.toml").read_text())
PRIMITIVES = {"common_centroid_pair": common_centroid_pair, "device_row": device_row}
OPAMP = ROOT / "cells" / "ia_opamp"

# Units are moved on Magic's grid, which every layout of the library is drawn on
GRID = 0.005

# GDS layers that the tests edit
TAP = (65, 44)
DNWELL = (64, 18)
MET2, MET3, MET4 = (69, 20), (70, 20), (71, 20)


@dataclasses.dataclass
class Drawn:
    cell: magic.Cell
    gds: pathlib.Path


@pytest.fixture(scope="module")
def drawn(tools, devices_folder, tmp_path_factory, say):
    """Every layout of layouts.toml, drawn by the library and built by Magic."""
    folder = tmp_path_factory.mktemp("check_layouts")
    found = {}
    for name, parameters in LAYOUTS.items():
        parameters = dict(parameters)
        primitive = PRIMITIVES[parameters.pop("primitive")]
        cell = primitive(cache=devices_folder, **parameters)
        say(f"building {name} as {cell.cell}")
        found[name] = Drawn(cell, magic.run(cell, folder / name).gds)
    return found


def judged(item, gds, match, folder, say):
    say(f"checking {gds.name} against {match.name}")
    report = check(item.cell.cell, gds, match, folder)
    for line in report.lines():
        say(line)
    return report


def command(*words):
    return subprocess.run([sys.executable, "-m", "lufoc.check", *map(str, words)], capture_output=True, text=True,
                          cwd=ROOT)


def named_instances(top):
    instances = {inst.property(61): inst for inst in top.each_inst()}
    if None in instances:
        pytest.fail(f"an instance of {top.name} has no name (GDS property 61)")
    return instances


def edited(item, path, edit):
    """A copy of the item's GDS at path, changed by edit(layout, top cell, instances by name)."""
    layout = db.Layout()
    layout.read(str(item.gds))
    top = layout.cell(item.cell.cell)
    edit(layout, top, named_instances(top))
    layout.write(str(path))
    return path


def on_grid(value):
    return round(round(value / GRID) * GRID, 6)


def moved(item, path, moves):
    """A copy with each named instance moved up by its distance in um."""
    def edit(layout, top, instances):
        for name, distance in moves.items():
            instances[name].transform(db.DTrans(0.0, distance))
    return edited(item, path, edit)


def faults_of(report, name, rule):
    return [fault for fault in report.group(name).faults if fault.startswith(f"{rule}:")]


# Order types

@pytest.mark.parametrize("layout, match", [("abba", "abba.toml"), ("abab_over_baba", "abab_over_baba.toml")])
def test_symmetric_order_passes(drawn, layout, match, tmp_path, say):
    report = judged(drawn[layout], drawn[layout].gds, CASES / match, tmp_path, say)
    assert report.passed, report.lines()


@pytest.mark.parametrize("layout, match", [
    ("aabb", "abba.toml"), ("aabb", "abab_over_baba.toml"),
    ("abab_row", "abab_over_baba.toml"), ("abab_row", "abba.toml")])
def test_asymmetric_order_fails(drawn, layout, match, tmp_path, say):
    report = judged(drawn[layout], drawn[layout].gds, CASES / match, tmp_path, say)
    assert faults_of(report, "pair", "order"), report.lines()


@pytest.mark.parametrize("match, passes", [("abba.toml", True), ("abab_over_baba.toml", False)])
def test_half_turn_is_judged_apart_from_mirror(drawn, match, passes, tmp_path, say):
    item = drawn["abba_over_baab"]
    report = judged(item, item.gds, CASES / match, tmp_path, say)
    assert report.passed == passes, report.lines()
    assert all(fault.startswith("order:") for fault in report.group("pair").faults), report.lines()


def test_two_rows_judged_as_abba_fail(drawn, tmp_path, say):
    # Each row of ABAB over BABA reads backwards as the other, so the declared type decides
    item = drawn["abab_over_baba"]
    report = judged(item, item.gds, CASES / "abba.toml", tmp_path, say)
    assert faults_of(report, "pair", "order"), report.lines()


# Centroid

def hand_offset(item, distance):
    """Offset and extent of abba_row with unit a1 moved up by distance, from the pattern and the pitch.

    Columns 0 to 3 of ABBA hold a0, b0, b1 and a1 at one pitch from each other,
    so both centroids lie at 1.5 pitches, and only a1's move parts them, by half
    of it. The gates span three pitches and one gate length, which is wider than
    one gate is high.
    """
    pitch, length, width = item.cell.info["pitch"], item.cell.info["l"], item.cell.info["w"]
    columns = {"A": [0, 3], "B": [1, 2]}
    heights = {"A": [0.0, distance], "B": [0.0, 0.0]}
    centres = {side: (sum(column * pitch for column in columns[side]) / 2, sum(heights[side]) / 2)
               for side in columns}
    extent = max(3 * pitch + length, width + distance)
    return math.dist(centres["A"], centres["B"]), extent


@pytest.mark.parametrize("share", [0.009, 0.011], ids=["inside", "past"])
def test_centroid_offset_limit(drawn, share, tmp_path, say):
    item = drawn["abba_row"]
    _, extent = hand_offset(item, 0.0)
    distance = on_grid(2 * share * extent)
    gds = moved(item, tmp_path / "moved.gds", {"a1": distance})
    say(f"a1 moved up by {distance} um")
    report = judged(item, gds, CASES / "abba.toml", tmp_path / "work", say)
    assert report.passed == (share < rules.TOLERANCE), report.lines()
    assert bool(faults_of(report, "pair", "centroid")) == (share > rules.TOLERANCE), report.lines()


def test_reported_offset_matches_hand_calculation(drawn, tmp_path, say):
    item = drawn["abba_row"]
    distance = 0.105
    gds = moved(item, tmp_path / "moved.gds", {"a1": distance})
    verdict = judged(item, gds, CASES / "abba.toml", tmp_path / "work", say).group("pair")
    offset, extent = hand_offset(item, distance)
    say(f"by hand: offset {offset:.4f} um of {extent:.4f} um; reported {verdict.offset:.4f} um of "
        f"{verdict.extent:.4f} um")
    assert verdict.offset == pytest.approx(offset, abs=0.001)
    assert verdict.extent == pytest.approx(extent, abs=0.001)
    assert verdict.offset / verdict.extent == pytest.approx(offset / extent, abs=1e-4)


@pytest.mark.parametrize("moves", [{}, {"a1": 0.105}], ids=["clean", "moved"])
def test_side_order_gives_same_verdict(drawn, moves, tmp_path, say):
    item = drawn["abba_row"]
    gds = moved(item, tmp_path / "layout.gds", moves)
    verdicts = [judged(item, gds, CASES / match, tmp_path / match, say).group("pair")
                for match in ("abba.toml", "abba_swapped.toml")]
    assert verdicts[0].passed == verdicts[1].passed == (not moves)
    assert verdicts[0].offset == pytest.approx(verdicts[1].offset, abs=1e-9)
    rules_broken = [[fault.split(":")[0] for fault in verdict.faults] for verdict in verdicts]
    assert rules_broken[0] == rules_broken[1]


@pytest.mark.parametrize("match", ["mirror_with_reference.toml", "mirror_with_reference_reversed.toml"])
def test_three_sides_pass_on_the_centre(drawn, match, tmp_path, say):
    item = drawn["mirror_with_reference"]
    assert judged(item, item.gds, CASES / match, tmp_path, say).passed


@pytest.mark.parametrize("match", ["mirror_with_reference.toml", "mirror_with_reference_reversed.toml"])
@pytest.mark.parametrize("worse", ["A", "B"])
def test_three_sides_report_the_worst_side(drawn, match, worse, tmp_path, say):
    # Move one unit of A and one of B down, unequally, inside the top row's band;
    # four units a side turn each move into a quarter of it at the side's centroid
    item = drawn["mirror_with_reference"]
    top = max(unit.y for unit in item.cell.info["units"])
    first = {side: min((unit for unit in item.cell.info["units"] if unit.side == side and unit.y == top),
                       key=lambda unit: unit.x).instance for side in "AB"}
    distances = {"A": 0.2, "B": 0.1} if worse == "A" else {"A": 0.1, "B": 0.2}
    gds = moved(item, tmp_path / "moved.gds", {first[side]: -distances[side] for side in "AB"})
    verdict = judged(item, gds, CASES / match, tmp_path / "work", say).group("mirror")
    assert verdict.between == f"side {worse} and the group's centre"
    assert verdict.offset == pytest.approx(0.2 / 4, abs=0.001)


# Dummies and rings

def test_missing_dummy_fails(drawn, tmp_path, say):
    item = drawn["abba"]
    gds = edited(item, tmp_path / "no_dummy.gds", lambda layout, top, instances: instances["dummy0"].delete())
    report = judged(item, gds, CASES / "abba.toml", tmp_path / "work", say)
    faults = report.group("pair").faults
    assert faults and all(fault.startswith("dummies:") for fault in faults), report.lines()


def ring_cell(layout, instances):
    if "ring" not in instances:
        pytest.fail(f"no instance named ring among {sorted(instances)}")
    return instances["ring"].cell


def cut_ring(layout, top, instances):
    """Cut one gap, 0.5 um high, through the tap diffusion of the ring's left side."""
    cell = ring_cell(layout, instances)
    tap = layout.layer(*TAP)
    region = db.Region(cell.shapes(tap))
    box = region.bbox()
    gap = db.Box(box.left - 10, box.center().y - 250, box.left + 1000, box.center().y + 250)
    if (region & db.Region(gap)).is_empty():
        pytest.fail("the cut misses the ring's tap diffusion")
    cell.shapes(tap).clear()
    cell.shapes(tap).insert(region - db.Region(gap))


def remove_ring_tap(layout, top, instances):
    # The ring's metal stays, so that the sources keep their net and only the tap goes
    cell = ring_cell(layout, instances)
    cell.shapes(layout.layer(*TAP)).clear()


@pytest.mark.parametrize("edit", [cut_ring, remove_ring_tap], ids=["open", "missing"])
def test_ring_fault_fails(drawn, edit, tmp_path, say):
    item = drawn["abba"]
    gds = edited(item, tmp_path / "ring.gds", edit)
    report = judged(item, gds, CASES / "abba.toml", tmp_path / "work", say)
    faults = report.group("pair").faults
    assert faults and all(fault.startswith("ring:") for fault in faults), report.lines()


def test_ring_of_the_other_kind_fails(drawn, tmp_path, say):
    item = drawn["abba"]
    report = judged(item, item.gds, CASES / "abba_ntap.toml", tmp_path, say)
    assert faults_of(report, "pair", "ring"), report.lines()


def unit(side, x, gate="g", terminals=("d", "s"), body="vss"):
    device = extraction.Device(0, "msubckt", "nfet", (0, 0), {"w": "1", "l": "1"}, body, gate, terminals, False)
    return rules.Unit(device, geometry.Box(x, 0.0, x + 1.0, 1.0), side)


@pytest.mark.parametrize("inner", [(0.5, 1.0), (1.0, 0.5)], ids=["small_first", "small_last"])
@pytest.mark.parametrize("outer, passes", [(0.95, True), (1.05, False)], ids=["within", "beyond"])
def test_row_reaches_twice_the_smallest_gap(inner, outer, passes):
    # Three units of the group with unequal gaps, and a dummy at each end
    xs = [0.0, 1.0 + inner[0], 2.0 + inner[0] + inner[1]]
    members = [unit("A", xs[0]), unit("B", xs[1]), unit("A", xs[2])]
    dummies = [unit(None, xs[0] - 1.0 - outer, "vss", ("vss", "vss")),
               unit(None, xs[2] + 1.0 + outer, "vss", ("vss", "vss"))]
    faults = rules.dummy_faults([members], members + dummies, members[0].device.size)
    assert (not faults) == passes, faults


# Deep n-well

@pytest.mark.parametrize("covered, passes", [(1.0, True), (0.5, False)], ids=["whole", "half"])
def test_deep_nwell(drawn, covered, passes, tmp_path, say):
    item = drawn["abba"]

    def edit(layout, top, instances):
        box = top.dbbox()
        right = box.left - 3.0 + covered * (box.width() + 6.0)
        top.shapes(layout.layer(*DNWELL)).insert(db.DBox(box.left - 3.0, box.bottom - 3.0, right, box.top + 3.0))

    gds = edited(item, tmp_path / "dnwell.gds", edit)
    report = judged(item, gds, CASES / "dnwell.toml", tmp_path / "work", say)
    assert report.passed == passes, report.lines()
    assert bool(faults_of(report, "pair", "dnwell")) == (not passes), report.lines()


# Switching and quiet nets

def draw_nets(path, hold_layer, gap=None):
    """clk on metal 2, 20 um long, and hold beside it at gap or across it on hold_layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("nets")
    clk = db.DBox(0.0, 0.0, 20.0, 0.5)
    hold = db.DBox(0.0, 0.5 + gap, 20.0, 1.0 + gap) if gap is not None else db.DBox(9.0, -5.0, 9.5, 5.0)
    for name, box, layer in (("clk", clk, MET2), ("hold", hold, hold_layer)):
        top.shapes(layout.layer(*layer)).insert(box)
        top.shapes(layout.layer(layer[0], 5)).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("hold_layer, gap, passes", [
    (MET2, 2.1, True), (MET2, 1.9, False), (MET3, None, False), (MET4, None, True)],
    ids=["apart", "beside", "crossing_above", "two_layers_up"])
def test_switching_net_keeps_clear_of_quiet_net(hold_layer, gap, passes, tmp_path, say):
    gds = draw_nets(tmp_path / "nets.gds", hold_layer, gap)
    report = check("nets", gds, CASES / "nets.toml")
    for line in report.lines():
        say(line)
    assert report.passed == passes, report.lines()


# Errors

def test_missing_gds_is_an_error(tmp_path):
    done = command("nets", "--gds", tmp_path / "none.gds", "--match", CASES / "nets.toml")
    assert done.returncode == 2, done.stdout + done.stderr
    assert "no GDS" in done.stderr and "PASS" not in done.stdout


def test_missing_match_is_an_error(drawn, tmp_path):
    item = drawn["abba"]
    done = command(item.cell.cell, "--gds", item.gds, "--match", tmp_path / "match.toml")
    assert done.returncode == 2, done.stdout + done.stderr
    assert "no match.toml" in done.stderr and "PASS" not in done.stdout


def test_gds_without_the_cell_is_an_error(drawn):
    item = drawn["abba"]
    done = command("nokit_cell", "--gds", item.gds, "--match", CASES / "abba.toml")
    assert done.returncode == 2, done.stdout + done.stderr
    assert "has no cell 'nokit_cell'" in done.stderr


def test_file_that_is_not_gds_is_an_error(tmp_path):
    text = tmp_path / "layout.gds"
    text.write_text("not a stream\n")
    done = command("nets", "--gds", text, "--match", CASES / "nets.toml")
    assert done.returncode == 2, done.stdout + done.stderr


@pytest.mark.parametrize("match", ["no_device.toml", "unknown_net.toml"])
def test_group_that_matches_no_device_is_an_error(drawn, match, say):
    item = drawn["abba"]
    done = command(item.cell.cell, "--gds", item.gds, "--match", CASES / match)
    say(done.stderr.strip())
    assert done.returncode == 2, done.stdout + done.stderr
    assert "PASS" not in done.stdout


@pytest.mark.parametrize("match", sorted((CASES / "refused").glob("*.toml")), ids=lambda path: path.stem)
def test_garbled_match_is_an_error(drawn, match, say):
    item = drawn["abba"]
    done = command(item.cell.cell, "--gds", item.gds, "--match", match)
    say(done.stderr.strip())
    assert done.returncode == 2, done.stdout + done.stderr
    assert "PASS" not in done.stdout


def test_label_off_magics_grid_is_read(drawn, tmp_path, say):
    item = drawn["abba"]

    def edit(layout, top, instances):
        top.shapes(layout.layer(MET2[0], 5)).insert(db.Text("note", db.Trans(1, 1)))

    gds = edited(item, tmp_path / "label.gds", edit)
    assert judged(item, gds, CASES / "abba.toml", tmp_path / "work", say).passed


def test_device_off_every_gate_is_an_error(drawn):
    item = drawn["abba"]
    layout = geometry.Layout(item.gds, item.cell.cell)
    device = extraction.Device(7, "msubckt", "nfet", (-100, -100), {"w": "200", "l": "100"}, "vss", "ga",
                               ("da", "vss"), False)
    with pytest.raises(geometry.GeometryError, match="lies on 0 gates"):
        layout.gates([device], GRID)


def test_unparsed_extraction_line_is_an_error():
    with pytest.raises(extraction.ExtractionError, match="unparsed line"):
        extraction.parse_ext("scale 1000 1 500000\nnonsense 1 2 3\n")


def test_missing_net_stops_the_nets_rule(tmp_path):
    gds = draw_nets(tmp_path / "nets.gds", MET2, 2.1)
    match = tmp_path / "match.toml"
    match.write_text('[nets]\nswitching = ["clk"]\nquiet = ["vcalp"]\n')
    with pytest.raises(CheckError, match="vcalp labels no metal"):
        check("nets", gds, match)


# Command line

def test_command_passes_a_clean_pair(drawn):
    item = drawn["abba"]
    done = command(item.cell.cell, "--gds", item.gds, "--match", CASES / "abba.toml")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == f"check: {item.cell.cell} PASS"


def test_command_fails_a_side_by_side_pair(drawn):
    item = drawn["aabb"]
    done = command(item.cell.cell, "--gds", item.gds, "--match", CASES / "abba.toml")
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == f"check: {item.cell.cell} FAIL (1 group)"


# ia_opamp

def opamp_tables():
    spec = importlib.util.spec_from_file_location("ia_opamp_layout", OPAMP / "layout.py")
    tables = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tables)
    return tables


def build_opamp(groups, devices_folder, folder, say):
    tables = opamp_tables()
    cell = assembly.build(tables.CELL, OPAMP / "schematic.spice.j2", OPAMP / "sizes.toml", groups,
                          tables.LEFT, tables.RIGHT, tables.TRUNKS, tables.PORTS, devices_folder)
    say(f"building ia_opamp in {folder}")
    return Drawn(cell, magic.run(cell, folder).gds)


@pytest.fixture(scope="module")
def opamp(tools, devices_folder, tmp_path_factory, say):
    """ia_opamp drawn from its own tables and sizes, and built by Magic."""
    return build_opamp(opamp_tables().GROUPS, devices_folder, tmp_path_factory.mktemp("ia_opamp"), say)


def test_ia_opamp_passes(opamp, tmp_path, say):
    start = time.monotonic()
    report = judged(opamp, opamp.gds, OPAMP / "match.toml", tmp_path, say)
    say(f"check of ia_opamp took {time.monotonic() - start:.1f} s")
    assert report.passed, report.lines()


@pytest.mark.parametrize("height", [0.25, 0.75], ids=["lower", "upper"])
def test_open_ring_with_a_strap_fails(opamp, height, tmp_path, say):
    # The input pair's ring has a tap strap across it, so each half of the group sits in a hole of its own
    def edit(layout, top, instances):
        ring = ring_cell(layout, named_instances(instances["input_pair"].cell))
        tap = layout.layer(*TAP)
        region = db.Region(ring.shapes(tap))
        if [polygon.holes() for polygon in region.merged().each()] != [2]:
            pytest.fail("the input pair's ring is not one polygon with two holes")
        box = region.bbox()
        y = box.bottom + round(box.height() * height)
        ring.shapes(tap).clear()
        ring.shapes(tap).insert(region - db.Region(db.Box(box.left - 10, y - 250, box.left + 1000, y + 250)))

    gds = edited(opamp, tmp_path / "open.gds", edit)
    report = judged(opamp, gds, OPAMP / "match.toml", tmp_path / "work", say)
    assert [verdict.name for verdict in report.failed] == ["group input_pair"], report.lines()
    assert faults_of(report, "input_pair", "ring"), report.lines()


def test_ia_opamp_with_a_side_by_side_mirror_fails(tools, devices_folder, tmp_path, say):
    groups = {**opamp_tables().GROUPS,
              "mirror": {"row": {"A": "mirror_p", "B": "mirror_n"}, "pattern": "AABB", "dummies": True}}
    drawn = build_opamp(groups, devices_folder, tmp_path / "build", say)
    report = judged(drawn, drawn.gds, OPAMP / "match.toml", tmp_path / "work", say)
    assert [verdict.name for verdict in report.failed] == ["group mirror"], report.lines()
    assert faults_of(report, "mirror", "order") and faults_of(report, "mirror", "centroid"), report.lines()
