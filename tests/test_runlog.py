"""The reader of ngspice run logs"""

import pathlib
import shutil

import pytest

from lufoc import runlog

CASES = pathlib.Path(__file__).parent / "cases" / "runlog"


@pytest.fixture(scope="module")
def record():
    return runlog.load_record(CASES / "record.toml")


def faults(name, record, bench="amp"):
    return runlog.faults(runlog.read(CASES / name), bench, record)


def test_clean_run_just_inside_three_times_the_record_passes(record):
    assert faults("inside.txt", record) == []


def test_fill_in_just_past_three_times_the_record_fails(record):
    found = faults("past.txt", record)
    assert len(found) == 1 and "fill-in 3001 with sparse, above 3000" in found[0]


@pytest.mark.parametrize("name", ["rising.txt", "falling.txt"])
def test_greatest_fill_in_of_a_run_is_judged(name, record):
    assert runlog.read(CASES / name).fill_in == 3001
    assert len(faults(name, record)) == 1


def test_true_gmin_stepping_fails(record):
    found = faults("true_gmin.txt", record)
    assert any("true gmin stepping: 1" in line for line in found)


def test_singular_matrix_fails_without_true_gmin_stepping(record):
    found = faults("singular.txt", record)
    assert len(found) == 1 and "singular-matrix" in found[0]


def test_klu_run_is_held_to_its_own_record(record):
    run = runlog.read(CASES / "klu.txt")
    assert run.solver == "klu" and run.fill_in == 597
    assert faults("klu.txt", record) == []
    assert len(faults("klu.txt", {"amp": {"klu": 198}})) == 1


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "is no number"),
    ("nan.txt", "is no count"),
    ("unread.txt", "unread fill-in line"),
    ("no_fill_in.txt", "no fill-in is printed"),
    ("no_solver.txt", "no solver is named"),
    ("two_solvers.txt", "more than one solver"),
    ("empty.txt", "no solver is named"),
    ("missing.txt", "no log at"),
])
def test_unreadable_log_fails(name, message):
    with pytest.raises(runlog.LogError, match=message):
        runlog.read(CASES / name)


def test_bench_without_record_fails(record):
    with pytest.raises(runlog.LogError, match="bench opamp has no fill-in record"):
        faults("inside.txt", record, bench="opamp")


def test_solver_without_record_fails():
    with pytest.raises(runlog.LogError, match="no fill-in record for klu"):
        faults("klu.txt", {"amp": {"sparse": 1000}})


@pytest.mark.parametrize("name, message", [
    ("zero_record.toml", "must be a count above 0"),
    ("solver_record.toml", "unknown solver 'dense'"),
    ("garbled_record.toml", "garbled_record.toml"),
    ("missing_record.toml", "no fill-in record at"),
])
def test_bad_record_fails(name, message):
    with pytest.raises(runlog.LogError, match=message):
        runlog.load_record(CASES / name)


def spec_folder(root, runs):
    for bench, run, case in runs:
        folder = root / bench / run
        folder.mkdir(parents=True)
        shutil.copy(CASES / case, folder / "run.log")
    return root


def test_check_reads_every_run_of_a_spec_folder(tmp_path):
    folder = spec_folder(tmp_path, [("amp", "tt_vcm_1.35", "inside.txt"), ("amp", "tt_vcm_1.65", "past.txt")])
    lines, count = runlog.check(folder, CASES / "record.toml")
    assert count == 2
    assert len(lines) == 1 and "tt_vcm_1.65" in lines[0]


def test_check_fails_on_a_run_folder_without_log(tmp_path):
    folder = spec_folder(tmp_path, [("amp", "tt", "inside.txt")])
    (folder / "amp" / "ss_hot").mkdir()
    with pytest.raises(runlog.LogError, match="no log at"):
        runlog.check(folder, CASES / "record.toml")


def test_check_fails_on_a_named_bench_without_runs(tmp_path):
    folder = spec_folder(tmp_path, [("amp", "tt", "inside.txt")])
    with pytest.raises(runlog.LogError, match="no runs of opamp"):
        runlog.check(folder, CASES / "record.toml", ["amp", "opamp"])


def test_command_exits_one_on_a_fault_and_two_on_an_error(tmp_path, capsys):
    folder = spec_folder(tmp_path / "spec", [("amp", "tt", "true_gmin.txt")])
    assert runlog.main(["check", str(folder), "--record", str(CASES / "record.toml")]) == 1
    assert "runlog: FAIL, 2 faults in 1 runs" in capsys.readouterr().out
    assert runlog.main(["check", str(tmp_path / "none"), "--record", str(CASES / "record.toml")]) == 2


def test_record_is_written_from_clean_runs_only(tmp_path):
    clean = spec_folder(tmp_path / "clean", [("amp", "tt", "inside.txt"), ("dac", "tt", "klu.txt")])
    runlog.write_record([clean], tmp_path / "record.toml")
    assert runlog.load_record(tmp_path / "record.toml") == {"amp": {"sparse": 3000}, "dac": {"klu": 597}}
    dirty = spec_folder(tmp_path / "dirty", [("opamp", "tt", "true_gmin.txt")])
    with pytest.raises(runlog.LogError, match="not a clean run"):
        runlog.write_record([clean, dirty], tmp_path / "record.toml")


def test_record_refuses_a_bench_in_two_folders(tmp_path):
    first = spec_folder(tmp_path / "first", [("amp", "tt", "inside.txt")])
    second = spec_folder(tmp_path / "second", [("amp", "tt", "inside.txt")])
    with pytest.raises(runlog.LogError, match="bench amp is in two folders"):
        runlog.write_record([first, second], tmp_path / "record.toml")
