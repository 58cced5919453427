"""The offset testbench against the two-pole model"""

import pytest

from lufoc import netlist

from test_opamp_bench import A0, CASES, ROOT, VCM, VDD, card, loop_resistances, run_bench

BENCH = ROOT / "benches" / "offset.sp.j2"
# the op-amp and its stage-1 load
LOOP = ["xloop", "xrf_loop", "xcf_loop", "xrg_loop", "xr3_loop"]

# Clip levels beyond both rails, so that only the bench's own check holds the output
OPEN = {"clip_low": -0.5, "clip_high": VDD + 0.5}


def loop_offset(vos):
    return vos * (1 - 20 / A0) * 1e3


@pytest.fixture(scope="module")
def deck():
    return netlist.render(BENCH)


@pytest.fixture(scope="module")
def closed_gain(deck, tmp_path_factory, say):
    """DC gain of the loop from the model's offset to its output, with the kit's R_F and R_G/2 at tt."""
    found = loop_resistances(deck, "loop", tmp_path_factory.mktemp("resistors"), say)
    beta = found["rg", VCM] / (found["rf", VCM] + found["rg", VCM])
    return 1 / (beta + 1 / A0)


def test_loop_is_the_opamp_bench_loop(deck):
    opamp = netlist.render(ROOT / "benches" / "opamp.sp.j2")
    for name in LOOP:
        assert card(deck, name) == card(opamp, name)


@pytest.mark.parametrize("vos", [0.5e-3, -1.2e-3], ids=["positive", "negative"])
def test_offset_is_the_model_offset_less_the_loop_error(vos, tmp_path, say):
    run = run_bench(tmp_path, say, bench=BENCH, vos=vos)
    assert run.status == 0, run.output[-2000:]
    assert run.figures["vos_mv"] == pytest.approx(loop_offset(vos), rel=0.01)


def rail_offset(closed_gain, rail, margin):
    """The offset that puts the loop's output margin volts inside the rail."""
    if rail == "upper":
        return (VDD - margin - VCM) / closed_gain
    return (margin - VCM) / closed_gain


@pytest.mark.parametrize("rail", ["upper", "lower"])
def test_output_just_inside_the_rail_is_measured(closed_gain, rail, tmp_path, say):
    vos = rail_offset(closed_gain, rail, 0.025)
    run = run_bench(tmp_path, say, bench=BENCH, vos=vos, **OPEN)
    assert run.status == 0, run.output[-2000:]
    assert run.figures["vos_mv"] == pytest.approx(loop_offset(vos), rel=0.01)


@pytest.mark.parametrize("rail", ["upper", "lower"])
def test_output_just_past_the_rail_fails(closed_gain, rail, tmp_path, say):
    run = run_bench(tmp_path, say, bench=BENCH, vos=rail_offset(closed_gain, rail, -0.025), **OPEN)
    assert run.status != 0
    assert "outside the rails" in run.output
    assert "vos_mv" not in run.figures


def test_missing_op_amp_fails(tmp_path, say):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no op-amp\n")
    run = run_bench(tmp_path, say, bench=BENCH, model=empty)
    assert run.status != 0
    assert "unknown subckt" in run.output
    assert "vos_mv" not in run.figures


def test_missing_model_file_fails(tmp_path, say):
    run = run_bench(tmp_path, say, bench=BENCH, model=tmp_path / "absent.spice")
    assert run.status != 0
    assert "vos_mv" not in run.figures


def test_truncated_model_fails(tmp_path, say):
    run = run_bench(tmp_path, say, bench=BENCH, model=CASES / "truncated.spice")
    assert run.status != 0
    assert "vos_mv" not in run.figures
