"""Layout measurements"""

import math
import os
import pathlib
import shutil

import klayout.db as db
import pytest

from lufoc import magic, measure
from lufoc.magic import Rect
from lufoc.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases" / "measure"

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "li1.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met2.pin": (69, 16),
}


def write_gds(path, shapes, texts=(), cell="top", children=()):
    """A GDS of one cell from (layer, box in um) shapes and (name, layer, x, y) texts.

    children are (cell name, shapes, texts, placements), each placement an (x, y) offset in um.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def fill(target, shapes, texts):
        for layer, box in shapes:
            target.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
        for name, layer, x, y in texts:
            target.shapes(layout.layer(*LAYERS[layer])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    fill(top, shapes, texts)
    for name, child_shapes, child_texts, placements in children:
        child = layout.create_cell(name)
        fill(child, child_shapes, child_texts)
        for x, y in placements:
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def zero_except(values, **expected):
    return {name: expected.get(name, 0) for name in values}


# Metal of each net

def test_wires_joined_by_vias_match_hand_figures(tmp_path):
    # Two met1 boxes overlap by 2 um, so merged they are one 10 x 0.4 wire
    gds = write_gds(tmp_path / "wires.gds", [
        ("met1", (0, 0, 6, 0.4)), ("met1", (4, 0, 10, 0.4)),
        ("met2", (9.6, 0, 10, 6)),
        ("via", (9.62, 0.12, 9.77, 0.27)), ("via", (9.80, 0.12, 9.95, 0.27)),
        ("li1", (0, 2, 5, 2.17)),
    ], [("A", "met1.label", 1, 0.2), ("A", "met2.pin", 9.8, 5), ("B", "li1.label", 2.5, 2.1)])
    nets = measure.net_metal(gds, "top")
    assert list(nets) == ["A", "B"]

    a, b = nets["A"], nets["B"]
    assert a.area == pytest.approx(zero_except(a.area, met1=4.0, met2=2.4))
    assert a.half_perimeter == pytest.approx(zero_except(a.half_perimeter, met1=10.4, met2=6.4))
    assert a.cuts == zero_except(a.cuts, via=2)
    assert b.area == pytest.approx(zero_except(b.area, li1=0.85))
    assert b.half_perimeter == pytest.approx(zero_except(b.half_perimeter, li1=5.17))
    assert b.cuts == zero_except(b.cuts)


def test_cut_drawn_twice_counts_once(tmp_path):
    cut = ("mcon", (1, 0.1, 1.17, 0.27))
    gds = write_gds(tmp_path / "cuts.gds", [("li1", (0, 0, 5, 0.4)), ("met1", (0, 0, 5, 0.4)), cut, cut,
                                            ("mcon", (3, 0.1, 3.17, 0.27))],
                    [("A", "met1.label", 1, 0.2)])
    assert measure.net_metal(gds, "top")["A"].cuts["mcon"] == 2


@pytest.mark.parametrize("order", ["long first", "short first"])
def test_unequal_nets_keep_their_own_figures_in_either_order(tmp_path, order):
    nets = [("P", (0, 0, 20, 0.5)), ("Q", (0, 2, 2, 2.5))]
    if order == "short first":
        nets.reverse()
    gds = write_gds(tmp_path / "nets.gds", [("met1", box) for _, box in nets],
                    [(name, "met1.label", box[0] + 0.1, box[1] + 0.1) for name, box in nets])
    measured = measure.net_metal(gds, "top")
    assert measured["P"].area["met1"] == pytest.approx(10.0)
    assert measured["P"].half_perimeter["met1"] == pytest.approx(20.5)
    assert measured["Q"].area["met1"] == pytest.approx(1.0)
    assert measured["Q"].half_perimeter["met1"] == pytest.approx(2.5)


@pytest.mark.parametrize("offset, named", [(0.0, True), (0.001, False)], ids=["on the edge", "1 nm past"])
def test_label_on_the_metal_edge_names_it_and_one_past_fails(tmp_path, offset, named):
    gds = write_gds(tmp_path / "edge.gds", [("met1", (0, 0, 5, 0.5))],
                    [("A", "met1.label", 5 + offset, 0.25)])
    if named:
        assert list(measure.net_metal(gds, "top")) == ["A"]
    else:
        with pytest.raises(MeasureError, match=r"over no metal.*A on met1 at \(5.001, 0.250\)"):
            measure.net_metal(gds, "top")


@pytest.mark.parametrize("gap, joined", [(0.0, True), (0.001, False)], ids=["abutting", "1 nm apart"])
def test_one_name_on_two_pieces_is_one_net_only_when_they_touch(tmp_path, gap, joined):
    gds = write_gds(tmp_path / "pieces.gds", [("met1", (0, 0, 5, 0.5)), ("met1", (5 + gap, 0, 8, 0.5))],
                    [("A", "met1.label", 1, 0.25), ("A", "met1.label", 7, 0.25)])
    if joined:
        assert measure.net_metal(gds, "top")["A"].area["met1"] == pytest.approx(4.0)
    else:
        with pytest.raises(MeasureError, match="net A in top is labelled on 2 unconnected pieces"):
            measure.net_metal(gds, "top")


def test_label_over_metal_of_another_layer_fails(tmp_path):
    gds = write_gds(tmp_path / "layer.gds", [("met2", (0, 0, 5, 0.5))], [("A", "met1.label", 1, 0.25)])
    with pytest.raises(MeasureError, match="over no metal of their own layer"):
        measure.net_metal(gds, "top")


def test_two_names_on_one_net_fail(tmp_path):
    gds = write_gds(tmp_path / "short.gds", [("met1", (0, 0, 5, 0.5))],
                    [("A", "met1.label", 1, 0.25), ("B", "met1.label", 4, 0.25)])
    with pytest.raises(MeasureError, match="labels A, B name one net"):
        measure.net_metal(gds, "top")


def test_unlabelled_metal_is_named_by_its_lowest_corner(tmp_path):
    gds = write_gds(tmp_path / "unnamed.gds", [
        ("met1", (0, 0, 5, 0.5)),
        ("met2", (3, 4, 5, 5)), ("met2", (4, 3.5, 5, 4)), ("via", (4.1, 3.6, 4.25, 3.75)),
    ], [("A", "met1.label", 1, 0.25)])
    nets = measure.net_metal(gds, "top")
    assert list(nets) == ["A", "unnamed@met2(4.000,3.500)"]
    assert nets["unnamed@met2(4.000,3.500)"].area["met2"] == pytest.approx(2.5)
    assert nets["unnamed@met2(4.000,3.500)"].cuts["via"] == 1


def test_labels_inside_placed_cells_are_not_read(tmp_path):
    child = ("unit", [("met1", (0, 0, 3, 0.5))], [("INNER", "met1.label", 1, 0.25)], [(0, 0), (0, 2)])
    gds = write_gds(tmp_path / "placed.gds", [], [("A", "met1.label", 2, 0.25)], children=[child])
    nets = measure.net_metal(gds, "top")
    assert list(nets) == ["A", "unnamed@met1(0.000,2.000)"]
    assert nets["A"].area["met1"] == pytest.approx(1.5)


def test_cell_without_labels_fails(tmp_path):
    gds = write_gds(tmp_path / "bare.gds", [("met1", (0, 0, 5, 0.5))])
    with pytest.raises(MeasureError, match="no label text"):
        measure.net_metal(gds, "top")


def test_cell_without_metal_fails(tmp_path):
    gds = write_gds(tmp_path / "empty.gds", [("poly", (0, 0, 5, 0.5))], [("A", "met1.label", 1, 0.25)])
    with pytest.raises(MeasureError, match="no metal"):
        measure.net_metal(gds, "top")


# Inputs that both GDS measurements refuse

MEASUREMENTS = [measure.net_metal, measure.gate_tap_distances]


@pytest.fixture
def good_gds(tmp_path):
    return write_gds(tmp_path / "good.gds", [
        ("met1", (0, 0, 5, 0.5)), ("diff", (0, 2, 2, 3)), ("poly", (0.5, 1.8, 1.5, 3.2)),
        ("tap", (3, 2, 3.5, 3)), ("licon", (3.165, 2.415, 3.335, 2.585)),
    ], [("A", "met1.label", 1, 0.25)])


@pytest.mark.parametrize("function", MEASUREMENTS, ids=lambda function: function.__name__)
def test_good_gds_is_measured(function, good_gds):
    assert function(good_gds, "top")


@pytest.mark.parametrize("function", MEASUREMENTS, ids=lambda function: function.__name__)
def test_missing_gds_fails(function, tmp_path):
    with pytest.raises(MeasureError, match="no GDS file"):
        function(tmp_path / "missing.gds", "top")


@pytest.mark.parametrize("function", MEASUREMENTS, ids=lambda function: function.__name__)
def test_text_file_is_not_gds(function, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    with pytest.raises(MeasureError, match="not a GDS stream"):
        function(path, "top")


@pytest.mark.parametrize("function", MEASUREMENTS, ids=lambda function: function.__name__)
def test_truncated_gds_fails(function, good_gds, tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes(good_gds.read_bytes()[:200])
    with pytest.raises(MeasureError, match="could not be read"):
        function(path, "top")


@pytest.mark.parametrize("function", MEASUREMENTS, ids=lambda function: function.__name__)
def test_unknown_cell_fails(function, good_gds):
    with pytest.raises(MeasureError, match=r"no cell 'other' \(its cells: top\)"):
        function(good_gds, "other")


# Gate to tap distance

def test_gate_beside_a_tap_contact_matches_hand_figure(tmp_path):
    # The licon over diffusion and the one over poly are not tap contacts
    gds = write_gds(tmp_path / "gate.gds", [
        ("diff", (0, 0, 2, 1)), ("poly", (0.5, -0.2, 1.5, 1.4)),
        ("licon", (0.1, 0.4, 0.27, 0.57)), ("licon", (0.9, 1.2, 1.07, 1.37)),
        ("tap", (3, 0, 3.5, 1)), ("licon", (3.165, 0.415, 3.335, 0.585)),
    ])
    (box, distance), = measure.gate_tap_distances(gds, "top")
    assert box == pytest.approx((0.5, 0, 1.5, 1))
    # From the gate's left corners to the contact's near corner
    assert distance == pytest.approx(math.hypot(3.165 - 0.5, 0.415))


def test_farthest_point_in_the_middle_of_a_long_edge(tmp_path):
    # Contacts beside both ends of a 10 um gate; every corner is 1.33 um from one
    gds = write_gds(tmp_path / "long.gds", [
        ("diff", (0, 0, 0.5, 10)), ("poly", (0, -0.2, 0.5, 10.2)),
        ("tap", (-1.2, -0.2, -0.63, 0.37)), ("licon", (-1, 0, -0.83, 0.17)),
        ("tap", (-1.2, 9.63, -0.63, 10.2)), ("licon", (-1, 9.83, -0.83, 10)),
    ])
    (box, distance), = measure.gate_tap_distances(gds, "top")
    assert box == pytest.approx((0, 0, 0.5, 10))
    # The right edge at y = 5, 1.33 um across and 4.83 um along from each contact
    assert distance == pytest.approx(math.hypot(1.33, 4.83), abs=0.0005)
    assert distance <= math.hypot(1.33, 4.83) + 1e-9


def test_farthest_point_inside_a_ringed_gate(tmp_path):
    # A contact ring 1 um wide around a 2 um square gate; the outline is at most 3 um away
    ring = [(0, 0, 1, 10), (9, 0, 10, 10), (0, 0, 10, 1), (0, 9, 10, 10)]
    gds = write_gds(tmp_path / "ring.gds", [("diff", (3, 4, 7, 6)), ("poly", (4, 3, 6, 7))]
                    + [("tap", box) for box in ring] + [("licon", box) for box in ring])
    (box, distance), = measure.gate_tap_distances(gds, "top")
    assert box == pytest.approx((4, 4, 6, 6))
    assert distance == pytest.approx(4.0, abs=0.0005)


@pytest.mark.parametrize("gap, inside", [(4.999, True), (5.001, False)], ids=["just inside", "just past"])
def test_gate_just_inside_and_just_past_5_um(tmp_path, gap, inside):
    # A contact strip alongside the gate, so the far edge is exactly gap away
    gds = write_gds(tmp_path / "limit.gds", [
        ("diff", (0, 0, 1, 0.5)), ("poly", (0, -0.2, 1, 0.7)),
        ("tap", (gap - 0.1, -1.1, gap + 0.27, 1.6)), ("licon", (gap, -1, gap + 0.17, 1.5)),
    ])
    (_, distance), = measure.gate_tap_distances(gds, "top")
    assert distance == pytest.approx(gap, abs=0.0005)
    assert (distance <= 5.0) == inside


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_unequal_gates_and_contacts_in_either_order(tmp_path, order):
    gates = [[("diff", (0, 0, 1, 0.5)), ("poly", (0, -0.2, 1, 0.7))],
             [("diff", (6, 2, 7, 2.5)), ("poly", (6, 1.8, 7, 2.7))]]
    contacts = [[("tap", (9.9, -1.1, 10.27, 3.1)), ("licon", (10, -1, 10.17, 3))],
                [("tap", (-2.27, -1.1, -1.9, 3.1)), ("licon", (-2.17, -1, -2, 3))]]
    if order == "reversed":
        gates.reverse()
        contacts.reverse()
    gds = write_gds(tmp_path / "two.gds", [shape for group in gates + contacts for shape in group])
    measured = measure.gate_tap_distances(gds, "top")
    # The near gate's far edge is 3 um from the left strip; the other's is 4 um from the right
    assert [box for box, _ in measured] == [pytest.approx((0, 0, 1, 0.5)), pytest.approx((6, 2, 7, 2.5))]
    assert [distance for _, distance in measured] == pytest.approx([3.0, 4.0], abs=0.0005)


def test_cell_without_gate_fails(tmp_path):
    gds = write_gds(tmp_path / "nogate.gds", [
        ("diff", (0, 0, 2, 1)), ("poly", (3, 0, 4, 1)),
        ("tap", (5, 0, 5.5, 1)), ("licon", (5.165, 0.415, 5.335, 0.585)),
    ])
    with pytest.raises(MeasureError, match="no gate"):
        measure.gate_tap_distances(gds, "top")


def test_cell_without_tap_contact_fails(tmp_path):
    # A tap without a contact, and a contact over diffusion only
    gds = write_gds(tmp_path / "notap.gds", [
        ("diff", (0, 0, 2, 1)), ("poly", (0.5, -0.2, 1.5, 1.2)), ("licon", (0.1, 0.4, 0.27, 0.57)),
        ("tap", (3, 0, 3.5, 1)),
    ])
    with pytest.raises(MeasureError, match="no tap contact"):
        measure.gate_tap_distances(gds, "top")


def test_tolerance_must_be_positive(good_gds):
    with pytest.raises(ValueError, match="tolerance"):
        measure.gate_tap_distances(good_gds, "top", tolerance=0)


# A cell written by Magic

@pytest.fixture(scope="module")
def magic_wires(tmp_path_factory, say):
    program = os.environ.get("MAGIC", "magic")
    if shutil.which(program) is None:
        pytest.fail(f"Magic ({program}) is not on PATH")
    script = magic.Script("wires")
    script.rect("met2", Rect(0, 0, 10, 0.37))
    script.label("A", "met2", Rect(0, 0, 10, 0.37))
    script.rect("met1", Rect(0, 2, 10, 2.37))
    script.port("B", "met1", Rect(0, 2, 1, 2.37), 0, "input", "signal")
    script.rect("li", Rect(0, 4, 10, 4.37))
    script.label("C", "li", Rect(1, 4, 1, 4))
    script.rect("met3", Rect(0, 6, 10, 6.5))
    script.port("D", "met3", Rect(0, 6, 10, 6.5), 1)
    script.via("met1", "met2", x=5, y=10)
    script.label("E", "met2", Rect(5, 10, 5, 10))
    folder = tmp_path_factory.mktemp("magic")
    say(f"building wires in {folder}")
    return magic.run(script, folder).gds


def test_magic_writes_label_text_on_purpose_5_and_pin_boxes_on_16(magic_wires):
    layout = db.Layout()
    layout.read(str(magic_wires))
    texts, pins = {}, set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                texts[shape.text_string] = (info.layer, info.datatype)
            elif info.datatype == 16:
                pins.add((info.layer, info.datatype))
    assert texts == {"A": (69, 5), "B": (68, 5), "C": (67, 5), "D": (70, 5), "E": (69, 5)}
    assert pins == {(68, 16), (70, 16)}


def test_magic_cell_matches_hand_figures(magic_wires):
    nets = measure.net_metal(magic_wires, "wires")
    assert list(nets) == ["A", "B", "C", "D", "E"]
    assert nets["A"].area["met2"] == pytest.approx(3.7)
    assert nets["A"].half_perimeter["met2"] == pytest.approx(10.37)
    assert nets["B"].area["met1"] == pytest.approx(3.7)
    # A label on the lower edge of the li1 wire
    assert nets["C"].area["li1"] == pytest.approx(3.7)
    assert nets["D"].area["met3"] == pytest.approx(5.0)
    assert nets["D"].half_perimeter["met3"] == pytest.approx(10.5)
    # One via1 of 0.26 um with 0.03 um of metal around it on both layers
    assert nets["E"].area == pytest.approx(zero_except(nets["E"].area, met1=0.1024, met2=0.1024))
    assert nets["E"].cuts == zero_except(nets["E"].cuts, via=1)


# Net capacitance

def test_hand_written_netlist_sums_by_hand():
    # C3 is a plain zero, C4 runs over a continuation line and C6 has both ends on C
    totals = measure.net_capacitance(CASES / "pair_rc.spice")
    assert totals == pytest.approx({
        "A": 0.31 + 0.25 + 0,
        "B": 0.31 + 1200 + 2,
        "C": 0 + 0.02 + 2 + 0.5,
        "VSS": 1200 + 0.25 + 0.02,
    })


@pytest.mark.parametrize("line", [
    "C9 A B 0.3x", "C9 A B", "C9 A B {cap}", "C9 A B 0.31fF", "C9 A B 1f m=2", "C9 A B f",
])
def test_garbled_capacitor_fails(tmp_path, line):
    path = tmp_path / "garbled.spice"
    path.write_text((CASES / "pair_rc.spice").read_text().replace(".ends", f"{line}\n.ends"))
    with pytest.raises(MeasureError, match="unparsed capacitor"):
        measure.net_capacitance(path)


@pytest.mark.parametrize("change, error", [
    (lambda text: text.replace(".ends", "V1 A 0 1\n.ends"), "unparsed line"),
    (lambda text: "+ w=2\n" + text, "continuation line with no card"),
    (lambda text: text + ".subckt other A\n.ends\n", "not flat"),
    (lambda text: text.replace(".ends", ""), "not closed"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(("C", "+ 0"))),
     "no capacitor"),
], ids=["unknown card", "loose continuation", "two subcircuits", "open subcircuit", "no capacitor"])
def test_netlist_that_cannot_be_read_fails(tmp_path, change, error):
    path = tmp_path / "changed.spice"
    path.write_text(change((CASES / "pair_rc.spice").read_text()))
    with pytest.raises(MeasureError, match=error):
        measure.net_capacitance(path)


def test_floating_net_comment_is_read_past(tmp_path):
    path = tmp_path / "floating.spice"
    path.write_text(".subckt x a b\nC0 a b 1.5f $ **FLOATING\nC1 b 0 0.5f\n.ends\n")
    assert measure.net_capacitance(path) == pytest.approx({"0": 0.5, "a": 1.5, "b": 2.0})


def test_garbled_card_with_a_floating_comment_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt x a b\nC0 a b 1.0q $ **FLOATING\n.ends\n")
    with pytest.raises(MeasureError, match="unparsed capacitor"):
        measure.net_capacitance(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no netlist"):
        measure.net_capacitance(tmp_path / "missing.spice")


# Matching of two nets

def net(length, area):
    # Split each figure over two metals, as the sum is what gets compared
    half = {metal: 0.0 for metal in measure.METALS}
    return measure.NetMetal(area={**half, "met1": area / 4, "met2": area * 3 / 4},
                            half_perimeter={**half, "li1": length / 2, "met2": length / 2},
                            cuts={cut: 0 for cut in measure.CUTS})


def test_mismatch_is_the_difference_over_the_mean():
    assert measure.mismatch(99.0, 101.0) == pytest.approx(0.02)
    assert measure.mismatch(3.0, 3.0) == 0.0
    assert measure.mismatch(0.0, 2.0) == pytest.approx(2.0)


@pytest.mark.parametrize("order", ["smaller first", "larger first"])
def test_mismatch_is_the_same_in_either_order(order):
    values = (7.236, 7.276) if order == "smaller first" else (7.276, 7.236)
    assert measure.mismatch(*values) == pytest.approx(0.04 / 7.256)


@pytest.mark.parametrize("difference, inside", [(0.999, True), (1.001, False)], ids=["just inside", "just past"])
def test_mismatch_just_inside_and_just_past_1_percent(difference, inside):
    found = measure.mismatch(100 - difference / 2, 100 + difference / 2)
    assert found == pytest.approx(difference / 100)
    assert (found <= 0.01) == inside


@pytest.mark.parametrize("first, second", [
    (0.0, 0.0), (-1.0, 1.0), (1.0, -1.0), (math.nan, 1.0), (1.0, math.inf), (True, 1.0), ("1", 1.0), (None, 1.0),
], ids=["both zero", "first negative", "second negative", "nan", "inf", "bool", "text", "none"])
def test_figures_that_cannot_be_compared_fail(first, second):
    with pytest.raises(MeasureError, match="figure|both figures are zero"):
        measure.mismatch(first, second)


@pytest.mark.parametrize("order", ["A first", "B first"])
def test_wiring_mismatch_sums_the_metals_in_either_order(order):
    metal = {"A": net(40.0, 10.0), "B": net(41.0, 10.4), "S": net(5.0, 1.0)}
    capacitance = {"A": 7.0, "B": 7.1, "S": 3.0}
    first, second = ("A", "B") if order == "A first" else ("B", "A")
    found = measure.wiring_mismatch(metal, capacitance, first, second)
    expected = {"A": (40.0, 10.0, 7.0), "B": (41.0, 10.4, 7.1)}
    for index, figure in enumerate(("length", "area", "capacitance")):
        one, other, difference = found[figure]
        assert (one, other) == pytest.approx((expected[first][index], expected[second][index]))
        assert difference == pytest.approx(abs(expected["A"][index] - expected["B"][index])
                                           / ((expected["A"][index] + expected["B"][index]) / 2))
    assert list(found) == ["length", "area", "capacitance"]


@pytest.mark.parametrize("missing", ["metal", "capacitance"])
def test_wiring_mismatch_of_a_missing_net_fails(missing):
    metal = {"A": net(40.0, 10.0), "B": net(41.0, 10.4)}
    capacitance = {"A": 7.0, "B": 7.1}
    del (metal if missing == "metal" else capacitance)["B"]
    with pytest.raises(MeasureError, match=f"net B has no {missing} figures"):
        measure.wiring_mismatch(metal, capacitance, "A", "B")


def test_wiring_mismatch_of_a_net_without_capacitance_fails():
    metal = {"A": net(40.0, 10.0), "B": net(41.0, 10.4)}
    with pytest.raises(MeasureError, match="capacitance of A and B: both figures are zero"):
        measure.wiring_mismatch(metal, {"A": 0.0, "B": 0.0}, "A", "B")
