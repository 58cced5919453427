"""The opamp testbench against a two-pole model"""

import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import time
import tomllib

import numpy
import pytest

from lufoc import kit, netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases" / "opamp_bench"
BENCH = ROOT / "benches" / "opamp.sp.j2"
MODEL = CASES / "two_pole.spice"
ROWS = ROOT / "signoff" / "rows.toml"

# two-pole model
A0 = 1e4
P1 = 1e3
P2 = 4e6
VOS = 0.5e-3
CIN = 0.2e-12
DEFAULTS = {"a0": A0, "p1": P1, "p2": P2, "vos": VOS, "cin": CIN, "rn": 1.0, "clip_high": 3.0, "clip_low": 0.3}

# conditions of the model runs
VDD = 3.3
TEMPERATURE = 27.0
VCM = 1.65

# bench and kit
I0 = 0.75e-6
MIM_DENSITY = 2e-15
MIM_GROWTH = 0.15
BOLTZMANN = 1.380649e-23
NOISE_BAND = (10.0, 10e3)


@dataclasses.dataclass
class Run:
    status: int
    output: str
    figures: dict
    seconds: float


def ngspice(folder, name, text):
    """Run one deck in ngspice as the sign-off tool runs it, one thread."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))

    # Keep stderr too, where ngspice reports a netlist that it cannot read
    return Run(result.returncode, result.stdout + result.stderr, figures, time.monotonic() - start)


def corner_lines(process, vdd, temperature):
    return [f".lib {kit.spice_library()} {process}", f".param vdd={vdd}", f".temp {temperature}",
            ".option gmin=1e-15"]


def run_bench(folder, say, bench=BENCH, model=MODEL, **changes):
    """Render a bench, run it at tt on the model, and return the run."""
    parameters = {**DEFAULTS, **changes}
    lines = netlist.render(bench).splitlines()
    header = corner_lines("tt", VDD, TEMPERATURE) + [
        ".param " + " ".join(f"{name}={value:.12g}" for name, value in parameters.items()),
        f".include {model}",
    ]
    shown = ", ".join(f"{name}={value:.6g}" for name, value in changes.items()) or "defaults"
    say(f"{bench.name}: running on {model.name} ({shown}) in {folder}")
    run = ngspice(folder, "run.sp", "\n".join(lines[:1] + header + lines[1:]) + "\n")
    say(f"{bench.name}: exit {run.status} after {run.seconds:.1f} s")
    return run


def card(deck, name):
    """The nets, model and parameters of one element card of a rendered deck."""
    for line in deck.splitlines():
        words = line.split()
        if words and words[0] == name:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            others = [word for word in words[1:] if "=" not in word]
            return others[:-1], others[-1], values
    pytest.fail(f"the rendered deck has no element {name}")


def resistances(folder, say, process, vdd, temperature, vcm_values, resistors):
    """Resistance of each kit resistor (name: model, length) with I0 through it and its far end at each vcm."""
    lines = ["* stage-1 resistors", *corner_lines(process, vdd, temperature), "vss vss 0 0"]
    names = []
    for index, vcm in enumerate(vcm_values):
        for name, (model, length) in resistors.items():
            tag = f"{name}_{index}"
            lines += [f"vfar_{tag} far_{tag} vss {vcm}",
                      f"x{tag} near_{tag} far_{tag} vss {model} l={length}",
                      f"idrive_{tag} vss near_{tag} {I0}"]
            names.append(tag)
    lines += [".control", "op"]
    lines += [f"let r_{tag} = (v(near_{tag}) - v(far_{tag})) / {I0}" for tag in names]
    lines += ["print " + " ".join(f"r_{tag}" for tag in names), ".endc", ".end"]
    say(f"resistors at {process}, {vdd} V, {temperature} C: running in {folder}")
    run = ngspice(folder, "resistors.sp", "\n".join(lines) + "\n")
    if run.status != 0 or any(f"r_{tag}" not in run.figures for tag in names):
        pytest.fail(f"the resistor operating point failed:\n{run.output[-2000:]}")
    return {(name, vcm): run.figures[f"r_{name}_{index}"]
            for index, vcm in enumerate(vcm_values) for name in resistors}


def limit(name, bound):
    rows = tomllib.loads(ROWS.read_text())
    for row in rows.get("spec", []):
        if row.get("name") == name:
            if bound not in row:
                pytest.fail(f"row {name} of {ROWS} has no {bound}")
            return row[bound]
    pytest.fail(f"{ROWS} has no row {name}")


def staircase_end(deck, side):
    """The input level of the last step of a swing copy, from its PWL source."""
    lines = deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(f"vin_{side} ")]
    if len(starts) != 1:
        pytest.fail(f"the rendered deck has {len(starts)} sources vin_{side}")
    words = []
    for line in lines[starts[0] + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].replace(")", " ").split()
    if not words or len(words) % 2:
        pytest.fail(f"unparsed staircase of vin_{side}")
    return abs(float(words[-1]))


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


def loop_resistances(deck, tag, folder, say):
    """R_F and R_G/2 of one copy of a rendered deck, from the kit at tt."""
    _, rf_model, rf = card(deck, f"xrf_{tag}")
    _, rg_model, rg = card(deck, f"xrg_{tag}")
    return resistances(folder, say, "tt", VDD, TEMPERATURE, [VCM], {"rf": (rf_model, rf["l"]), "rg": (rg_model, rg["l"])})


def model(frequency):
    s = 2j * math.pi * frequency
    return A0 / ((1 + s / (2 * math.pi * P1)) * (1 + s / (2 * math.pi * P2)))


@pytest.fixture(scope="module")
def deck():
    return netlist.render(BENCH)


@pytest.fixture(scope="module")
def load(deck, tmp_path_factory, say):
    """R_F and R_G/2 at tt from the kit, and the feedback capacitor from its size in the deck."""
    _, cf_model, cf = card(deck, "xcf_loop")
    assert cf_model == "sky130_fd_pr__cap_mim_m3_1"
    found = loop_resistances(deck, "loop", tmp_path_factory.mktemp("resistors"), say)
    capacitance = MIM_DENSITY * (float(cf["w"]) + MIM_GROWTH) * (float(cf["l"]) + MIM_GROWTH)
    say(f"R_F {found['rf', VCM]:.1f} Ohm, R_G/2 {found['rg', VCM]:.1f} Ohm, C_F {capacitance * 1e15:.1f} fF")
    return {"rf": found["rf", VCM], "rg": found["rg", VCM], "cf": capacitance}


def feedback(load, frequency):
    return load["rf"] / (1 + 2j * math.pi * frequency * load["rf"] * load["cf"])


@pytest.fixture(scope="module")
def figures(tmp_path_factory, say):
    run = run_bench(tmp_path_factory.mktemp("opamp_bench"), say)
    assert run.status == 0, run.output[-2000:]
    return run.figures


def test_gain_is_the_model_dc_gain(figures):
    assert figures["gain_db"] == pytest.approx(20 * math.log10(A0), abs=0.1)


def test_gain_of_twenty_phase_margin_matches_two_poles(figures, load):
    # The input capacitance draws its current through the injection source, from fb
    def loop(f):
        s = 2j * math.pi * f
        return (model(f) / feedback(load, f) + s * CIN) / (1 / feedback(load, f) + 1 / load["rg"])
    frequency = crossing(loop)
    expected = 180 + math.degrees(numpy.angle(loop(frequency)))
    assert figures["pm_deg"] == pytest.approx(expected, abs=1.0)


def test_closed_loop_bandwidth_matches_two_poles(figures, load):
    def closed(f):
        s = 2j * math.pi * f
        beta = (1 / feedback(load, f)) / (1 / feedback(load, f) + 1 / load["rg"] + s * CIN)
        return abs(model(f) / (1 + model(f) * beta))
    target = closed(1e-3) / math.sqrt(2)
    frequency = crossing(lambda f: closed(f) / target)
    assert figures["bw_khz"] == pytest.approx(frequency / 1e3, rel=0.02)


def test_follower_phase_margin_matches_two_poles(figures, load):
    def loop(f):
        return model(f) / (1 + 2j * math.pi * f * feedback(load, f) * CIN)
    frequency = crossing(loop)
    expected = 180 + math.degrees(numpy.angle(loop(frequency)))
    assert figures["unity_mhz"] == pytest.approx(frequency / 1e6, rel=0.02)
    assert figures["pm_unity_deg"] == pytest.approx(expected, abs=1.0)


def test_offset_is_the_model_offset_less_the_loop_error(figures):
    assert figures["vos_mv"] == pytest.approx(VOS * (1 - 20 / A0) * 1e3, rel=0.01)


def test_supply_current_is_the_bias_current(figures):
    assert figures["idd_ua"] == pytest.approx(1.0, rel=0.01)


def test_swing_copies_sit_one_drop_above_the_common_mode(figures, load):
    expected = VCM + figures["rise_gain"] * VOS + I0 * load["rf"]
    assert figures["rise_out_v"] == pytest.approx(expected, abs=1e-3)
    assert figures["fall_out_v"] == pytest.approx(expected, abs=1e-3)


# Operating point at the rails

def rail_offset(figures, rail, margin):
    """The offset that puts the highest (or lowest) output margin volts inside the rail."""
    gain = figures["rise_gain"]
    if rail == "upper":
        return VOS + (VDD - margin - figures["rise_out_v"]) / gain
    return (margin - VCM) / gain


# Clip levels that hold every copy's operating point and keep both sweeps within reach
RAIL_CLIPS = {"upper": {"clip_low": 1.0, "clip_high": VDD + 0.2},
              "lower": {"clip_low": -0.2, "clip_high": 2.3}}


@pytest.mark.parametrize("rail", ["upper", "lower"])
def test_output_just_inside_the_rail_is_measured(figures, rail, tmp_path, say):
    # The swing copies sit highest, the gain-of-20 loops lowest, 25 mV inside the rail
    run = run_bench(tmp_path, say, vos=rail_offset(figures, rail, 0.025), **RAIL_CLIPS[rail])
    assert run.status == 0, run.output[-2000:]
    assert "gain_db" in run.figures


@pytest.mark.parametrize("rail", ["upper", "lower"])
def test_output_just_past_the_rail_fails(figures, rail, tmp_path, say):
    run = run_bench(tmp_path, say, vos=rail_offset(figures, rail, -0.025), **RAIL_CLIPS[rail])
    assert run.status != 0
    assert "outside the rails" in run.output
    assert "gain_db" not in run.figures


# Models that are missing or unreadable

def test_missing_op_amp_fails(tmp_path, say):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no op-amp\n")
    run = run_bench(tmp_path, say, model=empty)
    assert run.status != 0
    assert re.search(r"^Error: unknown subckt: x\w+( \w+)* ia_opamp$", run.output, re.M), run.output[-2000:]
    assert not run.figures


def test_missing_model_file_fails(tmp_path, say):
    run = run_bench(tmp_path, say, model=tmp_path / "absent.spice")
    assert run.status != 0
    assert "Could not find include file" in run.output
    assert not run.figures


def test_truncated_model_fails(tmp_path, say):
    run = run_bench(tmp_path, say, model=CASES / "truncated.spice")
    assert run.status != 0
    assert not run.figures


# Input noise

def hand_noise(load, rn):
    """Input noise of the model's rn and the bench's R_F || R_G/2 over the band, in uV rms."""
    kelvin = TEMPERATURE + 273.15
    parallel = load["rf"] * load["rg"] / (load["rf"] + load["rg"])
    return math.sqrt(4 * BOLTZMANN * kelvin * (rn + parallel) * (NOISE_BAND[1] - NOISE_BAND[0])) * 1e6


def noise_resistor(load, total_uv):
    """The rn whose hand noise is total_uv."""
    kelvin = TEMPERATURE + 273.15
    parallel = load["rf"] * load["rg"] / (load["rf"] + load["rg"])
    return (total_uv * 1e-6) ** 2 / (4 * BOLTZMANN * kelvin * (NOISE_BAND[1] - NOISE_BAND[0])) - parallel


LOAD_NOISE_MISSING = ("the kit's res_xhigh_po body is a resistor whose value depends on its own voltage, which "
                      "ngspice models as a noiseless behavioural source, so noise_uv lacks the 4kT(R_F || R_G/2) "
                      "of the stage-1 load")


@pytest.mark.parametrize("rn", [
    pytest.param(1e6, id="rn_1meg"),
    pytest.param(40e3, id="rn_40k", marks=pytest.mark.xfail(strict=True, reason=LOAD_NOISE_MISSING)),
])
def test_noise_is_the_hand_calculation(load, rn, tmp_path, say):
    # At 1 MOhm the load is 1 % of the noise power, at 40 kOhm 19 %
    run = run_bench(tmp_path, say, rn=rn)
    assert run.status == 0, run.output[-2000:]
    expected = hand_noise(load, rn)
    say(f"noise_uv {run.figures['noise_uv']:.4f}, by hand {expected:.4f} uV at {TEMPERATURE + 273.15} K")
    assert run.figures["noise_uv"] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("side", [
    pytest.param(-0.01, id="inside"),
    pytest.param(0.01, id="outside", marks=pytest.mark.xfail(strict=True, reason=LOAD_NOISE_MISSING)),
])
def test_noise_crosses_its_limit_with_the_hand_calculation(load, side, tmp_path, say):
    ceiling = limit("opamp_noise", "max")
    total = ceiling * (1 + side)
    run = run_bench(tmp_path, say, rn=noise_resistor(load, total))
    assert run.status == 0, run.output[-2000:]
    say(f"noise_uv {run.figures['noise_uv']:.4f} uV for {total:.4f} uV by hand, limit {ceiling} uV")
    assert (run.figures["noise_uv"] > ceiling) == (side > 0)


# Linear range
# The loop and follower copies sit about I0 R_F below the swing copies. A lower clip
# closer than that to the swing copies' operating point holds those copies too, so the
# fall side is clipped 200 mV out or more, and only the rise is clipped near the limit.

def assert_error(run, side, message):
    assert run.status != 0
    assert re.search(message, run.output), run.output[-2000:]
    for name in (f"{side}_mv", "swing_mv"):
        assert name not in run.figures


@pytest.fixture(scope="module")
def clipped(figures, tmp_path_factory, say):
    """Runs with the rise clipped nearer its operating point than the fall, and the reverse."""
    runs = {}
    for smaller, (rise, fall) in {"rise": (0.150, 0.250), "fall": (0.250, 0.200)}.items():
        run = run_bench(tmp_path_factory.mktemp(f"{smaller}_smaller"), say,
                        clip_high=figures["rise_out_v"] + rise, clip_low=figures["fall_out_v"] - fall)
        assert run.status == 0, run.output[-2000:]
        runs[smaller] = (run.figures, rise * 1e3, fall * 1e3)
    return runs


@pytest.mark.parametrize("smaller", ["rise", "fall"])
def test_upper_clip_sets_the_rise(clipped, smaller):
    values, rise, _ = clipped[smaller]
    assert values["rise_mv"] == pytest.approx(rise, abs=5)


@pytest.mark.parametrize("smaller", ["rise", "fall"])
def test_lower_clip_sets_the_fall(clipped, smaller):
    values, _, fall = clipped[smaller]
    assert values["fall_mv"] == pytest.approx(fall, abs=5)


@pytest.mark.parametrize("smaller", ["rise", "fall"])
def test_swing_is_the_smaller_side(clipped, smaller):
    values, _, _ = clipped[smaller]
    larger = "fall" if smaller == "rise" else "rise"
    assert values[f"{smaller}_mv"] < values[f"{larger}_mv"]
    assert values["swing_mv"] == values[f"{smaller}_mv"]


def clip_at(figures, side, excursion):
    """The clip level excursion volts beyond the side's operating point, and the other side's default."""
    if side == "rise":
        return {"clip_high": figures["rise_out_v"] + excursion}
    return {"clip_low": figures["fall_out_v"] - excursion}


@pytest.mark.parametrize("past", [pytest.param(False, id="inside"), pytest.param(True, id="outside")])
def test_swing_crosses_its_limit_with_the_clip(figures, past, tmp_path, say):
    floor = limit("opamp_swing", "min")
    excursion = (floor + (1 if past else -1)) * 1e-3
    run = run_bench(tmp_path, say, **clip_at(figures, "rise", excursion))
    assert run.status == 0, run.output[-2000:]
    say(f"rise clipped {excursion * 1e3:.0f} mV out: swing_mv {run.figures['swing_mv']:.3f}, limit {floor} mV")
    assert (run.figures["swing_mv"] > floor) == past


@pytest.mark.parametrize("side", ["rise", "fall"])
def test_clip_beyond_the_staircase_is_an_error(figures, deck, side, tmp_path, say):
    reach = staircase_end(deck, side) * figures[f"{side}_gain"]
    run = run_bench(tmp_path, say, **clip_at(figures, side, 1.01 * reach))
    assert_error(run, side, f"the {side} sweep ends before the gain falls")


@pytest.mark.parametrize("side", ["rise", "fall"])
def test_clip_just_within_the_staircase_is_measured(figures, deck, side, tmp_path, say):
    # Last steps of 2 mV at the input, about 40 mV at the output
    end = staircase_end(deck, side)
    reach = end * figures[f"{side}_gain"]
    step = 2e-3 * figures[f"{side}_gain"]
    run = run_bench(tmp_path, say, **clip_at(figures, side, 0.97 * reach))
    assert run.status == 0, run.output[-2000:]
    assert 0.97 * reach - step <= run.figures[f"{side}_mv"] * 1e-3 <= 0.97 * reach + 1e-4


NO_GAIN = r"the (rise|fall) copy has no small-signal gain"
NO_GAIN_OR_NEVER = r"the (rise|fall) copy has no small-signal gain|the (rise|fall) never reaches the small-signal gain"


@pytest.mark.parametrize("clip, shift, message", [
    pytest.param("clip_high", 0.0, NO_GAIN_OR_NEVER, id="upper_at"),
    pytest.param("clip_high", -0.02, NO_GAIN, id="upper_below"),
    pytest.param("clip_low", 0.0, NO_GAIN_OR_NEVER, id="lower_at"),
    pytest.param("clip_low", 0.02, NO_GAIN, id="lower_above"),
])
def test_clip_at_the_operating_point_is_an_error(figures, clip, shift, message, tmp_path, say):
    # Both swing copies share one operating point, so the rise reports first whichever clip holds it.
    # A lower clip there holds every other copy as well.
    point = figures["rise_out_v"] if clip == "clip_high" else figures["fall_out_v"]
    run = run_bench(tmp_path, say, **{clip: point + shift})
    assert_error(run, "rise", message)
    assert "fall_mv" not in run.figures


def test_clip_inside_the_first_step_is_an_error(figures, tmp_path, say):
    # 2 mV out against about 5 mV for the first step
    run = run_bench(tmp_path, say, **clip_at(figures, "rise", 2e-3))
    assert_error(run, "rise", "the rise never reaches the small-signal gain")
