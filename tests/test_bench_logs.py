"""Each testbench on the extracted cells at tt, judged by its log"""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from lufoc import runlog

ROOT = pathlib.Path(__file__).resolve().parent.parent
RECORD = ROOT / "benches" / "fill_in.toml"
SOURCES = ["Makefile", "pyproject.toml", "lufoc", "cells", "benches", "signoff"]
# One run of each testbench, at the middle common mode where its rows have three
BENCHES = {"opamp": ["--at", "vcm=1.65"], "offset": [], "amp": ["--at", "vcm=1.65"], "dac": []}


@pytest.fixture(scope="module")
def project(tmp_path_factory, say):
    # Build the views in a copy, with this interpreter in place of the project's environment
    root = tmp_path_factory.mktemp("project")
    for name in SOURCES:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, root / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, root / name)
    # The dac testbench's post script runs as build/venv/bin/python from the project's root
    venv = root / "build" / "venv"
    (venv / "bin").mkdir(parents=True)
    python = venv / "bin" / "python"
    python.write_text(f'#!/bin/sh\nexec "{sys.executable}" "$@"\n')
    python.chmod(0o755)
    (venv / "ready").touch()
    environment = {**os.environ, "PYTHONPATH": str(root), "OMP_NUM_THREADS": "1"}
    say(f"building the views in {root}")
    done = subprocess.run(["make", "-C", str(root), "views"],
                          env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode:
        pytest.fail(f"make views failed:\n{done.stdout[-3000:]}")
    return root, environment


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_at_tt_has_a_clean_operating_point_and_fill_in(project, bench, say):
    root, environment = project
    say(f"running {bench} at tt on the extracted cells")
    done = subprocess.run(["signoff", "sim", "signoff/lufoc.toml", bench, "--corner", "tt", "--samples", "0",
                           *BENCHES[bench]],
                          cwd=root, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0, done.stdout[-3000:]
    lines, count = runlog.check(root / "build" / "signoff" / f"lufoc.sim.{bench}" / "spec", RECORD, [bench])
    assert count == 1
    assert lines == []
