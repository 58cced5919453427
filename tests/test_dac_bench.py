"""The dac testbench and its figures"""

import functools
import importlib.util
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from lufoc import netlist
from test_opamp_bench import ROOT, corner_lines, ngspice

CASES = pathlib.Path(__file__).parent / "cases" / "dac_bench"
BENCH = ROOT / "benches" / "dac.sp.j2"
SCRIPT = ROOT / "benches" / "dac.py"
SCHEMATIC = ROOT / "cells" / "trim_dac" / "schematic.spice.j2"
SIZES = ROOT / "cells" / "trim_dac" / "sizes.toml"
LIMITS = ROOT / "signoff" / "lufoc.limits.toml"
ROWS = ROOT / "signoff" / "rows.toml"


def load_script():
    specification = importlib.util.spec_from_file_location("dac_figures", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


dac = load_script()

# conditions of the real runs
VDD = 3.3
TEMPERATURE = 27.0
OUTPUT = 1.3
BITS = 6
STEPS = 63

# synthetic transfer
PEDESTAL = 4e-6
UNIT = 0.125e-6
ERROR = 0.01

# synthetic transient, on a grid of 1 ns
GRID = 1e-9
HOLD = 2000
EDGE = 10
TAU = 20e-9
BAND = 0.5


def limit(path, name, bound):
    for row in tomllib.loads(path.read_text()).get("spec", []):
        if row.get("name") == name:
            if bound not in row:
                pytest.fail(f"row {name} of {path} has no {bound}")
            return row[bound]
    pytest.fail(f"{path} has no row {name}")


def transfer_with(errors):
    """Currents of codes 0 to 63 with the DNL errors[step] at the given steps.

    The other steps share the opposite of their sum, so the end points stay 63 units apart
    and the LSB is exactly one unit.
    """
    rest = -sum(errors.values()) / (STEPS - len(errors))
    currents = [PEDESTAL]
    for step in range(STEPS):
        currents.append(currents[-1] + UNIT * (1 + errors.get(step, rest)))
    return currents


def hand_current(code):
    # Each of the 32 units of bit 5 is ERROR heavier than a unit of the lower bits
    return PEDESTAL + UNIT * (code + ERROR * (code & 32))


HAND = [hand_current(code) for code in range(STEPS + 1)]


def step_transient(codes, taus, currents=HAND, phase=0.0):
    """Times, current and step-source levels of a DAC whose current settles exponentially.

    The code steps every HOLD grid points with an input ramp of EDGE points, and the current
    of each step starts at the ramp's half point and settles with its own time constant.
    The time points lie phase grid points after the grid's own.
    """
    times, current, levels = [], [], [[] for _ in range(BITS)]
    for index in range(len(codes) * HOLD):
        number = index // HOLD
        offset = index - number * HOLD + phase
        times.append((index + phase) * GRID)

        # Ramp each step source between the codes
        for bit in range(BITS):
            after = (codes[number] >> bit) & 1
            before = (codes[number - 1] >> bit) & 1 if number else after
            levels[bit].append(before + (after - before) * min(offset / EDGE, 1.0))

        # Add the settling tail of every step so far
        value = currents[codes[0]]
        for step in range(1, number + 1):
            elapsed = index + phase - (step * HOLD + EDGE / 2)
            if elapsed >= 0:
                jump = currents[codes[step]] - currents[codes[step - 1]]
                value += jump * (1 - math.exp(-elapsed * GRID / taus[step - 1]))
        current.append(value)
    return times, current, levels


def hand_settling(before, after, tau, currents=HAND):
    lsb = (currents[-1] - currents[0]) / STEPS
    return tau * math.log(abs(currents[after] - currents[before]) / (BAND * lsb))


# Tables as ngspice writes them

def table_text(columns):
    """A table as wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = [" " + " ".join(f"{name:<15}" for name in columns)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns.values())]
    return "\n".join(lines) + "\n"


def dc_columns(currents=HAND, codes=None):
    codes = list(range(len(currents))) if codes is None else codes
    return {"v-sweep": codes, "code": codes, "iout": currents}


def tran_columns(codes=(0, 63, 0), taus=(TAU, TAU), currents=HAND):
    times, current, levels = step_transient(codes, taus, currents)
    return {"time": times, "iout": current, **{f"v(step{bit})": levels[bit] for bit in range(BITS)}}


@functools.cache
def default_tran_text():
    return table_text(tran_columns())


def write_run(folder, dc=None, tran=None):
    folder = pathlib.Path(folder)
    (folder / "dac_codes.txt").write_text(table_text(dc_columns() if dc is None else dc))
    (folder / "dac_steps.txt").write_text(default_tran_text() if tran is None else table_text(tran))


# Limits

@pytest.mark.parametrize("row", ["dnl", "dnl_mc"])
@pytest.mark.parametrize("past", [pytest.param(False, id="inside"), pytest.param(True, id="outside")])
def test_dnl_crosses_its_limit(row, past):
    ceiling = limit(LIMITS, row, "max")
    found = dac.linearity(transfer_with({20: ceiling + (0.002 if past else -0.002)}))
    assert (found["dnl_lsb"] > ceiling) == past


# Worst step

@pytest.mark.parametrize("step", [0, 31, 62], ids=["first", "middle", "last"])
@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
def test_largest_dnl_and_its_step_are_found(step, sign):
    # A smaller error of the other sign 20 steps on, before the worst step when that is the last
    found = dac.linearity(transfer_with({step: 0.4 * sign, (step + 20) % STEPS: -0.3 * sign}))
    assert (found["dnl_lsb"], found["worst"]) == pytest.approx((0.4, step), abs=1e-9)


# Hand calculation

def test_lsb_is_the_slope_between_the_end_points():
    # u (63 + 32 e) / 63 = 0.125 uA * 63.32 / 63 = 0.125634... uA
    expected = UNIT * (63 + 32 * ERROR) / 63
    assert dac.linearity(HAND)["lsb"] == pytest.approx(expected, rel=1e-9)


def test_major_carry_dnl_is_the_hand_value():
    # (1 + 32 e) 63 / (63 + 32 e) - 1 = 1.32 * 63 / 63.32 - 1 = 83.16 / 63.32 - 1 = 0.313329...
    expected = (1 + 32 * ERROR) * 63 / (63 + 32 * ERROR) - 1
    assert dac.linearity(HAND)["dnl"][31] == pytest.approx(expected, rel=1e-9)


def test_largest_dnl_is_the_major_carry():
    found = dac.linearity(HAND)
    assert (found["worst"], found["dnl_lsb"]) == (31, found["dnl"][31])


# Monotonicity

def test_falling_step_reads_a_negative_least_step():
    found = dac.linearity(transfer_with({40: -1.2}))
    assert found["least_step_lsb"] == pytest.approx(-0.2, abs=1e-9)


def test_falling_step_fails_the_monotonic_row():
    floor = limit(ROWS, "dac_monotonic", "min")
    assert dac.linearity(transfer_with({40: -1.2}))["least_step_lsb"] < floor


def test_rising_steps_meet_the_monotonic_row():
    floor = limit(ROWS, "dac_monotonic", "min")
    assert dac.linearity(HAND)["least_step_lsb"] > floor


# Settling

@pytest.mark.parametrize("codes", [(0, 63), (63, 0)], ids=["rising", "falling"])
def test_full_scale_step_settles_in_the_hand_time(codes):
    times, current, levels = step_transient(codes, [TAU])
    reading = dac.settling(times, current, levels, dac.linearity(HAND)["lsb"])
    assert reading == pytest.approx(hand_settling(*codes, TAU), rel=0.02)


@pytest.mark.parametrize("taus", [(20e-9, 35e-9), (35e-9, 20e-9)], ids=["second_slower", "first_slower"])
def test_slowest_step_is_reported(taus):
    times, current, levels = step_transient((0, 63, 0), taus)
    reading = dac.settling(times, current, levels, dac.linearity(HAND)["lsb"])
    assert reading == pytest.approx(hand_settling(0, 63, max(taus)), rel=0.02)


def test_major_carry_settles_in_the_hand_time():
    # Offset the time points by half a grid point, so that none lies on the ramps' half point
    times, current, levels = step_transient((31, 32), [TAU], phase=0.5)
    reading = dac.settling(times, current, levels, dac.linearity(HAND)["lsb"])
    assert reading == pytest.approx(hand_settling(31, 32, TAU), rel=0.02)


def test_major_carry_sampled_at_its_half_point_settles_in_the_hand_time():
    times, current, levels = step_transient((31, 32), [TAU])
    reading = dac.settling(times, current, levels, dac.linearity(HAND)["lsb"])
    assert reading == pytest.approx(hand_settling(31, 32, TAU), rel=0.02)


def test_transient_without_a_code_step_gives_no_settling():
    times, current, levels = step_transient((31,), [])
    with pytest.raises(dac.FigureError, match="no code step"):
        dac.settling(times, current, levels, dac.linearity(HAND)["lsb"])


def test_dac_that_does_not_respond_gives_no_settling():
    times, current, levels = step_transient((0, 63), [TAU])
    with pytest.raises(dac.FigureError, match="within half an LSB"):
        dac.settling(times, [current[0]] * len(times), levels, dac.linearity(HAND)["lsb"])


def test_columns_of_unequal_length_give_no_settling():
    times, current, levels = step_transient((0, 63), [TAU])
    with pytest.raises(dac.FigureError, match="differ in length"):
        dac.settling(times, current[:-1], levels, dac.linearity(HAND)["lsb"])


# Figures from written tables

@pytest.fixture
def run_folder(tmp_path):
    write_run(tmp_path)
    return tmp_path


@pytest.mark.parametrize("name, expected", [("pedestal_ua", 4.0), ("full_scale_ua", 11.915)],
                         ids=["pedestal", "full_scale"])
def test_end_points_are_the_hand_currents(run_folder, name, expected):
    # I(63) = 4 uA + 0.125 uA * (63 + 32 * 0.01)
    assert dac.figures(run_folder)[name] == pytest.approx(expected, rel=1e-8)


def test_written_tables_report_the_major_carry(run_folder):
    assert dac.figures(run_folder)["dnl_step"] == "31 to 32"


def test_written_tables_give_the_hand_settling(run_folder):
    assert dac.figures(run_folder)["settle_ns"] == pytest.approx(hand_settling(0, 63, TAU) * 1e9, rel=0.02)


def test_main_prints_every_figure(run_folder, capsys):
    status = dac.main([str(run_folder)])
    names = re.findall(r"^(\w+) = \S+$", capsys.readouterr().out, re.M)
    assert (status, names) == (0, ["dnl_lsb", "least_step_lsb", "lsb_na", "pedestal_ua", "full_scale_ua",
                                   "settle_ns"])


def test_main_reads_the_folder_from_the_environment(run_folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    assert dac.main([]) == 0


def test_main_without_a_folder_exits_2(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dac.main([]) == 2


# Broken outputs

def codes_table(codes, currents):
    return lambda folder: write_run(folder, dc=dc_columns(currents, codes))


def case_table(name):
    def build(folder):
        write_run(folder)
        shutil.copy(CASES / name, folder / "dac_codes.txt")
    return build


def text_table(text):
    def build(folder):
        write_run(folder)
        (folder / "dac_codes.txt").write_text(text)
    return build


def without(name):
    def build(folder):
        write_run(folder)
        (folder / name).unlink()
    return build


def steps_without_step5(folder):
    columns = tran_columns()
    del columns["v(step5)"]
    write_run(folder, tran=columns)


CODES = list(range(STEPS + 1))
BROKEN = {
    "missing_code": (codes_table(CODES[:17] + CODES[18:], HAND[:17] + HAND[18:]), "codes 17 are missing"),
    "repeated_code": (codes_table(CODES + [17], HAND + [HAND[17]]), "code 17 appears twice"),
    "fractional_code": (codes_table(CODES[:17] + [17.5] + CODES[18:], HAND), r"code 17\.5 is no code"),
    "code_above_the_range": (codes_table(CODES[:-1] + [64], HAND), "code 64 is no code"),
    "code_below_the_range": (codes_table([-1] + CODES[1:], HAND), "code -1 is no code"),
    "nan_current": (case_table("codes_nan.txt"), "iout is nan"),
    "word_current": (case_table("codes_word.txt"), "iout is 'open', not a number"),
    "flat_transfer": (codes_table(CODES, [PEDESTAL] * len(CODES)), "no LSB"),
    "falling_transfer": (codes_table(CODES, HAND[::-1]), "no LSB"),
    "missing_current_column": (case_table("codes_no_current.txt"), "no column iout"),
    "missing_step_column": (steps_without_step5, r"no column v\(step5\)"),
    "short_row": (case_table("codes_short_row.txt"), "line 4 has 2 values for 3 columns"),
    "empty_table": (text_table(""), "is empty"),
    "header_only": (text_table(" v-sweep         code            iout           \n"), "holds no values"),
    "missing_dc_table": (without("dac_codes.txt"), "no table at .*dac_codes.txt"),
    "missing_transient_table": (without("dac_steps.txt"), "no table at .*dac_steps.txt"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_output_gives_no_figures(case, tmp_path):
    build, message = BROKEN[case]
    build(tmp_path)
    with pytest.raises(dac.FigureError, match=message):
        dac.figures(tmp_path)


@pytest.mark.parametrize("case", BROKEN)
def test_broken_output_exits_with_an_error(case, tmp_path):
    BROKEN[case][0](tmp_path)
    assert dac.main([str(tmp_path)]) == 1


# Real run at tt

def run_deck(folder, say, name, deck, schematic):
    """Run a deck at tt with the trim_dac schematic beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trim_dac.spice").write_text(schematic)
    lines = deck.splitlines()
    header = corner_lines("tt", VDD, TEMPERATURE) + [".include trim_dac.spice"]
    say(f"{name}: running ngspice in {folder}")
    run = ngspice(folder, f"{name}.sp", "\n".join(lines[:1] + header + lines[1:]) + "\n")
    say(f"{name}: exit {run.status} after {run.seconds:.1f} s")
    if run.status != 0:
        pytest.fail(f"{name} failed:\n{run.output[-2000:]}")
    return run


def post(folder, say):
    """The figures that benches/dac.py prints for a run's folder, run as the sign-off tool runs it."""
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    if result.returncode != 0:
        pytest.fail(f"benches/dac.py exited {result.returncode}:\n{result.stderr[-2000:]}")
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    say("dac figures: " + ", ".join(f"{name} {value:.6g}" for name, value in found.items()))
    return found


def fine_steps(deck):
    """The deck with its transient forced to steps of 1 ns at most."""
    lines = deck.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    if len(found) != 1:
        pytest.fail(f"the rendered bench has {len(found)} tran lines")
    words = lines[found[0]].split()
    lines[found[0]] = " ".join(words[:4] + ["1e-09"])
    return "\n".join(lines) + "\n"


def operating_deck(codes):
    """trim_dac with plain dc trim inputs, one operating point for each code."""
    lines = ["* trim_dac at fixed codes", "vss vss 0 0", "vdd vdd vss {vdd}", "ibias vdd ibias 1u"]
    lines += [f"vtrim{bit} trim{bit} vss 0" for bit in range(BITS)]
    lines += [f"vout out vss {OUTPUT}",
              "xdac " + " ".join(f"trim{bit}" for bit in range(BITS)) + " out ibias vdd vss trim_dac",
              ".control", "set numdgt=12"]
    for code in codes:
        lines += [f"alter vtrim{bit} dc={VDD * ((code >> bit) & 1)}" for bit in range(BITS)]
        lines += ["op", f"let iout_{code} = i(vout)", f"print iout_{code}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def schematic():
    return netlist.render(SCHEMATIC, SIZES)


@pytest.fixture(scope="module")
def bench_run(schematic, tmp_path_factory, say):
    folder = tmp_path_factory.mktemp("dac_bench")
    run_deck(folder, say, "dac", netlist.render(BENCH), schematic)
    return folder, post(folder, say)


@pytest.fixture(scope="module")
def fine_run(schematic, tmp_path_factory, say):
    folder = tmp_path_factory.mktemp("dac_fine")
    run_deck(folder, say, "dac_fine", fine_steps(netlist.render(BENCH)), schematic)
    return folder, post(folder, say)


@pytest.fixture(scope="module")
def points(schematic, tmp_path_factory, say):
    """Output current at codes 0, 31, 32 and 63 from operating points, with the LSB and the carry's DNL."""
    codes = [0, 31, 32, 63]
    run = run_deck(tmp_path_factory.mktemp("dac_op"), say, "dac_op", operating_deck(codes), schematic)
    missing = [code for code in codes if f"iout_{code}" not in run.figures]
    if missing:
        pytest.fail(f"the operating points print no current for codes {missing}:\n{run.output[-2000:]}")
    current = {code: run.figures[f"iout_{code}"] for code in codes}
    lsb = (current[63] - current[0]) / STEPS
    found = {"pedestal_ua": current[0] * 1e6, "full_scale_ua": current[63] * 1e6, "lsb_na": lsb * 1e9,
             "carry_dnl": (current[32] - current[31]) / lsb - 1}
    say("operating points: " + ", ".join(f"{name} {value:.6g}" for name, value in found.items()))
    return found


@pytest.mark.parametrize("name", ["dac_codes.txt", "dac_steps.txt"])
def test_table_writer_matches_ngspice(bench_run, name):
    path = bench_run[0] / name
    columns = dac.read_table(path, path.read_text().split("\n", 1)[0].split())
    assert table_text(columns) == path.read_text()


@pytest.mark.parametrize("name", ["pedestal_ua", "full_scale_ua", "lsb_na"])
def test_end_points_match_the_operating_points(bench_run, points, name):
    assert bench_run[1][name] == pytest.approx(points[name], rel=1e-4)


def test_major_carry_dnl_matches_the_operating_points(bench_run, points, say):
    table = dac.read_table(bench_run[0] / "dac_codes.txt", ["code", "iout"])
    carry = dac.linearity(dac.transfer(table["code"], table["iout"]))["dnl"][31]
    say(f"DNL of the step 31 to 32: {carry:.6g} LSB from the sweep, {points['carry_dnl']:.6g} LSB from op")
    assert carry == pytest.approx(points["carry_dnl"], abs=0.005)


def test_settling_matches_a_run_at_one_nanosecond_steps(bench_run, fine_run, say):
    say(f"settle_ns {bench_run[1]['settle_ns']:.4g} in the bench, {fine_run[1]['settle_ns']:.4g} at 1 ns steps")
    assert bench_run[1]["settle_ns"] == pytest.approx(fine_run[1]["settle_ns"], rel=0.2)
