"""The README's example cell"""

import pathlib
import re
import subprocess
import sys

import pytest

from netlists import read_netlist

README = pathlib.Path(__file__).parents[1] / "README.md"
SECTION = "## Drawing your own cell"
TIMEOUT = 600


def example():
    text = README.read_text()
    if SECTION not in text:
        pytest.fail(f"the README has no section {SECTION!r}")
    blocks = re.findall(r"^```python\n(.*?)^```$", text.split(SECTION, 1)[1], re.M | re.S)
    if not blocks:
        pytest.fail(f"the README's section {SECTION!r} has no Python block")
    return blocks[0]


@pytest.fixture(scope="module")
def ran(tools, tmp_path_factory, say):
    folder = tmp_path_factory.mktemp("readme")
    (folder / "example.py").write_text(example())
    say(f"running the README's example in {folder}")
    done = subprocess.run([sys.executable, "example.py"], cwd=folder, capture_output=True, text=True,
                          timeout=TIMEOUT)
    say(f"example exited with {done.returncode}")
    return folder, done


def test_example_runs(ran):
    _, done = ran
    assert done.returncode == 0, done.stderr[-2000:]


def test_example_is_drc_clean(ran):
    _, done = ran
    assert "DRC errors: []" in done.stdout.splitlines(), done.stdout[-2000:]


def test_example_extracts_the_pair_and_its_source(ran):
    folder, done = ran
    netlist = folder / "build" / "my_stage" / "my_stage.spice"
    assert "netlist: build/my_stage/my_stage.spice" in done.stdout
    found = [nets for model, nets, _, _ in read_netlist(netlist)[1]]
    models = {model for model, *_ in read_netlist(netlist)[1]}
    assert models == {"sky130_fd_pr__pfet_g5v0d10v5"}

    # The tail net has no port, so Magic names it after the instance that holds it
    inputs = [words for words in found if words[1] in ("inp", "inn")]
    tails = {net for words in inputs for net in (words[0], words[2])} - {"outp", "outn"}
    assert len(tails) == 1
    tail = tails.pop()
    pairs = sorted((words[1], *sorted((words[0], words[2]))) for words in inputs)
    assert pairs == sorted([("inp", *sorted(("outp", tail)))] * 4 + [("inn", *sorted(("outn", tail)))] * 4)
    sources = [words for words in found if words[1] == "bias"]
    assert len(sources) == 4 and all({words[0], words[2]} == {tail, "vdd"} for words in sources)
    dummies = [words for words in found if set(words[:4]) == {"vdd"}]
    assert len(dummies) == 4
    assert len(found) == 16
