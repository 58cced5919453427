"""Ladder rules of the layout check"""

import dataclasses
import math
import pathlib
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from lufoc import magic
from lufoc.check import CheckError, check, extraction, geometry, ladders, naming
from lufoc.check.common import Unit
from lufoc.check.intent import Ladder, Resistor
from lufoc.primitives import resistor_ladder

TESTS = pathlib.Path(__file__).parent
ROOT = TESTS.parent
CASES = TESTS / "cases" / "check"
LADDERS = tomllib.loads((CASES / "ladders.toml").read_text())
STAGE1 = CASES / "ladder" / "stage1.toml"
STAGE2 = CASES / "ladder" / "stage2.toml"
TAP = (65, 44)


def parameters(name):
    base = LADDERS["base"]
    case = LADDERS[name]
    resistors = case.get("resistors", base["resistors"])
    return {**base, **case, "resistors": {letter: tuple(ends) for letter, ends in resistors.items()}}


@dataclasses.dataclass
class Drawn:
    cell: str
    gds: pathlib.Path
    info: dict


@pytest.fixture(scope="module")
def drawn(tools, devices_folder, tmp_path_factory, say):
    """Every ladder of ladders.toml, drawn by the library and built by Magic."""
    folder = tmp_path_factory.mktemp("check_ladders")
    found = {}
    for name in LADDERS:
        if name == "base":
            continue
        cell = resistor_ladder(cache=devices_folder, **parameters(name))
        say(f"building {name} as {cell.cell}")
        found[name] = Drawn(cell.cell, magic.run(cell, folder / name).gds, cell.info)
    return found


def judged(item, match, folder, say, gds=None):
    report = check(item.cell, gds or item.gds, match, folder)
    for line in report.lines():
        say(line)
    return report


def rules_broken(verdict):
    return sorted({fault.split(":")[0] for fault in verdict.faults})


# Rules on built ladders

def test_mirror_ladder_passes(drawn, tmp_path, say):
    assert judged(drawn["mirror"], STAGE1, tmp_path, say).passed


@pytest.mark.parametrize("layout, rules", [
    ("bare", ["dummies"]),
    ("palindrome", ["order"]),
    ("centre_aside", ["centre", "order"]),
    ("stacked", ["centroid", "order", "rows"])])
def test_ladder_rule_fails(drawn, layout, rules, tmp_path, say):
    verdict = judged(drawn[layout], STAGE1, tmp_path, say).ladder("r_f")
    assert rules_broken(verdict) == rules, verdict.faults


def test_stage2_of_the_first_amp_fails_r3_rows(drawn, tmp_path, say):
    # The ladder now pads every channel to one pitch, so the first amp's pitches come back only in the cases below
    report = judged(drawn["four_rows"], STAGE2, tmp_path, say)
    assert rules_broken(report.ladder("r4")) == [], report.lines()
    assert {"rows", "order"} <= set(rules_broken(report.ladder("r3"))), report.lines()


def rows_at(*heights):
    """Rows of one stand-in segment each, at the given heights of their centres."""
    return [[Unit(None, geometry.Box(0.0, height - 3.37, 1.41, height + 3.37))] for height in heights]


@pytest.mark.parametrize("heights, broken", [
    ((0.0, 15.12, 26.67, 41.28), True),
    ((0.0, 14.1, 28.2, 42.3), False),
    ((0.0, 14.1, 28.21), False),
    ((0.0, 14.1, 28.215), True),
    ((0.0, 14.115, 28.215), True),
    ((0.0, 14.1), False),
])
def test_rows_must_lie_at_one_pitch(heights, broken):
    assert bool(ladders.pitch_fault(rows_at(*heights))) == broken


def test_stacked_ladder_offset_matches_the_drawn_positions(drawn, tmp_path, say):
    # Every segment is the same cell, so the offset between the placed origins is that between the bodies
    item = drawn["stacked"]
    verdict = judged(item, STAGE1, tmp_path, say).ladder("r_f")
    centres = {}
    for letter in "PN":
        placed = [(each.x, each.y) for each in item.info["segments"] if each.letter == letter]
        centres[letter] = [sum(values) / len(placed) for values in zip(*placed)]
    offset = math.dist(centres["P"], centres["N"])
    say(f"offset from the drawn positions {offset:.4f} um, reported {verdict.offset:.4f} um")
    assert verdict.offset == pytest.approx(offset, abs=0.001)


def cut_ring(gds, cell, path):
    """A copy with a gap cut through the left side of the ladder's ring."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    ring = next(instance.cell for instance in top.each_inst() if instance.property(geometry.NAME) == "ring")
    tap = layout.layer(*TAP)
    region = db.Region(ring.shapes(tap))
    box = region.bbox()
    gap = db.Box(box.left - 10, box.center().y - 250, box.left + 1000, box.center().y + 250)
    if (region & db.Region(gap)).is_empty():
        pytest.fail("the cut misses the ring's tap diffusion")
    ring.shapes(tap).clear()
    ring.shapes(tap).insert(region - db.Region(gap))
    layout.write(str(path))
    return path


def test_open_ring_fails(drawn, tmp_path, say):
    item = drawn["mirror"]
    gds = cut_ring(item.gds, item.cell, tmp_path / "open.gds")
    verdict = judged(item, STAGE1, tmp_path / "work", say, gds).ladder("r_f")
    assert rules_broken(verdict) == ["ring"], verdict.faults


def test_ladder_of_the_other_ring_kind_fails(drawn, tmp_path, say):
    match = tmp_path / "ntap.toml"
    match.write_text(STAGE1.read_text().replace('"ptap"', '"ntap"'))
    verdict = judged(drawn["mirror"], match, tmp_path, say).ladder("r_f")
    assert rules_broken(verdict) == ["ring"], verdict.faults


# Chains

def command(item, match):
    return subprocess.run([sys.executable, "-m", "lufoc.check", item.cell, "--gds", str(item.gds), "--match",
                           str(match)], capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("ends, error", [
    ('{a = "out1p", b = "out1n"}', "no chain of segments runs from out1p to out1n"),
    ('{a = "out1p", b = "fbn"}', "carries a label"),
    ('{a = "out1p", b = "nokit"}', "nokit names no net")])
def test_side_that_cannot_be_traced_is_an_error(drawn, ends, error, tmp_path, say):
    match = tmp_path / "match.toml"
    match.write_text(STAGE1.read_text().replace('{a = "out1p", b = "fbp"}', ends))
    done = command(drawn["mirror"], match)
    say(done.stderr.strip())
    assert done.returncode == 2, done.stdout + done.stderr
    assert error in done.stderr and "PASS" not in done.stdout


def device(line, kind, model, terminals, gate=None):
    return extraction.Device(line, kind, model, (0, 0), {}, "vss", gate, terminals, False)


def segment(line, first, second, x=0.0, width=1.41):
    return Unit(device(line, "rsubckt", "res", (first, second)), geometry.Box(x, 0.0, x + width, 6.74))


LADDER = Ladder("r", "mirror", "ptap", True, (Resistor("P", "a", "b"), Resistor("N", "c", "d")))
NAMES = naming.Names({net: {net} for net in ("a", "b", "c", "d", "n1#", "n2#", "vss")})


def test_chain_meeting_a_third_device_is_an_error():
    segments = [segment(1, "a", "n1#"), segment(2, "n1#", "b")]
    transistor = device(3, "msubckt", "nfet", ("vss", "vss"), gate="n1#")
    wiring = ladders.Wiring([unit.device for unit in segments] + [transistor], segments)
    with pytest.raises(CheckError, match="n1#, which meets 2 segment heads and 1 other device terminals"):
        ladders.trace(LADDER.sides[0], LADDER, NAMES, wiring)


def test_chain_meeting_a_third_segment_is_an_error():
    segments = [segment(1, "a", "n1#"), segment(2, "n1#", "b"), segment(3, "n1#", "n2#")]
    wiring = ladders.Wiring([unit.device for unit in segments], segments)
    with pytest.raises(CheckError, match="meets 3 segment heads"):
        ladders.trace(LADDER.sides[0], LADDER, NAMES, wiring)


def test_two_chains_between_one_pair_of_nets_are_an_error():
    segments = [segment(1, "a", "b"), segment(2, "a", "n1#"), segment(3, "n1#", "b")]
    wiring = ladders.Wiring([unit.device for unit in segments], segments)
    with pytest.raises(CheckError, match="2 chains"):
        ladders.trace(LADDER.sides[0], LADDER, NAMES, wiring)


def test_chain_is_followed_in_series():
    segments = [segment(1, "n2#", "b"), segment(2, "a", "n1#"), segment(3, "n1#", "n2#")]
    wiring = ladders.Wiring([unit.device for unit in segments], segments)
    chain = ladders.trace(LADDER.sides[0], LADDER, NAMES, wiring)
    assert [unit.device.line for unit in chain] == [2, 3, 1]


class Surroundings:
    """A stand-in for the GDS: every segment lies in a ring, on a 1 nm grid."""
    dbu = 0.001

    def ring_around(self, kind, boxes):
        return True


@pytest.mark.parametrize("wider", ["P", "N"])
def test_segments_of_two_sizes_fail(wider):
    # P, N, N, P in one row between two dummies; the segments of one side are wider
    widths = {"P": 1.41, "N": 1.41, wider: 2.0}
    segments = [segment(1, "vss", "vss", 0.0), segment(2, "a", "n2#", 2.0, widths["P"]),
                segment(3, "c", "n1#", 4.0, widths["N"]), segment(4, "n1#", "d", 6.0, widths["N"]),
                segment(5, "n2#", "b", 8.0, widths["P"]), segment(6, "vss", "vss", 10.0)]
    wiring = ladders.Wiring([unit.device for unit in segments], segments)
    verdict = ladders.judge(LADDER, NAMES, wiring, Surroundings(), segments)
    assert "size" in rules_broken(verdict), verdict.faults
