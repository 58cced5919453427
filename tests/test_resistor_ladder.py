"""Resistor ladder in Magic and ngspice"""

import collections
import dataclasses
import os
import pathlib
import re
import shutil
import subprocess
import time
import tomllib

import klayout.db as db
import pytest

from lufoc import devices, kit, magic, measure, netlist
from lufoc.magic import LayoutError, Rect
from lufoc.primitives.resistor_ladder import BOTTOM, DUMMY, TOP, LadderError, matched_pattern, resistor_ladder

from netlists import port_labels, read_netlist

CASES = pathlib.Path(__file__).parent / "cases" / "ladder"
LADDERS = tomllib.loads((CASES / "ladders.toml").read_text())
REFUSED = tomllib.loads((CASES / "refused.toml").read_text())
BASE = REFUSED["base"]
SIZES = CASES / "sizes.toml"
SIZES_REFUSED = tomllib.loads((CASES / "sizes_refused.toml").read_text())["refused"]

# Measurement in ngspice
CURRENT = 1e-6            # driven into each resistor
COMMON_MODE = 1.65        # of the resistor's held end
SEGMENT = 10e3            # the project's segment at tt
SEGMENT_TOLERANCE = 0.005
GAIN_TOLERANCE = 0.005    # of a gain against the ratio of its segment counts
CHAIN_TOLERANCE = 0.01    # of a resistor against its count of lone segments

# Wiring of a matched ladder
PITCH_TOLERANCE = magic.GRID
PAIR_LIMIT = 1.0          # fF, between the capacitance of an end net and of its image
RESISTOR_BODY = (66, 13)  # poly resistor marker over each segment's body
METAL3 = measure.METALS["met3"]

OWN_KEYS = ("gains", "matched", "images", "order", "capacitance")


def parameters(case):
    return {key: value for key, value in case.items() if key not in OWN_KEYS}


def other(side):
    return BOTTOM if side == TOP else TOP


# Reading the extracted netlist

def read_segments(path):
    """The port list and (model, first, second, body, l) of every card of a flat netlist."""
    ports, found = read_netlist(path)
    for model, nets, _, _ in found:
        if len(nets) != 3:
            pytest.fail(f"{path}: {model} has {len(nets)} nets, not the two heads and the body of a segment")
    return ports, [(model, *nets, length) for model, nets, _, length in found]


def series_chains(segments, ports):
    """Each run of segments from one port net to another, as (its two nets, sorted, and its count)."""
    touching = collections.defaultdict(list)
    for index, (_, first, second, _, _) in enumerate(segments):
        touching[first].append(index)
        touching[second].append(index)
    for node, indices in touching.items():
        if node not in ports and len(indices) != 2:
            pytest.fail(f"inner node {node} meets {len(indices)} segments, not 2")

    chains, used = [], set()
    for start, (_, first, second, _, _) in enumerate(segments):
        if start in used or (first not in ports and second not in ports):
            continue
        begin = node = first if first in ports else second
        index, count = start, 0
        while True:
            used.add(index)
            count += 1
            _, one, two, _, _ = segments[index]
            node = two if node == one else one
            if node in ports:
                break
            index = next(item for item in touching[node] if item != index)
        chains.append((tuple(sorted((begin, node))), count))
    if len(used) != len(segments):
        pytest.fail(f"{len(segments) - len(used)} segments lie in a loop that meets no port")
    return sorted(chains)


@pytest.mark.parametrize("name, error", [("garbled", "unparsed netlist card"), ("headless", "no .subckt card")])
def test_netlist_reader_fails_on_a_garbled_netlist(name, error):
    with pytest.raises(AssertionError, match=re.escape(error)):
        read_segments(CASES / f"{name}.spice")


@pytest.mark.parametrize("name, error", [("branched", "inner node n1 meets 3 segments"),
                                         ("looped", "2 segments lie in a loop")])
def test_chain_check_fails_on_a_broken_ladder(name, error):
    ports, segments = read_segments(CASES / f"{name}.spice")
    with pytest.raises(pytest.fail.Exception, match=re.escape(error)):
        series_chains(segments, set(ports))


def expected_chains(case):
    return sorted((tuple(sorted(ends)), case["pattern"].count(letter)) for letter, ends in case["resistors"].items())


def dummy_count(case):
    rows = case["pattern"].split("/")
    ends = 2 if case.get("dummies", True) else 0
    return sum(row.count(DUMMY) + ends for row in rows)


# Closed rings

def encloses(rects, point):
    """True when the rectangles wall point in: a flood from it never reaches open space."""
    xs = sorted({rect.x0 for rect in rects} | {rect.x1 for rect in rects})
    ys = sorted({rect.y0 for rect in rects} | {rect.y1 for rect in rects})
    xs = [xs[0] - 1.0] + xs + [xs[-1] + 1.0]
    ys = [ys[0] - 1.0] + ys + [ys[-1] + 1.0]

    def walled(i, j):
        return any(rect.x0 <= xs[i] and xs[i + 1] <= rect.x1 and rect.y0 <= ys[j] and ys[j + 1] <= rect.y1
                   for rect in rects)

    start = (next(i for i in range(len(xs) - 1) if xs[i] <= point[0] < xs[i + 1]),
             next(j for j in range(len(ys) - 1) if ys[j] <= point[1] < ys[j + 1]))
    if walled(*start):
        return False
    seen, todo = {start}, [start]
    while todo:
        i, j = todo.pop()
        if i in (0, len(xs) - 2) or j in (0, len(ys) - 2):
            return False
        for step in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
            if step not in seen and not walled(*step):
                seen.add(step)
                todo.append(step)
    return True


# Built ladders

@dataclasses.dataclass
class Built:
    cell: magic.Cell
    build: magic.Build
    violations: list
    netlist: pathlib.Path
    capacitance: pathlib.Path | None = None


@pytest.fixture(scope="module")
def built(tools, tmp_path_factory, devices_folder, say):
    results = {}
    for name, case in LADDERS.items():
        start = time.monotonic()
        cell = resistor_ladder(cache=devices_folder, **parameters(case))
        folder = tmp_path_factory.mktemp(name)
        say(f"{name}: building {cell.cell}, {cell.bbox.width:.2f} x {cell.bbox.height:.2f} um, in {folder}")
        build = magic.run(cell, folder)
        say(f"{name}: checking with Magic's full DRC")
        violations = magic.drc(cell.cell, folder)
        capacitance = None
        if case.get("capacitance"):
            # Move this netlist aside, since the extraction for LVS writes the same file
            say(f"{name}: extracting with the wiring's capacitance")
            netlist = magic.extract(cell.cell, folder, capacitance=True)
            capacitance = netlist.rename(netlist.with_name(f"{netlist.stem}_capacitance.spice"))
        say(f"{name}: extracting")
        results[name] = Built(cell, build, violations, magic.extract(cell.cell, folder), capacitance)
        say(f"{name}: {len(violations)} DRC errors, {time.monotonic() - start:.1f} s")
    return results


@pytest.mark.parametrize("name", LADDERS)
def test_ladder_is_drc_clean(built, name):
    item = built[name]
    assert item.build.gds.is_file()
    assert item.violations == []


@pytest.mark.parametrize("name", LADDERS)
def test_extracted_ladder_holds_each_resistor_as_one_series_chain(built, name, say):
    item, case = built[name], LADDERS[name]
    ports, segments = read_segments(item.netlist)
    ring_net = case["ring_net"]
    model = devices.xhigh_po_model(case["width"])
    say(f"{name}: {len(segments)} segments extracted")

    assert {card[0] for card in segments} == {model}
    assert {card[4] for card in segments} == {case["length"]}
    assert {card[3] for card in segments} == {ring_net}, "a segment's body is off the ring's net"

    # Dummies have both heads on the ring's net, the rest form the chains
    dummies = [card for card in segments if card[1] == card[2] == ring_net]
    active = [card for card in segments if card not in dummies]
    assert len(dummies) == dummy_count(case)
    assert series_chains(active, set(ports)) == expected_chains(case)


@pytest.mark.parametrize("name", LADDERS)
def test_ports_are_labelled_at_the_right_edge(built, name):
    item, case = built[name], LADDERS[name]
    nets = {net for ends in case["resistors"].values() for net in ends} | {case["ring_net"]}
    cell = item.cell
    assert set(cell.ports) == nets
    for net, ports in cell.ports.items():
        for port in ports:
            assert port.layer == "met2", net
            assert port.rect.x1 == cell.bbox.x1 and cell.bbox.contains(port.rect), (net, port)

    labels = port_labels(item.build.mag)
    assert sorted(label[0] for label in labels) == sorted(nets)
    assert all(label[1] == "metal2" and label[3] is not None for label in labels)
    assert set(read_segments(item.netlist)[0]) == nets


@pytest.mark.parametrize("name", LADDERS)
def test_ring_is_closed_round_the_segments_on_the_ring_net(built, name, devices_folder):
    item, case = built[name], LADDERS[name]
    ring = item.cell.info["ring"]
    assert ring.info["kind"] == "ptap" and ring.info["net"] == case["ring_net"]
    assert item.cell.info["ring_kind"] == "ptap"

    # Read the ring's own drawing, which the ladder places at its origin
    layers = devices.read_mag(item.build.folder / f"{ring.cell}.mag")
    tap = layers.get("mvpsubdiff", []) + layers.get("mvpsubdiffcont", [])
    metal = layers.get("metal1", []) + layers.get("viali", [])
    unit = devices.Resistor(None, case["width"], case["length"]).unit(devices_folder)
    boxes = [unit.bbox.move(segment.x, segment.y) for segment in item.cell.info["segments"]]
    rows = case["pattern"].split("/")
    assert len(boxes) == sum(len(row) for row in rows) + (2 * len(rows) if case.get("dummies", True) else 0)
    for box in boxes:
        assert encloses(tap, box.center) and encloses(metal, box.center), box
        assert ring.info["inner"].contains(box)


def test_ring_check_finds_an_open_side():
    sides = [Rect(0, 0, 10, 1), Rect(0, 9, 10, 10), Rect(0, 0, 1, 10), Rect(9, 0, 10, 10)]
    assert encloses(sides, (5, 5))
    assert not encloses(sides[:3], (5, 5))
    assert not encloses(sides[:2] + [Rect(0, 0, 1, 4), Rect(0, 4.5, 1, 10), sides[3]], (5, 5))


# Matched resistors

def chain_of(cell, letter):
    return [segment for segment in cell.info["segments"] if segment.letter == letter]


def image_of(case, one, two):
    """True when resistor two runs backwards to one, its last net the image of one's first."""
    return case["images"][case["resistors"][one][0]] == case["resistors"][two][1]


@pytest.mark.parametrize("name", [name for name, case in LADDERS.items() if "matched" in case and "images" not in case])
def test_unmirrored_resistors_are_wired_as_images_turned_half_round(built, name):
    cell, case = built[name].cell, LADDERS[name]
    rows = cell.info["rows"]
    last_row, last_column = len(rows) - 1, len(rows[0]) - 1
    for one, two in case["matched"]:
        first, second = chain_of(cell, one), chain_of(cell, two)
        assert len(first) == len(second)
        for segment, image in zip(first, reversed(second)):
            # The image's far end is the match of this one's first net, so entry meets exit
            assert (image.row, image.column) == (last_row - segment.row, last_column - segment.column)
            assert segment.entry == image.entry, (segment, image)

        for net, match in zip(case["resistors"][one], reversed(case["resistors"][two])):
            rails, images = cell.info["rails"][net], cell.info["rails"][match]
            assert sorted(rail.width for rail in rails) == sorted(rail.width for rail in images), (net, match)


@pytest.mark.parametrize("name", [name for name, case in LADDERS.items() if "images" in case])
def test_mirrored_resistors_are_wired_as_images_in_their_own_rows(built, name):
    cell, case = built[name].cell, LADDERS[name]
    last_column = len(cell.info["rows"][0]) - 1
    by_instance = {segment.instance: segment for segment in cell.info["segments"]}
    for one, two in case["matched"]:
        backwards = image_of(case, one, two)
        first = [by_instance[instance] for instance in cell.info["chains"][one]]
        second = [by_instance[instance] for instance in cell.info["chains"][two]]
        assert len(first) == len(second)

        # Series order and heads follow the mirror, backwards when the nets say so
        for segment, image in zip(first, reversed(second) if backwards else second):
            assert (image.row, image.column) == (segment.row, last_column - segment.column), (segment, image)
            assert segment.entry == (other(image.entry) if backwards else image.entry), (segment, image)


@pytest.mark.parametrize("name", [name for name, case in LADDERS.items() if "images" in case])
def test_each_rail_has_an_image_of_the_same_count_and_length_in_its_own_channel(built, name):
    rails = built[name].cell.info["rails"]
    for net, match in LADDERS[name]["images"].items():
        assert sorted(rail.width for rail in rails[net]) == sorted(rail.width for rail in rails[match]), (net, match)
        assert len(rails[net]) == 1, net


@pytest.mark.parametrize("name", [name for name, case in LADDERS.items() if "order" in case])
def test_matched_ladder_is_drawn_in_the_order_of_matched_pattern(name):
    order = LADDERS[name]["order"]
    assert matched_pattern(order["pairs"], order["rows"], order.get("centre")) == LADDERS[name]["pattern"]


def row_heights(gds, cell):
    """Middle heights of the rows of segment bodies, read back from the GDS, top row first."""
    layout, top = measure.read_cell(gds, cell)
    bodies = list(measure.flat_region(layout, top, RESISTOR_BODY).each())
    if not bodies:
        pytest.fail(f"{gds}: no segment body on layer {RESISTOR_BODY}")
    middles = {round((body.bbox().top + body.bbox().bottom) / 2 * layout.dbu, 4) for body in bodies}
    heights = sorted(middles, reverse=True)
    return heights, len(bodies)


@pytest.mark.parametrize("name", [name for name, case in LADDERS.items() if "/" in case["pattern"]])
def test_rows_lie_at_one_pitch_in_the_gds(built, name, say):
    item, case = built[name], LADDERS[name]
    heights, count = row_heights(item.build.gds, item.cell.cell)
    assert len(heights) == case["pattern"].count("/") + 1
    assert count == sum(len(row) for row in item.cell.info["rows"])
    pitches = [upper - lower for upper, lower in zip(heights, heights[1:])]
    say(f"{name}: row pitches {', '.join(f'{pitch:.3f}' for pitch in pitches)} um")
    assert max(pitches) - min(pitches) <= PITCH_TOLERANCE


@pytest.mark.parametrize("pitches", [[15.12, 11.55, 14.61], [15.12, 15.12 + 2 * PITCH_TOLERANCE]])
def test_pitch_comparison_finds_rows_at_two_pitches(pitches):
    assert max(pitches) - min(pitches) > PITCH_TOLERANCE


def test_row_reader_fails_on_a_gds_without_segments(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("bare")
    top.shapes(layout.layer(*measure.METALS["met1"])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(pytest.fail.Exception, match="no segment body"):
        row_heights(tmp_path / "bare.gds", "bare")


def test_row_reader_fails_on_a_missing_gds(tmp_path):
    with pytest.raises(measure.MeasureError, match="no GDS file"):
        row_heights(tmp_path / "missing.gds", "ladder")


@pytest.mark.parametrize("name", LADDERS)
def test_ladder_keeps_metal3_out(built, name):
    item = built[name]
    layout, top = measure.read_cell(item.build.gds, item.cell.cell)
    assert measure.flat_region(layout, top, METAL3).is_empty()


@pytest.mark.parametrize("name", LADDERS)
def test_every_rail_spans_the_ladder_to_the_right_edge(built, name):
    """A trunk that crosses the ladder near its axis can drop a via onto any rail."""
    cell, case = built[name].cell, LADDERS[name]
    columns = [segment.x for segment in cell.info["segments"]]
    axis = (min(columns) + max(columns)) / 2
    starts = set()
    for net, rails in cell.info["rails"].items():
        for rail in rails:
            assert rail.x1 == cell.bbox.x1, (net, rail)
            assert rail.x0 < axis - magic.VIA2_PAD, (net, rail)
            if net != case["ring_net"]:
                starts.add(rail.x0)
    assert len(starts) == 1


@pytest.mark.parametrize("name", [name for name, case in LADDERS.items() if case.get("capacitance")])
def test_end_nets_of_both_sides_see_the_same_capacitance(built, name, say):
    found = measure.net_capacitance(built[name].capacitance)
    for net, match in LADDERS[name]["images"].items():
        difference = found[net] - found[match]
        say(f"{name}: {net} {found[net]:.3f} fF, {match} {found[match]:.3f} fF, difference {difference:+.3f} fF")
        assert abs(difference) <= PAIR_LIMIT, (net, match)


@pytest.mark.parametrize("pattern, side", [("AAB", BOTTOM), ("AAAB", TOP)])
def test_tap_is_met_on_the_side_where_the_last_resistor_left_it(tools, devices_folder, pattern, side):
    cell = resistor_ladder(cache=devices_folder, width=1.41, length=1.0, pattern=pattern,
                           resistors={"A": ("x", "y"), "B": ("y", "z")}, ring_net="vss")
    last = chain_of(cell, "A")[-1]
    assert other(last.entry) == side
    assert chain_of(cell, "B")[0].entry == side
    assert len(cell.info["rails"]["y"]) == 1


@pytest.mark.parametrize("pattern, sides", [("AA/BB", {"A": BOTTOM, "B": TOP}), ("BB/AA", {"A": TOP, "B": BOTTOM})])
def test_free_resistor_enters_on_the_side_facing_the_middle(tools, devices_folder, pattern, sides):
    cell = resistor_ladder(cache=devices_folder, width=1.41, length=1.0, pattern=pattern,
                           resistors={"A": ("x", "y"), "B": ("z", "w")}, ring_net="vss")
    assert {letter: chain_of(cell, letter)[0].entry for letter in sides} == sides


def test_dummies_are_drawn_at_both_ends_unless_turned_off(tools, devices_folder):
    drawn = resistor_ladder(cache=devices_folder, **BASE)
    bare = resistor_ladder(cache=devices_folder, **BASE, dummies=False)
    assert drawn.info["rows"] == ("DAABBD",)
    assert bare.info["rows"] == ("AABB",)


# Measured in ngspice

def ngspice(folder, name, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    figures = {}
    for line in done.stdout.splitlines():
        found = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if found:
            figures[found[1].lower()] = float(found[2])
    return done.returncode, done.stdout + done.stderr, figures


def beyond(resistors, start, held):
    """The nets that reach start through resistors without passing held."""
    found, todo = {start}, [start]
    while todo:
        net = todo.pop()
        for ends in resistors.values():
            if net in ends:
                for far in ends:
                    if far != held and far not in found:
                        found.add(far)
                        todo.append(far)
    return found


@pytest.fixture(scope="module")
def measured(built, tmp_path_factory, say):
    """Each resistor of the ladders with gains, with CURRENT driven into its first net and its last held.

    Each resistor has a copy of its ladder of its own. Nets that can carry
    current away from the driven one only through the held net float; the
    others are held too, so the current runs through the one resistor.
    """
    folder = tmp_path_factory.mktemp("ngspice")
    lines = ["* extracted ladders on the kit's models", f".lib {kit.spice_library()} tt", ".temp 27",
             ".option reltol=1e-6 vntol=1e-9", f"vcm cm 0 {COMMON_MODE}"]
    figures = []
    for name, case in LADDERS.items():
        if "gains" not in case:
            continue
        item = built[name]
        ports, _ = read_segments(item.netlist)
        lines.append(f".include {item.netlist}")
        for letter, (first, last) in case["resistors"].items():
            tag = f"{name}_{letter}".lower()
            floating = beyond(case["resistors"], first, last)
            nodes = ["0" if net == case["ring_net"] else f"{tag}_{net}" if net in floating else "cm" for net in ports]
            lines += [f"x{tag} {' '.join(nodes)} {item.cell.cell}", f"i{tag} 0 {tag}_{first} {CURRENT}"]
            figures.append((f"r_{tag}", f"v({tag}_{first})"))

    # One segment of the project's length alone
    length = LADDERS["stage1_row"]["length"]
    lines += [f"xsegment segment cm 0 {devices.KINDS['xhigh_po'].model} l={length}", f"isegment 0 segment {CURRENT}"]
    figures.append(("r_segment", "v(segment)"))

    lines += [".control", "op"] + [f"let {name} = ({node} - v(cm)) / {CURRENT}" for name, node in figures]
    lines += ["print " + " ".join(name for name, _ in figures), ".endc", ".end"]
    say(f"ngspice: {len(figures)} resistors at tt in {folder}")
    start = time.monotonic()
    status, output, found = ngspice(folder, "ladders.sp", "\n".join(lines) + "\n")
    say(f"ngspice: exit {status} after {time.monotonic() - start:.1f} s")
    if status != 0:
        pytest.fail(f"ngspice failed on {folder / 'ladders.sp'}:\n{output[-3000:]}")
    missing = [name for name, _ in figures if name not in found]
    if missing:
        pytest.fail(f"ngspice printed no {', '.join(missing)}:\n{output[-3000:]}")
    return found


def test_project_segment_is_ten_kilohms_at_tt(measured, say):
    say(f"one res_xhigh_po_1p41 segment of {LADDERS['stage1_row']['length']} um: {measured['r_segment']:.1f} ohm")
    assert measured["r_segment"] == pytest.approx(SEGMENT, rel=SEGMENT_TOLERANCE)


@pytest.mark.parametrize("name", [name for name, case in LADDERS.items() if "gains" in case])
def test_each_resistor_is_its_count_of_segments(measured, name, say):
    case = LADDERS[name]
    for letter in case["resistors"]:
        value = measured[f"r_{name}_{letter}".lower()]
        count = case["pattern"].count(letter)
        say(f"{name}: {letter} of {count} segments is {value / 1e3:.3f} kohm")
        assert value == pytest.approx(count * measured["r_segment"], rel=CHAIN_TOLERANCE), letter


@pytest.mark.parametrize("name", [name for name, case in LADDERS.items() if "gains" in case])
def test_gain_from_extracted_resistances_follows_the_segment_counts(measured, name, say):
    case = LADDERS[name]
    for gain in case["gains"]:
        resistance = {letter: measured[f"r_{name}_{letter}".lower()] for letter in gain["over"] + gain["under"]}
        value = gain["plus"] + sum(resistance[letter] for letter in gain["over"]) / sum(
            resistance[letter] for letter in gain["under"])
        counts = gain["plus"] + sum(case["pattern"].count(letter) for letter in gain["over"]) / sum(
            case["pattern"].count(letter) for letter in gain["under"])
        say(f"{name}: {gain['name']} = {value:.5f} from the extracted ladder, {counts:g} from the counts")
        assert counts == pytest.approx(gain["target"])
        assert value == pytest.approx(counts, rel=GAIN_TOLERANCE)


# Refused input

@pytest.mark.parametrize("case", REFUSED["refused"], ids=[case["case"] for case in REFUSED["refused"]])
def test_bad_ladder_is_refused_by_name(case, tmp_path):
    library = set(magic.LIBRARY)
    values = {**BASE, **case["set"]}
    with pytest.raises(LadderError, match="^" + re.escape(case["error"])):
        resistor_ladder(cache=tmp_path, **values)
    assert not list(tmp_path.iterdir()), "a refused ladder ran Magic"
    assert magic.LIBRARY.keys() == library, "a refused ladder left a cell"


def test_refusal_is_a_layout_error():
    assert issubclass(LadderError, LayoutError)


@pytest.mark.parametrize("name", ["width", "length", "pattern", "resistors", "ring_net"])
def test_ladder_without_a_parameter_is_refused(name):
    values = {key: value for key, value in BASE.items() if key != name}
    with pytest.raises(TypeError, match=name):
        resistor_ladder(**values)


def test_one_segment_past_the_unit_limit_is_refused(tmp_path):
    pattern = "A" * (devices.MAX_UNITS - 1) + "BB"
    with pytest.raises(LadderError, match=f"^pattern: unit count must be at most {devices.MAX_UNITS}, "
                                          f"not {devices.MAX_UNITS + 1}"):
        resistor_ladder(cache=tmp_path, **{**BASE, "pattern": pattern})
    assert not list(tmp_path.iterdir())


def test_unit_limit_itself_is_drawn(tools, devices_folder):
    pattern = "A" * (devices.MAX_UNITS - 2) + "BB"
    cell = resistor_ladder(cache=devices_folder, **{**BASE, "pattern": pattern})
    assert len(chain_of(cell, "A")) + len(chain_of(cell, "B")) == devices.MAX_UNITS


# Device table and size entries

def test_resistor_kind_keeps_the_agreed_fields():
    kind = devices.KINDS["xhigh_po"]
    assert (kind.model, kind.transistor, kind.body, kind.ring, kind.diffusion, kind.width, kind.length,
            kind.resistor) == ("sky130_fd_pr__res_xhigh_po_1p41", False, "vss", "ptap", None, (1.41, 1.41),
                               (0.51, float("inf")), True)
    assert devices.RESISTORS == {"xhigh_po": "sky130_fd_pr__res_xhigh_po_1p41"}
    assert devices.CAPACITORS == {"mim": "sky130_fd_pr__cap_mim_m3_1"}
    assert devices.BODY_NETS["xhigh_po"] == "vss"


@pytest.mark.parametrize("width, model", [(0.35, "0p35"), (0.69, "0p69"), (1.41, "1p41"), (2.85, "2p85"),
                                          (5.73, "5p73")])
def test_each_kit_width_has_its_own_model(width, model):
    segment = devices.Resistor(None, width, 6.74)
    assert segment.name == f"sky130_fd_pr__res_xhigh_po_{model}"
    assert segment.kind == ("xhigh_po" if width == 1.41 else None)


def test_resistor_kind_makes_a_segment():
    segment = devices.device("xhigh_po", 1.41, 6.74)
    assert isinstance(segment, devices.Resistor)
    assert (segment.name, segment.w, segment.l) == ("sky130_fd_pr__res_xhigh_po_1p41", 1.41, 6.74)
    with pytest.raises(devices.DeviceError, match="no fingers"):
        devices.device("xhigh_po", 1.41, 6.74, fingers=2)


def test_ladder_size_entries_are_read_unchanged():
    with SIZES.open("rb") as handle:
        assert netlist.read_sizes(SIZES) == tomllib.load(handle)


@pytest.mark.parametrize("case", SIZES_REFUSED, ids=[case["error"].split(":")[0] + " " + str(index)
                                                     for index, case in enumerate(SIZES_REFUSED)])
def test_bad_ladder_size_entry_is_refused(case):
    with pytest.raises(netlist.NetlistError, match="^" + re.escape(f"sizes [r_f] {case['error']}") + "$"):
        netlist.check_entry("sizes", "r_f", case["entry"])
