"""MIM capacitor cell"""

import pathlib
import re
import tomllib

import pytest

from lufoc import devices, magic
from lufoc.primitives.mim_capacitor import CapacitorError, mim_capacitor

from netlists import read_netlist

CASES = pathlib.Path(__file__).parent / "cases" / "assembly"
TABLE = tomllib.loads((CASES / "capacitors.toml").read_text())
BASE = {"w": 4.0, "l": 3.0, "top": "plate_top", "bottom": "plate_bottom"}

BUILT = ["narrow_tall", "wide_short", "shortest"]


# Refused parameters

@pytest.mark.parametrize("case", TABLE["refused"], ids=[case["case"] for case in TABLE["refused"]])
def test_bad_parameters_are_refused(case):
    parameters = {key: value for key, value in {**BASE, **case.get("set", {})}.items()
                  if key not in case.get("drop", [])}
    with pytest.raises(CapacitorError, match=re.escape(case["error"])):
        mim_capacitor(cache=None, **parameters)


# Built alone in Magic

@pytest.fixture(scope="module")
def built(tools, devices_folder, tmp_path_factory, say):
    """Each capacitor of the size table drawn and built in its own folder."""
    results = {}
    for name, size in TABLE["sizes"].items():
        cell = mim_capacitor(cache=devices_folder, w=size["w"], l=size["l"], top="plate_top", bottom="plate_bottom")
        folder = tmp_path_factory.mktemp(name)
        say(f"building {name} ({size['w']:g} x {size['l']:g} um) as {cell.cell} in {folder}")
        results[name] = (cell, magic.run(cell, folder))
    return results


@pytest.mark.parametrize("name", BUILT)
def test_capacitor_is_drc_clean(built, name, say):
    cell, build = built[name]
    say(f"checking {name} with Magic's full DRC")
    violations = magic.drc(cell.cell, build.folder)
    say(f"{name}: {len(violations)} DRC errors")
    assert violations == []


@pytest.mark.parametrize("name", BUILT)
def test_extraction_holds_one_capacitor_between_the_ports(built, name, say):
    cell, build = built[name]
    size = TABLE["sizes"][name]
    say(f"extracting {name}")
    ports, found = read_netlist(magic.extract(cell.cell, build.folder))
    say(f"{name}: {found}")
    assert sorted(ports) == ["plate_bottom", "plate_top"]
    assert found == [(devices.KINDS["mim"].model, ("plate_top", "plate_bottom"), size["w"], size["l"])]


@pytest.mark.parametrize("name", list(TABLE["sizes"]))
def test_plates_end_on_met2_at_the_right_edge(built, name):
    cell, _ = built[name]
    assert list(cell.ports) == ["plate_top", "plate_bottom"]
    for net, ports in cell.ports.items():
        assert [port.layer for port in ports] == ["met2"], net
        assert all(port.rect.x1 == cell.bbox.x1 for port in ports), net


@pytest.mark.parametrize("name", BUILT)
def test_plate_exits_lie_inside_the_box(built, name):
    cell, _ = built[name]
    assert cell.bbox.x0 == 0.0 and cell.bbox.y0 == 0.0
    for net, ports in cell.ports.items():
        assert all(cell.bbox.contains(port.rect) for port in ports), net


@pytest.mark.parametrize("name", list(TABLE["sizes"]))
def test_capacitor_has_no_ring(built, name):
    cell, _ = built[name]
    size = TABLE["sizes"][name]
    assert cell.info["ring_kind"] is None
    assert (cell.info["w"], cell.info["l"]) == (size["w"], size["l"])
    assert cell.bbox.contains(cell.info["capm"])
