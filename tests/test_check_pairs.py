"""Paired-net rule of the layout check"""

import pathlib
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from lufoc import magic
from lufoc.check import CheckError, check, extraction, geometry, pairs
from lufoc.primitives import common_centroid_pair

TESTS = pathlib.Path(__file__).parent
ROOT = TESTS.parent
CASES = TESTS / "cases" / "check"
LIMITS = tomllib.loads((CASES / "pairs.toml").read_text())
LAYOUTS = tomllib.loads((CASES / "layouts.toml").read_text())

# Metal 2 added to one net: its length and the kit's minimum width, in um
STUB_LENGTH = 40.7
STUB_WIDTH = 0.14
MET2 = (69, 20)

# Metal 2 over the substrate in the kit's Magic extraction rules, in fF
AREA_CAP = 17.5e-3        # per um2
FRINGE_CAP = 37.76e-3     # per um of edge


def ordered(values, swapped):
    return tuple(reversed(values)) if swapped else tuple(values)


# Limits

@pytest.mark.parametrize("swapped", [False, True], ids=["first_larger", "second_larger"])
@pytest.mark.parametrize("name", sorted(LIMITS))
def test_pair_limit(name, swapped):
    case = LIMITS[name]
    couplings = {"clk": ordered(case["couplings"], swapped)} if "couplings" in case else {}
    verdict = pairs.judge("outp", "outn", ordered(case["totals"], swapped), couplings)
    assert verdict.passed == case["passes"], verdict


def test_pair_line_gives_totals_difference_and_limit():
    verdict = pairs.judge("outp", "outn", (242.0, 304.3), {})
    assert verdict.summary == "outp 242.0 fF, outn 304.3 fF, difference 62.3 fF, limit 15.2 fF"
    assert verdict.faults == ["total: outp and outn differ by 62.3 fF, more than 15.2 fF"]


def test_coupling_is_judged_for_each_switching_net():
    verdict = pairs.judge("outp", "outn", (100.0, 100.0), {"clk": (0.5, 0.5), "phi1": (0.5, 2.0)})
    assert [fault.split(" ")[2] for fault in verdict.faults] == ["phi1"], verdict.faults


@pytest.mark.parametrize("totals", [(0.0, 50.0), (50.0, 0.0)], ids=["first", "second"])
def test_total_of_zero_is_refused(totals):
    with pytest.raises(CheckError, match="holds no wiring capacitance"):
        pairs.judge("outp", "outn", totals, {})


@pytest.mark.parametrize("value", [-1.0, float("nan"), float("inf"), "12", None, True])
def test_figure_that_is_no_capacitance_is_refused(value):
    with pytest.raises(CheckError, match="is no capacitance"):
        pairs.judge("outp", "outn", (value, 50.0), {})


# Netlist of ext2spice

ALIASES = {name: name for name in ("outp", "outn", "vss", "clk", "opamp_p.out", "a_10_20#")}


def test_netlist_capacitors_are_summed_by_net():
    path = CASES / "netlists" / "good.txt"
    capacitors = extraction.parse_spice(path, path.read_text(), ALIASES)
    assert capacitors == pytest.approx({("outn", "outp"): 0.25, ("clk", "outp"): 1.5, ("outn", "vss"): 12.5,
                                        ("opamp_p.out", "vss"): 2.0})


@pytest.mark.parametrize("name, error", [
    ("unparsed_line", "unparsed line"), ("bad_value", "unparsed capacitor"),
    ("unknown_net", "does not name"), ("no_capacitor", "holds no capacitor")])
def test_garbled_netlist_is_refused(name, error):
    path = CASES / "netlists" / f"{name}.txt"
    with pytest.raises(extraction.ExtractionError, match=error):
        extraction.parse_spice(path, path.read_text(), ALIASES)


# A built pair

@pytest.fixture(scope="module")
def pair(tools, devices_folder, tmp_path_factory, say):
    """The ABAB over BABA pair of layouts.toml, drawn by the library and built by Magic."""
    parameters = dict(LAYOUTS["abab_over_baba"])
    parameters.pop("primitive")
    cell = common_centroid_pair(cache=devices_folder, **parameters)
    say(f"building {cell.cell}")
    return cell.cell, magic.run(cell, tmp_path_factory.mktemp("check_pair")).gds


def with_stub(cell, gds, net, path):
    """A copy of gds with STUB_LENGTH of minimum-width metal 2 run to the right from net's rightmost metal 2."""
    layout = geometry.Layout(gds, cell)
    names, shapes = layout.net_shapes()
    own = shapes[names.find(net, "stub")]["met2"]
    rail = max((polygon.bbox() for polygon in own.each()), key=lambda box: box.right)
    width, run = round(STUB_WIDTH / layout.dbu), round(STUB_LENGTH / layout.dbu)
    y = rail.center().y
    stub = db.Box(rail.right - width, y - width // 2, rail.right + run, y + width - width // 2)
    others = layout.region(geometry.METALS["met2"]) - own
    if not others.interacting(db.Region(stub)).is_empty():
        pytest.fail("the added metal 2 touches another net")

    edited = db.Layout()
    edited.read(str(gds))
    edited.cell(cell).shapes(edited.layer(*MET2)).insert(stub)
    edited.write(str(path))
    return path


def hand_stub():
    """Metal 2 of STUB_LENGTH by STUB_WIDTH to the substrate, area and fringe, one end inside the rail."""
    return AREA_CAP * STUB_LENGTH * STUB_WIDTH + FRINGE_CAP * (2 * STUB_LENGTH + STUB_WIDTH)


def test_added_metal_fails_a_passing_pair(pair, tmp_path, say):
    cell, gds = pair
    match = CASES / "pair_drains.toml"
    before = check(cell, gds, match, tmp_path / "before").pair("da", "db")
    say(f"unaltered: {before.summary}")
    after = check(cell, with_stub(cell, gds, "da", tmp_path / "stub.gds"), match, tmp_path / "after").pair("da", "db")
    say(f"with {STUB_LENGTH} um of metal 2 on da: {after.summary}")
    assert before.passed, before
    assert not after.passed and after.faults[0].startswith("total:"), after


def test_added_metal_moves_the_difference_by_the_hand_figure(pair, tmp_path, say):
    cell, gds = pair
    folder = tmp_path / "before"
    before = extraction.extract(cell, gds, folder, capacitance=True)
    after = extraction.extract(cell, with_stub(cell, gds, "da", tmp_path / "stub.gds"), tmp_path / "after",
                               capacitance=True)
    moved = (after.total(after.names.find("da", "test")) - before.total(before.names.find("da", "test")))
    say(f"da gains {moved:.2f} fF; by hand {hand_stub():.2f} fF")
    assert hand_stub() / 2 < moved < hand_stub() * 2


def test_pair_net_missing_from_the_layout_is_an_error(pair):
    cell, gds = pair
    done = subprocess.run([sys.executable, "-m", "lufoc.check", cell, "--gds", str(gds), "--match",
                           str(CASES / "refused" / "pairs_missing_net.toml")], capture_output=True, text=True,
                          cwd=ROOT)
    assert done.returncode == 2, done.stdout + done.stderr
    assert "dz names no net" in done.stderr and "PASS" not in done.stdout
