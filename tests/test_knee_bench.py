"""The knee study's deck and its figures"""

import importlib.util
import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

from lufoc import netlist
from test_amp_bench import DEFAULTS, MODEL
from test_opamp_bench import ROOT, corner_lines, limit, ngspice

BENCH = ROOT / "benches" / "knee.sp.j2"
AMP = ROOT / "benches" / "amp.sp.j2"
SCRIPT = ROOT / "benches" / "knee.py"
CASES = pathlib.Path(__file__).parent / "cases" / "knee_bench"


def load_script():
    specification = importlib.util.spec_from_file_location("knee_figures", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


knee = load_script()

# synthetic amplifier: gain, clipped at its own level on each side
GRID = 1e-6
STEP = 0.1e-3
SPAN = 12e-3
HOLD = 60e-6
REST = 100e-6
GAIN = 400.0
CLIP_HIGH = 2.6       # knee at +6.5 mV
CLIP_LOW = 2.4        # knee at -6.0 mV
RATE = 10.0           # V/s, 10 mV/ms


def static(level, notches=()):
    """The settled output of the synthetic amplifier, less each (level, depth) notch."""
    value = min(max(GAIN * level, -CLIP_LOW), CLIP_HIGH)
    # A notch takes one level of a staircase in steps of 5 uV or more
    for where, depth in notches:
        if abs(level - where) < 2e-6:
            value -= depth
    return value


def schedule(ramps=((RATE, 1), (RATE, -1))):
    """The deck's input as (time, level) corners: a staircase up and back, then each (rate, sign) ramp."""
    corners = [(0.0, 0.0), (20e-6, 0.0)]

    def move(level, duration):
        corners.append((corners[-1][0] + duration, level))

    def stay(duration):
        corners.append((corners[-1][0] + duration, corners[-1][1]))

    move(-SPAN, 0.5e-6)
    stay(REST)
    count = round(2 * SPAN / STEP)
    for index in range(1, count + 1):
        move(-SPAN + index * STEP, 0.5e-6)
        stay(HOLD)
    for index in range(1, count + 1):
        move(SPAN - index * STEP, 0.5e-6)
        stay(HOLD)
    stay(REST)
    for rate, sign in ramps:
        if sign * corners[-1][1] > 0:
            move(-corners[-1][1], 0.5e-6)
            stay(REST)
        move(sign * SPAN, 2 * SPAN / rate)
        stay(REST)
    return corners


def transient(corners, notches=(), bumps=(), drifts=()):
    """Time, input and output on the grid.

    Each bump (time, height, width) is a triangle added to the output, and each drift
    (level, slope) a ramp of the output over the last SETTLE_WINDOW of that level's holds.
    """
    times, inputs, outputs = [], [], []
    segment = 0
    for index in range(round(corners[-1][0] / GRID) + 1):
        time = index * GRID
        while segment < len(corners) - 2 and time > corners[segment + 1][0]:
            segment += 1
        (start, before), (end, after) = corners[segment], corners[segment + 1]
        level = before + (after - before) * (time - start) / (end - start)
        value = static(level, notches)
        for centre, height, width in bumps:
            value += height * max(0.0, 1 - abs(time - centre) / width)
        if before == after:
            for where, slope in drifts:
                if abs(level - where) < STEP / 2:
                    value += slope * max(0.0, time - (end - knee.SETTLE_WINDOW))
        times.append(time)
        inputs.append(level)
        outputs.append(value)
    return {"time": times, "v(input)": inputs, "vod": outputs}


def ramp_time(corners, sign, level):
    """The time point nearest to where the ramp of the given sign passes the level."""
    for (start, before), (end, after) in zip(corners, corners[1:]):
        ramp = (after - before) * sign > 0 and end - start > knee.SHORTEST_RAMP
        if ramp and min(before, after) <= level <= max(before, after):
            return round((start + (level - before) * (end - start) / (after - before)) / GRID) * GRID
    raise AssertionError(f"no ramp passes {level}")


def table_text(columns):
    """A table as wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = [" " + " ".join(f"{name:<15}" for name in columns)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns.values())]
    return "\n".join(lines) + "\n"


def write_run(folder, columns):
    path = pathlib.Path(folder) / knee.TABLE
    path.write_text(table_text(columns))
    return path


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("knee_plain")
    write_run(folder, transient(schedule()))
    return knee.figures(folder, say=lambda message: None)


# Staircases of the synthetic amplifier

def test_small_signal_gain_is_the_gain(plain):
    assert plain["steps_100_up_gain_vv"] == pytest.approx(GAIN, rel=1e-6)
    assert plain["steps_100_down_gain_vv"] == pytest.approx(GAIN, rel=1e-6)


def test_knee_of_each_side_is_its_clip_over_the_gain(plain):
    assert plain["steps_100_up_knee_mv"] == pytest.approx(CLIP_HIGH / GAIN * 1e3, abs=1e-6)
    assert plain["steps_100_down_knee_mv"] == pytest.approx(-CLIP_LOW / GAIN * 1e3, abs=1e-6)


def test_clipped_staircase_has_no_fall_and_no_dip(plain):
    for name in ["steps_100_up_fall_mv", "steps_100_down_fall_mv", "steps_100_up_dip_mv", "steps_100_down_dip_mv"]:
        assert plain[name] == pytest.approx(0.0, abs=1e-9)
    assert "steps_100_up_fall_at_mv" not in plain
    assert "steps_100_down_fall_at_mv" not in plain


def test_levels_at_rest_have_no_drift(plain):
    assert plain["steps_100_up_settle_uv"] == pytest.approx(0.0, abs=1e-6)
    assert plain["steps_100_down_settle_uv"] == pytest.approx(0.0, abs=1e-6)


def test_ramp_without_a_bump_has_no_dip(plain):
    for name in ["up", "down"]:
        for half in ["enter", "leave"]:
            assert plain[f"ramp_10_{name}_{half}_dip_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign, name", [(1, "up"), (-1, "down")])
@pytest.mark.parametrize("past", [pytest.param(False, id="inside"), pytest.param(True, id="past")])
def test_notch_is_read_as_a_fall_against_the_row(sign, name, past, tmp_path):
    # A notch toward zero in a saturated level is a fall from the level before it
    ceiling = limit("amp_fold", "max")
    depth = (ceiling + (0.02 if past else -0.02)) * 1e-3
    where = sign * 9e-3
    write_run(tmp_path, transient(schedule(), notches=[(where, sign * depth)]))
    found = knee.figures(tmp_path, say=lambda message: None)
    assert found[f"steps_100_{name}_fall_mv"] == pytest.approx(depth * 1e3, abs=1e-6)
    assert found[f"steps_100_{name}_fall_at_mv"] == pytest.approx(where * 1e3, abs=1e-6)
    assert (found[f"steps_100_{name}_fall_mv"] > ceiling) == past


@pytest.mark.parametrize("depths", [(0.3e-3, 0.7e-3), (0.7e-3, 0.3e-3)], ids=["deeper_last", "deeper_first"])
def test_largest_of_two_falls_is_read(depths, tmp_path):
    notches = [(8e-3, depths[0]), (10e-3, depths[1])]
    write_run(tmp_path, transient(schedule(), notches=notches))
    found = knee.figures(tmp_path, say=lambda message: None)
    deeper = max(zip(depths, (8e-3, 10e-3)))
    assert found["steps_100_up_fall_mv"] == pytest.approx(deeper[0] * 1e3, abs=1e-6)
    assert found["steps_100_up_fall_at_mv"] == pytest.approx(deeper[1] * 1e3, abs=1e-6)


@pytest.mark.parametrize("slopes", [(0.5, 2.0), (2.0, 0.5)], ids=["larger_last", "larger_first"])
def test_largest_drift_of_the_levels_is_read(slopes, tmp_path):
    drifts = [(3e-3, slopes[0]), (-4e-3, slopes[1])]
    write_run(tmp_path, transient(schedule(), drifts=drifts))
    found = knee.figures(tmp_path, say=lambda message: None)
    # The hold ends up to one grid step after its last time point
    settle = max(found["steps_100_up_settle_uv"], found["steps_100_down_settle_uv"])
    assert settle == pytest.approx(max(slopes) * knee.SETTLE_WINDOW * 1e6,
                                                     abs=max(slopes) * GRID * 1e6)


# Ramps of the synthetic amplifier

@pytest.mark.parametrize("sign, name", [(1, "up"), (-1, "down")])
@pytest.mark.parametrize("half", ["enter", "leave"])
def test_overshoot_past_a_knee_is_the_dip_of_its_half(sign, name, half, tmp_path):
    # The ramp enters saturation on its own side of zero and leaves it on the other
    corners = schedule()
    level = (1 if half == "enter" else -1) * sign * 7.5e-3
    height = 2e-3
    write_run(tmp_path, transient(corners, bumps=[(ramp_time(corners, sign, level), sign * height, 20e-6)]))
    found = knee.figures(tmp_path, say=lambda message: None)
    other = "leave" if half == "enter" else "enter"
    assert found[f"ramp_10_{name}_{half}_dip_mv"] == pytest.approx(height * 1e3, rel=1e-3)
    assert found[f"ramp_10_{name}_{other}_dip_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found[f"ramp_10_{name}_{half}_peak_at_mv"] == pytest.approx(level * 1e3, abs=0.011)
    assert found[f"ramp_10_{name}_{half}_dip_at_mv"] == pytest.approx((level + sign * 20e-6 * RATE) * 1e3,
                                                                       abs=0.011)


@pytest.mark.parametrize("heights", [(1e-3, 3e-3), (3e-3, 1e-3)], ids=["larger_last", "larger_first"])
def test_largest_of_two_dips_along_a_ramp_is_read(heights, tmp_path):
    corners = schedule()
    levels = (8e-3, 10e-3)
    bumps = [(ramp_time(corners, 1, level), height, 20e-6) for level, height in zip(levels, heights)]
    write_run(tmp_path, transient(corners, bumps=bumps))
    found = knee.figures(tmp_path, say=lambda message: None)
    deeper = max(zip(heights, levels))
    assert found["ramp_10_up_enter_dip_mv"] == pytest.approx(deeper[0] * 1e3, rel=1e-3)
    assert found["ramp_10_up_enter_peak_at_mv"] == pytest.approx(deeper[1] * 1e3, abs=0.011)


def test_ramp_on_one_side_of_zero_has_one_half(tmp_path):
    corners = schedule(ramps=((RATE, 1), (RATE, -1)))
    corners += [(corners[-1][0] + 0.5e-6, 5.5e-3), (corners[-1][0] + 100.5e-6, 5.5e-3)]
    corners += [(corners[-1][0] + 3e-3, 8.5e-3), (corners[-1][0] + 3.1e-3, 8.5e-3)]
    write_run(tmp_path, transient(corners))
    found = knee.figures(tmp_path, say=lambda message: None)
    assert found["ramp_1_up_enter_dip_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["ramp_1_up_enter_peak_at_mv"] == pytest.approx(5.5, abs=0.011)
    assert not any(name.startswith("ramp_1_up_leave") for name in found)


def test_each_rate_is_named_by_its_rate(tmp_path):
    write_run(tmp_path, transient(schedule(ramps=((5.0, 1), (20.0, -1)))))
    found = knee.figures(tmp_path, say=lambda message: None)
    assert "ramp_5_up_enter_dip_mv" in found
    assert "ramp_20_down_enter_dip_mv" in found


def test_fine_staircase_off_zero_has_its_own_figures_and_no_knee(tmp_path):
    # Steps of 5 uV from 6.8 mV to 7.2 mV, with a notch of 0.2 mV toward zero at 7 mV
    corners = schedule()
    corners += [(corners[-1][0] + 0.5e-6, 6.8e-3), (corners[-1][0] + 300.5e-6, 6.8e-3)]
    for index in range(1, 81):
        level = 6.8e-3 + index * 5e-6
        corners += [(corners[-1][0] + 0.5e-6, level), (corners[-1][0] + 300.5e-6, level)]
    notch = [(7.0e-3, 0.2e-3)]
    write_run(tmp_path, transient(corners, notches=notch))
    found = knee.figures(tmp_path, say=lambda message: None)
    assert found["steps_5_up_fall_mv"] == pytest.approx(0.2, abs=1e-6)
    assert found["steps_5_up_fall_at_mv"] == pytest.approx(7.0, abs=1e-6)
    assert found["steps_5_up_settle_uv"] == pytest.approx(0.0, abs=1e-6)
    assert "steps_5_up_knee_mv" not in found
    assert "steps_100_up_knee_mv" in found


# Broken tables

def columns_without(name):
    columns = transient(schedule())
    del columns[name]
    return columns


def columns_with(name, row, value):
    columns = transient(schedule())
    columns[name][row] = value
    return columns


def linear_columns():
    # A gain that never falls: no knee
    columns = transient(schedule())
    columns["vod"] = [GAIN * level for level in columns["v(input)"]]
    return columns


def staircase_only():
    corners = schedule(ramps=())
    return transient(corners)


def ramps_only():
    corners = [(0.0, 0.0), (20e-6, 0.0), (20.5e-6, -SPAN), (120.5e-6, -SPAN), (2520.5e-6, SPAN)]
    return transient(corners)


def far_staircase():
    # One staircase from 3 mV to 12 mV, which never comes within 1 mV of zero
    corners = [(0.0, 3e-3)]
    for index in range(1, 91):
        corners += [(corners[-1][0] + 0.5e-6, 3e-3 + index * STEP), (corners[-1][0] + 0.5e-6 + HOLD, 3e-3 + index * STEP)]
    corners += [(corners[-1][0] + 2e-3, -SPAN + 3e-3)]
    return transient(corners)


def two_staircases_up():
    corners = schedule()
    for level in [0.5e-3, 0.6e-3, 0.7e-3, 0.8e-3]:
        corners += [(corners[-1][0] + 0.5e-6, level), (corners[-1][0] + 60.5e-6, level)]
    return transient(corners)


def twice_up():
    columns = transient(schedule(ramps=((RATE, 1), (RATE, -1), (RATE, 1))))
    return columns


BROKEN = {
    "missing_output": (lambda: columns_without("vod"), "no column vod"),
    "missing_input": (lambda: columns_without("v(input)"), r"no column v\(input\)"),
    "nan_output": (lambda: columns_with("vod", 500, math.nan), "vod is nan"),
    "time_standing_still": (lambda: columns_with("time", 500, 499 * GRID), "do not rise"),
    "no_knee": (linear_columns, "no knee"),
    "no_ramp": (staircase_only, "no ramp"),
    "no_staircase": (ramps_only, "no staircase"),
    "no_level_near_zero": (far_staircase, "no small-signal gain"),
    "two_ramps_one_way": (twice_up, "two ramps go up"),
    "two_staircases_one_way": (two_staircases_up, "two staircases go up in steps of 100 uV"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_table_gives_no_figures(case, tmp_path):
    build, message = BROKEN[case]
    write_run(tmp_path, build())
    with pytest.raises(knee.FigureError, match=message):
        knee.figures(tmp_path, say=lambda message: None)


@pytest.mark.parametrize("case", BROKEN)
def test_broken_table_exits_with_an_error(case, tmp_path):
    write_run(tmp_path, BROKEN[case][0]())
    assert knee.main([str(tmp_path)]) == 1


def test_garbled_line_gives_no_figures(tmp_path):
    path = write_run(tmp_path, transient(schedule()))
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(knee.FigureError, match="line 301"):
        knee.figures(tmp_path, say=lambda message: None)


def test_missing_table_gives_no_figures(tmp_path):
    with pytest.raises(knee.FigureError, match="no table at"):
        knee.figures(tmp_path, say=lambda message: None)
    assert knee.main([str(tmp_path)]) == 1


def test_main_without_a_folder_exits_2(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert knee.main([]) == 2


# The deck itself

def circuit(text):
    """The deck's lines from the common mode's parameter to the control block, less the input source."""
    lines = text.splitlines()
    body = lines[lines.index(".param vcm=1.65"):lines.index(".control")]
    return [line for line in body if not line.startswith(("vin ", "+ "))]


def test_deck_holds_the_amp_testbench_circuit():
    assert circuit(netlist.render(BENCH)) == circuit(netlist.render(AMP))


# The model without the bends of stage 1, so that it clips at exactly clip / (g1 g2)
MODEL_PARAMETERS = {**DEFAULTS, "bend_p_high": 0.0, "bend_p_low": 0.0, "bend_n_high": 0.0, "bend_n_low": 0.0}


@pytest.fixture(scope="module")
def model_run(tmp_path_factory, say):
    """The deck on the amp testbench's behavioural model at tt, and the printed figures."""
    folder = tmp_path_factory.mktemp("knee_model")
    lines = netlist.render(BENCH).splitlines()
    corner = [line for line in corner_lines("tt", 3.3, 27.0) if not line.startswith(".lib ")]
    header = corner + [".param " + " ".join(f"{name}={value:.12g}" for name, value in MODEL_PARAMETERS.items()),
                       f".include {MODEL}"]
    say(f"knee.sp.j2: running on {MODEL.name} in {folder}")
    run = ngspice(folder, "run.sp", "\n".join(lines[:1] + header + lines[1:]) + "\n")
    say(f"knee.sp.j2: exit {run.status} after {run.seconds:.1f} s")
    if run.status != 0:
        pytest.fail(f"the deck failed:\n{run.output[-2000:]}")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    if result.returncode != 0:
        pytest.fail(f"benches/knee.py exited {result.returncode}:\n{result.stderr[-2000:]}")
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    say("knee figures: " + ", ".join(f"{name} {value:.6g}" for name, value in found.items()))
    return found


def test_model_knee_is_its_clip_over_the_gain(model_run):
    knee_mv = DEFAULTS["clip"] / (DEFAULTS["g1"] * DEFAULTS["g2"]) * 1e3
    assert model_run["steps_100_up_knee_mv"] == pytest.approx(knee_mv, abs=1e-6)
    assert model_run["steps_100_down_knee_mv"] == pytest.approx(-knee_mv, abs=1e-6)


def test_model_fold_is_the_larger_fall_of_a_step(model_run):
    # Beyond 11 mV the model turns back by fold_low and fold_high millivolts for each millivolt
    expected = max(DEFAULTS["fold_low"], DEFAULTS["fold_high"]) * 0.1
    assert model_run["steps_100_up_fall_mv"] == pytest.approx(expected, abs=1e-4)
    assert model_run["steps_100_down_fall_mv"] == pytest.approx(expected, abs=1e-4)


def test_model_levels_have_settled(model_run):
    assert model_run["steps_100_up_settle_uv"] < 1.0
    assert model_run["steps_100_down_settle_uv"] < 1.0
    assert model_run["steps_5_up_settle_uv"] < 1.0


# Each ramp leaves the fold of one side and enters that of the other. The output lags the
# input by the two poles, and the ramp is read up to two time points short of its end,
# about 3 us in all.
FOLDS = {("up", "leave"): "fold_low", ("up", "enter"): "fold_high",
         ("down", "leave"): "fold_high", ("down", "enter"): "fold_low"}


@pytest.mark.parametrize("rate", [5, 10, 20])
@pytest.mark.parametrize("name, half", FOLDS)
def test_model_ramp_dip_is_the_fold_over_the_last_millivolt(model_run, rate, name, half):
    fold = DEFAULTS[FOLDS[name, half]]
    expected = fold * (12 - DEFAULTS["fold_from"] * 1e3)
    assert model_run[f"ramp_{rate}_{name}_{half}_dip_mv"] == pytest.approx(expected, abs=fold * rate * 3e-6 * 1e3)


@pytest.mark.parametrize("name", ["ramp_1_up_enter", "ramp_1_down_enter", "ramp_0p1_up_enter"])
def test_model_slow_ramp_through_the_knee_has_no_dip(model_run, name):
    assert model_run[f"{name}_dip_mv"] == pytest.approx(0.0, abs=1e-6)


def test_model_fine_staircase_in_the_clip_has_no_fall(model_run):
    assert model_run["steps_5_up_fall_mv"] == pytest.approx(0.0, abs=1e-6)
