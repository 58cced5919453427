"""Layout primitives in Magic"""

import os
import pathlib
import re
import shutil
import tomllib

import pytest

from lufoc import devices, magic
from lufoc.magic import LayoutError, Rect
from lufoc.primitives import common_centroid_pair, device_row, guard_ring, interleave
from lufoc.primitives.common_centroid_pair import REQUIRED as PAIR_REQUIRED
from lufoc.primitives.common_centroid_pair import sequence
from lufoc.primitives.device_row import REQUIRED as ROW_REQUIRED

from netlists import port_labels, transistors

CASES = pathlib.Path(__file__).parent / "cases" / "layout"
CELLS = tomllib.loads((CASES / "cells.toml").read_text())
ROWS = tomllib.loads((CASES / "rows.toml").read_text())
BAD = tomllib.loads((CASES / "bad_inputs.toml").read_text())
RING = {"kind": "ptap", "net": "VSS", "width": 6.0, "height": 4.0}


def build_each(cases, draw, folder, devices_folder, say):
    """Each case drawn as its own cell and built in a folder of its own, with its Magic DRC."""
    results = {}
    for name, sizes in cases.items():
        cell = draw(cache=devices_folder, **sizes)
        say(f"building {name} as {cell.cell}")
        build = magic.run(cell, folder / name)
        say(f"checking {name} with Magic's full DRC")
        results[name] = (cell, build, magic.drc(cell.cell, build.folder))
    return results


@pytest.fixture(scope="module")
def built(tools, tmp_path_factory, devices_folder, say):
    return build_each(CELLS, common_centroid_pair, tmp_path_factory.mktemp("pairs"), devices_folder, say)


@pytest.fixture(scope="module")
def built_rows(tools, tmp_path_factory, devices_folder, say):
    return build_each(ROWS, device_row, tmp_path_factory.mktemp("rows"), devices_folder, say)


# Refused input

def refused_cleanly(case, folder, library):
    if not case.get("generates_unit"):
        assert not list(folder.iterdir()), "a refused call ran Magic"
    assert magic.LIBRARY.keys() == library, "a refused call left a cell"


@pytest.mark.parametrize("case", BAD["pair"], ids=[case["case"] for case in BAD["pair"]])
def test_bad_pair_is_refused_by_name(case, tmp_path):
    sizes = {**CELLS["small_pair"], **case["sizes"]}
    library = set(magic.LIBRARY)
    with pytest.raises(LayoutError, match=re.escape(case["error"])):
        common_centroid_pair(cache=tmp_path, **sizes)
    refused_cleanly(case, tmp_path, library)


@pytest.mark.parametrize("name", PAIR_REQUIRED)
def test_pair_without_a_size_is_refused(name, tmp_path):
    sizes = {key: value for key, value in CELLS["small_pair"].items() if key != name}
    with pytest.raises(LayoutError, match=f"missing pair parameters: {name}"):
        common_centroid_pair(cache=tmp_path, **sizes)


@pytest.mark.parametrize("case", BAD["row"], ids=[case["case"] for case in BAD["row"]])
def test_bad_row_is_refused_by_name(case, tmp_path):
    sizes = {**ROWS["small_row"], **case["sizes"]}
    library = set(magic.LIBRARY)
    with pytest.raises(LayoutError, match=re.escape(case["error"])):
        device_row(cache=tmp_path, **sizes)
    refused_cleanly(case, tmp_path, library)


@pytest.mark.parametrize("name", ROW_REQUIRED)
def test_row_without_a_size_is_refused(name, tmp_path):
    sizes = {key: value for key, value in ROWS["small_row"].items() if key != name}
    with pytest.raises(LayoutError, match=f"missing row parameters: {name}"):
        device_row(cache=tmp_path, **sizes)


@pytest.mark.parametrize("case", BAD["ring"], ids=[case["case"] for case in BAD["ring"]])
def test_bad_ring_is_refused_by_name(case):
    library = set(magic.LIBRARY)
    with pytest.raises(LayoutError, match=re.escape(case["error"])):
        guard_ring(**{**RING, **case["sizes"]})
    assert magic.LIBRARY.keys() == library


@pytest.mark.parametrize("name", ["kind", "net", "width", "height"])
def test_ring_without_a_size_is_refused(name):
    sizes = {key: value for key, value in RING.items() if key != name}
    with pytest.raises(TypeError, match=name):
        guard_ring(**sizes)


@pytest.mark.parametrize("case", BAD["device"], ids=[case["case"] for case in BAD["device"]])
def test_bad_device_is_refused(case):
    with pytest.raises(devices.DeviceError, match=re.escape(case["error"])):
        devices.device(case["kind"], case["w"], case["l"], case["fingers"])


@pytest.mark.parametrize("case", BAD["interleave"], ids=[case["case"] for case in BAD["interleave"]])
def test_bad_interleave_is_refused(case):
    with pytest.raises(LayoutError, match=re.escape(case["error"])):
        interleave(case["counts"], case["rows"])


def test_fingers_are_ordered_in_common_centroid():
    assert sequence("ABBA", 2) == ("ABBA",)
    assert sequence("ABBA", 4) == ("ABBAABBA",)
    assert sequence("ABAB/BABA", 4) == ("BABA", "ABAB")


@pytest.mark.parametrize("counts, rows", [
    ({"T": 8, "B": 2, "P": 2, "C": 1}, 1),
    ({"T": 8, "B": 2, "P": 2, "C": 1}, 3),
    ({"A": 4, "B": 4}, 2),
    ({"L": 8, "R": 1, "N": 1}, 2),
])
def test_interleave_keeps_counts_and_centres_even_devices(counts, rows):
    pattern = interleave(counts, rows)
    lines = pattern.split("/")
    assert len(lines) == rows and len({len(line) for line in lines}) == 1
    for letter, count in counts.items():
        assert pattern.count(letter) == count

    # A device with an even count sits with its centroid on the array's centre
    places = {}
    for row, line in enumerate(lines):
        for column, letter in enumerate(line):
            places.setdefault(letter, []).append((column, row))
    centre = ((len(lines[0]) - 1) / 2, (rows - 1) / 2)
    for letter, count in counts.items():
        if count % 2 == 0:
            points = places[letter]
            mean = tuple(sum(point[axis] for point in points) / count for axis in (0, 1))
            assert mean == pytest.approx(centre), (letter, pattern)


# Cells named from their parameters

def test_same_sizes_give_the_same_cell(tmp_path, tools):
    first = common_centroid_pair(cache=tmp_path, **CELLS["small_pair"])
    second = common_centroid_pair(cache=tmp_path, **dict(reversed(CELLS["small_pair"].items())))
    assert first is second


def test_other_sizes_give_another_cell(tmp_path, tools):
    first = common_centroid_pair(cache=tmp_path, **CELLS["small_pair"])
    wider = common_centroid_pair(cache=tmp_path, **{**CELLS["small_pair"], "gate_b": "GC"})
    assert first.cell != wider.cell
    assert first.cell.startswith("pair_nfet_w2_l1_u4_")


def test_ring_name_tells_its_kind_and_size():
    ring = guard_ring(**RING)
    assert ring.cell.startswith("ring_ptap_6x4_")
    assert guard_ring(**{**RING, "net": "GND"}).cell != ring.cell


def test_cells_of_one_name_must_be_the_same():
    script = magic.Cell("twice")
    one, other = magic.Cell("unit"), magic.Cell("unit")
    one.paint("met1", Rect(0, 0, 1, 1))
    other.paint("met1", Rect(0, 0, 2, 1))
    script.instance(one.finish(), "first", 0, 0)
    with pytest.raises(LayoutError, match="two different cells are named unit"):
        script.instance(other.finish(), "second", 5, 0)


# Ports

def test_instance_ports_follow_its_placement():
    cell = magic.Cell("ported")
    cell.add_port("A", "met2", Rect(1, 0, 2, 0.5))
    cell.finish(Rect(0, 0, 2, 1))
    top = magic.Cell("top")
    assert top.instance(cell, "plain", 10, 20).ports("A")[0].rect.as_tuple() == (11, 20, 12, 20.5)
    assert top.instance(cell, "mirrored", 10, 20, "FN").ports("A")[0].rect.as_tuple() == (8, 20, 9, 20.5)
    with pytest.raises(LayoutError, match="no port B"):
        top.instance(cell, "third", 0, 0).ports("B")


def test_only_the_first_port_of_a_net_is_labelled():
    cell = magic.Cell("ported")
    cell.add_port("A", "met2", Rect(1, 0, 2, 0.5), "input", "signal")
    cell.add_port("A", "met2", Rect(1, 1, 2, 1.5))
    cell.add_port("B", "met1", Rect(0, 0, 0.5, 0.5))
    text = cell.text()
    assert text.count("label A c metal2") == 1
    assert "label A c metal2\nport make 1\nport class input\nport use signal" in text
    assert "label B c metal1\nport make 2" in text
    assert len(cell.ports["A"]) == 2


@pytest.mark.parametrize("name", CELLS)
def test_pair_ports_end_on_its_right_edge(built, name):
    pair, build, _ = built[name]
    sizes = CELLS[name]
    nets = {sizes[key] for key in ("drain_a", "gate_a", "source_a", "drain_b", "gate_b", "source_b", "ring_net")}
    assert set(pair.ports) == nets
    for net, ports in pair.ports.items():
        for port in ports:
            assert port.layer == "met2"
            assert port.rect.x1 == pair.bbox.x1 and pair.bbox.contains(port.rect), (net, port)
    labels = port_labels(build.mag)
    assert {label[0] for label in labels} == nets
    assert all(label[3] is not None for label in labels)


# Pairs

def test_small_nfet_pair_is_drc_clean(built, say):
    pair, build, violations = built["small_pair"]
    say(f"small_pair: {len(violations)} DRC errors, order {pair.info['order']}, box {pair.bbox.as_tuple()}")
    assert build.gds.is_file()
    assert pair.info["order"] == ("DABBAD",)
    assert pair.info["ring_kind"] == "ptap"
    assert violations == []


def test_pfet_pair_in_two_rows_is_drc_clean(built, say):
    pair, build, violations = built["pfet_pair"]
    say(f"pfet_pair: {len(violations)} DRC errors, order {pair.info['order']}, box {pair.bbox.as_tuple()}")
    assert build.gds.is_file()
    assert pair.info["order"] == ("DBABAD", "DABABD")
    ring = pair.info["ring"]
    assert ring.info["kind"] == "ntap"
    assert ring.info["well"] is not None and ring.info["well"].contains(ring.info["outer"])
    assert violations == []


@pytest.mark.parametrize("name", CELLS)
def test_pair_has_a_common_centroid(built, name):
    pair = built[name][0]
    centres = {}
    for unit in pair.info["units"]:
        centres.setdefault(unit.side, []).append((unit.x, unit.y))
    a, b = ([sum(point[axis] for point in centres[side]) / len(centres[side]) for axis in (0, 1)] for side in "AB")
    assert a == pytest.approx(b, abs=1e-6)
    assert len(centres["A"]) == len(centres["B"]) == CELLS[name]["fingers"]
    assert len(centres["D"]) == 2 * len(pair.info["order"])
    for row in pair.info["order"]:
        assert row[0] == row[-1] == "D"


@pytest.mark.parametrize("name", CELLS)
def test_every_row_of_a_pair_has_as_many_rails(built, name):
    pair = built[name][0]
    rows = {}
    for net, rails in pair.info["rails"].items():
        for rail in rails:
            row = min(range(len(pair.info["order"])), key=lambda index: abs(
                rail.y0 - min(unit.y for unit in pair.info["units"] if unit.row == index)))
            rows.setdefault(row, []).append(net)
    assert len({len(nets) for nets in rows.values()}) == 1, rows


@pytest.mark.parametrize("name", CELLS)
def test_extracted_pair_keeps_each_side_on_its_own_nets(built, name, say):
    pair, build, _ = built[name]
    sizes = CELLS[name]
    say(f"extracting {name}")
    found = transistors(magic.extract(pair.cell, build.folder))
    say(f"{name}: {len(found)} devices")
    assert found and all(model == devices.TRANSISTORS[sizes["device"]] for model, *_ in found)

    ring_net = sizes["ring_net"]
    dummies = [device for device in found if set(device[1:]) == {ring_net}]
    active = [device for device in found if device not in dummies]
    assert len(active) == 2 * sizes["fingers"]
    assert len(dummies) == 2 * len(pair.info["order"])
    for side in "ab":
        drain, gate, source = (sizes[f"{terminal}_{side}"] for terminal in ("drain", "gate", "source"))
        mine = [device for device in active if drain in (device[1], device[3])]
        assert len(mine) == sizes["fingers"]
        for _, first, device_gate, second, body in mine:
            assert {first, second} == {drain, source}
            assert device_gate == gate
            assert body == ring_net


# Rings

@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_guard_ring_alone_is_drc_clean(kind, tools, tmp_path, say):
    ring = guard_ring(kind=kind, net="VX", width=6.0, height=4.0)
    build = magic.run(ring, tmp_path)
    violations = magic.drc(ring.cell, tmp_path)
    say(f"{ring.cell}: {len(violations)} DRC errors")
    assert violations == []
    x, y = ring.info["content"]
    assert ring.info["inner"].contains(Rect(x, y, x + 6, y + 4).grow(devices.DIFF_TO_TAP))
    assert (ring.info["well"] is None) == (kind == "ptap")
    assert build.gds.is_file()


def test_ring_with_a_strap_is_drc_clean_and_one_net(tools, tmp_path, say):
    ring = guard_ring(kind="ntap", net="VX", width=6.0, height=8.0, straps=[4.0])
    magic.run(ring, tmp_path)
    violations = magic.drc(ring.cell, tmp_path)
    say(f"{ring.cell}: {len(violations)} DRC errors, strap at {ring.info['straps']}")
    assert violations == []
    assert transistors(magic.extract(ring.cell, tmp_path)) == []


# Rows

@pytest.mark.parametrize("name", ROWS)
def test_row_is_drc_clean(built_rows, name, say):
    row, build, violations = built_rows[name]
    say(f"{name}: {len(violations)} DRC errors, order {row.info['order']}, box {row.bbox.as_tuple()}")
    assert build.gds.is_file()
    lines = tuple(reversed(ROWS[name]["pattern"].split("/")))
    assert row.info["order"] == (tuple("D" + line + "D" for line in lines) if ROWS[name]["dummies"] else lines)
    assert violations == []


@pytest.mark.parametrize("name", ROWS)
def test_extracted_row_has_each_unit_on_its_own_nets(built_rows, name, say):
    row, build, _ = built_rows[name]
    sizes = ROWS[name]
    say(f"extracting {name}")
    found = transistors(magic.extract(row.cell, build.folder))
    ring_net = sizes["ring_net"]
    dummies = [device for device in found if set(device[1:]) == {ring_net}]
    assert len(dummies) == sum(line.count("D") for line in row.info["order"])

    # Compare each active unit's terminals, with drain and source either way round
    expected = sorted((nets["g"], *sorted((nets["d"], nets["s"])))
                      for letter, nets in sizes["nets"].items() for _ in range(sizes["pattern"].count(letter)))
    active = sorted((gate, *sorted((first, second))) for model, first, gate, second, body in found
                    if (model, first, gate, second, body) not in dummies)
    say(f"{name}: {len(active)} active units and {len(dummies)} dummies")
    assert active == expected


def test_crossing_row_swaps_its_pair_at_the_centre(built_rows):
    row = built_rows["crossing_row"][0]
    rails = row.info["rails"]
    assert len(rails["DA"]) == len(rails["DB"]) == 1

    # The pair's rails lie side by side, so the two sides swap distance from the devices at the centre
    assert abs(rails["DA"][0].y0 - rails["DB"][0].y0) == pytest.approx(row.info["rails"]["DA"][0].height
                                                                       + magic.METALS["met2"].spacing)


# Magic runs

def test_magic_is_installed(tools):
    assert shutil.which(os.environ.get("MAGIC", "magic"))


def test_drc_reports_a_planted_error(tools, tmp_path):
    script = magic.Script("narrow")
    script.paint("met1", Rect(0, 0, 0.1, 2))
    magic.run(script, tmp_path)
    violations = magic.drc("narrow", tmp_path)
    assert violations
    assert any("met1.1" in violation.rule for violation in violations)


def test_magic_trouble_raises(tools, tmp_path):
    script = magic.Script("broken")
    script.place("nosuchcell", "missing", 0, 0)
    with pytest.raises(magic.MagicError, match="couldn't be read"):
        magic.run(script, tmp_path)


def test_extraction_reports_magics_reasons(tools, tmp_path):
    # One net's label on two pieces of metal that nothing joins
    script = magic.Script("split")
    for x in (0, 3):
        script.paint("met1", Rect(x, 0, x + 1, 1))
        script.label("A", "met1", Rect(x, 0, x + 1, 1))
    magic.run(script, tmp_path)
    with pytest.raises(magic.MagicError, match='Label "A" attached to more than one unconnected node'):
        magic.extract("split", tmp_path)


def test_script_features_build_clean(tools, tmp_path, devices_folder):
    script = magic.Cell("features")
    transistor = devices.Transistor("nfet", 1.0, 0.5)
    unit = transistor.unit(devices_folder)
    word = transistor.gencell(script)
    script.place(word, "flipped", 0, 0, "FN", unit.bbox)
    script.place(word, "turned", 4, 0, "S", unit.bbox)
    content = script.extent()
    ring = guard_ring(kind="ptap", net="VSS", width=magic.snap_up(content.width), height=magic.snap_up(content.height))
    x, y = ring.info["content"]
    script.instance(ring, "ring", content.x0 - x, content.y0 - y)
    script.wire("met1", [(8, 0), (8, 2), (10, 2)], width=0.3)
    pads = script.via("li", "met3", x=10, y=2)
    script.wire("met3", [(10, 2), (10, 5)])
    script.wire("li", [(10, 2), (10, 0)])
    script.port("OUT", "met3", pads["met3"], 1, direction="output", use="signal")
    magic.run(script, tmp_path)
    assert magic.drc("features", tmp_path) == []
    text = (tmp_path / "features.mag").read_text()
    assert "port 1" in text
    assert "transform -1 0 0 0 1 0" in text
    assert "transform -1 0 800 0 -1 0" in text
    assert (tmp_path / f"{ring.cell}.mag").is_file()


# Column pitch

def test_row_takes_a_larger_pitch_when_asked(tools, devices_folder):
    own = device_row(cache=devices_folder, **ROWS["small_row"])
    wider = device_row(cache=devices_folder, **ROWS["small_row"], pitch=own.info["pitch"] + 1.0)
    assert wider.info["pitch"] == pytest.approx(own.info["pitch"] + 1.0)


def test_row_keeps_its_own_pitch_when_a_smaller_one_is_asked(tools, devices_folder):
    own = device_row(cache=devices_folder, **ROWS["small_row"])
    assert device_row(cache=devices_folder, **ROWS["small_row"], pitch=0.5).info["pitch"] == own.info["pitch"]


@pytest.mark.parametrize("pitch", [-0.005, 1.002, float("inf"), "2"])
def test_bad_pitch_is_refused_by_name(pitch, tmp_path):
    with pytest.raises(LayoutError, match="pitch: "):
        device_row(cache=tmp_path, **ROWS["small_row"], pitch=pitch)


@pytest.mark.parametrize("flip", ["no", 0, 1.0])
def test_flip_that_is_no_truth_value_is_refused_by_name(flip, tmp_path):
    with pytest.raises(LayoutError, match="flip: "):
        device_row(cache=tmp_path, **ROWS["small_row"], flip=flip)


@pytest.mark.parametrize("flip, orientations", [(True, {"N", "FS"}), (False, {"N"})])
def test_upright_rows_lie_at_one_pitch(tools, devices_folder, flip, orientations):
    # Three rows, so that a flipped group shows its two pitches
    sizes = {**ROWS["small_row"], "pattern": "ABDBA/BACAB/ABDBA"}
    units = device_row(cache=devices_folder, **sizes, flip=flip).info["units"]
    heights = sorted({unit.y for unit in units})
    pitches = {round(upper - lower, 3) for lower, upper in zip(heights, heights[1:])}
    assert {unit.orientation for unit in units} == orientations
    assert (len(pitches) == 1) == (not flip)
