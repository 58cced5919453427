"""The first floorplan of ia_amp against the paired-net rule"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).parents[1]
FAULT = ROOT / "tests" / "faults" / "stacked_floorplan.patch"
CELLS = ("ia_opamp", "ia_ota_fd", "ia_amp")
# The stacked op-amps put every stage-1 pair out of balance. The stage-2 pairs of the first
# floorplan were out of balance through the first ia_ota_fd, which the patch leaves as it is now.
PAIRS = ("inp/inn", "fbp/fbn", "out1p/out1n")
REPORTED = PAIRS + ("sump/sumn", "outp/outn")
VERDICT = re.compile(r"^check: pair (\S+) (PASS|FAIL): ", re.M)


@pytest.fixture(scope="module")
def stacked(tools, devices_folder, tmp_path_factory, say):
    """ia_amp built from a copy of the project with the first floorplan patched in, and its check's output."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH, so the planted fault cannot be applied")
    root = tmp_path_factory.mktemp("stacked")
    shutil.copytree(ROOT / "lufoc", root / "lufoc", ignore=shutil.ignore_patterns("__pycache__"))
    for cell in CELLS:
        shutil.copytree(ROOT / "cells" / cell, root / "cells" / cell, ignore=shutil.ignore_patterns("__pycache__"))
    (root / "build").mkdir()
    (root / "build" / "devices").symlink_to(devices_folder, target_is_directory=True)

    # Patch the copy
    applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "--no-backup-if-mismatch",
                              "-i", str(FAULT)], cwd=root, capture_output=True, text=True)
    if applied.returncode != 0:
        pytest.fail(f"{FAULT.name} does not apply to a copy of the project:\n{applied.stdout}{applied.stderr}")
    say(f"{FAULT.name} applied in {root}")

    # Build and check the copy in processes whose path finds the copy first
    environment = dict(os.environ, PYTHONPATH=str(root))
    gds = root / "build" / "gds" / "ia_amp.gds"
    say("building the stacked ia_amp")
    built = subprocess.run([sys.executable, "cells/ia_amp/layout.py", str(gds)], cwd=root, env=environment,
                           capture_output=True, text=True)
    if built.returncode != 0:
        pytest.fail(f"the stacked ia_amp did not build:\n{built.stdout[-2000:]}{built.stderr[-2000:]}")
    say("checking the stacked ia_amp")
    checked = subprocess.run([sys.executable, "-m", "lufoc.check", "ia_amp", "--gds", str(gds), "--match",
                              "cells/ia_amp/match.toml"], cwd=root, env=environment, capture_output=True, text=True)
    return root, checked


def test_stacked_floorplan_is_built_from_the_patched_copy(stacked):
    root, _ = stacked
    layout = (root / "cells" / "ia_amp" / "layout.py").read_text()
    assert "LEFT = " in layout and layout != (ROOT / "cells" / "ia_amp" / "layout.py").read_text()


def test_stacked_floorplan_fails_the_check(stacked, say):
    _, checked = stacked
    say(checked.stdout.splitlines()[-1] if checked.stdout else checked.stderr[-500:])
    assert checked.returncode == 1, checked.stderr[-2000:]


@pytest.mark.parametrize("pair", PAIRS)
def test_stacked_floorplan_fails_each_stage1_pair(stacked, pair):
    _, checked = stacked
    verdicts = dict(VERDICT.findall(checked.stdout))
    assert verdicts.get(pair) == "FAIL", checked.stdout[-3000:]


def test_stacked_floorplan_reports_every_pair(stacked):
    _, checked = stacked
    assert sorted(dict(VERDICT.findall(checked.stdout))) == sorted(REPORTED), checked.stdout[-3000:]
