"""Hierarchical net names of the layout check"""

import pathlib
import tomllib

import klayout.db as db
import pytest

from lufoc import magic
from lufoc.check import CheckError, check, extraction, geometry
from lufoc.primitives import common_centroid_pair, mim_capacitor

TESTS = pathlib.Path(__file__).parent
CASES = TESTS / "cases" / "check"
TWINS = CASES / "twins"
LAYOUTS = tomllib.loads((CASES / "layouts.toml").read_text())
GAP = 5.0                 # um between the two placed pairs
MET2_LABEL = (69, 5)


@pytest.fixture(scope="module")
def twins(tools, devices_folder, tmp_path_factory, say):
    """Two placed copies of the ABBA pair of layouts.toml, named left and right, in a cell of their own."""
    parameters = dict(LAYOUTS["abba"])
    parameters.pop("primitive")
    pair = common_centroid_pair(cache=devices_folder, **parameters)
    cell = magic.Cell("twins")
    cell.instance(pair, "left", 0.0, 0.0)
    cell.instance(pair, "right", magic.snap(pair.bbox.width + GAP), 0.0)
    cell.finish()
    say(f"building twins of {pair.cell}")
    return magic.run(cell, tmp_path_factory.mktemp("twins")).gds


def test_instance_names_come_back_from_the_gds(twins, tmp_path):
    layout = geometry.Layout(twins, "twins")
    assert sorted(instance.property(geometry.NAME) for instance in layout.top.each_inst()) == ["left", "right"]
    found = extraction.extract("twins", twins, tmp_path)
    left, right = (found.names.find(f"{side}/da", "test") for side in ("left", "right"))
    assert left != right


def test_plain_name_of_two_placed_cells_is_refused_with_both_paths(twins, tmp_path):
    with pytest.raises(CheckError, match=r"da matches 2 nets \(left/da, right/da\)"):
        check("twins", twins, TWINS / "plain.toml", tmp_path)


def test_paths_name_the_nets_of_each_placed_cell(twins, tmp_path, say):
    report = check("twins", twins, TWINS / "paths.toml", tmp_path)
    for line in report.lines():
        say(line)
    assert report.passed, report.lines()
    assert [verdict.summary.split(" (")[0] for verdict in report.groups] == ["4 devices in 1 row"] * 2


def test_pairs_take_paths(twins, tmp_path, say):
    report = check("twins", twins, TWINS / "pairs.toml", tmp_path)
    for line in report.lines():
        say(line)
    assert [verdict.name for verdict in report.pairs] == ["pair left/da/right/da", "pair left/db/right/db"]
    assert report.passed, report.lines()


def test_plain_pair_name_of_two_placed_cells_is_refused(twins, tmp_path):
    with pytest.raises(CheckError, match="left/da, right/da"):
        check("twins", twins, TWINS / "pairs_plain.toml", tmp_path)


def test_metal_of_two_placed_cells_stays_two_nets(twins):
    names, shapes = geometry.Layout(twins, "twins").net_shapes()
    assert [names.shown(net) for net in names.matches("da")] == ["left/da", "right/da"]
    with pytest.raises(CheckError, match=r"ga matches 2 nets \(left/ga, right/ga\)"):
        check("twins", twins, TWINS / "nets_plain.toml")
    assert check("twins", twins, TWINS / "nets_paths.toml").passed


def edited(gds, path, edit):
    layout = db.Layout()
    layout.read(str(gds))
    edit(layout, layout.cell("twins"))
    layout.write(str(path))
    return path


def test_instance_without_a_name_is_an_error(twins, tmp_path):
    def edit(layout, top):
        for instance in top.each_inst():
            instance.prop_id = 0
    gds = edited(twins, tmp_path / "unnamed.gds", edit)
    with pytest.raises(CheckError, match="has no name"):
        check("twins", gds, TWINS / "nets_paths.toml")


@pytest.mark.parametrize("text", ["left.da", "left/da"])
def test_label_that_reads_as_a_path_is_an_error(twins, text, tmp_path):
    def edit(layout, top):
        top.shapes(layout.layer(*MET2_LABEL)).insert(db.Text(text, db.Trans(0, 0)))
    gds = edited(twins, tmp_path / "label.gds", edit)
    with pytest.raises(CheckError, match="could not be told from paths"):
        check("twins", gds, TWINS / "nets_paths.toml")


def test_plates_of_a_mim_capacitor_are_two_nets(tools, devices_folder, tmp_path):
    cell = mim_capacitor(cache=devices_folder, w=10.0, l=10.0, top="top", bottom="bottom")
    gds = magic.run(cell, tmp_path).gds
    names, _ = geometry.Layout(gds, cell.cell).net_shapes()
    assert names.find("top", "test") != names.find("bottom", "test")
