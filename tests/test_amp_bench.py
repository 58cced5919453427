"""The amp testbench against a behavioural model"""

import dataclasses
import math
import pathlib
import re

import pytest

from lufoc import netlist
from test_opamp_bench import ROOT, corner_lines, limit, ngspice

CASES = pathlib.Path(__file__).parent / "cases" / "amp_bench"
BENCH = ROOT / "benches" / "amp.sp.j2"
MODEL = CASES / "model.spice"

# conditions of the model runs
VDD = 3.3
TEMPERATURE = 27.0
VCM = 1.65
VOCM = 1.65
BOLTZMANN = 1.380649e-23
NOISE_BAND = (10.0, 10e3)

# stage nodes that the bench holds between the rails
NODES = ["out1p", "out1n", "fbp", "fbn", "sump", "sumn", "outp", "outn"]

# bends in the order the bench prints the linear errors
BENDS = ["bend_p_high", "bend_p_low", "bend_n_high", "bend_n_low"]

# behavioural model
DEFAULTS = {
    "g1": 20, "g2": 20, "p1": 150e3, "p2": 200e3, "vos": 0.0, "rn": 100e3,
    "bend_p_high": 0.3, "bend_p_low": 0.5, "bend_n_high": 0.2, "bend_n_low": 0.4,
    "clip": 2.6, "fold_high": 0.4, "fold_low": 0.6, "fold_from": 11e-3, "flip": 1,
    "t0": 1000, "cm_p1": 2e3, "cm_p2": 4e6,
    **{f"lift_{node}": 0.0 for node in NODES},
}

# sweep of the bench, -12 mV to +12 mV
SWEEP_STEP = 1e-3
SWEEP_LEVELS = 25

RAIL_ERROR = "amp: error: the operating point lies outside the rails"


@dataclasses.dataclass
class Run:
    status: int
    output: str
    values: dict
    seconds: float


def printed(output):
    """Every `name = value` line of a run, each name with its values in the order printed."""
    values = {}
    for line in output.splitlines():
        # The bench ends with ngspice's resource report, whose memory lines are no figures
        if line.startswith("Total elapsed time"):
            break
        match = re.match(r"^(\w+)\s+=\s+(.+?)\s*$", line)
        if not match:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            pytest.fail(f"unparsed line of ngspice: {line!r}")
        values.setdefault(match.group(1), []).append(number)
    return values


def run_bench(folder, say, model=MODEL, kit=False, **changes):
    """Render the bench, run it at tt on a model, and return the run."""
    unknown = set(changes) - set(DEFAULTS)
    if unknown:
        pytest.fail(f"the model has no parameters {sorted(unknown)}")
    parameters = {**DEFAULTS, **changes}

    # Leave out the kit's library unless asked for. Neither the bench nor the model holds a
    # kit device, and ngspice takes some 9 s to read the library against 0.2 s for the run.
    corner = corner_lines("tt", VDD, TEMPERATURE)
    if not kit:
        corner = [line for line in corner if not line.startswith(".lib ")]

    lines = netlist.render(BENCH).splitlines()
    header = corner + [
        ".param " + " ".join(f"{name}={value:.12g}" for name, value in parameters.items()),
        f".include {model}",
    ]
    shown = ", ".join(f"{name}={value:.6g}" for name, value in changes.items()) or "defaults"
    say(f"{BENCH.name}: running on {model.name} ({shown}){' with the kit' if kit else ''} in {folder}")
    result = ngspice(folder, "run.sp", "\n".join(lines[:1] + header + lines[1:]) + "\n")
    say(f"{BENCH.name}: exit {result.status} after {result.seconds:.2f} s")
    return Run(result.status, result.output, printed(result.output), result.seconds)


def each(run, name, count):
    """The values of a figure the bench prints count times."""
    if run.status != 0:
        pytest.fail(f"the bench ended with exit {run.status}:\n{run.output[-2000:]}")
    found = run.values.get(name, [])
    if len(found) != count:
        pytest.fail(f"{name} printed {len(found)} times, not {count}:\n{run.output[-2000:]}")
    return found


def one(run, name):
    return each(run, name, 1)[0]


# Hand values of the model

def common_mode_loop(t0, first, second):
    """Unity-gain frequency and phase margin of t0 / ((1 + s / w1) (1 + s / w2))."""
    # |T| = 1 is a quadratic in f^2
    a, b = first ** 2, second ** 2
    quadratic, linear, constant = 1 / (a * b), 1 / a + 1 / b, 1 - t0 ** 2
    square = (-linear + math.sqrt(linear ** 2 - 4 * quadratic * constant)) / (2 * quadratic)
    crossing = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    return crossing, margin


def second_pole_for(margin):
    """The cm_p2 that gives the common-mode loop the margin, by bisection on a log scale."""
    low, high = 1e4, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if common_mode_loop(DEFAULTS["t0"], DEFAULTS["cm_p1"], middle)[1] < margin:
            low = middle
        else:
            high = middle
    return high


def hand_noise(rn):
    kelvin = TEMPERATURE + 273.15
    return math.sqrt(4 * BOLTZMANN * kelvin * rn * (NOISE_BAND[1] - NOISE_BAND[0])) * 1e6


def secant_gain(parameters, side):
    """Secant gain of the model from zero to 5 mV on one side, with both bends of that side."""
    bend = parameters[f"bend_p_{side}"] + parameters[f"bend_n_{side}"]
    return parameters["g1"] * parameters["g2"] * (1 + bend / 200)


def operating_point(node):
    if node in ("outp", "outn"):
        return VOCM * DEFAULTS["t0"] / (1 + DEFAULTS["t0"])
    if node in ("sump", "sumn"):
        return VOCM
    return VCM


@pytest.fixture(scope="module")
def figures(tmp_path_factory, say):
    """The default model, with the corner lines whole as the sign-off run gives them."""
    run = run_bench(tmp_path_factory.mktemp("amp_bench"), say, kit=True)
    assert run.status == 0, run.output[-2000:]
    return run


# Each figure against the model

def test_gain_is_the_product_of_the_stage_gains(figures):
    assert one(figures, "gain_vv") == pytest.approx(DEFAULTS["g1"] * DEFAULTS["g2"], rel=1e-3)


# The bench reads the corner 3.000 dB down, where a single pole is 0.24 % below p

def test_stage_one_bandwidth_is_its_pole(figures):
    assert one(figures, "bw1_khz") == pytest.approx(DEFAULTS["p1"] / 1e3, rel=0.005)


def test_stage_two_bandwidth_is_its_pole(figures):
    assert one(figures, "bw2_khz") == pytest.approx(DEFAULTS["p2"] / 1e3, rel=0.005)


def test_common_mode_phase_margin_is_the_closed_form(figures, say):
    _, margin = common_mode_loop(DEFAULTS["t0"], DEFAULTS["cm_p1"], DEFAULTS["cm_p2"])
    say(f"cm_pm_deg {one(figures, 'cm_pm_deg'):.4f}, closed form {margin:.4f} deg")
    assert one(figures, "cm_pm_deg") == pytest.approx(margin, abs=0.1)


def test_common_mode_crossing_is_the_closed_form(figures):
    crossing, _ = common_mode_loop(DEFAULTS["t0"], DEFAULTS["cm_p1"], DEFAULTS["cm_p2"])
    assert one(figures, "cm_unity_mhz") == pytest.approx(crossing / 1e6, rel=0.005)


def test_noise_is_the_noise_resistor(figures, say):
    expected = hand_noise(DEFAULTS["rn"])
    say(f"noise_uv {one(figures, 'noise_uv'):.5f}, by hand {expected:.5f} uV at {TEMPERATURE + 273.15} K")
    assert one(figures, "noise_uv") == pytest.approx(expected, rel=0.005)


def test_swing_gains_are_the_secant_gains(figures):
    expected = [secant_gain(DEFAULTS, "high"), secant_gain(DEFAULTS, "low")]
    assert each(figures, "swing_gain_vv", 2) == pytest.approx(expected, abs=0.05)


def test_linear_errors_are_the_bends(figures):
    expected = [DEFAULTS[name] for name in BENDS]
    assert each(figures, "linear_error_pct", 4) == pytest.approx(expected, abs=0.005)


def test_fold_is_the_larger_fall(figures):
    expected = max(DEFAULTS["fold_low"], DEFAULTS["fold_high"]) * SWEEP_STEP * 1e3
    assert one(figures, "fold_mv") == pytest.approx(expected, abs=0.005)


def test_sweep_ends_one_fold_inside_the_clip(figures):
    # The fold begins at 11 mV, so only the first and the last step of the sweep fall
    assert one(figures, "sweep_first_v") == pytest.approx(-DEFAULTS["clip"] + DEFAULTS["fold_low"] * SWEEP_STEP, abs=1e-5)
    assert one(figures, "sweep_last_v") == pytest.approx(DEFAULTS["clip"] - DEFAULTS["fold_high"] * SWEEP_STEP, abs=1e-5)


def test_no_sign_errors_without_the_flip(figures):
    assert one(figures, "sign_errors") == 0


def test_flipped_output_is_a_sign_error_at_every_level(tmp_path, say):
    # The level at zero input has no sign
    run = run_bench(tmp_path, say, flip=-1)
    assert one(run, "sign_errors") == SWEEP_LEVELS - 1


# Printed sets in both orders

SWING_ORDERS = {
    "low_larger": {},
    "high_larger": {"bend_p_high": 0.5, "bend_p_low": 0.3, "bend_n_high": 0.4, "bend_n_low": 0.2},
}


@pytest.mark.parametrize("order", SWING_ORDERS)
def test_each_swing_gain_is_printed_in_its_place(order, tmp_path, say):
    run = run_bench(tmp_path, say, **SWING_ORDERS[order])
    parameters = {**DEFAULTS, **SWING_ORDERS[order]}
    expected = [secant_gain(parameters, "high"), secant_gain(parameters, "low")]
    assert each(run, "swing_gain_vv", 2) == pytest.approx(expected, abs=0.05)


LINEAR_ORDERS = {
    "forward": [0.1, 0.35, 0.6, 0.85],
    "reverse": [0.85, 0.6, 0.35, 0.1],
    "middle": [0.35, 0.85, 0.1, 0.6],
}


@pytest.mark.parametrize("order", LINEAR_ORDERS)
def test_each_linear_error_is_printed_in_its_place(order, tmp_path, say):
    run = run_bench(tmp_path, say, **dict(zip(BENDS, LINEAR_ORDERS[order])))
    assert each(run, "linear_error_pct", 4) == pytest.approx(LINEAR_ORDERS[order], abs=0.005)


def test_negative_bends_are_errors_of_their_size(tmp_path, say):
    bends = [-0.3, -0.7, -0.5, -0.1]
    run = run_bench(tmp_path, say, **dict(zip(BENDS, bends)))
    assert each(run, "linear_error_pct", 4) == pytest.approx([abs(bend) for bend in bends], abs=0.005)


FOLDS = {
    "start_larger": {"fold_low": 0.8, "fold_high": 0.3},
    "end_larger": {"fold_low": 0.3, "fold_high": 0.8},
    "from_the_clip": {"fold_low": 0.3, "fold_high": 0.5, "fold_from": 6.5e-3},
}


@pytest.mark.parametrize("case", FOLDS)
def test_fold_is_the_largest_fall_wherever_it_lies(case, tmp_path, say):
    run = run_bench(tmp_path, say, **FOLDS[case])
    expected = max(FOLDS[case]["fold_low"], FOLDS[case]["fold_high"]) * SWEEP_STEP * 1e3
    assert one(run, "fold_mv") == pytest.approx(expected, abs=0.005)


def test_monotonic_sweep_has_no_fold(tmp_path, say):
    run = run_bench(tmp_path, say, fold_low=0.0, fold_high=0.0)
    assert one(run, "fold_mv") == pytest.approx(0.0, abs=1e-3)


# Each row just inside and just past its limit

def target(row, bound, past, margin):
    """A value margin beyond the row's bound, or margin inside it."""
    edge = limit(row, bound)
    outward = -1 if bound == "min" else 1
    return edge + outward * (margin if past else -margin)


EDGES = [
    pytest.param("min", True, id="below_min"),
    pytest.param("min", False, id="above_min"),
    pytest.param("max", False, id="below_max"),
    pytest.param("max", True, id="above_max"),
]
FLOORS = [pytest.param(True, id="below"), pytest.param(False, id="above")]
CEILINGS = [pytest.param(False, id="below"), pytest.param(True, id="above")]


@pytest.mark.parametrize("bound, past", EDGES)
def test_gain_against_its_row(bound, past, tmp_path, say):
    gain = target("amp_gain", bound, past, 1.0)
    run = run_bench(tmp_path, say, g2=gain / DEFAULTS["g1"])
    low, high = limit("amp_gain", "min"), limit("amp_gain", "max")
    say(f"gain_vv {one(run, 'gain_vv'):.3f} for {gain} V/V, row {low}..{high}")
    assert (low <= one(run, "gain_vv") <= high) == (not past)


@pytest.mark.parametrize("stage", [1, 2])
@pytest.mark.parametrize("past", FLOORS)
def test_bandwidth_against_its_row(stage, past, tmp_path, say):
    row = f"amp_bw{stage}"
    pole = target(row, "min", past, 1.0)
    run = run_bench(tmp_path, say, **{f"p{stage}": pole * 1e3})
    floor = limit(row, "min")
    say(f"bw{stage}_khz {one(run, f'bw{stage}_khz'):.3f} for a pole at {pole} kHz, row min {floor}")
    assert (one(run, f"bw{stage}_khz") >= floor) == (not past)


@pytest.mark.parametrize("past", FLOORS)
def test_common_mode_phase_margin_against_its_row(past, tmp_path, say):
    margin = target("amp_cm_pm", "min", past, 1.0)
    run = run_bench(tmp_path, say, cm_p2=second_pole_for(margin))
    floor = limit("amp_cm_pm", "min")
    say(f"cm_pm_deg {one(run, 'cm_pm_deg'):.3f} for {margin} deg by hand, row min {floor}")
    assert (one(run, "cm_pm_deg") >= floor) == (not past)


@pytest.mark.parametrize("bend", BENDS)
@pytest.mark.parametrize("past", CEILINGS)
def test_linear_error_against_its_row(bend, past, tmp_path, say):
    # The other three stay at their defaults, all well inside
    error = target("amp_linear", "max", past, 0.1)
    run = run_bench(tmp_path, say, **{bend: error})
    ceiling = limit("amp_linear", "max")
    errors = each(run, "linear_error_pct", 4)
    say(f"linear_error_pct {', '.join(f'{value:.4f}' for value in errors)}, row max {ceiling}")
    assert all(value <= ceiling for value in errors) == (not past)


@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("bound, past", EDGES)
def test_swing_gain_against_its_row(side, bound, past, tmp_path, say):
    # Both bends of one side move that side's secant gain alone
    gain = target("amp_swing", bound, past, 1.0)
    bend = (gain / (DEFAULTS["g1"] * DEFAULTS["g2"]) - 1) * 100
    run = run_bench(tmp_path, say, **{f"bend_p_{side}": bend, f"bend_n_{side}": bend})
    low, high = limit("amp_swing", "min"), limit("amp_swing", "max")
    gains = each(run, "swing_gain_vv", 2)
    say(f"swing_gain_vv {gains[0]:.3f}, {gains[1]:.3f} for {gain} V/V on the {side} side, row {low}..{high}")
    assert all(low <= value <= high for value in gains) == (not past)


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("past", CEILINGS)
def test_fold_against_its_row(side, past, tmp_path, say):
    # The low fold falls at the start of the sweep, the high fold at its end
    fold = target("amp_fold", "max", past, 0.1)
    run = run_bench(tmp_path, say, **{f"fold_{side}": fold / (SWEEP_STEP * 1e3)})
    ceiling = limit("amp_fold", "max")
    say(f"fold_mv {one(run, 'fold_mv'):.4f} for {fold} mV, row max {ceiling}")
    assert (one(run, "fold_mv") <= ceiling) == (not past)


@pytest.mark.parametrize("offset", [
    pytest.param(-1.5e-3, id="one_error_above_zero"),
    pytest.param(1.5e-3, id="one_error_below_zero"),
    pytest.param(-0.5e-3, id="none_above_zero"),
    pytest.param(0.5e-3, id="none_below_zero"),
])
def test_sign_errors_against_their_row(offset, tmp_path, say):
    # An offset of 1.5 mV turns the 1 mV level against it, one of 0.5 mV none
    run = run_bench(tmp_path, say, vos=offset)
    ceiling = limit("amp_sign", "max")
    errors = one(run, "sign_errors")
    say(f"sign_errors {errors:.0f} with {offset * 1e3} mV of offset, row max {ceiling}")
    assert errors == (1 if abs(offset) > SWEEP_STEP else 0)
    assert (errors <= ceiling) == (abs(offset) < SWEEP_STEP)


# Operating point at the rails

def rail_lift(node, rail, past):
    """The lift that puts a node 25 mV past the rail, or 25 mV inside it."""
    margin = 0.025 if past else -0.025
    level = VDD + margin if rail == "upper" else -margin
    return level - operating_point(node)


@pytest.mark.parametrize("rail", ["upper", "lower"])
@pytest.mark.parametrize("node", NODES)
def test_node_past_the_rail_ends_the_run(node, rail, tmp_path, say):
    run = run_bench(tmp_path, say, **{f"lift_{node}": rail_lift(node, rail, True)})
    assert run.status == 1
    assert RAIL_ERROR in run.output, run.output[-2000:]
    assert not run.values


@pytest.mark.parametrize("rail", ["upper", "lower"])
@pytest.mark.parametrize("node", NODES)
def test_node_just_inside_the_rail_is_measured(node, rail, tmp_path, say):
    run = run_bench(tmp_path, say, **{f"lift_{node}": rail_lift(node, rail, False)})
    assert run.status == 0, run.output[-2000:]
    assert "outside the rails" not in run.output
    assert one(run, "gain_vv") == pytest.approx(DEFAULTS["g1"] * DEFAULTS["g2"], rel=1e-3)


# Models that are missing, unreadable or unmeasurable

def test_missing_model_file_fails(tmp_path, say):
    run = run_bench(tmp_path, say, model=tmp_path / "absent.spice")
    assert run.status == 1
    assert "Could not find include file" in run.output
    assert not run.values


def test_truncated_model_fails(tmp_path, say):
    run = run_bench(tmp_path, say, model=CASES / "truncated.spice")
    assert run.status == 1
    assert "Mismatch of .subckt ... .ends statements" in run.output, run.output[-2000:]
    assert not run.values


def test_unbalanced_expression_fails(tmp_path, say):
    # Write a copy of the model with one parenthesis too many in the output stage
    text = MODEL.read_text()
    card = "bdifference difference vss v = flip * ("
    assert text.count(card) == 1
    garbled = tmp_path / "unbalanced.spice"
    garbled.write_text(text.replace(card, card + "("))

    run = run_bench(tmp_path, say, model=garbled)
    assert run.status == 1
    assert "syntax error, in expression" in run.output, run.output[-2000:]
    assert not run.values


def test_stage_one_pole_beyond_the_sweep_prints_no_bandwidth(tmp_path, say):
    # The AC run ends at 100 MHz
    run = run_bench(tmp_path, say, p1=1e9)
    assert "bw1_khz" not in run.values


def test_common_mode_loop_below_unity_prints_no_margin(tmp_path, say):
    run = run_bench(tmp_path, say, t0=0.5)
    assert "cm_pm_deg" not in run.values
