"""Mirrored assembly"""

import pathlib

import pytest

from lufoc import assembly, magic
from lufoc.assembly import Slot, mirrored, trunk_slots
from lufoc.magic import LayoutError, Rect

from netlists import read_netlist

CASES = pathlib.Path(__file__).parent / "cases" / "mirrored"
SMALL = CASES / "small_diff"
PITCH = assembly.TRUNK_PITCH
PORTS = {"vdd": ("inout", "power")}


def sided(name, ports, height=6.0, ring_kind="ptap"):
    """A primitive with a met2 port at its right edge for each net, ports giving the port's lower edge."""
    cell = magic.Cell(name)
    for net, y in ports.items():
        cell.add_port(net, "met2", Rect(3.63, y, 4.0, y + 0.37))
    cell.info.update(ring_kind=ring_kind)
    return cell.finish(Rect(0.0, 0.0, 4.0, height))


def shared(name, rails, width=30.0, height=8.0, metal3=()):
    """A primitive on the axis with a full-width met2 rail for each net, rails giving its lower edge."""
    cell = magic.Cell(name)
    pieces = {}
    for net, y in rails.items():
        rail = Rect(1.0, y, width - 1.0, y + 0.37)
        cell.rect("met2", rail)
        cell.add_port(net, "met2", Rect(width - 1.37, y, width - 1.0, y + 0.37))
        pieces[net] = [rail]
    for rect in metal3:
        cell.rect("met3", rect)
    cell.info.update(ring_kind="ptap", pieces=pieces, axis=width / 2)
    return cell.finish(Rect(0.0, 0.0, width, height))


def assembled(name, ports, width=20.0, height=10.0):
    """A cell as the assembly leaves it, with a met3 port on its top edge for each net, ports giving its centre."""
    cell = magic.Cell(name)
    for net, xs in ports.items():
        for x in xs if isinstance(xs, tuple) else (xs,):
            cell.add_port(net, "met3", Rect(x - 0.25, height - 0.5, x + 0.25, height))
    cell.info.update(port_edge="top", ring_kinds=frozenset({"ptap"}), axis=width / 2)
    return cell.finish(Rect(0.0, 0.0, width, height))


def vias(cell, layer="met3"):
    """Centres of the via pads on layer that the cell draws itself."""
    return [operation[2][layer].center for operation in cell.operations
            if operation[0] == "via" and layer in operation[2]]


# Trunk slots

def test_pair_lies_at_equal_distance_from_the_axis():
    slots = trunk_slots("cell", [], [("inp", "inn")])
    assert [(slot.net, slot.side) for slot in slots] == [("inp", "left"), ("inn", "right")]
    assert [slot.x for slot in slots] == pytest.approx([-PITCH / 2, PITCH / 2])


def test_net_of_no_pair_gets_a_trunk_on_each_side():
    slots = trunk_slots("cell", [], [None, "vdd"])
    assert [slot.net for slot in slots] == ["vdd", "vdd"]
    assert [slot.x for slot in slots] == pytest.approx([-1.5 * PITCH, 1.5 * PITCH])


def test_singles_lie_on_the_axis_inside_the_first_entry():
    slots = trunk_slots("cell", ["bias", "tail"], ["vss", ("outp", "outn")])
    xs = {(slot.net, slot.side): slot.x for slot in slots}
    assert [xs["bias", "centre"], xs["tail", "centre"]] == pytest.approx([-PITCH / 2, PITCH / 2])
    assert [xs["vss", "left"], xs["vss", "right"]] == pytest.approx([-1.5 * PITCH, 1.5 * PITCH])
    assert [xs["outp", "left"], xs["outn", "right"]] == pytest.approx([-2.5 * PITCH, 2.5 * PITCH])


def test_pair_beside_a_single_on_the_axis_is_refused():
    with pytest.raises(LayoutError, match="lies beside the singles on the axis"):
        trunk_slots("cell", ["bias"], [("outp", "outn"), "vss"])


@pytest.mark.parametrize("centre, trunks, error", [
    (["vdd"], ["vdd"], "name vdd twice"),
    ([], [("outp", "outp")], "names one net twice"),
    ([], [("a", "b", "c")], "must be a net, a pair of nets or None"),
    ([], [3], "must be a net, a pair of nets or None"),
    ([], ["a b"], "a b"),
])
def test_bad_trunk_table_is_refused(centre, trunks, error):
    with pytest.raises(LayoutError, match=error):
        trunk_slots("cell", centre, trunks)


# Placement

def pair_of_sides():
    cells = {"left": sided("left_group", {"outp": 1.0, "vdd": 3.0}),
             "right": sided("right_group", {"outn": 1.0, "vdd": 3.0})}
    return cells, [("left", "right")], [], ["vdd", ("outp", "outn")], {"outp": ("output", "signal"),
                                                                         "outn": ("output", "signal"), **PORTS}


def test_right_group_is_the_mirror_image_of_the_left():
    cell = mirrored("cell", *pair_of_sides())
    groups, axis = cell.info["groups"], cell.info["axis"]
    left, right = groups["left"], groups["right"]
    assert (left.orientation, right.orientation) == ("N", "FN")
    assert left.bbox.x0 + right.bbox.x1 == pytest.approx(2 * axis)
    assert (left.bbox.y0, left.bbox.y1) == (right.bbox.y0, right.bbox.y1)


def test_pair_trunks_lie_at_equal_distance_from_the_axis():
    cell = mirrored("cell", *pair_of_sides())
    trunks, axis = cell.info["trunks"], cell.info["axis"]
    assert axis - trunks["outp"][0] == pytest.approx(trunks["outn"][0] - axis)
    assert len(trunks["vdd"]) == 2 and sum(trunks["vdd"]) == pytest.approx(2 * axis)


def test_right_cell_is_turned_as_the_mirror_image_of_the_left():
    cells = {"left": assembled("left_cell", {"outp": 5.0, "vdd": 8.0}),
             "right": assembled("right_cell", {"outn": 5.0, "vdd": 8.0})}
    cell = mirrored("cell", cells, [("left", "right")], [], ["vdd", ("outp", "outn")],
                    {"outp": ("output", "signal"), "outn": ("output", "signal"), **PORTS})
    groups, axis = cell.info["groups"], cell.info["axis"]
    assert (groups["left"].orientation, groups["right"].orientation) == ("90", "90h")
    left_port = groups["left"].ports("outp")[0].rect
    right_port = groups["right"].ports("outn")[0].rect
    assert left_port.x0 + right_port.x1 == pytest.approx(2 * axis)
    assert left_port.y0 == right_port.y0


def test_group_reaching_a_net_without_a_trunk_on_its_side_is_refused():
    cells = {"left": sided("left_group", {"outn": 1.0, "vdd": 3.0}),
             "right": sided("right_group", {"outp": 1.0, "vdd": 3.0})}
    with pytest.raises(LayoutError, match="reaches outn, which has no trunk on its side"):
        mirrored("cell", cells, [("left", "right")], [], ["vdd", ("outp", "outn")],
                 {"outp": ("output", "signal"), "outn": ("output", "signal"), **PORTS})


def test_net_without_a_slot_is_refused():
    cells, rows, centre, trunks, ports = pair_of_sides()
    with pytest.raises(LayoutError, match="no place for outn, outp"):
        mirrored("cell", cells, rows, centre, ["vdd"], ports)


# Groups on the axis

def on_axis(metal3=()):
    cells = {"left": sided("left_group", {"outp": 1.0, "vdd": 3.0}),
             "right": sided("right_group", {"outn": 1.0, "vdd": 3.0}),
             "ladder": shared("ladder_group", {"outp": 2.0, "outn": 3.0, "vdd": 4.0}, metal3=metal3)}
    return cells, [("left", "right"), "ladder"], [], ["vdd", ("outp", "outn")], PORTS


def test_every_trunk_lands_on_its_rail_in_a_group_on_the_axis():
    cell = mirrored("cell", *on_axis())
    ladder = cell.info["groups"]["ladder"]
    landed = {(round(x, 3), round(y, 3)) for x, y in vias(cell)}
    for net, height in (("outp", 2.0), ("outn", 3.0), ("vdd", 4.0)):
        for x in cell.info["trunks"][net]:
            assert (round(x, 3), round(ladder.y + height + 0.185, 3)) in landed, net


def test_group_on_the_axis_sits_on_the_axis():
    cell = mirrored("cell", *on_axis())
    ladder = cell.info["groups"]["ladder"]
    assert ladder.x + 15.0 == pytest.approx(cell.info["axis"])


def test_trunk_that_crosses_no_rail_is_refused():
    cells, rows, centre, trunks, ports = on_axis()
    cells["ladder"] = shared("narrow_group", {"outp": 2.0, "outn": 3.0, "vdd": 4.0}, width=2.5)
    with pytest.raises(LayoutError, match="crosses no rail of outp in group ladder"):
        mirrored("cell", cells, rows, centre, trunks, ports)


def test_trunks_pass_beside_metal3_of_a_group():
    cell = mirrored("cell", *on_axis(metal3=[Rect(14.0, 6.0, 16.0, 7.0)]))
    axis = cell.info["axis"]
    nearest = min(abs(x - axis) for xs in cell.info["trunks"].values() for x in xs)
    assert nearest == pytest.approx(2.5 * PITCH)


def test_blocked_slot_is_passed_over_on_both_sides():
    slots = trunk_slots("cell", [], [("outp", "outn")], blocked=[(0.2, 1.5)])
    assert [slot.x for slot in slots] == pytest.approx([-2.5 * PITCH, 2.5 * PITCH])


def test_metal3_across_the_axis_is_refused():
    with pytest.raises(LayoutError, match="no room for the trunks"):
        trunk_slots("cell", [], [("outp", "outn")], blocked=[(-300.0, 300.0)])


def test_metal3_just_clear_of_the_trunks_is_taken():
    # vdd's outer trunk ends 1.45 um from the axis, and metal 3 lies 0.3 um past it
    cell = mirrored("cell", *on_axis(metal3=[Rect(16.75, 0.5, 17.5, 7.5)]))
    assert cell.info["mirrored"]


def test_cell_on_the_axis_must_take_the_last_row():
    cells, rows, centre, trunks, ports = on_axis()
    cells["stage"] = assembled("stage_cell", {"vdd": 10.0})
    with pytest.raises(LayoutError, match="takes the last row"):
        mirrored("cell", cells, [rows[0], "stage", "ladder"], centre, trunks, ports)


# Jogs to a cell on the axis

def test_trunk_over_another_net_riser_takes_the_higher_jog():
    # the trunk of vdd, 1.2 um right of the axis, stands over the riser of outn's port
    cells = {"left": sided("left_group", {"outp": 1.0, "vdd": 3.0}),
             "right": sided("right_group", {"outn": 1.0, "vdd": 3.0}),
             "stage": assembled("stage_cell", {"outp": 5.0, "outn": 11.2, "vdd": (3.0, 17.0)})}
    cell = mirrored("cell", cells, [("left", "right"), "stage"], [], ["vdd", ("outp", "outn")], PORTS)
    band = assembly.plan_band("cell", cells["stage"], {}, trunk_slots("cell", [], ["vdd", ("outp", "outn")]))
    tracks = {jog.net: jog.track for jog in band.jogs}
    assert tracks["vdd"] > tracks["outn"]
    assert cell.info["mirrored"]


def test_trunks_over_each_other_risers_are_refused():
    stage = assembled("stage_cell", {"outp": 10.4, "outn": 9.6})
    slots = [Slot("outp", -0.4, "left"), Slot("outn", 0.4, "right")]
    with pytest.raises(LayoutError, match="stand over each other's risers"):
        assembly.plan_band("cell", stage, {}, slots)


def test_twins_are_joined_above_the_top_row():
    cell = mirrored("cell", *pair_of_sides())
    xs = cell.info["trunks"]["vdd"]
    jumpers = [operation[2] for operation in cell.operations if operation[0] == "paint" and operation[1] == "met2"
               and operation[2].x0 <= min(xs) - 0.1 and operation[2].x1 >= max(xs) + 0.1]
    top = max(group.bbox.y1 for group in cell.info["groups"].values())
    assert len(jumpers) == 1 and jumpers[0].y0 > top


# A small differential cell built by Magic

@pytest.fixture(scope="module")
def small_diff(tools, devices_folder, tmp_path_factory, say):
    """small_diff assembled from its own mirrored tables, built, checked and extracted by Magic."""
    mirror, tables = assembly.layout_tables(SMALL)
    assert mirror
    folder = tmp_path_factory.mktemp("small_diff")
    cell = assembly.build_mirrored("small_diff", SMALL / "schematic.spice.j2", SMALL / "sizes.toml", *tables,
                                   devices_folder)
    say(f"building small_diff ({cell.bbox.width:.2f} x {cell.bbox.height:.2f} um) in {folder}")
    magic.run(cell, folder)
    say("checking small_diff with Magic's full DRC")
    violations = magic.drc("small_diff", folder)
    say("extracting small_diff")
    return cell, violations, magic.extract("small_diff", folder)


def test_mirrored_cell_is_drc_clean(small_diff):
    assert small_diff[1] == []


def test_mirrored_cell_joins_its_devices_as_the_schematic_does(small_diff):
    ports, found = read_netlist(small_diff[2])
    assert ports == ["inp", "inn", "outp", "outn", "tail", "vdd", "vss"]
    nets = {tuple(sorted(nets[:3])) for _, nets, _, _ in found}
    assert {("inp", "outp", "tail"), ("inn", "outn", "tail"), ("outp", "outp", "vdd"),
            ("outn", "outn", "vdd")} <= nets


def test_mirrored_cell_keeps_its_pairs_at_equal_distance(small_diff):
    cell = small_diff[0]
    axis, trunks = cell.info["axis"], cell.info["trunks"]
    for first, second in (("inp", "inn"), ("outp", "outn")):
        assert axis - trunks[first][0] == pytest.approx(trunks[second][0] - axis)


# Groups sharing a column slot

def slot_cells(inner_metal2=()):
    inner = sided("inner_group", {"outp": 1.0, "vdd": 2.0}, height=8.0)
    for rect in inner_metal2:
        inner.rect("met2", rect)
    outer = sided("outer_group", {"outp": 4.0, "vdd": 5.0}, height=8.0)
    cells = {"inner_p": inner, "outer_p": outer, "inner_n": inner, "outer_n": outer}
    rows = [(["inner_p", "outer_p"], ["inner_n", "outer_n"])]
    return cells, rows, [], ["vdd", "outp"], {"vdd": ("inout", "power")}


def test_group_further_out_reaches_the_channel_over_the_nearer_one():
    cell = mirrored("cell", *slot_cells())
    groups = cell.info["groups"]
    assert groups["outer_p"].bbox.x1 < groups["inner_p"].bbox.x0
    assert groups["outer_n"].bbox.x0 > groups["inner_n"].bbox.x1
    assert groups["outer_p"].bbox.y1 == groups["inner_p"].bbox.y1


def test_stub_over_metal2_of_a_nearer_group_is_refused():
    with pytest.raises(LayoutError, match="passes within 0.14 um of metal 2 of group inner_p"):
        mirrored("cell", *slot_cells(inner_metal2=[Rect(1.0, 4.0, 3.0, 4.5)]))


def test_groups_of_one_column_stand_one_above_the_other():
    cells = {"upper_p": sided("upper_group", {"outp": 1.0}, height=3.0),
             "lower_p": sided("lower_group", {"vdd": 1.0}, height=2.0),
             "upper_n": sided("upper_group", {"outp": 1.0}, height=3.0),
             "lower_n": sided("lower_group", {"vdd": 1.0}, height=2.0)}
    rows = [([["upper_p", "lower_p"]], [["upper_n", "lower_n"]])]
    cell = mirrored("cell", cells, rows, [], ["vdd", "outp"], {"vdd": ("inout", "power")})
    groups = cell.info["groups"]
    assert groups["lower_p"].bbox.y1 == pytest.approx(groups["upper_p"].bbox.y0 - assembly.gap(
        cells["upper_p"], cells["lower_p"]))
    assert groups["lower_p"].bbox.x1 == groups["upper_p"].bbox.x1


@pytest.mark.parametrize("row, error", [
    (("a", "b", "c"), "a row must be a group on the axis or a pair"),
    (([3], None), "a column of a row's side must be a group or a list of groups"),
    ((7, None), "a side of a row must be a group, None or a list of columns"),
])
def test_bad_row_is_refused(row, error):
    cells = {"a": sided("a_group", {"vdd": 1.0})}
    with pytest.raises(LayoutError, match=error):
        mirrored("cell", cells, [row], [], ["vdd"], PORTS)
