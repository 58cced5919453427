"""Unit current array"""

import importlib
import pathlib
import re
import time
import tomllib

import pytest

from lufoc import assembly, devices, magic
from lufoc.check import check
from lufoc.magic import LayoutError
from lufoc.primitives import cascode_mirror, unit_current_array
from lufoc.primitives.device_row import DUMMY

from netlists import port_labels, read_netlist
from test_cascode_mirror import all_nets, extracted_devices
from test_cascode_mirror import expected_devices as mirror_devices

# The module itself, for its pattern: the package exports a function of the same name
array = importlib.import_module("lufoc.primitives.unit_current_array")

CASES = pathlib.Path(__file__).parent / "cases" / "unit_array"
ARRAYS = tomllib.loads((CASES / "arrays.toml").read_text())
BAD = tomllib.loads((CASES / "bad_inputs.toml").read_text())["case"]
PATTERNS = tomllib.loads((CASES / "patterns.toml").read_text())["case"]
REFUSED = tomllib.loads((CASES / "refused_groups.toml").read_text())["refused"]
SMALL_DAC = CASES / "cells" / "small_dac"
MATCH = {"small": CASES / "small_match.toml", "small_even": CASES / "small_match.toml", "dac": CASES / "match.toml"}

CHECKED = list(ARRAYS)


def pattern_of(case):
    return array.framed_pattern(array.check_units(case["units"]), case["rows"])


def expected_devices(case):
    """Every unit and dummy of both rows, as the cascode mirror of the array's pattern holds them."""
    return mirror_devices({**case, "pattern": pattern_of(case)})


def swapped(pattern, row):
    """pattern with the first two different units side by side in one row exchanged."""
    lines = pattern.split("/")
    line = list(lines[row])
    column = next(index for index in range(len(line) - 1) if DUMMY not in line[index:index + 2]
                  and line[index] != line[index + 1])
    line[column], line[column + 1] = line[column + 1], line[column]
    lines[row] = "".join(line)
    return "/".join(lines)


def judged(cell, gds, match, folder, say):
    say(f"checking {cell} against {match.name}")
    report = check(cell, gds, match, folder)
    for line in report.lines():
        say(line)
    return report


def faults_of(report, group, *rules):
    return [fault for fault in report.group(group).faults if fault.split(":")[0] in rules]


# Pattern

PATTERN_CASES = ([pytest.param(case["units"], case["rows"], id=name) for name, case in ARRAYS.items()]
                 + [pytest.param(case["units"], case["rows"], id=case["case"]) for case in PATTERNS])


@pytest.mark.parametrize("units, rows", PATTERN_CASES)
def test_pattern_is_symmetric_under_a_half_turn(units, rows):
    lines = array.framed_pattern(array.check_units(units), rows).split("/")
    height, width = len(lines), len(lines[0])
    assert {len(line) for line in lines} == {width}
    for row, line in enumerate(lines):
        for column, letter in enumerate(line):
            assert lines[height - 1 - row][width - 1 - column] == letter, (row, column)


@pytest.mark.parametrize("units, rows", PATTERN_CASES)
def test_pattern_has_a_row_of_dummies_top_and_bottom(units, rows):
    lines = array.framed_pattern(array.check_units(units), rows).split("/")
    assert len(lines) == rows + 2
    assert lines[0] == lines[-1] == DUMMY * len(lines[0])


@pytest.mark.parametrize("units, rows", PATTERN_CASES)
def test_pattern_holds_every_count_asked_for(units, rows):
    pattern = array.framed_pattern(array.check_units(units), rows)
    assert {letter: pattern.count(letter) for letter in units} == units
    assert set(pattern) - set(units) <= {DUMMY, "/"}


@pytest.mark.parametrize("units, rows", PATTERN_CASES)
def test_every_centroid_lies_at_the_centre(units, rows):
    lines = array.framed_pattern(array.check_units(units), rows).split("/")
    centre = ((len(lines) - 1) / 2, (len(lines[0]) - 1) / 2)
    for letter in units:
        places = [(row, column) for row, line in enumerate(lines) for column, found in enumerate(line)
                  if found == letter]
        assert (sum(row for row, _ in places) / len(places),
                sum(column for _, column in places) / len(places)) == pytest.approx(centre), letter


def test_pattern_does_not_depend_on_the_order_of_the_letters():
    units = ARRAYS["dac"]["units"]
    reordered = dict(reversed(units.items()))
    assert array.framed_pattern(array.check_units(reordered), 7) == array.framed_pattern(array.check_units(units), 7)


def test_asymmetric_interleave_is_refused(monkeypatch, tmp_path):
    # interleave's own pattern with two units swapped, which the array must not trust
    honest = array.interleave
    monkeypatch.setattr(array, "interleave", lambda units, rows: swapped(honest(units, rows), 0))
    with pytest.raises(LayoutError, match=re.escape("units: interleave placed RCB/CAC/BRC for")):
        unit_current_array(cache=tmp_path, **ARRAYS["small"])
    assert not list(tmp_path.iterdir()), "a refused call ran Magic"


# Refused input

@pytest.mark.parametrize("case", BAD, ids=[case["case"] for case in BAD])
def test_bad_input_is_refused_by_name(case, tmp_path):
    sizes = {key: value for key, value in {**ARRAYS["small"], **case.get("sizes", {})}.items()
             if key not in case.get("remove", [])}
    library = set(magic.LIBRARY)
    with pytest.raises(LayoutError, match=re.escape(case["error"])):
        unit_current_array(cache=tmp_path, **sizes)
    assert not list(tmp_path.iterdir()), "a refused call ran Magic"
    assert magic.LIBRARY.keys() == library, "a refused call left a cell"


def test_every_required_parameter_has_a_missing_case():
    removed = {name for case in BAD for name in case.get("remove", [])}
    assert removed == set(array.REQUIRED)


# Built arrays

def build(name, case, folder, devices_folder, say):
    """One array built, checked with Magic's DRC and extracted."""
    start = time.monotonic()
    cell = unit_current_array(cache=devices_folder, **case)
    say(f"building {name} as {cell.cell} in {folder}")
    built = magic.run(cell, folder)
    say(f"checking {name} with Magic's full DRC")
    violations = magic.drc(cell.cell, folder)
    say(f"extracting {name}")
    netlist = magic.extract(cell.cell, folder)
    say(f"{name}: box {cell.bbox.width:.2f} x {cell.bbox.height:.2f} um, {len(violations)} DRC errors, "
        f"{time.monotonic() - start:.1f} s")
    return {"cell": cell, "build": built, "violations": violations, "netlist": netlist}


@pytest.fixture(scope="module")
def built(tools, devices_folder, tmp_path_factory, say):
    folder = tmp_path_factory.mktemp("unit_array")
    return {name: build(name, case, folder / name, devices_folder, say) for name, case in ARRAYS.items()}


@pytest.mark.parametrize("name", ARRAYS)
def test_array_is_drc_clean(built, name):
    assert built[name]["build"].gds.is_file()
    assert built[name]["violations"] == []


@pytest.mark.parametrize("name", ARRAYS)
def test_extracted_units_sit_on_their_nets(built, name, say):
    found = extracted_devices(built[name]["netlist"])
    say(f"{name}: {len(found)} devices extracted")
    assert found == expected_devices(ARRAYS[name])


@pytest.mark.parametrize("name", ARRAYS)
def test_every_dummy_is_shorted_to_the_ring_net(built, name, say):
    case = ARRAYS[name]
    ring = case["ring_net"]
    found = extracted_devices(built[name]["netlist"])
    dummies = [device for device in found if device[3] == ring]
    active = sum(case["units"].values())
    say(f"{name}: {len(dummies)} dummies and {len(found) - len(dummies)} units in both rows")
    assert len(found) - len(dummies) == 2 * active
    assert all(device[4] == (ring, ring) and device[5] == ring for device in dummies)


@pytest.mark.parametrize("name", ARRAYS)
def test_every_net_is_a_port_on_the_right_edge(built, name):
    cell = built[name]["cell"]
    assert set(cell.ports) == all_nets(ARRAYS[name])
    for net, ports in cell.ports.items():
        for port in ports:
            assert port.layer == "met2", net
            assert port.rect.x1 == cell.bbox.x1 and cell.bbox.contains(port.rect), (net, port)


@pytest.mark.parametrize("name", ARRAYS)
def test_every_port_is_labelled_once(built, name):
    labels = [label for label in port_labels(built[name]["build"].mag) if label[3] is not None]
    assert sorted(label[0] for label in labels) == sorted(all_nets(ARRAYS[name]))
    assert all(layer == "metal2" for _, layer, *_ in labels)


@pytest.mark.parametrize("name", ARRAYS)
def test_extracted_ports_are_every_net(built, name):
    ports, _ = read_netlist(built[name]["netlist"])
    assert sorted(ports) == sorted(all_nets(ARRAYS[name]))


@pytest.mark.parametrize("name", ARRAYS)
def test_every_port_reaches_the_devices(built, name):
    # A port label that misses the metal under it leaves the devices on a net named inside the mirror, such as array/vdd
    _, found = read_netlist(built[name]["netlist"])
    assert {net for _, nets, _, _ in found for net in nets} == all_nets(ARRAYS[name])


# What the cell records

@pytest.mark.parametrize("name", ARRAYS)
def test_info_records_the_pattern_and_units(built, name):
    case = ARRAYS[name]
    info = built[name]["cell"].info
    pattern = pattern_of(case)
    assert info["pattern"] == pattern
    assert info["units"] == case["units"] and info["rows"] == case["rows"]
    assert info["order"] == tuple(DUMMY + line + DUMMY for line in reversed(pattern.split("/")))
    assert (info["ring_kind"], info["ring_net"], info["device"]) == ("ntap", "vdd", "pfet")


@pytest.mark.parametrize("name", ARRAYS)
def test_both_rows_follow_the_pattern_column_by_column(built, name):
    placed = built[name]["cell"].info["placed"]
    grids = {}
    for key, units in placed.items():
        lines = {}
        for unit in sorted(units, key=lambda unit: unit.x):
            lines.setdefault(unit.row, []).append((unit.x, unit.side))
        grids[key] = [lines[row] for row in sorted(lines)]
    assert grids["mirror"] == grids["cascode"]
    order = ["".join(side for _, side in line) for line in grids["mirror"]]
    assert tuple(order) == built[name]["cell"].info["order"]


def test_cell_is_named_from_its_parameters(built):
    assert built["small"]["cell"].cell.startswith("unit_current_array_pfet_w2p5_l20_cw2p5_cl2_u9_r3_")
    assert built["dac"]["cell"].cell.startswith("unit_current_array_pfet_w2p5_l20_cw2p5_cl2_u103_r7_")


def test_array_is_the_library_cascode_mirror_with_upright_rows(built, devices_folder):
    case = ARRAYS["small"]
    cell = built["small"]["cell"]
    mirror = cascode_mirror(cache=devices_folder, device=case["device"], w=case["w"], l=case["l"],
                            cascode_w=case["cascode_w"], cascode_l=case["cascode_l"], pattern=cell.info["pattern"],
                            nets=case["nets"], cascode_nets=case["cascode_nets"], ring_net=case["ring_net"],
                            flip=False)
    assert cell.info["mirror"] is mirror
    assert cell.bbox == mirror.bbox


def test_same_parameters_give_the_same_cell(built, devices_folder):
    case = ARRAYS["small"]
    shuffled = {key: dict(reversed(value.items())) if isinstance(value, dict) else value
                for key, value in reversed(case.items())}
    first = built["small"]["cell"]
    assert unit_current_array(cache=devices_folder, **shuffled) is first

    # Two placements of one array write one cell
    parent = magic.Cell("two_arrays")
    parent.instance(first, "left", 0.0, 0.0)
    parent.instance(unit_current_array(cache=devices_folder, **case), "right", first.bbox.width + 5.0, 0.0)
    assert [child.cell for child in magic.descendants(parent)].count(first.cell) == 1


def test_other_rows_give_another_cell(built, devices_folder):
    # The same units in one row, which also leaves A alone at the centre
    other = unit_current_array(cache=devices_folder, **{**ARRAYS["small"], "rows": 1})
    assert other is not built["small"]["cell"]
    assert other.info["pattern"] == "DDDDDDDDD/CRBCACBRC/DDDDDDDDD"


# Layout check

@pytest.mark.parametrize("name", CHECKED)
def test_layout_check_passes(built, name, tmp_path, say):
    item = built[name]
    report = judged(item["cell"].cell, item["build"].gds, MATCH[name], tmp_path, say)
    assert report.passed, report.lines()


@pytest.fixture(scope="module")
def asymmetric(tools, devices_folder, tmp_path_factory, say):
    """small_even drawn from its pattern with two neighbours swapped, straight through cascode_mirror."""
    case = ARRAYS["small_even"]
    pattern = swapped(pattern_of(case), 1)
    cell = cascode_mirror(cache=devices_folder, device=case["device"], w=case["w"], l=case["l"],
                          cascode_w=case["cascode_w"], cascode_l=case["cascode_l"], pattern=pattern,
                          nets=case["nets"], cascode_nets=case["cascode_nets"], ring_net=case["ring_net"])
    folder = tmp_path_factory.mktemp("asymmetric")
    say(f"building small_even with pattern {pattern} in {folder}")
    return cell, magic.run(cell, folder)


def test_swapped_units_fail_the_check(asymmetric, tmp_path, say):
    cell, build_result = asymmetric
    report = judged(cell.cell, build_result.gds, MATCH["small_even"], tmp_path, say)
    for group in ("units", "cascodes"):
        assert faults_of(report, group, "order", "centroid"), report.lines()


# Assembly

def small_dac_parts():
    return assembly.read_devices(SMALL_DAC / "schematic.spice.j2", SMALL_DAC / "sizes.toml")


def test_members_lists_every_unit_and_cascode():
    spec = assembly.layout_tables(SMALL_DAC)[1][0]["array"]
    assert assembly.members("array", spec, small_dac_parts()) == [
        "source0", "source1", "source2", "source_ref", "cascode0", "cascode1", "cascode2", "cascode_ref"]


@pytest.mark.parametrize("case", REFUSED, ids=[case["case"] for case in REFUSED])
def test_bad_array_group_is_refused(case, tmp_path):
    with pytest.raises(LayoutError, match=re.escape(case["error"])):
        assembly.draw_groups(case["groups"], small_dac_parts(), tmp_path / "devices")
    assert not (tmp_path / "devices").exists()


@pytest.fixture(scope="module")
def small_dac(tools, devices_folder, tmp_path_factory, say):
    """small_dac assembled from its own tables, built by Magic, checked and extracted."""
    folder = tmp_path_factory.mktemp("small_dac")
    groups, left, right, trunks, ports = assembly.layout_tables(SMALL_DAC)[1]
    cell = assembly.build("small_dac", SMALL_DAC / "schematic.spice.j2", SMALL_DAC / "sizes.toml", groups, left,
                          right, trunks, ports, devices_folder)
    say(f"building small_dac ({cell.bbox.width:.2f} x {cell.bbox.height:.2f} um) in {folder}")
    built_cell = magic.run(cell, folder)
    say("checking small_dac with Magic's full DRC")
    violations = magic.drc("small_dac", folder)
    say("extracting small_dac")
    return cell, built_cell, violations, magic.extract("small_dac", folder)


def test_small_dac_is_drc_clean(small_dac, say):
    violations = small_dac[2]
    say(f"small_dac: {len(violations)} DRC errors")
    assert violations == []


def test_small_dac_places_the_array_as_a_mirror_group(small_dac, devices_folder):
    cell = small_dac[0]
    group = cell.info["groups"]["array"]
    assert group.cell is unit_current_array(cache=devices_folder, **ARRAYS["small"])
    assert group.orientation == "N"
    assert cell.info["ring_kinds"] == {"ntap"}


def test_small_dac_extracts_the_schematic_units(small_dac, say):
    ports, found = read_netlist(small_dac[3])
    assert ports == ["bit0", "bit1", "bit2", "pbias", "pcasc", "vdd"]

    # Name each node by its schematic net, the last word of its place in the hierarchy
    def key(model, nets, w, l):
        drain, gate, source, body = (net.rsplit("/", 1)[-1] for net in nets)
        return (model, gate, tuple(sorted((drain, source))), body, w, l)

    expected = []
    for part in small_dac_parts().values():
        drain, gate, source, body = part.nets
        expected += [(devices.KINDS[part.kind].model, gate, tuple(sorted((drain, source))), body, part.w,
                      part.l)] * part.units
    active = [key(*device) for device in found if set(device[1]) != {"vdd"}]
    say(f"small_dac: {len(active)} devices and {len(found) - len(active)} dummies extracted")
    assert sorted(active) == sorted(expected)
