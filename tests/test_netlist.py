"""Netlist rendering"""

import pathlib
import re
import tomllib

import pytest

from lufoc import devices, netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases" / "netlist"


def test_sizes_fill_the_template():
    text = netlist.render(CASES / "pair.spice.j2", CASES / "sizes.toml")
    assert "w=5.0 l=4.0 m=2" in text


def test_missing_sizes_file_fails():
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.render(CASES / "pair.spice.j2", CASES / "absent.toml")


def test_garbled_sizes_file_fails():
    with pytest.raises(netlist.NetlistError, match="garbled.toml"):
        netlist.render(CASES / "pair.spice.j2", CASES / "garbled.toml")


def test_undefined_template_variable_fails():
    with pytest.raises(netlist.NetlistError, match="width"):
        netlist.render(CASES / "typo.spice.j2", CASES / "sizes.toml")


def test_missing_template_fails():
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.render(CASES / "absent.spice.j2", CASES / "sizes.toml")


def test_failed_render_writes_nothing(tmp_path):
    output = tmp_path / "pair.spice"
    with pytest.raises(netlist.NetlistError):
        netlist.write(CASES / "typo.spice.j2", output, CASES / "sizes.toml")
    assert not output.exists()


def test_command_line_reports_failure(tmp_path, capsys):
    status = netlist.main([str(CASES / "typo.spice.j2"), str(tmp_path / "out.spice"),
                           "--sizes", str(CASES / "sizes.toml")])
    assert status == 1
    assert "width" in capsys.readouterr().err


# Size checks

REFUSED = {
    "kind_unknown": "[pair] kind: unknown device kind 'diode' (one of nfet, pfet, mim, xhigh_po)",
    "kind_not_text": "[pair] kind: unknown device kind 1 (one of nfet, pfet, mim, xhigh_po)",
    "width_missing": "[pair] w: width is missing",
    "length_missing": "[pair] l: length is missing",
    "width_text": "[pair] w: width must be a number, not '5.0'",
    "length_true": "[pair] l: length must be a number, not True",
    "width_zero": "[pair] w: width must be above zero, not 0.0",
    "length_zero": "[pair] l: length must be above zero, not 0.0",
    "width_negative": "[pair] w: width must be above zero, not -1.0",
    "length_negative": "[pair] l: length must be above zero, not -1.0",
    "width_nan": "[pair] w: width must be a finite number, not nan",
    "length_nan": "[pair] l: length must be a finite number, not nan",
    "width_inf": "[pair] w: width must be a finite number, not inf",
    "length_negative_inf": "[pair] l: length must be a finite number, not -inf",
    "width_off_grid": "[pair] w: width of 0.425 um is not a multiple of 0.01 um",
    "nfet_width_below_minimum": "[pair] w: width 0.41 um is below the minimum of 0.42 um",
    "nfet_length_below_minimum": "[pair] l: length 0.49 um is below the minimum of 0.5 um",
    "pfet_width_below_minimum": "[pair] w: width 0.41 um is below the minimum of 0.42 um",
    "pfet_length_below_minimum": "[pair] l: length 0.49 um is below the minimum of 0.5 um",
    "mim_width_below_minimum": "[pair] w: width 1.99 um is outside 2 um to 30 um",
    "mim_length_below_minimum": "[pair] l: length 1.99 um is outside 2 um to 30 um",
    "mim_width_above_maximum": "[pair] w: width 30.01 um is outside 2 um to 30 um",
    "mim_length_above_maximum": "[pair] l: length 30.01 um is outside 2 um to 30 um",
    "units_missing": "[pair] units: unit count is missing",
    "units_fraction": "[pair] units: unit count must be a whole number, not 2.5",
    "units_text": "[pair] units: unit count must be a whole number, not '2'",
    "units_zero": "[pair] units: unit count must be at least 1, not 0",
    "units_negative": "[pair] units: unit count must be at least 1, not -1",
    "units_above_maximum": "[pair] units: unit count must be at most 256, not 257",
    "mim_units_zero": "[pair] units: unit count must be at least 1, not 0",
}
ACCEPTED = sorted(path.stem for path in (CASES / "accepted").glob("*.toml"))


def test_every_refused_case_file_has_its_message():
    assert sorted(path.stem for path in (CASES / "refused").glob("*.toml")) == sorted(REFUSED)


@pytest.mark.parametrize("case", REFUSED)
def test_refused_size_names_its_entry_and_key(case):
    path = CASES / "refused" / f"{case}.toml"
    print(f"netlist test: reading {path}", flush=True)
    with pytest.raises(netlist.NetlistError, match=f"^{re.escape(f'{path} {REFUSED[case]}')}$"):
        netlist.read_sizes(path)


@pytest.mark.parametrize("case", ACCEPTED)
def test_size_inside_its_limits_is_read_unchanged(case):
    path = CASES / "accepted" / f"{case}.toml"
    print(f"netlist test: reading {path}", flush=True)
    with path.open("rb") as handle:
        assert netlist.read_sizes(path) == tomllib.load(handle)


def test_table_without_kind_is_not_checked():
    assert netlist.read_sizes(CASES / "unchecked.toml") == {"notes": {"w": 0.0, "l": -1.0, "units": 0}}


def test_render_refuses_a_bad_size():
    with pytest.raises(netlist.NetlistError, match=re.escape("[pair] w: width must be above zero")):
        netlist.render(CASES / "pair.spice.j2", CASES / "refused" / "width_zero.toml")


def test_command_line_refuses_a_bad_size(tmp_path):
    status = netlist.main([str(CASES / "pair.spice.j2"), str(tmp_path / "out.spice"),
                           "--sizes", str(CASES / "refused" / "width_nan.toml")])
    assert status == 1


# Body nets

def test_body_net_follows_the_kind():
    text = netlist.render(CASES / "body.spice.j2", CASES / "body.toml")
    assert [line.split()[4] for line in text.splitlines() if line.startswith("x")] == ["vss", "vdd"]


def test_capacitor_has_no_body_net():
    with pytest.raises(netlist.NetlistError, match="mim"):
        netlist.render(CASES / "body.spice.j2", CASES / "body_mim.toml")


def test_size_entry_named_body_is_refused():
    with pytest.raises(netlist.NetlistError, match=re.escape("entry [body] clashes")):
        netlist.render(CASES / "body.spice.j2", CASES / "body_entry.toml")


def test_value_named_body_is_refused():
    with pytest.raises(netlist.NetlistError, match="value body clashes"):
        netlist.render(CASES / "body.spice.j2", CASES / "body.toml", body="vss")


def test_op_amp_bodies_follow_the_device_table():
    text = netlist.render(ROOT / "cells" / "ia_opamp" / "schematic.spice.j2",
                          ROOT / "cells" / "ia_opamp" / "sizes.toml")
    bodies = {model: set() for model in devices.TRANSISTORS.values()}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("x") and words[5] in bodies:
            bodies[words[5]].add(words[4])
    assert bodies == {model: {devices.BODY_NETS[kind]} for kind, model in devices.TRANSISTORS.items()}
