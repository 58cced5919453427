"""Shared test fixtures"""

import os
import shutil
import sys

import pytest

from lufoc import magic


@pytest.fixture(scope="session")
def say(pytestconfig):
    # Write past pytest's capture, so that the slow Magic steps show as they run
    capture = pytestconfig.pluginmanager.get_plugin("capturemanager")
    reporter = pytestconfig.pluginmanager.get_plugin("terminalreporter")

    def write(message):
        if capture is None:
            print(f"test: {message}", flush=True)
            return
        if reporter is None or "PYTEST_XDIST_WORKER" in os.environ:
            # A pytest-xdist worker's terminal goes nowhere, but it shares the run's stderr
            with capture.global_and_fixture_disabled():
                print(f"test: {message}", file=sys.stderr, flush=True)
            return
        with capture.global_and_fixture_disabled():
            # Start a line of its own after the progress dots of -q
            if getattr(reporter._tw, "width_of_current_line", 0):
                reporter.write("\n")
            reporter.write_line(f"test: {message}")
    return write


@pytest.fixture(scope="session")
def tools():
    # Fail, never skip, when Magic or the kit is missing
    program = os.environ.get("MAGIC", "magic")
    if shutil.which(program) is None:
        pytest.fail(f"Magic ({program}) is not on PATH")
    try:
        magic.rcfile()
    except magic.MagicError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="session")
def devices_folder(tmp_path_factory):
    """One folder of generated unit cells for the whole test run."""
    return tmp_path_factory.mktemp("devices")
