"""Cascode mirror"""

import pathlib
import re
import shutil
import tomllib

import pytest

from lufoc import devices, magic, measure
from lufoc.magic import LayoutError
from lufoc.primitives import device_row
from lufoc.primitives.cascode_mirror import REQUIRED, cascode_mirror

from netlists import port_labels, read_netlist

CASES = pathlib.Path(__file__).parent / "cases" / "cascode_mirror"
MIRRORS = tomllib.loads((CASES / "mirrors.toml").read_text())
BAD = tomllib.loads((CASES / "bad_inputs.toml").read_text())["case"]
SPLIT = CASES / "split_net.spice"

# Largest mismatch of a net from its partner on the other side, as for the pairs
TOLERANCE = {"length": 0.01, "area": 0.01, "capacitance": 0.02}
UNITS = {"length": "um", "area": "um2", "capacitance": "fF"}

# The pfet one-row case drawn again without pairs, which must miss the match
UNPAIRED = {**MIRRORS["pfet_one_row"], "pairs": []}

ROWS = {"mirror": ("nets", "w", "l"), "cascode": ("cascode_nets", "cascode_w", "cascode_l")}


def all_nets(case):
    return {net for table in ("nets", "cascode_nets") for terminals in case[table].values()
            for net in terminals.values()} | {case["ring_net"]}


def shared_nets(case):
    """The nets that both rows carry, the ring's own included."""
    mirror, cascode = ({net for terminals in case[table].values() for net in terminals.values()} | {case["ring_net"]}
                       for table in ("nets", "cascode_nets"))
    return mirror & cascode


def matched_nets(case):
    """(net, net) of each terminal that the two sides of a pair do not share, in either row."""
    found = []
    for first, second in case["pairs"]:
        for table in ("nets", "cascode_nets"):
            for terminal in ("d", "g", "s"):
                nets = (case[table][first][terminal], case[table][second][terminal])
                if nets[0] != nets[1] and nets not in found:
                    found.append(nets)
    return found


def expected_devices(case):
    """(model, w, l, gate, drain and source sorted, body) of every unit and dummy of both rows."""
    model = devices.TRANSISTORS[case["device"]]
    ring = case["ring_net"]
    lines = case["pattern"].split("/")
    found = []
    for table, width, length in ROWS.values():
        w, l = case[width], case[length]
        for letter, nets in case[table].items():
            found += [(model, w, l, nets["g"], tuple(sorted((nets["d"], nets["s"]))), ring)] * case["pattern"].count(letter)
        found += [(model, w, l, ring, (ring, ring), ring)] * (2 * len(lines) + case["pattern"].count("D"))
    return sorted(found)


def extracted_devices(netlist):
    found = []
    for model, nets, w, l in read_netlist(netlist)[1]:
        if len(nets) != 4:
            raise AssertionError(f"{netlist}: {model} has {len(nets)} nets, not 4")
        drain, gate, source, body = nets
        found.append((model, w, l, gate, tuple(sorted((drain, source))), body))
    return sorted(found)


def nodes_of(netlist):
    ports, found = read_netlist(netlist)
    return set(ports) | {node for _, nets, _, _ in found for node in nets}


def figures_of(label, nets, gds, cell, netlist, say):
    """The wiring mismatch of each matched net pair, reported as it is measured."""
    metal = measure.net_metal(gds, cell)
    capacitance = measure.net_capacitance(netlist)
    found = {}
    for first, second in nets:
        found[(first, second)] = measure.wiring_mismatch(metal, capacitance, first, second)
        words = ", ".join(f"{figure} {one:.3f}/{other:.3f} {UNITS[figure]} ({difference:.2%})"
                          for figure, (one, other, difference) in found[(first, second)].items())
        say(f"{label} {first}/{second}: {words}")
    return found


def outside(figures):
    return [(nets, figure, found[figure][2]) for nets, found in figures.items() for figure in TOLERANCE
            if not found[figure][2] <= TOLERANCE[figure]]


def build(label, case, nets, folder, devices_folder, say):
    """One mirror built, checked with Magic's DRC and extracted twice."""
    cell = cascode_mirror(cache=devices_folder, **case)
    say(f"building {label} as {cell.cell} in {folder}")
    built = magic.run(cell, folder)
    say(f"checking {label} with Magic's full DRC")
    violations = magic.drc(cell.cell, folder)
    say(f"extracting {label}, devices alone and then with its wiring capacitance")
    netlist = folder / f"{cell.cell}_devices.spice"
    shutil.copyfile(magic.extract(cell.cell, folder), netlist)
    capacitance = magic.extract(cell.cell, folder, capacitance=True)
    figures = figures_of(label, nets, built.gds, cell.cell, capacitance, say)
    say(f"{label}: box {cell.bbox.width:.2f} x {cell.bbox.height:.2f} um, {len(violations)} DRC errors")
    return {"cell": cell, "build": built, "violations": violations, "netlist": netlist, "figures": figures}


@pytest.fixture(scope="module")
def built(tools, devices_folder, tmp_path_factory, say):
    folder = tmp_path_factory.mktemp("cascode_mirror")
    return {name: build(name, case, matched_nets(case), folder / name, devices_folder, say)
            for name, case in MIRRORS.items()}


@pytest.fixture(scope="module")
def unpaired(tools, devices_folder, tmp_path_factory, say):
    return build("unpaired", UNPAIRED, matched_nets(MIRRORS["pfet_one_row"]), tmp_path_factory.mktemp("unpaired"),
                 devices_folder, say)


# Build, DRC and extraction

@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_is_drc_clean(built, name):
    assert built[name]["build"].gds.is_file()
    assert built[name]["violations"] == []


@pytest.mark.parametrize("name", MIRRORS)
def test_extracted_units_sit_on_their_nets(built, name, say):
    found = extracted_devices(built[name]["netlist"])
    say(f"{name}: {len(found)} devices extracted")
    assert found == expected_devices(MIRRORS[name])


@pytest.mark.parametrize("name", MIRRORS)
def test_every_net_is_joined_inside_the_cell(built, name):
    # A net left in pieces comes out of the flat netlist under an instance's name, such as mirror/load_p
    assert nodes_of(built[name]["netlist"]) == all_nets(MIRRORS[name])


def test_net_check_sees_a_net_in_pieces():
    nodes = nodes_of(SPLIT)
    assert "mirror/load_p" in nodes
    assert nodes != all_nets(MIRRORS["ota_load"])


@pytest.mark.parametrize("name", MIRRORS)
def test_every_net_is_a_port_on_the_right_edge(built, name):
    cell = built[name]["cell"]
    assert set(cell.ports) == all_nets(MIRRORS[name])
    for net, ports in cell.ports.items():
        for port in ports:
            assert port.layer == "met2", net
            assert port.rect.x1 == cell.bbox.x1 and cell.bbox.contains(port.rect), (net, port)


@pytest.mark.parametrize("name", MIRRORS)
def test_every_port_is_labelled_once(built, name):
    cell = built[name]["cell"]
    labels = port_labels(built[name]["build"].mag)
    assert sorted(label[0] for label in labels) == sorted(all_nets(MIRRORS[name]))
    for net, layer, box, index, _, _ in labels:
        assert layer == "metal2" and index is not None, net
        assert box.x1 == pytest.approx(cell.bbox.x1), net


@pytest.mark.parametrize("name", MIRRORS)
def test_extracted_ports_are_every_net(built, name):
    ports, _ = read_netlist(built[name]["netlist"])
    assert sorted(ports) == sorted(all_nets(MIRRORS[name]))


# Placement

@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_lies_nearer_its_rail(built, name):
    cell = built[name]["cell"]
    mirror, cascode = (cell.info["instances"][key] for key in ("mirror", "cascode"))
    if MIRRORS[name]["device"] == "pfet":
        assert mirror.bbox.y0 >= cascode.bbox.y1
    else:
        assert cascode.bbox.y0 >= mirror.bbox.y1


@pytest.mark.parametrize("name", MIRRORS)
def test_both_rows_keep_every_centroid_on_one_axis(built, name):
    units = built[name]["cell"].info["units"]
    xs = [unit.x for row in units.values() for unit in row]
    axis = (min(xs) + max(xs)) / 2
    for key, row in units.items():
        for letter in MIRRORS[name]["nets"]:
            mine = [unit.x for unit in row if unit.side == letter]
            assert sum(mine) / len(mine) == pytest.approx(axis, abs=magic.GRID / 2), (key, letter)


@pytest.mark.parametrize("name", MIRRORS)
def test_both_rows_follow_one_pattern(built, name):
    cell = built[name]["cell"]
    orders = []
    for key in ("mirror", "cascode"):
        lines = {}
        for unit in sorted(cell.info["units"][key], key=lambda unit: unit.x):
            lines.setdefault(unit.row, []).append(unit.side)
        orders.append(["".join(lines[row]) for row in sorted(lines)])
    assert orders[0] == orders[1]
    assert orders[0] == ["D" + line + "D" for line in reversed(MIRRORS[name]["pattern"].split("/"))]


def test_cascode_lies_in_its_mirror_units_column(built):
    units = built["ota_load"]["cell"].info["units"]
    mirror = sorted((unit.row, unit.x) for unit in units["mirror"])
    cascode = sorted((unit.row, unit.x) for unit in units["cascode"])
    assert [x for _, x in mirror] == pytest.approx([x for _, x in cascode], abs=magic.GRID)


# Matched wiring

@pytest.mark.parametrize("name", MIRRORS)
def test_both_sides_of_each_pair_see_the_same_wiring(built, name, say):
    misses = outside(built[name]["figures"])
    say(f"{name}: {len(misses)} figures past their tolerance")
    assert misses == []


def test_mirror_without_pairs_misses_the_match(unpaired, say):
    misses = outside(unpaired["figures"])
    say("unpaired: " + "; ".join(f"{first}/{second} {figure} {difference:.2%}"
                                 for (first, second), figure, difference in misses))
    assert misses


@pytest.mark.parametrize("name", MIRRORS)
def test_each_matched_pair_runs_between_two_shields(built, name):
    cell = built[name]["cell"]
    ring = MIRRORS[name]["ring_net"]
    order = [net for _, net in sorted((x, net) for net, xs in cell.info["joined"].items() for x in xs)]
    assert cell.info["matched"]
    for one, other in cell.info["matched"]:
        index = order.index(one)
        assert order[max(index - 1, 0):index + 3] == [ring, one, other, ring]


# What the cell records

@pytest.mark.parametrize("name", MIRRORS)
def test_info_names_both_rows_and_the_joined_nets(built, name):
    case = MIRRORS[name]
    cell = built[name]["cell"]
    assert set(cell.info["joined"]) == shared_nets(case)
    for key, (_, width, length) in ROWS.items():
        row = cell.info[key]
        assert row.info["w"] == case[width] and row.info["l"] == case[length]
        assert cell.info["instances"][key].cell is row


def test_same_parameters_give_the_same_cell(tools, devices_folder):
    case = MIRRORS["ota_load"]
    first = cascode_mirror(cache=devices_folder, **case)
    shuffled = {key: dict(reversed(value.items())) if isinstance(value, dict) else value
                for key, value in reversed(case.items())}
    assert cascode_mirror(cache=devices_folder, **shuffled) is first
    assert first.cell.startswith("cascode_mirror_pfet_w2_l4_cw2_cl1_u10_")


def test_other_cascode_length_gives_another_cell(tools, devices_folder):
    case = MIRRORS["ota_load"]
    first = cascode_mirror(cache=devices_folder, **case)
    longer = cascode_mirror(cache=devices_folder, **{**case, "cascode_l": 1.5})
    assert longer.cell != first.cell
    assert longer.info["cascode"].info["l"] == 1.5


def test_rows_are_the_library_rows(tools, devices_folder):
    case = MIRRORS["ota_load"]
    cell = cascode_mirror(cache=devices_folder, **case)
    row = device_row(cache=devices_folder, device="pfet", w=2.0, l=4.0, pattern=case["pattern"],
                     nets=dict(sorted(case["nets"].items())), ring_net="vdd", dummies=True, pairs=case["pairs"])
    assert cell.info["mirror"] is row


# The typical one-row pattern of the ia_ota_fd loads, which device_row does not cross
@pytest.mark.xfail(strict=True, reason="device_row refuses a one-row group with pairs on an odd number of "
                                       "columns, so ABRBA with its two dummies cannot be matched in one row")
def test_one_row_of_five_units_builds(tools, devices_folder):
    cell = cascode_mirror(cache=devices_folder, **{**MIRRORS["pfet_one_row"], "pattern": "ABRBA"})
    assert cell.info["order"] == ("DABRBAD",)


# Refused input

@pytest.mark.parametrize("case", BAD, ids=[case["case"] for case in BAD])
def test_bad_input_is_refused_by_name(case, tmp_path):
    sizes = {**MIRRORS["ota_load"], **case["sizes"]}
    library = set(magic.LIBRARY)
    with pytest.raises(LayoutError, match=re.escape(case["error"])):
        cascode_mirror(cache=tmp_path, **sizes)
    assert not list(tmp_path.iterdir()), "a refused call ran Magic"
    assert magic.LIBRARY.keys() == library, "a refused call left a cell"


@pytest.mark.parametrize("name", REQUIRED)
def test_mirror_without_a_parameter_is_refused(name, tmp_path):
    sizes = {key: value for key, value in MIRRORS["ota_load"].items() if key != name}
    with pytest.raises(LayoutError, match=f"missing cascode mirror parameters: {name}"):
        cascode_mirror(cache=tmp_path, **sizes)
