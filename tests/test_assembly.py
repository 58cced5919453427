"""Cell assembly"""

import collections
import pathlib
import re
import shutil
import tomllib

import pytest

from lufoc import assembly, devices, magic, netlist
from lufoc.assembly import Device, Stub, clash, gap, stack
from lufoc.magic import LayoutError, Rect
from lufoc.primitives.device_row import DUMMY

from netlists import port_labels, read_netlist

CASES = pathlib.Path(__file__).parent / "cases" / "assembly"
CELLS = CASES / "cells"
OTA = CELLS / "small_ota"
AMP = CELLS / "small_amp"
SCHEMATIC = OTA / "schematic.spice.j2"
SIZES = OTA / "sizes.toml"
MIXED = (CASES / "mixed.spice.j2", CASES / "mixed.toml")
REFUSED = tomllib.loads((CASES / "refused_groups.toml").read_text())
LADDERS = tomllib.loads((CASES / "refused_ladders.toml").read_text())

# Magic's class of a port for each direction of the port table
CLASSES = {"input": "input", "output": "output", "inout": "bidirectional"}


def tables(folder):
    """The tables of a cell folder's layout.py, by the names of assemble()'s arguments."""
    mirror, found = assembly.layout_tables(folder)
    assert not mirror
    return dict(zip(("groups", "left", "right", "trunks", "ports"), found))


LAYOUT = tables(OTA)
AMP_LAYOUT = tables(AMP)


def cases(table):
    return [pytest.param(case, id=case["case"]) for case in table]


def stand_in(name, ports, height=5.0, ring_kind="ptap"):
    """A cell with a met2 port at its right edge for each net, ports giving the port's lower edge."""
    cell = magic.Cell(name)
    for net, y in ports.items():
        cell.add_port(net, "met2", Rect(3.63, y, 4.0, y + 0.37))
    cell.info.update(ring_kind=ring_kind)
    return cell.finish(Rect(0.0, 0.0, 4.0, height))


def assembled_stand_in(name, ports, width=6.0, height=4.0, ring_kinds=frozenset({"ptap"})):
    """A cell as assemble() leaves it, with a met3 port at its top edge for each net, ports giving its left edge."""
    cell = magic.Cell(name)
    for net, x in ports.items():
        cell.add_port(net, "met3", Rect(x, height - 0.5, x + 0.5, height))
    cell.info.update(port_edge="top", ring_kinds=ring_kinds)
    return cell.finish(Rect(0.0, 0.0, width, height))


def stub(net, y0, x0=0.0, x1=2.0):
    return Stub(net, Rect(x0, y0, x1, y0 + 0.37), "left")


def schematic_names(found):
    """Each extracted node's schematic net, the last word of its hierarchical name.

    Two nodes that end in one name are one net drawn in two pieces, which is refused.
    """
    nodes = {}
    for _, nets, _, _ in found:
        for node in nets:
            nodes.setdefault(node.rsplit("/", 1)[-1], set()).add(node)
    pieces = {net: sorted(names) for net, names in nodes.items() if len(names) > 1}
    assert not pieces, f"nets extracted in several pieces: {pieces}"
    return {node: net for net, names in nodes.items() for node in names}


def crossings(cell):
    """Pairs of a right stub and a left stub of a built cell that come closer than the metal-2 spacing."""
    info = cell.info
    needed = set(info["order"])
    near = {net: xs[0] for net, xs in info["trunks"].items()}
    far = {net: xs[-1] for net, xs in info["trunks"].items()}
    sides = {}
    for group, item in info["groups"].items():
        side = "left" if item.orientation in ("N", "90") else "right"
        sides.setdefault(side, []).extend(assembly.group_stubs(item, needed, near if side == "left" else far, side,
                                                               info["nets"].get(group, {})))
    return [(one.net, other.net) for one in sides.get("right", []) for other in sides.get("left", [])
            if clash(one, other)]


# Reading the schematic

def test_devices_are_read_with_kind_size_and_nets():
    parts = assembly.read_devices(SCHEMATIC, SIZES)
    assert parts == {
        "in_p": Device("nfet", 1.0, 0.5, 2, ("mirror", "inp", "tail", "vss")),
        "in_n": Device("nfet", 1.0, 0.5, 2, ("out", "inn", "tail", "vss")),
        "load_p": Device("pfet", 1.0, 0.5, 1, ("mirror", "mirror", "vdd", "vdd")),
        "load_n": Device("pfet", 1.0, 0.5, 1, ("out", "mirror", "vdd", "vdd")),
        "load_cap": Device("mim", 4.0, 3.0, 1, ("out", "vss")),
    }


def test_cell_instance_is_read_as_a_cell():
    parts = assembly.read_devices(AMP / "schematic.spice.j2", AMP / "sizes.toml")
    assert parts["ota_p"] == Device("cell", None, None, 1, ("inp", "fbp", "outp", "tail_p", "vdd", "vss"), OTA)
    assert parts["ota_n"] == Device("cell", None, None, 1, ("inn", "fbn", "outn", "tail_n", "vdd", "vss"), OTA)


def test_resistor_segment_takes_its_width_from_the_kind():
    parts = assembly.read_devices(AMP / "schematic.spice.j2", AMP / "sizes.toml")
    assert parts["rf_p_1"] == Device("xhigh_po", 1.41, 4.0, 1, ("outp", "rf_p_1", "vss"))
    assert parts["rf_p_2"] == Device("xhigh_po", 1.41, 4.0, 1, ("rf_p_1", "fbp", "vss"))
    assert parts["rg_1"] == Device("xhigh_po", 1.41, 4.0, 1, ("fbp", "fbn", "vss"))


READ_REFUSED = [
    pytest.param("no_model", "no kit model in device line: xbuffer inp out vdd vss buffer", id="no kit model"),
    pytest.param("unknown_cell", "no kit model in device line: xstage inp out vdd vss no_such_cell (nor a cell "
                 f"no_such_cell with a layout.py in {CELLS})", id="unknown cell"),
    pytest.param("cell_parameters", "xstage places cell small_ota, which takes no parameters",
                 id="cell with a parameter"),
    pytest.param("undrawn_model", "the library draws no sky130_fd_pr__nfet_01v8", id="model not drawn"),
    pytest.param("no_devices", "no devices", id="no devices"),
    pytest.param("missing_width", "xin has no w", id="width missing"),
    pytest.param("three_nets", "xin needs 4 nets, not 3", id="transistor with three nets"),
    pytest.param("resistor", "only kit devices, not: rload", id="plain resistor"),
    pytest.param("resistor_two_nets", "xr_1 needs 3 nets, not 2", id="resistor segment without its body"),
    pytest.param("resistor_length", "xr_1 has no l", id="resistor segment without its length"),
    pytest.param("resistor_width", "xr_1 is 2.85 um wide, and sky130_fd_pr__res_xhigh_po_1p41 comes in 1.41 um only",
                 id="resistor segment of another width"),
]


@pytest.mark.parametrize("name, error", READ_REFUSED)
def test_bad_schematic_is_refused(name, error):
    with pytest.raises(LayoutError, match=re.escape(error)):
        assembly.read_devices(CASES / "refused" / f"{name}.spice.j2", SIZES, CELLS)


def test_missing_sizes_file_fails():
    with pytest.raises(netlist.NetlistError, match="sizes file not found"):
        assembly.read_devices(SCHEMATIC, CASES / "absent.toml")


def test_missing_schematic_fails():
    with pytest.raises(netlist.NetlistError, match="template not found"):
        assembly.read_devices(CASES / "absent.spice.j2", SIZES)


# Tables of a cell folder

def test_layout_without_its_tables_is_refused():
    with pytest.raises(LayoutError, match=re.escape("no_tables/layout.py has no LEFT, RIGHT, TRUNKS")):
        assembly.layout_tables(CELLS / "no_tables")


def test_layout_of_another_cell_is_refused(tmp_path):
    shutil.copytree(OTA, tmp_path / "renamed")
    with pytest.raises(LayoutError, match=re.escape("renamed/layout.py draws small_ota, not renamed")):
        assembly.layout_tables(tmp_path / "renamed")


def test_port_table_in_another_order_than_the_schematic_is_refused(tmp_path):
    ports = dict(reversed(LAYOUT["ports"].items()))
    with pytest.raises(LayoutError, match=re.escape("small_ota: the port table lists vss vdd tail out inn inp, and "
                                                    "the schematic's subcircuit inp inn out tail vdd vss")):
        assembly.build("small_ota", SCHEMATIC, SIZES, LAYOUT["groups"], LAYOUT["left"], LAYOUT["right"],
                       LAYOUT["trunks"], ports, tmp_path / "devices")
    assert not (tmp_path / "devices").exists()


def test_schematic_without_a_subcircuit_is_refused():
    with pytest.raises(LayoutError, match="no_subckt.spice.j2: no .subckt line"):
        assembly.subckt_ports(CASES / "refused" / "no_subckt.spice.j2", SIZES)


def test_cell_that_places_itself_is_refused(tmp_path):
    with pytest.raises(LayoutError, match=re.escape("cell looped places itself, through looped")):
        assembly.cell_layout(CELLS / "looped", tmp_path / "devices")
    assert "looped" not in magic.LIBRARY
    assert assembly.BUILDING == []


# Drawing the groups

@pytest.mark.parametrize("case", cases(REFUSED["refused"]))
def test_bad_group_is_refused(case, tmp_path):
    parts = assembly.read_devices(*MIXED)
    with pytest.raises(LayoutError, match=re.escape(case["error"])):
        assembly.draw_groups(case["groups"], parts, tmp_path / "devices")
    assert not (tmp_path / "devices").exists()


@pytest.mark.parametrize("case", cases(REFUSED["membership"]))
def test_group_table_must_draw_each_device_once(case, tools, devices_folder):
    parts = assembly.read_devices(SCHEMATIC, SIZES)
    with pytest.raises(LayoutError, match=re.escape(case["error"])):
        assembly.draw_groups(case["groups"], parts, devices_folder)


def test_capacitor_of_two_units_is_refused(tools, devices_folder):
    parts = assembly.read_devices(CASES / "refused" / "capacitor_units.spice.j2", SIZES)
    with pytest.raises(LayoutError, match="load_cap has 2 units"):
        assembly.draw_groups({"load_cap": {"capacitor": "load_cap"}}, parts, devices_folder)


def ladder_parts(case):
    """The devices of a refused ladder case."""
    kinds, lengths = case.get("kinds", {}), case.get("lengths", {})
    return {name: Device(kinds.get(name, "xhigh_po"), 1.41, lengths.get(name, 4.0), 1, tuple(nets))
            for name, nets in case["segments"].items()}


@pytest.mark.parametrize("case", cases(LADDERS["refused"]))
def test_bad_ladder_is_refused(case, tmp_path, monkeypatch):
    def never(**parameters):
        pytest.fail("a refused ladder group was drawn")
    monkeypatch.setattr(assembly, "resistor_ladder", never)
    with pytest.raises(LayoutError, match=re.escape(case["error"])):
        assembly.draw_groups(case["groups"], ladder_parts(case), tmp_path / "devices")
    assert not (tmp_path / "devices").exists()


def test_ladder_is_drawn_from_its_chains(monkeypatch):
    calls = []

    def recorded(cache=None, *, width, length, pattern, resistors, ring_net, dummies=True):
        calls.append(dict(cache=cache, width=width, length=length, pattern=pattern, resistors=resistors,
                          ring_net=ring_net, dummies=dummies))
        return stand_in("ladder", {"vss": 0.0})
    monkeypatch.setattr(assembly, "resistor_ladder", recorded)
    parts = assembly.read_devices(AMP / "schematic.spice.j2", AMP / "sizes.toml")
    assembly.draw_group("ladder", AMP_LAYOUT["groups"]["ladder"], parts, "cache")
    assert calls == [dict(cache="cache", width=1.41, length=4.0, pattern="PPGNN",
                          resistors={"P": ("outp", "fbp"), "G": ("fbp", "fbn"), "N": ("fbn", "outn")},
                          ring_net="vss", dummies=True)]


def test_segments_are_taken_in_series_order_past_nine():
    parts = {f"rf_{index}": Device("xhigh_po", 1.41, 4.0, 1, (f"n{index - 1}", f"n{index}", "vss"))
             for index in (10, 2, 1, 9, 3, 4, 5, 6, 7, 8, 11)}
    parts["rf_p_1"] = Device("xhigh_po", 1.41, 4.0, 1, ("a", "b", "vss"))
    assert assembly.segments("ladder", "rf", parts) == [f"rf_{index}" for index in range(1, 12)]


CELL_REFUSED = [
    pytest.param(CASES / "refused" / "cell_ports.spice.j2", "stage", {"cell": "few"},
                 "group stage: few joins 5 nets, and cell small_ota has 6 ports (inp inn out tail vdd vss)",
                 id="one net fewer than the child's ports"),
    pytest.param(CASES / "refused" / "cell_ports.spice.j2", "stage", {"cell": "many"},
                 "group stage: many joins 7 nets, and cell small_ota has 6 ports (inp inn out tail vdd vss)",
                 id="one net more than the child's ports"),
    pytest.param(CASES / "refused" / "cell_ports.spice.j2", "stage", {"pair": ["few", "many"], "order": "ABBA"},
                 "group stage: few is a cell, and a pair or row draws transistors", id="cell in a pair"),
    pytest.param(CASES / "refused" / "capacitor_units.spice.j2", "load_cap", {"cell": "load_cap"},
                 "group load_cap: load_cap is a mim, and a cell group places a cell", id="capacitor as a cell"),
    pytest.param(SCHEMATIC, "stage", {"capacitor": "in_p"},
                 "group stage: in_p is a nfet, and a capacitor group draws a mim", id="transistor as a capacitor"),
]


@pytest.mark.parametrize("schematic, name, spec, error", CELL_REFUSED)
def test_bad_cell_group_is_refused(schematic, name, spec, error, tools, devices_folder):
    parts = assembly.read_devices(schematic, SIZES, CELLS)
    with pytest.raises(LayoutError, match=re.escape(error)):
        assembly.draw_group(name, spec, parts, devices_folder)


def test_capacitors_of_one_size_share_one_cell(tools, devices_folder):
    parts = assembly.read_devices(AMP / "schematic.spice.j2", AMP / "sizes.toml")
    table = {name: AMP_LAYOUT["groups"][name] for name in ("cf_p", "cf_n")}
    cells = {name: assembly.draw_group(name, spec, parts, devices_folder) for name, spec in table.items()}
    assert cells["cf_p"] is cells["cf_n"]
    assert list(cells["cf_p"].ports) == list(assembly.PLATES)
    nets = assembly.group_nets(table, parts, cells)
    assert nets == {"cf_p": {"top": "fbp", "bottom": "outp"}, "cf_n": {"top": "fbn", "bottom": "outn"}}


def test_capacitor_with_both_plates_on_one_net_is_refused(tmp_path):
    parts = {"cap": Device("mim", 4.0, 3.0, 1, ("out", "out"))}
    with pytest.raises(LayoutError, match="group cap: both plates of cap are on out"):
        assembly.draw_groups({"cap": {"capacitor": "cap"}}, parts, tmp_path / "devices")
    assert not (tmp_path / "devices").exists()


# Cascode mirror groups

MIRROR_PARTS = {
    "load_p": Device("pfet", 2.0, 4.0, 2, ("mid_p", "ctrl", "vdd", "vdd")),
    "load_n": Device("pfet", 2.0, 4.0, 2, ("mid_n", "ctrl", "vdd", "vdd")),
    "load_r": Device("pfet", 2.0, 4.0, 1, ("mid_r", "ctrl", "vdd", "vdd")),
    "casc_p": Device("pfet", 2.0, 1.0, 2, ("outp", "bias", "mid_p", "vdd")),
    "casc_n": Device("pfet", 2.0, 1.0, 2, ("outn", "bias", "mid_n", "vdd")),
    "casc_r": Device("pfet", 2.0, 1.0, 1, ("ctrl", "bias", "mid_r", "vdd")),
}
MIRROR_GROUP = {"mirror": {"A": "load_p", "B": "load_n", "R": "load_r"},
                "cascode": {"A": "casc_p", "B": "casc_n", "R": "casc_r"}, "pattern": "ABR/BAD"}


def test_mirror_group_draws_a_cascode_mirror_of_its_devices(tmp_path):
    cell = assembly.draw_group("loads", MIRROR_GROUP, MIRROR_PARTS, tmp_path)
    assert cell.cell.startswith("cascode_mirror_pfet_w2_l4_cw2_cl1_u5")
    assert set(cell.ports) == {"mid_p", "mid_n", "mid_r", "ctrl", "vdd", "outp", "outn", "bias"}


@pytest.mark.parametrize("change, error", [
    ({"cascode": {"A": "casc_p", "B": "casc_n"}}, "a mirror needs a cascode for each of its letters A, B, R"),
    ({"pattern": "ABR/BAR"}, "the pattern holds 2 units of load_r (R), the schematic 1"),
], ids=["cascode_letter_missing", "pattern_count"])
def test_mirror_group_is_refused_by_name(change, error):
    with pytest.raises(LayoutError, match=re.escape(f"group loads: {error}")):
        assembly.draw_group("loads", {**MIRROR_GROUP, **change}, MIRROR_PARTS, "unused")


def test_mirror_group_of_two_kinds_is_refused():
    parts = {**MIRROR_PARTS, "casc_r": Device("nfet", 2.0, 1.0, 1, ("ctrl", "bias", "mid_r", "vss"))}
    with pytest.raises(LayoutError, match="group loads: casc_p, casc_n, casc_r differ in kind or unit size"):
        assembly.draw_group("loads", MIRROR_GROUP, parts, "unused")


def test_group_of_no_known_type_is_refused():
    parts = assembly.read_devices(SCHEMATIC, SIZES)
    with pytest.raises(LayoutError, match="group odd: a group is a pair, row, mirror, array, capacitor, cell or ladder, not bank"):
        assembly.draw_groups({"odd": {"bank": ["in_p", "in_n"]}}, parts, "unused")


# Spacing of the groups in a column

@pytest.mark.parametrize("upper, lower, space", [
    ("ntap", "ntap", 2.5),
    ("ntap", "ptap", 1.3),
    ("ptap", "ntap", 1.3),
    ("ptap", "ptap", 0.6),
    (None, "ntap", 2.0),
    ("ntap", None, 2.0),
    (None, "ptap", 2.0),
    ("ptap", None, 2.0),
    (None, None, 2.0),
])
def test_gap_follows_the_ring_kinds(upper, lower, space):
    assert gap(stand_in("upper", {"a": 0.0}, ring_kind=upper), stand_in("lower", {"a": 0.0}, ring_kind=lower)) == space


@pytest.mark.parametrize("kinds, other, space", [
    ({"ptap", "ntap"}, "ptap", 1.3),
    ({"ptap"}, "ptap", 0.6),
    ({"ptap", "ntap"}, "ntap", 2.5),
    ({"ptap", None}, "ptap", 2.0),
    ({"ptap", None}, "ntap", 2.0),
    ({"ntap", None}, "ntap", 2.5),
])
def test_gap_of_an_assembled_cell_is_its_widest(kinds, other, space):
    cell = assembled_stand_in("cell", {"a": 1.0}, ring_kinds=frozenset(kinds))
    group = stand_in("group", {"a": 0.0}, ring_kind=other)
    assert gap(cell, group) == space
    assert gap(group, cell) == space


@pytest.mark.parametrize("names, heights", [
    (["short", "tall"], [-3.0, -9.3]),
    (["tall", "short"], [-5.0, -9.3]),
    (["capacitor", "short"], [-2.4, -7.4]),
    (["short", "capacitor"], [-3.0, -7.4]),
])
def test_stack_puts_each_group_below_the_last_with_its_gap(names, heights):
    cells = {"short": stand_in("short", {"a": 0.0}, height=3.0, ring_kind="ptap"),
             "tall": stand_in("tall", {"a": 0.0}, height=5.0, ring_kind="ntap"),
             "capacitor": stand_in("capacitor", {"a": 0.0}, height=2.4, ring_kind=None)}
    assert stack(cells, names) == pytest.approx(heights, abs=1e-9)


@pytest.mark.parametrize("names, heights", [
    (["wide", "short"], [-9.0, -12.6]),
    (["short", "wide"], [-3.0, -12.6]),
])
def test_stack_counts_an_assembled_cell_by_its_width(names, heights):
    # Turned, the cell's 9 um width stands as its height in the column
    cells = {"wide": assembled_stand_in("wide", {"a": 1.0}, width=9.0, height=4.0),
             "short": stand_in("short", {"a": 0.0}, height=3.0, ring_kind="ptap")}
    assert stack(cells, names) == pytest.approx(heights, abs=1e-9)


# Stubs that come too close

def test_stubs_of_two_nets_inside_the_spacing_clash():
    one, other = stub("a", 0.0), stub("b", 0.37 + 0.135)
    assert clash(one, other)
    assert clash(other, one)


def test_stubs_of_two_nets_outside_the_spacing_do_not_clash():
    one, other = stub("a", 0.0), stub("b", 0.37 + 0.145)
    assert not clash(one, other)
    assert not clash(other, one)


def test_stubs_of_two_nets_exactly_the_spacing_apart_do_not_clash():
    one, other = stub("a", 0.0), stub("b", 0.37 + 0.14)
    assert not clash(one, other)
    assert not clash(other, one)


def test_stubs_side_by_side_inside_the_spacing_clash():
    one, other = stub("a", 0.0, 0.0, 2.0), stub("b", 0.0, 2.135, 4.0)
    assert clash(one, other)
    assert clash(other, one)


def test_stubs_of_one_net_at_one_height_do_not_clash():
    one, other = stub("a", 1.0, 0.0, 2.0), stub("a", 1.0, 1.0, 3.0)
    assert not clash(one, other)
    assert not clash(other, one)


def test_stubs_of_one_net_at_two_heights_clash():
    one, other = stub("a", 1.0), stub("a", 1.05)
    assert clash(one, other)
    assert clash(other, one)


def test_stubs_of_one_net_far_apart_do_not_clash():
    one, other = stub("a", 1.0), stub("a", 3.0)
    assert not clash(one, other)
    assert not clash(other, one)


# Column and trunk tables

@pytest.mark.parametrize("left, right, error", [
    (["a"], [], "leave out ['b']"),
    (["a", "b"], ["a"], "repeat ['a']"),
    (["a"], ["b", "c"], "name unknown groups ['c']"),
], ids=["group left out", "group repeated", "unknown group"])
def test_bad_columns_are_refused(left, right, error):
    cells = {"a": stand_in("a", {"x": 0.0, "y": 1.0}), "b": stand_in("b", {"x": 0.0, "z": 1.0})}
    with pytest.raises(LayoutError, match=re.escape(error)):
        assembly.assemble("top", cells, left, right, ["x", "y", "z"], {})


@pytest.mark.parametrize("trunks, ports, error", [
    (["y", "z"], {}, "the trunk table has no place for x"),
    (["x"], {"z": ("output", "signal")}, "the trunk table has no place for z"),
], ids=["shared net", "port net"])
def test_trunk_table_must_hold_every_needed_net(trunks, ports, error):
    cells = {"a": stand_in("a", {"x": 0.0, "y": 1.0}), "b": stand_in("b", {"x": 0.0, "z": 1.0})}
    with pytest.raises(LayoutError, match=re.escape(error)):
        assembly.assemble("top", cells, ["a"], ["b"], trunks, ports)


def test_cell_without_a_trunk_is_refused():
    cells = {"a": stand_in("a", {"x": 0.0}), "b": stand_in("b", {"y": 0.0})}
    with pytest.raises(LayoutError, match="top: no net joins two groups"):
        assembly.assemble("top", cells, ["a"], ["b"], ["x", "y"], {})


def test_net_table_of_an_unknown_group_is_refused():
    cells = {"a": stand_in("a", {"x": 0.0}), "b": stand_in("b", {"x": 0.0})}
    with pytest.raises(LayoutError, match=re.escape("top: the net table names unknown groups ['c']")):
        assembly.assemble("top", cells, ["a"], ["b"], ["x"], {}, {"c": {"x": "y"}})


def test_group_nets_are_joined_by_the_parent_names():
    # Group b's own net q is the parent's x, so x joins a and b and p stays inside b
    cells = {"a": stand_in("a", {"x": 0.0}), "b": stand_in("b", {"q": 0.0, "p": 1.0})}
    cell = assembly.assemble("top", cells, ["a"], ["b"], ["x", "q", "p"], {}, {"b": {"q": "x", "p": "p"}})
    assert cell.info["order"] == ["x"]


# Split trunks

@pytest.mark.parametrize("right, first", [
    ({"p": 0.25, "q": 4.0}, "p"),
    ({"q": 0.25, "p": 4.0}, "q"),
], ids=["p crosses more", "q crosses more"])
def test_net_with_most_crossings_is_split_first(right, first):
    # The right stub at 0.25 um passes the left stubs of x and y, the one at 4.0 um that of z only
    cells = {"left": stand_in("left", {"x": 0.0, "y": 0.5, "z": 4.0}), "right": stand_in("right", right)}
    ports = {net: ("inout", "signal") for net in "pqxyz"}
    trunks = assembly.assemble("top", cells, ["left"], ["right"], ["p", "q", "x", "y", "z"], ports).info["trunks"]
    second = "q" if first == "p" else "p"
    assert len(trunks[first]) == len(trunks[second]) == 2
    assert trunks[first][1] < trunks[second][1]
    assert [len(trunks[net]) for net in "xyz"] == [1, 1, 1]


def test_jumper_finds_room_beyond_packed_stubs():
    # Ports packed at the met2 pitch, as the rails of a group are
    cells = {"left": stand_in("left", {"x": 0.0, "y": 0.51, "z": 1.02}), "right": stand_in("right", {"p": 0.51})}
    ports = {net: ("inout", "signal") for net in "pxyz"}
    cell = assembly.assemble("top", cells, ["left"], ["right"], ["p", "x", "y", "z"], ports)
    assert len(cell.info["trunks"]["p"]) == 2


@pytest.mark.parametrize("left, right", [
    ("plain", "assembled"),
    ("assembled", "plain"),
    ("assembled", "assembled"),
])
def test_no_right_stub_crosses_a_left_one(left, right):
    # Each case puts the right stub of p, whose trunk lies nearest the left column, level with a left stub
    groups = {
        ("left", "plain"): stand_in("left", {"x": 0.0, "y": 0.8, "z": 1.6}),
        ("left", "assembled"): assembled_stand_in("left", {"z": 4.0, "y": 4.8, "x": 5.6}, width=6.5),
        ("right", "plain"): stand_in("right", {"q": 0.0, "p": 0.8}),
        ("right", "assembled"): assembled_stand_in("right", {"q": 0.0, "p": 1.5}, width=6.5),
    }
    cells = {"left": groups["left", left], "right": groups["right", right]}
    ports = {net: ("inout", "signal") for net in "pqxyz"}
    cell = assembly.assemble("top", cells, ["left"], ["right"], ["p", "q", "x", "y", "z"], ports)
    assert crossings(cell) == []
    assert len(cell.info["trunks"]["p"]) == 2


# Placed cells

def test_assembled_cell_is_turned_to_face_the_channel():
    cells = {"left": assembled_stand_in("left", {"x": 1.0, "y": 2.0}), "right": assembled_stand_in("right", {"x": 1.0})}
    cell = assembly.assemble("top", cells, ["left"], ["right"], ["x", "y"], {"y": ("inout", "signal")})
    left, right = cell.info["groups"]["left"], cell.info["groups"]["right"]
    assert (left.orientation, right.orientation) == ("90", "270")
    trunks = cell.info["trunks"]
    channel = (min(x for xs in trunks.values() for x in xs), max(x for xs in trunks.values() for x in xs))
    for net in ("x", "y"):
        assert left.ports(net)[0].rect.x1 == left.bbox.x1
    assert right.ports("x")[0].rect.x0 == right.bbox.x0
    assert channel[0] - assembly.TRUNK_WIDTH / 2 - left.bbox.x1 == pytest.approx(assembly.CHANNEL_GAP)
    assert right.bbox.x0 - channel[1] - assembly.TRUNK_WIDTH / 2 == pytest.approx(assembly.CHANNEL_GAP)
    assert left.bbox.y1 == right.bbox.y1


def test_stub_to_a_metal3_port_starts_with_a_via_at_its_end():
    cells = {"left": assembled_stand_in("left", {"x": 1.0}), "right": stand_in("right", {"x": 0.0})}
    cell = assembly.assemble("top", cells, ["left"], ["right"], ["x"], {})
    item = cell.info["groups"]["left"]
    port = item.ports("x")[0].rect
    (stub_found,) = assembly.group_stubs(item, {"x"}, {"x": cell.info["trunks"]["x"][0]}, "left", {})
    assert stub_found.via == pytest.approx((port.x1 - assembly.VIA2_PAD / 2, port.center[1]))
    assert stub_found.rect.x0 == pytest.approx(port.x1 - assembly.VIA2_PAD)
    assert stub_found.rect.height == pytest.approx(assembly.VIA2_PAD)


def test_port_on_another_layer_is_refused():
    odd = magic.Cell("odd")
    odd.add_port("x", "met1", Rect(3.0, 0.0, 4.0, 1.0))
    odd.finish(Rect(0.0, 0.0, 4.0, 2.0))
    cells = {"odd": odd, "right": stand_in("right", {"x": 0.0})}
    with pytest.raises(LayoutError, match="odd: port x is on met1, and a stub joins metal 2 or metal 3"):
        assembly.assemble("top", cells, ["odd"], ["right"], ["x"], {})


# Where each orientation places the probe cell's origin
PLACES = {"N": (0.0, 0.0), "FN": (50.0, 0.0), "90": (20.0, 30.0), "270": (-20.0, 5.0), "S": (70.0, 20.0),
          "FS": (90.0, 20.0), "90h": (110.0, 30.0)}


@pytest.fixture(scope="module")
def turned_labels(tools, tmp_path_factory, say):
    """A small cell placed in every orientation, flattened by Magic; its labels' boxes by instance."""
    folder = tmp_path_factory.mktemp("orientation")
    child = magic.Cell("turn_child")
    child.rect("met3", Rect(0.0, 0.0, 10.0, 4.0))
    child.add_port("a", "met3", Rect(1.0, 3.5, 1.5, 4.0))
    child.add_port("b", "met3", Rect(8.0, 0.0, 8.5, 0.5))
    child.finish()
    parent = magic.Cell("turn_parent")
    for orientation, (x, y) in PLACES.items():
        parent.instance(child, f"at_{orientation}", x, y, orientation)
    parent.finish()
    say(f"building turn_parent in {folder}")
    magic.run(parent, folder)
    magic.batch(folder, "flatten", "load turn_parent\nselect top cell\nexpand\nflatten turn_flat\n"
                                   "load turn_flat\nwriteall force turn_flat\n")
    found = {}
    for name, _, box, *_ in port_labels(folder / "turn_flat.mag"):
        instance, net = re.split(r"[/.]", name, maxsplit=1)
        found[instance.removeprefix("at_"), net] = box
    return child, found


@pytest.mark.parametrize("orientation", PLACES)
def test_transform_agrees_with_magic(turned_labels, orientation):
    child, found = turned_labels
    x, y = PLACES[orientation]
    for net in ("a", "b"):
        assert found[orientation, net] == magic.transform(child.ports[net][0].rect, x, y, orientation), net


# small_ota assembled in Magic

@pytest.fixture(scope="module")
def parts():
    return assembly.read_devices(SCHEMATIC, SIZES)


@pytest.fixture(scope="module")
def built(parts, tools, devices_folder, tmp_path_factory, say):
    """small_ota assembled, built by Magic, checked and extracted."""
    folder = tmp_path_factory.mktemp("assembly")
    cells = assembly.draw_groups(LAYOUT["groups"], parts, devices_folder)
    cell = assembly.assemble("small_ota", cells, LAYOUT["left"], LAYOUT["right"], LAYOUT["trunks"], LAYOUT["ports"],
                             assembly.group_nets(LAYOUT["groups"], parts, cells))
    say(f"building small_ota ({cell.bbox.width:.2f} x {cell.bbox.height:.2f} um) in {folder}")
    build = magic.run(cell, folder)
    say("checking small_ota with Magic's full DRC")
    violations = magic.drc("small_ota", folder)
    say("extracting small_ota")
    netlist_path = magic.extract("small_ota", folder)
    return cells, cell, build, violations, netlist_path


def test_assembled_cell_is_drc_clean(built, say):
    violations = built[3]
    say(f"small_ota: {len(violations)} DRC errors")
    assert violations == []


def test_clashing_net_gets_a_far_trunk(built):
    trunks = built[1].info["trunks"]
    assert len(trunks["mirror"]) == 2
    assert trunks["mirror"][1] > max(x for net, xs in trunks.items() for x in xs if net != "mirror")
    assert all(len(xs) == 1 for net, xs in trunks.items() if net != "mirror")


def test_split_trunk_leaves_no_crossing(built):
    assert crossings(built[1]) == []


def test_trunks_follow_the_trunk_table(built):
    cell = built[1]
    order = [net for net in LAYOUT["trunks"] if net != "spare"]
    assert cell.info["order"] == order
    assert list(cell.info["trunks"]) == order
    nearest = [cell.info["trunks"][net][0] for net in order]
    assert nearest == sorted(nearest) and len(set(nearest)) == len(nearest)


def test_columns_face_the_channel_top_first(built):
    cells, cell = built[0], built[1]
    groups = cell.info["groups"]
    assert cell.bbox.x0 == 0.0 and cell.bbox.y0 == 0.0
    assert [groups[name].orientation for name in LAYOUT["left"]] == ["N", "N"]
    assert [groups[name].orientation for name in LAYOUT["right"]] == ["FN"]

    # The two columns start at one height, and the capacitor keeps its gap below the pair
    pair, capacitor, load = (groups[name].bbox for name in ("input_pair", "load_cap", "load"))
    assert pair.y1 == pytest.approx(load.y1)
    assert pair.y0 - capacitor.y1 == pytest.approx(assembly.CAPACITOR_GAP)
    assert pair.x1 == pytest.approx(capacitor.x1)
    channel = min(cell.info["trunks"]["mirror"]) - assembly.TRUNK_WIDTH / 2
    assert channel - pair.x1 == pytest.approx(assembly.CHANNEL_GAP)
    assert max(cell.info["trunks"]["mirror"]) + assembly.TRUNK_WIDTH / 2 + assembly.CHANNEL_GAP == pytest.approx(load.x0)
    for box in (pair, capacitor, load):
        assert cell.bbox.contains(box)
    assert set(groups) == set(cells)


def test_port_labels_are_the_ports_asked_for(built):
    cell, build = built[1], built[2]
    labels = [label for label in port_labels(build.mag) if label[3] is not None]
    assert [label[0] for label in labels] == list(LAYOUT["ports"])
    for index, (net, layer, box, number, use, kind) in enumerate(labels):
        direction, expected_use = LAYOUT["ports"][net]
        assert (layer, number, use, kind) == ("metal3", index + 1, expected_use, CLASSES[direction]), net
        assert box.center[0] == pytest.approx(cell.info["trunks"][net][0]), net


def test_port_labels_end_on_the_top_edge(built):
    cell, build = built[1], built[2]
    for net, _, box, index, *_ in port_labels(build.mag):
        if index is not None:
            assert box.y1 == pytest.approx(cell.bbox.y1), net
            assert box.height == pytest.approx(assembly.PORT_LENGTH), net


def test_label_centres_lie_on_the_grid(built):
    # GDS keeps a label's centre only, and Magic rescales a file whose centres fall between grid points
    for net, _, box, *_ in port_labels(built[2].mag):
        assert all(magic.on_grid(value) for value in box.center), (net, box)


def test_inner_trunks_carry_their_net_names(built):
    cell, build = built[1], built[2]
    plain = {net: box for net, _, box, index, *_ in port_labels(build.mag) if index is None}
    assert list(plain) == [net for net in cell.info["order"] if net not in LAYOUT["ports"]]
    for net, box in plain.items():
        assert box.center[0] == pytest.approx(cell.info["trunks"][net][0]), net


def test_port_trunks_run_clear_of_every_other_shape(built):
    # Every shape but the port trunks, and every group, stays the margin below the top edge
    cell = built[1]
    top = cell.bbox.y1
    ends = [port.rect for ports in cell.ports.values() for port in ports]
    shapes = []
    for operation in cell.operations:
        if operation[0] == "paint":
            shapes.append((operation[1], operation[2]))
        elif operation[0] == "via":
            shapes += list(operation[2].items())
        elif operation[0] == "place":
            shapes.append(("cell", operation[6]))
    trunks = [rect for layer, rect in shapes if layer == "met3" and any(rect.contains(end) for end in ends)]
    assert len(trunks) == len(LAYOUT["ports"])
    others = [rect for layer, rect in shapes if not (layer == "met3" and any(rect.contains(end) for end in ends))]
    highest = max(rect.y1 for rect in others)
    assert top - highest >= assembly.PORT_MARGIN - 1e-9
    assert top - highest < assembly.PORT_MARGIN + magic.GRID


def test_extracted_ports_are_the_ports_asked_for(built):
    ports, _ = read_netlist(built[4])
    assert ports == list(LAYOUT["ports"])


def test_extracted_devices_match_the_schematic(built, parts, say):
    _, found = read_netlist(built[4])
    names = schematic_names(found)

    # Key each transistor by gate, drain and source either way round, and body
    def key(model, nets, w, l):
        nets = [names.get(node, node) for node in nets]
        if len(nets) == 4:
            nets = [nets[1], *sorted((nets[0], nets[2])), nets[3]]
        return (model, tuple(nets), w, l)

    expected = []
    for part in parts.values():
        model = devices.KINDS[part.kind].model
        expected += [key(model, part.nets, part.w, part.l)] * part.units
    bodies = {kind.model: kind.body for kind in devices.KINDS.values() if kind.transistor}
    dummies = [device for device in found if device[0] in bodies and set(device[1]) == {bodies[device[0]]}]
    active = [key(*device) for device in found if device not in dummies]
    say(f"small_ota: {len(active)} devices and {len(dummies)} dummies extracted")
    assert sorted(active) == sorted(expected)


def test_dummies_sit_on_their_ring_net(built):
    cells, _, _, _, netlist_path = built
    _, found = read_netlist(netlist_path)
    expected = []
    for name in ("input_pair", "load"):
        child = cells[name]
        model = devices.KINDS[child.info["device"]].model
        count = sum(row.count(DUMMY) for row in child.info["order"])
        expected += [(model, (child.info["ring_net"],) * 4)] * count
    dummies = [(model, nets) for model, nets, _, _ in found if len(set(nets)) == 1]
    assert len(expected) == 4
    assert sorted(dummies) == sorted(expected)


# Comparing an extraction with a schematic of cells

MODEL_KINDS = {kind.model: kind for kind in devices.KINDS.values()}


def flat_schematic(folder, nets=None, path=""):
    """(model, nets, w, l) of every unit of a cell folder's schematic, with its cells opened.

    A net inside an instance is named by the instance's path, and a port by the net it meets outside.
    """
    schematic, sizes = folder / "schematic.spice.j2", folder / "sizes.toml"
    ports = assembly.subckt_ports(schematic, sizes)
    outside = dict(zip(ports, nets or ports))

    def name(net):
        return outside.get(net, path + net)

    found = []
    for device, part in assembly.read_devices(schematic, sizes).items():
        mapped = [name(net) for net in part.nets]
        if part.kind == "cell":
            found += flat_schematic(part.cell, mapped, f"{path}{device}/")
        else:
            found += [(devices.KINDS[part.kind].model, tuple(mapped), part.w, part.l)] * part.units
    return found


def roles(model, count):
    """The role of each terminal; terminals of one role may swap."""
    kind = MODEL_KINDS[model]
    if kind.transistor:
        return ("ds", "g", "ds", "b")
    return ("end", "end", "b") if count == 3 else ("top", "bottom")


def refined(circuits, anchors):
    """Colour refinement of several circuits at once: the device colours of each, and the net colours.

    Nets named in anchors start with their names, all others alike, and every
    round colours each net by the devices and terminals that meet it, until
    the number of colours stops growing.
    """
    colours = {(side, net): net if net in anchors else "" for side, circuit in enumerate(circuits)
               for _, nets, _, _ in circuit for net in nets}
    known = len(set(colours.values()))
    while True:
        codes = {}
        device_colours = [[] for _ in circuits]
        meeting = {key: [] for key in colours}
        for side, circuit in enumerate(circuits):
            for model, nets, w, l in circuit:
                terminals = tuple(sorted(zip(roles(model, len(nets)), (colours[side, net] for net in nets))))
                colour = codes.setdefault((model, round(w, 3), round(l, 3), terminals), len(codes))
                device_colours[side].append(colour)
                for role, net in zip(roles(model, len(nets)), nets):
                    meeting[side, net].append((colour, role))
        renamed = {}
        for key, colour in colours.items():
            renamed[key] = codes.setdefault((colour, tuple(sorted(meeting[key]))), len(codes))
        count = len(set(renamed.values()))
        colours = renamed
        if count <= known:
            break
        known = count
    nets = [collections.Counter(colour for (side, _), colour in colours.items() if side == index)
            for index in range(len(circuits))]
    return [collections.Counter(found) for found in device_colours], nets


def matches(extracted, schematic, anchors):
    devices_found, nets_found = refined([extracted, schematic], anchors)
    return devices_found[0] == devices_found[1] and nets_found[0] == nets_found[1]


def without_dummies(found):
    return [device for device in found if len(set(device[1])) > 1]


def test_comparison_finds_a_swapped_gate(built):
    # Move the gate of one inp unit of the extraction to inn
    _, found = read_netlist(built[4])
    schematic = flat_schematic(OTA)
    extracted = without_dummies(found)
    assert matches(extracted, schematic, LAYOUT["ports"])
    index = next(index for index, device in enumerate(extracted) if device[1][1] == "inp")
    model, nets, w, l = extracted[index]
    extracted[index] = (model, (nets[0], "inn", *nets[2:]), w, l)
    assert not matches(extracted, schematic, LAYOUT["ports"])


def test_comparison_finds_a_resistor_on_the_wrong_node():
    model = devices.KINDS["xhigh_po"].model
    schematic = [(model, ("a", "n1", "vss"), 1.41, 4.0), (model, ("n1", "b", "vss"), 1.41, 4.0),
                 (model, ("b", "c", "vss"), 1.41, 4.0)]
    good = [(model, ("x2", "b", "vss"), 1.41, 4.0), (model, ("c", "b", "vss"), 1.41, 4.0),
            (model, ("x2", "a", "vss"), 1.41, 4.0)]
    bad = [(model, ("x2", "b", "vss"), 1.41, 4.0), (model, ("c", "x2", "vss"), 1.41, 4.0),
           (model, ("b", "a", "vss"), 1.41, 4.0)]
    assert matches(good, schematic, {"a", "b", "c", "vss"})
    assert not matches(bad, schematic, {"a", "b", "c", "vss"})


# small_amp: two small_ota, a ladder and two capacitors

@pytest.fixture(scope="module")
def amp(tools, devices_folder, tmp_path_factory, say):
    """small_amp built from its own tables by Magic, checked and extracted."""
    folder = tmp_path_factory.mktemp("small_amp")
    cell = assembly.build("small_amp", AMP / "schematic.spice.j2", AMP / "sizes.toml", AMP_LAYOUT["groups"],
                          AMP_LAYOUT["left"], AMP_LAYOUT["right"], AMP_LAYOUT["trunks"], AMP_LAYOUT["ports"],
                          devices_folder)
    say(f"building small_amp ({cell.bbox.width:.2f} x {cell.bbox.height:.2f} um) in {folder}")
    build = magic.run(cell, folder)
    say("checking small_amp with Magic's full DRC")
    violations = magic.drc("small_amp", folder)
    say("extracting small_amp")
    netlist_path = magic.extract("small_amp", folder)
    return cell, build, violations, netlist_path


def test_amp_is_drc_clean(amp, say):
    violations = amp[2]
    say(f"small_amp: {len(violations)} DRC errors")
    assert violations == []


def test_amp_extraction_matches_its_schematic_flattened(amp, say):
    ports, found = read_netlist(amp[3])
    assert ports == list(AMP_LAYOUT["ports"])
    extracted = without_dummies(found)
    schematic = flat_schematic(AMP)
    say(f"small_amp: {len(extracted)} devices and {len(found) - len(extracted)} dummies extracted, "
        f"{len(schematic)} in the schematic")
    count = collections.Counter(device[0] for device in extracted)
    assert count == collections.Counter(device[0] for device in schematic)
    layout_nets = {net for device in extracted for net in device[1]}
    schematic_nets = {net for device in schematic for net in device[1]}
    assert len(layout_nets) == len(schematic_nets)
    assert matches(extracted, schematic, AMP_LAYOUT["ports"])

    # Hold every net that the extraction names as the schematic does; only the ladder's inner nodes may go unnamed
    named = layout_nets & schematic_nets
    say(f"small_amp: {len(named)} of {len(schematic_nets)} nets matched by name")
    assert schematic_nets - named <= {"rf_n_1", "rf_p_1"}
    assert matches(extracted, schematic, named)


def test_amp_places_one_cell_for_both_followers(amp):
    groups = amp[0].info["groups"]
    assert groups["ota_p"].cell is groups["ota_n"].cell is magic.LIBRARY["small_ota"]
    assert groups["cf_p"].cell is groups["cf_n"].cell
    use = re.findall(r"^use (\S+) +(\S+)$", amp[1].mag.read_text(), re.M)
    assert sorted(name for name, instance in use if instance in ("ota_p", "ota_n")) == ["small_ota", "small_ota"]
    assert len({name for name, instance in use if instance in ("cf_p", "cf_n")}) == 1


def test_amp_turns_its_followers_to_face_the_channel(amp):
    cell = amp[0]
    groups = cell.info["groups"]
    channel = min(x for xs in cell.info["trunks"].values() for x in xs) - assembly.TRUNK_WIDTH / 2
    for name in AMP_LAYOUT["left"]:
        item = groups[name]
        assert item.orientation == "90"
        assert item.bbox.x1 == pytest.approx(channel - assembly.CHANNEL_GAP)
        for net in item.nets:
            assert item.ports(net)[0].rect.x1 == pytest.approx(item.bbox.x1), (name, net)
    assert [groups[name].orientation for name in AMP_LAYOUT["right"]] == ["FN", "FN", "FN"]


def test_amp_followers_stand_one_above_the_other(amp):
    groups = amp[0].info["groups"]
    upper, lower = groups["ota_p"].bbox, groups["ota_n"].bbox
    child = magic.LIBRARY["small_ota"]
    assert upper.height == pytest.approx(child.bbox.width)
    assert upper.y0 - lower.y1 == pytest.approx(gap(child, child))


def test_amp_has_no_right_stub_across_a_left_one(amp):
    assert crossings(amp[0]) == []


def test_amp_port_labels_end_on_the_top_edge(amp):
    cell, build = amp[0], amp[1]
    labels = [label for label in port_labels(build.mag) if label[3] is not None]
    assert [label[0] for label in labels] == list(AMP_LAYOUT["ports"])
    for net, layer, box, *_ in labels:
        assert layer == "metal3"
        assert box.y1 == pytest.approx(cell.bbox.y1), net


def test_child_ports_lie_on_its_top_edge(amp):
    child = magic.LIBRARY["small_ota"]
    assert list(child.ports) == list(LAYOUT["ports"])
    for net, (port,) in child.ports.items():
        assert (port.layer, port.rect.y1) == ("met3", child.bbox.y1), net


# Thick-oxide marker between two p-tap groups of a column

HVI = (75, 20)
HVI_SPACING = 0.7         # hvi.2a


@pytest.mark.xfail(strict=True, reason=(
    "two p-tap groups lie 0.6 um apart in a column, and the corners of their rings' HVI leave a notch of "
    "0.03 um between the two HVI layers, which KLayout's sky130 deck fails as hvi.2a; Magic's DRC does not "
    "report it. Seen in trim_dac with its switches below its NMOS inverters, whose column now alternates "
    "p-tap and n-tap groups"))
def test_two_nmos_rows_of_a_column_keep_their_hvi_apart_or_merged(tools, devices_folder, tmp_path, say):
    import klayout.db as db

    from lufoc.primitives import device_row

    letters = "ABCEFGHIJKLM"
    rows = {name: device_row(cache=devices_folder, device="nfet", w=1.0, l=0.5, pattern="ABCEFG/HIJKLM",
                             nets={letter: {"d": f"{name}_{letter}", "g": f"g_{letter}", "s": "vss"}
                                   for letter in letters}, ring_net="vss", dummies=False)
            for name in ("upper", "lower")}
    cell = assembly.assemble("hvi_stack", rows, left=[], right=["upper", "lower"],
                             trunks=["vss"] + [f"g_{letter}" for letter in letters],
                             ports={"vss": ("inout", "ground")})
    say(f"building two NMOS rows in one column in {tmp_path}")
    built = magic.run(cell, tmp_path)

    # Measure the spacing of the merged HVI layer
    layout = db.Layout()
    layout.read(str(built.gds))
    marker = db.Region(layout.cell(cell.cell).begin_shapes_rec(layout.layer(*HVI))).merged()
    close = marker.space_check(round(HVI_SPACING / layout.dbu))
    assert close.is_empty(), [edge.to_dtype(layout.dbu) for edge in list(close.each())[:2]]
