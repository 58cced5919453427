"""Cell assembly"""

import pathlib
import re
import tomllib

import pytest

from lufoc import assembly, devices, magic, netlist
from lufoc.assembly import Device, Stub, clash, gap, stack
from lufoc.magic import LayoutError, Rect
from lufoc.primitives.device_row import DUMMY

from netlists import port_labels, read_netlist

CASES = pathlib.Path(__file__).parent / "cases" / "assembly"
SCHEMATIC = CASES / "small_ota.spice.j2"
SIZES = CASES / "small_ota.toml"
LAYOUT = tomllib.loads((CASES / "small_ota_layout.toml").read_text())
MIXED = (CASES / "mixed.spice.j2", CASES / "mixed.toml")
REFUSED = tomllib.loads((CASES / "refused_groups.toml").read_text())

# Magic's class of a port for each direction of the port table
CLASSES = {"input": "input", "output": "output", "inout": "bidirectional"}


def cases(table):
    return [pytest.param(case, id=case["case"]) for case in table]


def stand_in(name, ports, height=5.0, ring_kind="ptap"):
    """A cell with a met2 port at its right edge for each net, ports giving the port's lower edge."""
    cell = magic.Cell(name)
    for net, y in ports.items():
        cell.add_port(net, "met2", Rect(3.63, y, 4.0, y + 0.37))
    cell.info.update(ring_kind=ring_kind)
    return cell.finish(Rect(0.0, 0.0, 4.0, height))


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


READ_REFUSED = [
    pytest.param("no_model", "no kit model in device line: xbuffer inp out vdd vss buffer", id="no kit model"),
    pytest.param("undrawn_model", "the library draws no sky130_fd_pr__nfet_01v8", id="model not drawn"),
    pytest.param("no_devices", "no devices", id="no devices"),
    pytest.param("missing_width", "xin has no w", id="width missing"),
    pytest.param("three_nets", "xin needs 4 nets, not 3", id="transistor with three nets"),
    pytest.param("resistor", "only kit devices, not: rload", id="plain resistor"),
]


@pytest.mark.parametrize("name, error", READ_REFUSED)
def test_bad_schematic_is_refused(name, error):
    with pytest.raises(LayoutError, match=re.escape(error)):
        assembly.read_devices(CASES / "refused" / f"{name}.spice.j2", SIZES)


def test_missing_sizes_file_fails():
    with pytest.raises(netlist.NetlistError, match="sizes file not found"):
        assembly.read_devices(SCHEMATIC, CASES / "absent.toml")


def test_missing_schematic_fails():
    with pytest.raises(netlist.NetlistError, match="template not found"):
        assembly.read_devices(CASES / "absent.spice.j2", SIZES)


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


# An assembled cell in Magic

@pytest.fixture(scope="module")
def parts():
    return assembly.read_devices(SCHEMATIC, SIZES)


@pytest.fixture(scope="module")
def built(parts, tools, devices_folder, tmp_path_factory, say):
    """small_ota assembled, built by Magic, checked and extracted."""
    folder = tmp_path_factory.mktemp("assembly")
    cells = assembly.draw_groups(LAYOUT["groups"], parts, devices_folder)
    cell = assembly.assemble("small_ota", cells, LAYOUT["left"], LAYOUT["right"], LAYOUT["trunks"], LAYOUT["ports"])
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
    labels = port_labels(build.mag)
    assert [label[0] for label in labels] == list(LAYOUT["ports"])
    for index, (net, layer, box, number, use, kind) in enumerate(labels):
        direction, expected_use = LAYOUT["ports"][net]
        assert (layer, number, use, kind) == ("metal3", index + 1, expected_use, CLASSES[direction]), net
        assert box.center[0] == pytest.approx(cell.info["trunks"][net][0]), net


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
