"""Operating point of the extracted ia_opamp in the opamp testbench"""

import concurrent.futures
import importlib.util
import re
import threading

import pytest

from lufoc import assembly, magic, netlist

from test_opamp_bench import BENCH, I0, ROOT, card, corner_lines, ngspice, resistances

CELL = ROOT / "cells" / "ia_opamp"
CORNERS = {"sf_cold": ("sf", 3.6, -40.0), "ss_cold": ("ss", 3.0, -40.0)}
VCM = (1.35, 1.65, 1.95)
CASES = [(corner, vcm) for corner in CORNERS for vcm in VCM]
TAGS = ("loop", "follow", "rise", "fall")
END = 'echo "opamp: loops and closed-loop response"'
NEAR = 0.05
PARALLEL = 2


def case_id(case):
    return f"{case[0]}-{case[1]}"


def layout_tables():
    spec = importlib.util.spec_from_file_location("ia_opamp_layout", CELL / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def at_corner(title, body, netlist_path, corner, vcm):
    """The lines of a deck at one corner and vcm, on a netlist of the op-amp."""
    body = list(body)
    common = [index for index, line in enumerate(body) if line.startswith(".param vcm=")]
    if len(common) != 1:
        pytest.fail(f"the rendered deck has {len(common)} .param vcm lines")
    body[common[0]] = f".param vcm={vcm}"
    return [title, *corner_lines(*CORNERS[corner]), f".include {netlist_path}", *body]


def operating_point_deck(text, netlist_path, corner, vcm):
    """The opamp deck up to its operating point, at one corner and vcm, with a print of every out and fb."""
    lines = text.splitlines()
    if lines.count(END) != 1:
        pytest.fail(f"the rendered opamp deck has {lines.count(END)} lines {END}")
    nodes = " ".join(f"v(out_{tag}) v(fb_{tag})" for tag in TAGS)

    # Print 12 digits, where the default of 7 would hide differences under 1 uV
    return "\n".join([*at_corner(lines[0], lines[1:lines.index(END)], netlist_path, corner, vcm),
                      "set numdgt=12", f"print {nodes}", ".endc", ".end"]) + "\n"


def offset_deck(text, netlist_path, corner, vcm):
    lines = text.splitlines()
    return "\n".join(at_corner(lines[0], lines[1:], netlist_path, corner, vcm)) + "\n"


def voltages(run):
    found = {}
    for line in run.output.splitlines():
        match = re.match(r"^v\((\w+)\)\s+=\s+(\S+)$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture(scope="module")
def extracted(tools, devices_folder, tmp_path_factory, say):
    """ia_opamp drawn from its current sizes, built by Magic and extracted with its wiring capacitance."""
    tables = layout_tables()
    folder = tmp_path_factory.mktemp("ia_opamp")
    cell = assembly.build(tables.CELL, CELL / "schematic.spice.j2", CELL / "sizes.toml", tables.GROUPS,
                          tables.LEFT, tables.RIGHT, tables.TRUNKS, tables.PORTS, devices_folder)
    say(f"building ia_opamp ({cell.bbox.width:.2f} x {cell.bbox.height:.2f} um) in {folder}")
    build = magic.run(cell, folder)
    say("extracting ia_opamp with its wiring capacitance")
    return magic.extract(cell.cell, build.folder, capacitance=True)


@pytest.fixture(scope="module")
def drops(tmp_path_factory, say):
    """I0 R_F at each corner and vcm, from the R_F of the rendered deck."""
    _, model, values = card(netlist.render(BENCH), "xrf_rise")
    found = {}
    for corner, (process, vdd, temperature) in CORNERS.items():
        folder = tmp_path_factory.mktemp(f"resistors_{corner}")
        measured = resistances(folder, say, process, vdd, temperature, VCM, {"rf": (model, values["l"])})
        for vcm in VCM:
            found[corner, vcm] = I0 * measured["rf", vcm]
            say(f"{corner} vcm {vcm} V: R_F {measured['rf', vcm]:.1f} Ohm, drop {found[corner, vcm] * 1e3:.2f} mV")
    return found


def run_decks(folder, decks, say):
    """Run each deck (name: text) in a folder of its own, two ngspice runs at a time."""
    lock = threading.Lock()

    # Report from one thread at a time, since the report passes pytest's capture
    def report(message):
        with lock:
            say(message)

    def run(name):
        report(f"{name}: running in {folder / name}")
        done = ngspice(folder / name, "op.sp", decks[name])
        report(f"{name}: exit {done.status} after {done.seconds:.1f} s")
        return done

    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        return dict(zip(decks, pool.map(run, decks)))


@pytest.fixture(scope="module")
def runs(extracted, tmp_path_factory, say):
    """Each corner and vcm run on the extracted cell."""
    text = netlist.render(BENCH)
    decks = {case_id(case): operating_point_deck(text, extracted, *case) for case in CASES}
    done = run_decks(tmp_path_factory.mktemp("operating_point"), decks, say)
    return {case: done[case_id(case)] for case in CASES}


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_run_ends_cleanly(runs, case):
    run = runs[case]
    errors = [line for line in run.output.splitlines() if line.startswith("Error")]
    assert run.status == 0, run.output[-2000:]
    assert errors == []


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_every_out_and_fb_lies_within_the_rails(runs, case):
    found = voltages(runs[case])
    vdd = CORNERS[case[0]][1]
    for tag in TAGS:
        for node in (f"out_{tag}", f"fb_{tag}"):
            assert node in found, f"no v({node}) in the output"
            assert 0 <= found[node] <= vdd, f"v({node}) = {found[node]} V"


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_loop_outputs_sit_at_the_common_mode(runs, case):
    found = voltages(runs[case])
    vcm = case[1]
    for tag in ("loop", "follow"):
        assert f"out_{tag}" in found, f"no v(out_{tag}) in the output"
        assert found[f"out_{tag}"] == pytest.approx(vcm, abs=NEAR), f"out_{tag}"


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_swing_outputs_sit_one_drop_above_the_common_mode(runs, drops, case):
    found = voltages(runs[case])
    expected = case[1] + drops[case]
    for tag in ("rise", "fall"):
        assert f"out_{tag}" in found, f"no v(out_{tag}) in the output"
        assert found[f"out_{tag}"] == pytest.approx(expected, abs=NEAR), f"out_{tag}"


def test_truncated_netlist_fails(extracted, tmp_path, say):
    text = extracted.read_text()
    truncated = tmp_path / "ia_opamp.spice"
    truncated.write_text(text[:len(text) // 2])
    deck = operating_point_deck(netlist.render(BENCH), truncated, "sf_cold", 1.65)
    say(f"sf_cold vcm 1.65 V on half of the extracted netlist: running in {tmp_path}")
    run = ngspice(tmp_path / "run", "op.sp", deck)
    assert run.status != 0
    assert voltages(run) == {}


# Power-up from 0 V
# Newton finds the point at every corner, so each test sets railed to 1 after a count, which
# sends the deck into its power-up branch.

POWER_UP_CASE = ("ss_cold", 1.65)
OFFSET_BENCH = ROOT / "benches" / "offset.sp.j2"
FIRST = 'echo "opamp: operating point"'
POWER_UP = 'echo "opamp: the point from the guesses lies outside the rails; powering up from 0 V"'
COUNT = "let railed = "
POWERING_UP = "powering up from 0 V"
OUTSIDE = "opamp: error: the operating point lies outside the rails"
FOLLOWING = ("idd_ua", "vos_mv", "rise_out_v", "fall_out_v")
SAME_OUTPUT = 1e-3
SAME_OFFSET_MV = 5e-3


def count_end(lines, start, stop, indent):
    """The line after the one railed count at this indent between start and stop."""
    def counts(index):
        return index < len(lines) and lines[index].startswith(indent + COUNT)
    ends = [index + 1 for index in range(start, stop) if counts(index) and not counts(index + 1)]
    if len(ends) != 1:
        pytest.fail(f"the first operating point of the rendered deck has {len(ends)} railed counts "
                    f"indented {len(indent)}, for exactly one")
    return ends[0]


def forced(text, again=False):
    """The deck with railed set to 1 after the first count of its first operating point, and also
    after the recount of its power-up when again is set."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line == FIRST]
    if not starts:
        pytest.fail(f"the rendered deck has no line {FIRST}")
    stop = starts[1] if len(starts) > 1 else len(lines)

    # Find the power-up branch of the first operating point
    branches = [index for index in range(starts[0], stop) if lines[index].strip() == POWER_UP]
    if len(branches) != 1:
        pytest.fail(f"the first operating point of the rendered deck has {len(branches)} power-up branches")

    # Insert from the bottom, so that the first insertion point stays put
    points = [(count_end(lines, starts[0], branches[0], ""), "")]
    if again:
        points.append((count_end(lines, branches[0], stop, "  "), "  "))
    for index, indent in reversed(points):
        lines.insert(index, f"{indent}let railed = 1")
    return "\n".join(lines) + "\n"


def split_counts(text, starts=("let railed = 0", "  let railed = 0")):
    return "\n".join(line + ("\n* split" if line in starts else "") for line in text.splitlines()) + "\n"


GARBLED = {
    "no_counts": lambda text: "\n".join(line for line in text.splitlines() if COUNT not in line) + "\n",
    "split_counts": split_counts,
    "no_power_up": lambda text: text.replace(POWER_UP, 'echo "opamp: powering up"'),
    "no_operating_point": lambda text: text.replace(FIRST, 'echo "opamp: point"'),
}


@pytest.mark.parametrize("again", [False, True], ids=["once", "again"])
@pytest.mark.parametrize("garble", GARBLED)
def test_forcing_a_garbled_deck_fails(garble, again):
    text = GARBLED[garble](netlist.render(BENCH))
    with pytest.raises(pytest.fail.Exception):
        forced(text, again)


def test_forcing_again_a_split_recount_fails():
    text = split_counts(netlist.render(BENCH), starts=("  let railed = 0",))
    assert forced(text).count("let railed = 1") == 1
    with pytest.raises(pytest.fail.Exception):
        forced(text, again=True)


@pytest.mark.parametrize("again", [False, True], ids=["once", "again"])
def test_forcing_changes_only_the_first_operating_point(again):
    text = netlist.render(BENCH)
    lines = text.splitlines()
    changed = forced(text, again).splitlines()
    second = lines.index(FIRST, lines.index(FIRST) + 1)
    inserted = [index for index, line in enumerate(changed) if line.strip() == "let railed = 1"]
    assert [changed[index] for index in inserted] == ["let railed = 1", "  let railed = 1"][:2 if again else 1]
    assert [line for index, line in enumerate(changed) if index not in inserted] == lines
    for index in inserted:
        indent = changed[index][:-len("let railed = 1")]
        assert index < second
        assert changed[index - 1].startswith(indent + COUNT)
        assert not changed[index + 1].startswith(indent + COUNT)


def test_power_up_reaches_the_point_of_newton(extracted, runs, tmp_path, say):
    corner, vcm = POWER_UP_CASE
    name = f"{case_id(POWER_UP_CASE)}-power_up"
    deck = operating_point_deck(forced(netlist.render(BENCH)), extracted, corner, vcm)
    run = run_decks(tmp_path, {name: deck}, say)[name]
    assert run.status == 0, run.output[-2000:]
    assert [line for line in run.output.splitlines() if line.startswith("Error")] == []
    assert POWERING_UP in run.output
    assert POWERING_UP not in runs[POWER_UP_CASE].output

    # Check the rails, then each output against Newton's
    found = voltages(run)
    newton = voltages(runs[POWER_UP_CASE])
    vdd = CORNERS[corner][1]
    for tag in TAGS:
        for node in (f"out_{tag}", f"fb_{tag}"):
            assert node in found, f"no v({node}) in the output"
            assert 0 <= found[node] <= vdd, f"v({node}) = {found[node]} V"
    differences = {}
    for tag in TAGS:
        assert f"out_{tag}" in newton, f"no v(out_{tag}) in the output of Newton"
        differences[tag] = found[f"out_{tag}"] - newton[f"out_{tag}"]
    worst = max(differences, key=lambda tag: abs(differences[tag]))
    say(f"{corner} vcm {vcm} V: power-up against Newton, largest difference {differences[worst] * 1e9:+.2f} nV "
        f"at out_{worst}")
    for tag in TAGS:
        assert abs(differences[tag]) <= SAME_OUTPUT, f"out_{tag}"


def test_power_up_outside_the_rails_stops_the_deck(extracted, tmp_path, say):
    corner, vcm = POWER_UP_CASE
    name = f"{case_id(POWER_UP_CASE)}-railed"
    deck = operating_point_deck(forced(netlist.render(BENCH), again=True), extracted, corner, vcm)
    run = run_decks(tmp_path, {name: deck}, say)[name]
    assert run.status != 0
    assert POWERING_UP in run.output
    assert OUTSIDE in run.output, run.output[-2000:]
    assert run.output.count("opamp: operating point") == 1
    assert [figure for figure in FOLLOWING if figure in run.figures] == []
    assert voltages(run) == {}


def test_power_up_gives_the_offset_of_newton(extracted, tmp_path, say):
    corner, vcm = POWER_UP_CASE
    text = netlist.render(OFFSET_BENCH)
    decks = {f"offset-{case_id(POWER_UP_CASE)}-newton": offset_deck(text, extracted, corner, vcm),
             f"offset-{case_id(POWER_UP_CASE)}-power_up": offset_deck(forced(text), extracted, corner, vcm)}
    newton, power_up = run_decks(tmp_path, decks, say).values()
    for run in (newton, power_up):
        assert run.status == 0, run.output[-2000:]
        assert [line for line in run.output.splitlines() if line.startswith("Error")] == []
        assert "vos_mv" in run.figures, run.output[-2000:]
    assert POWERING_UP not in newton.output
    assert POWERING_UP in power_up.output
    difference = power_up.figures["vos_mv"] - newton.figures["vos_mv"]
    say(f"{corner} vcm {vcm} V: vos_mv {newton.figures['vos_mv']:.6g} by Newton, "
        f"{power_up.figures['vos_mv']:.6g} after power-up, difference {difference * 1e6:+.3f} nV")
    assert abs(difference) <= SAME_OFFSET_MV
