"""The opamp testbench against a two-pole model"""

import math
import os
import pathlib
import re
import shutil
import subprocess

import numpy
import pytest

from lufoc import kit, netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases" / "opamp_bench"
BENCH = ROOT / "benches" / "opamp.sp.j2"

A0 = 1e4
P1 = 10.0
P2 = 20e3
VOS = 0.5e-3
CIN = 0.2e-12
RF = 190e3


def run_bench(folder, model=CASES / "two_pole.spice", vos=VOS):
    """Render the bench, run it at tt on the model, and return the figures and the exit code."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    lines = netlist.render(BENCH).splitlines()
    header = [
        f".lib {kit.spice_library()} tt",
        ".param vdd=3.3",
        ".temp 27",
        ".option gmin=1e-15",
        f".param a0={A0} p1={P1} p2={P2} vos={vos} cin={CIN}",
        f".include {model}",
    ]
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines[:1] + header + lines[1:]) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    print(f"opamp bench: running {deck}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    # Keep stderr too, where ngspice reports a netlist that it cannot read
    return figures, result.returncode, result.stdout + result.stderr


def crossing(loop):
    """The frequency where |loop(f)| falls through 1, by bisection on a log scale."""
    low, high = 1e-3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return low


def model(frequency):
    s = 2j * math.pi * frequency
    return A0 / ((1 + s / (2 * math.pi * P1)) * (1 + s / (2 * math.pi * P2)))


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    values, status, output = run_bench(tmp_path_factory.mktemp("opamp_bench"))
    assert status == 0, output[-2000:]
    return values


def test_gain_is_the_model_dc_gain(figures):
    assert figures["gain_db"] == pytest.approx(20 * math.log10(A0), abs=0.1)


def test_gain_of_twenty_phase_margin_matches_two_poles(figures):
    beta = 1 / 20
    frequency = crossing(lambda f: model(f) * beta)
    expected = 180 + math.degrees(numpy.angle(model(frequency)))
    assert figures["pm_deg"] == pytest.approx(expected, abs=1.0)


def test_closed_loop_bandwidth_matches_two_poles(figures):
    closed = lambda f: abs(model(f) / (1 + model(f) / 20))
    target = closed(1e-3) / math.sqrt(2)
    frequency = crossing(lambda f: closed(f) / target)
    assert figures["bw_khz"] == pytest.approx(frequency / 1e3, rel=0.02)


def test_follower_phase_margin_matches_two_poles(figures):
    def loop(f):
        return model(f) / (1 + 2j * math.pi * f * RF * CIN)
    frequency = crossing(loop)
    expected = 180 + math.degrees(numpy.angle(loop(frequency)))
    assert figures["unity_mhz"] == pytest.approx(frequency / 1e6, rel=0.02)
    assert figures["pm_unity_deg"] == pytest.approx(expected, abs=1.0)


def test_offset_is_the_model_offset_less_the_loop_error(figures):
    assert figures["vos_mv"] == pytest.approx(VOS * (1 - 20 / A0) * 1e3, rel=0.01)


def test_supply_current_is_the_bias_current(figures):
    assert figures["idd_ua"] == pytest.approx(1.0, rel=0.01)


def test_output_just_inside_the_rail_is_measured(tmp_path):
    # 80 mV of offset puts the gain-of-20 output at 3.25 V, under the 3.3 V rail
    values, status, output = run_bench(tmp_path, vos=80e-3)
    assert status == 0, output[-2000:]
    assert "gain_db" in values


def test_output_just_past_the_rail_fails(tmp_path):
    # 85 mV of offset puts the gain-of-20 output at 3.35 V, over the 3.3 V rail
    values, status, output = run_bench(tmp_path, vos=85e-3)
    assert status != 0
    assert "outside the rails" in output
    assert "gain_db" not in values


def test_missing_op_amp_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no op-amp\n")
    values, status, output = run_bench(tmp_path, model=empty)
    assert status != 0
    assert re.search(r"^Error: unknown subckt: x\w+( \w+)* ia_opamp$", output, re.M), output[-2000:]
