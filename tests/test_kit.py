"""Kit paths and device table"""

import math
import os
import pathlib
import re

import pytest

from lufoc import devices, kit

FILES = {
    kit.magic_rcfile: ("libs.tech", "magic", "sky130A.magicrc"),
    kit.spice_library: ("libs.tech", "combined", "sky130.lib.spice"),
}


def fake_kit(base, *skipped):
    """A kit tree under base that holds every kit file but those of the functions in skipped."""
    (base / kit.NAME).mkdir()
    for function, parts in FILES.items():
        if function not in skipped:
            path = base.joinpath(kit.NAME, *parts)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("* stand-in\n")
    return base


# Installed kit

def test_kit_root_is_under_pdk_root():
    assert kit.root() == pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A"


@pytest.mark.parametrize("function", FILES, ids=lambda function: function.__name__)
def test_kit_file_is_found_in_the_installed_kit(function):
    print(f"kit test: looking for the {function.__name__} of {kit.NAME}", flush=True)
    assert function() == pathlib.Path(os.environ["PDK_ROOT"]).joinpath("sky130A", *FILES[function])


# Wrong kit name

@pytest.mark.parametrize("function", [kit.root, *FILES], ids=lambda function: function.__name__)
def test_unknown_kit_name_fails_naming_kit_and_path(function):
    looked = pathlib.Path(os.environ["PDK_ROOT"]) / "nokit"
    with pytest.raises(kit.KitError, match=re.escape(f"kit nokit is not installed: no folder {looked}")):
        function("nokit")


@pytest.mark.parametrize("name", ["../nokit", "nokit/..", "", "."])
def test_kit_name_that_leaves_pdk_root_fails(name):
    with pytest.raises(kit.KitError, match="must be the name of one folder"):
        kit.root(name)


# PDK_ROOT

@pytest.mark.parametrize("function", [kit.root, *FILES], ids=lambda function: function.__name__)
def test_unset_pdk_root_fails(function, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match=re.escape("PDK_ROOT is not set, so kit sky130A")):
        function()


def test_empty_pdk_root_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.root()


def test_pdk_root_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=re.escape(f"no folder {tmp_path / 'sky130A'}")):
        kit.root()


# Missing kit files

@pytest.mark.parametrize("function", FILES, ids=lambda function: function.__name__)
def test_missing_kit_file_fails_naming_kit_and_path(function, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, function)))
    looked = tmp_path.joinpath("sky130A", *FILES[function])
    with pytest.raises(kit.KitError, match=re.escape("kit sky130A has no") + ".*" + re.escape(f"no file {looked}")):
        function()


@pytest.mark.parametrize("function", FILES, ids=lambda function: function.__name__)
def test_other_missing_kit_file_leaves_this_one_found(function, tmp_path, monkeypatch):
    others = [other for other in FILES if other is not function]
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, *others)))
    assert function() == tmp_path.joinpath("sky130A", *FILES[function])


# Device table

@pytest.mark.parametrize("kind, ring", [("nfet", "ptap"), ("pfet", "ntap")])
def test_transistor_ring_comes_from_the_table(kind, ring):
    assert devices.Transistor(kind, 1.0, 0.5).ring == ring


@pytest.mark.parametrize("kind, body", [("nfet", "vss"), ("pfet", "vdd")])
def test_transistor_body_comes_from_the_table(kind, body):
    assert devices.Transistor(kind, 1.0, 0.5).body == body


def test_capacitor_has_no_body_net():
    assert "mim" not in devices.BODY_NETS


def test_model_names_keep_their_tables():
    assert (devices.TRANSISTORS, devices.CAPACITORS) == (
        {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"},
        {"mim": "sky130_fd_pr__cap_mim_m3_1"})


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, 10 ** 400],
                         ids=["nan", "inf", "negative inf", "huge integer"])
@pytest.mark.parametrize("what", ["w", "l"])
def test_device_refuses_a_size_that_is_not_finite(value, what):
    sizes = {"w": 1.0, "l": 1.0, what: value}
    with pytest.raises(devices.DeviceError, match="must be a finite number"):
        devices.device("nfet", sizes["w"], sizes["l"])


@pytest.mark.parametrize("kind, w, l", [("nfet", 0.42, 0.5), ("pfet", 0.42, 0.5), ("mim", 2.0, 2.0),
                                        ("mim", 30.0, 30.0)])
def test_device_just_inside_its_limits_is_made(kind, w, l):
    device = devices.device(kind, w, l)
    assert (device.w, device.l) == (w, l)


@pytest.mark.parametrize("units, message", [(0, "at least 1"), (257, "at most 256"), (2.0, "whole number"),
                                            (True, "whole number")])
def test_bad_unit_count_is_refused(units, message):
    with pytest.raises(devices.DeviceError, match=message):
        devices.unit_count(units)


@pytest.mark.parametrize("units", [1, 256])
def test_unit_count_at_its_limits_is_kept(units):
    assert devices.unit_count(units) == units
