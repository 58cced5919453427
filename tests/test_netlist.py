"""Netlist rendering"""

import pathlib

import pytest

from lufoc import netlist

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
