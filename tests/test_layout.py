"""Layout primitives in Magic"""

import os
import pathlib
import shutil
import tomllib

import pytest

from lufoc import devices, magic
from lufoc.magic import LayoutError, Rect
from lufoc.primitives import common_centroid_pair, device_row, guard_ring, interleave
from lufoc.primitives.common_centroid_pair import sequence

CASES = pathlib.Path(__file__).parent / "cases" / "layout"
CELLS = tomllib.loads((CASES / "cells.toml").read_text())
ROWS = tomllib.loads((CASES / "rows.toml").read_text())
BAD = tomllib.loads((CASES / "bad_inputs.toml").read_text())


@pytest.fixture(scope="session")
def say(pytestconfig):
    # Write past pytest's capture, so that the slow Magic steps show as they run
    capture = pytestconfig.pluginmanager.get_plugin("capturemanager")
    reporter = pytestconfig.pluginmanager.get_plugin("terminalreporter")

    def write(message):
        if capture is None or reporter is None:
            print(f"layout: {message}", flush=True)
            return
        with capture.global_and_fixture_disabled():
            # Start a line of its own after the progress dots of -q
            if getattr(reporter._tw, "width_of_current_line", 0):
                reporter.write("\n")
            reporter.write_line(f"layout: {message}")
    return write


@pytest.fixture(scope="session")
def tools():
    # Fail, never skip, when Magic or the kit is missing
    program = os.environ.get("MAGIC", "magic")
    if shutil.which(program) is None:
        pytest.fail(f"Magic ({program}) is not on PATH")
    try:
        magic.rcfile()
    except magic.MagicError as error:
        pytest.fail(str(error))


def build_each(cases, draw, folder, say):
    """Each case drawn into its own cell and built, with its Magic DRC."""
    results = {}
    for name, sizes in cases.items():
        say(f"building {name} in {folder}")
        script = magic.Script(name)
        drawn = draw(script, sizes, cache=folder / "devices")
        build = magic.run(script, folder)
        say(f"checking {name} with Magic's full DRC")
        results[name] = (drawn, build, magic.drc(name, folder))
    return results


@pytest.fixture(scope="module")
def built(tools, tmp_path_factory, say):
    """Each pair of cells.toml built into its own cell, with its Magic DRC."""
    return build_each(CELLS, common_centroid_pair, tmp_path_factory.mktemp("layout"), say)


def read_devices(netlist):
    """(model, drain, gate, source, body) of every device line of a flat netlist."""
    lines = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if words[0][0].upper() != "X" or len(words) < 6 or "=" in "".join(words[1:6]):
            raise AssertionError(f"unparsed netlist line: {line}")
        found.append((words[5], *words[1:5]))
    return found


# Bad input

@pytest.mark.parametrize("case", BAD["pair"], ids=[case["case"] for case in BAD["pair"]])
def test_bad_pair_is_refused_before_writing(case, tmp_path):
    sizes = {**CELLS["small_pair"], **case["sizes"]}
    script = magic.Script("refused")
    with pytest.raises(LayoutError, match=case["error"]):
        common_centroid_pair(script, sizes, cache=tmp_path / "devices")
        magic.run(script, tmp_path)
    assert not list(tmp_path.rglob("*.tcl"))
    assert not list(tmp_path.iterdir())
    assert not script.operations


@pytest.mark.parametrize("case", BAD["ring"], ids=[case["case"] for case in BAD["ring"]])
def test_bad_ring_is_refused_before_writing(case, tmp_path):
    script = magic.Script("refused")
    with pytest.raises(LayoutError, match=case["error"]):
        guard_ring(script, Rect(0, 0, 4, 3), case["kind"], "VSS", case.get("clearance", 0.38))
        magic.run(script, tmp_path)
    assert not list(tmp_path.iterdir())
    assert not script.operations


@pytest.mark.parametrize("case", BAD["device"], ids=[case["case"] for case in BAD["device"]])
def test_bad_device_is_refused(case):
    with pytest.raises(devices.DeviceError, match=case["error"]):
        devices.device(case["kind"], case["w"], case["l"], case["fingers"])


def test_fingers_are_ordered_in_common_centroid():
    assert sequence("ABBA", 2) == ("ABBA",)
    assert sequence("ABBA", 4) == ("ABBAABBA",)
    assert sequence("ABAB/BABA", 4) == ("BABA", "ABAB")


# Magic

def test_magic_is_installed(tools):
    assert shutil.which(os.environ.get("MAGIC", "magic"))


def test_small_nfet_pair_is_drc_clean(built, say):
    pair, build, violations = built["small_pair"]
    say(f"small_pair: {len(violations)} DRC errors, order {pair.order}, box {pair.bbox.as_tuple()}")
    assert build.gds.is_file()
    assert pair.order == ("DABBAD",)
    assert pair.ring.kind == "ptap"
    assert violations == []


def test_pfet_pair_in_two_rows_is_drc_clean(built, say):
    pair, build, violations = built["pfet_pair"]
    say(f"pfet_pair: {len(violations)} DRC errors, order {pair.order}, box {pair.bbox.as_tuple()}")
    assert build.gds.is_file()
    assert pair.order == ("DBABAD", "DABABD")
    assert pair.ring.kind == "ntap"
    assert pair.ring.well is not None and pair.ring.well.contains(pair.ring.outer)
    assert violations == []


@pytest.mark.parametrize("name", CELLS)
def test_pair_has_a_common_centroid(built, name):
    pair = built[name][0]
    centres = {}
    for unit in pair.units:
        centres.setdefault(unit.side, []).append((unit.x, unit.y))
    a, b = ([sum(point[axis] for point in centres[side]) / len(centres[side]) for axis in (0, 1)] for side in "AB")
    assert a == pytest.approx(b, abs=1e-6)
    assert len(centres["A"]) == len(centres["B"]) == CELLS[name]["fingers"]
    assert len(centres["D"]) == 2 * len(pair.order)
    for row in pair.order:
        assert row[0] == row[-1] == "D"


@pytest.mark.parametrize("name", CELLS)
def test_each_net_has_a_labelled_rail(built, name):
    pair, build, _ = built[name]
    sizes = CELLS[name]
    nets = {sizes[key] for key in ("drain_a", "gate_a", "source_a", "drain_b", "gate_b", "source_b")}
    assert set(pair.rails) == nets
    text = build.mag.read_text()
    for net in nets:
        assert all(rail.layer == "met2" for rail in pair.rails[net])
        assert f" {net}\n" in text
    assert "port" not in text.split("<< labels >>")[1]


@pytest.mark.parametrize("name", CELLS)
def test_extracted_netlist_keeps_each_side_on_its_own_nets(built, name, say):
    pair, build, _ = built[name]
    sizes = CELLS[name]
    say(f"extracting {name}")
    netlist = magic.extract(name, build.folder)
    found = read_devices(netlist)
    say(f"{name}: {len(found)} devices in {netlist}")
    assert found and all(model == devices.TRANSISTORS[sizes["device"]] for model, *_ in found)

    ring_net = sizes["ring_net"]
    dummies = [device for device in found if set(device[1:]) == {ring_net}]
    active = [device for device in found if device not in dummies]
    assert len(active) == 2 * sizes["fingers"]
    assert len(dummies) == 2 * len(pair.order)
    for side in "ab":
        drain, gate, source = (sizes[f"{terminal}_{side}"] for terminal in ("drain", "gate", "source"))
        mine = [device for device in active if drain in (device[1], device[3])]
        assert len(mine) == sizes["fingers"]
        for _, first, device_gate, second, body in mine:
            assert {first, second} == {drain, source}
            assert device_gate == gate
            assert body == ring_net


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_guard_ring_alone_is_drc_clean(kind, tools, tmp_path, say):
    script = magic.Script(f"ring_{kind}")
    ring = guard_ring(script, Rect(0, 0, 6, 4), kind, "VX")
    magic.run(script, tmp_path)
    violations = magic.drc(f"ring_{kind}", tmp_path)
    say(f"ring_{kind}: {len(violations)} DRC errors")
    assert violations == []
    assert ring.inner.contains(Rect(0, 0, 6, 4).grow(devices.DIFF_TO_TAP))
    assert (ring.well is None) == (kind == "ptap")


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


def test_script_features_build_clean(tools, tmp_path):
    script = magic.Script("features")
    transistor = devices.Transistor("nfet", 1.0, 0.5)
    unit = transistor.unit(tmp_path / "devices")
    cell = transistor.gencell(script)
    script.place(cell, "flipped", 0, 0, "FN", unit.bbox)
    script.place(cell, "turned", 4, 0, "S", unit.bbox)
    guard_ring(script, script.extent(), "ptap", "VSS")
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


# Rows of unit fingers

@pytest.mark.parametrize("case", BAD["row"], ids=[case["case"] for case in BAD["row"]])
def test_bad_row_is_refused_before_writing(case, tmp_path):
    script = magic.Script("refused")
    with pytest.raises(LayoutError, match=case["error"]):
        device_row(script, case["sizes"], cache=tmp_path / "devices")
        magic.run(script, tmp_path)
    assert not list(tmp_path.iterdir())
    assert not script.operations


@pytest.mark.parametrize("case", BAD["interleave"], ids=[case["case"] for case in BAD["interleave"]])
def test_bad_interleave_is_refused(case):
    with pytest.raises(LayoutError, match=case["error"]):
        interleave(case["counts"], case["rows"])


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


@pytest.fixture(scope="module")
def built_rows(tools, tmp_path_factory, say):
    """Each row of rows.toml built into its own cell, with its Magic DRC."""
    return build_each(ROWS, device_row, tmp_path_factory.mktemp("rows"), say)


@pytest.mark.parametrize("name", ROWS)
def test_row_is_drc_clean(built_rows, name, say):
    row, build, violations = built_rows[name]
    say(f"{name}: {len(violations)} DRC errors, order {row.order}, box {row.bbox.as_tuple()}")
    assert build.gds.is_file()
    assert row.order == tuple("D" + line + "D" for line in reversed(ROWS[name]["pattern"].split("/")))
    assert violations == []


@pytest.mark.parametrize("name", ROWS)
def test_extracted_row_has_each_unit_on_its_own_nets(built_rows, name, say):
    row, build, _ = built_rows[name]
    sizes = ROWS[name]
    say(f"extracting {name}")
    found = read_devices(magic.extract(name, build.folder))
    ring_net = sizes["ring_net"]
    dummies = [device for device in found if set(device[1:]) == {ring_net}]
    assert len(dummies) == sum(line.count("D") for line in row.order)

    # Compare each active unit's terminals, with drain and source either way round
    expected = sorted((nets["g"], *sorted((nets["d"], nets["s"])))
                      for letter, nets in sizes["nets"].items() for _ in range(sizes["pattern"].count(letter)))
    active = sorted((gate, *sorted((first, second))) for model, first, gate, second, body in found
                    if (model, first, gate, second, body) not in dummies)
    say(f"{name}: {len(active)} active units and {len(dummies)} dummies")
    assert active == expected
