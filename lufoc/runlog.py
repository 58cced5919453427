"""ngspice run logs"""

import argparse
import dataclasses
import math
import pathlib
import re
import sys
import tomllib


class LogError(RuntimeError):
    """A log or record that could not be read."""


# A run's fill-in may reach this many times its bench's clean record
FILL_IN_FACTOR = 3

SOLVERS = {"SPARSE": "sparse", "KLU": "klu"}

SOLVER = re.compile(r"^Using (\S+)(?: [\d.]+)? as Direct Linear Solver")
FILL_IN = re.compile(r"^Circuit fill-in non-zeroes\s*=\s*(\S+)\s*$")
TRUE_GMIN = re.compile(r"^Note: Starting true gmin stepping")
SINGULAR = re.compile(r"^Warning: singular matrix")


@dataclasses.dataclass
class Run:
    path: pathlib.Path
    solver: str
    fill_in: int
    true_gmin: int
    singular: list


def read(path):
    """The solver, the greatest fill-in and the convergence warnings of one log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LogError(f"no log at {path}")
    solvers = set()
    fill_ins = []
    true_gmin = 0
    singular = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if match := SOLVER.match(line):
            if match[1] not in SOLVERS:
                raise LogError(f"{path}:{number}: unknown solver {match[1]!r}")
            solvers.add(SOLVERS[match[1]])
        elif match := FILL_IN.match(line):
            try:
                value = float(match[1])
            except ValueError:
                raise LogError(f"{path}:{number}: fill-in {match[1]!r} is no number") from None
            if not math.isfinite(value) or value < 0 or value != int(value):
                raise LogError(f"{path}:{number}: fill-in {match[1]!r} is no count")
            fill_ins.append(int(value))
        elif line.startswith("Circuit fill-in"):
            raise LogError(f"{path}:{number}: unread fill-in line {line!r}")
        elif TRUE_GMIN.match(line):
            true_gmin += 1
        elif SINGULAR.match(line):
            singular.append(line)
    if not solvers:
        raise LogError(f"{path}: no solver is named, so no analysis ran")
    if len(solvers) > 1:
        raise LogError(f"{path}: more than one solver ({', '.join(sorted(solvers))})")
    if not fill_ins:
        raise LogError(f"{path}: no fill-in is printed (rusage all or rusage fillinnz)")
    return Run(path, solvers.pop(), max(fill_ins), true_gmin, singular)


def load_record(path):
    """Each bench's clean fill-in for each solver that it uses."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LogError(f"no fill-in record at {path}")
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LogError(f"{path}: {error}") from None
    for bench, solvers in record.items():
        if not isinstance(solvers, dict) or not solvers:
            raise LogError(f"{path}: bench {bench} has no table of solvers")
        for solver, value in solvers.items():
            if solver not in SOLVERS.values():
                raise LogError(f"{path}: bench {bench} names unknown solver {solver!r}")
            if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
                raise LogError(f"{path}: fill-in of {bench} with {solver} must be a count above 0")
    return record


def faults(run, bench, record):
    """What is wrong with one run of a bench, against its record."""
    found = []
    if run.true_gmin:
        found.append(f"true gmin stepping: {run.true_gmin}")
    if run.singular:
        found.append(f"{len(run.singular)} singular-matrix warnings, first: {run.singular[0]}")
    if bench not in record:
        raise LogError(f"bench {bench} has no fill-in record")
    if run.solver not in record[bench]:
        raise LogError(f"bench {bench} has no fill-in record for {run.solver}")
    limit = FILL_IN_FACTOR * record[bench][run.solver]
    if run.fill_in > limit:
        found.append(f"fill-in {run.fill_in} with {run.solver}, above {limit} "
                     f"({FILL_IN_FACTOR} times the record of {record[bench][run.solver]})")
    return found


def bench_logs(folder):
    """The run logs of a spec folder, by bench: BENCH/RUN/run.log."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise LogError(f"no spec folder at {folder}")
    logs = {}
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise LogError(f"{bench}: no runs")
        logs[bench.name] = [run / "run.log" for run in runs]
    if not logs:
        raise LogError(f"{folder}: no bench folders")
    return logs


def check(folder, record_path, benches=None):
    """Every fault of every run under a spec folder as lines, and the count of runs read."""
    record = load_record(record_path)
    logs = bench_logs(folder)
    if benches is not None:
        missing = sorted(set(benches) - set(logs))
        if missing:
            raise LogError(f"{folder}: no runs of {', '.join(missing)}")
        logs = {bench: logs[bench] for bench in benches}
    lines = []
    count = 0
    for bench, paths in logs.items():
        for path in paths:
            count += 1
            for fault in faults(read(path), bench, record):
                lines.append(f"{path}: {fault}")
    return lines, count


def write_record(folders, path):
    """Write the fill-in of one clean run of each bench found in the spec folders."""
    found = {}
    for folder in folders:
        for bench, paths in bench_logs(folder).items():
            if bench in found:
                raise LogError(f"{folder}: bench {bench} is in two folders")
            run = read(paths[0])
            if run.true_gmin or run.singular:
                raise LogError(f"{run.path}: not a clean run, so it can't be the record")
            found[bench] = run
    lines = ["# Fill-in of one clean run of each testbench on the extracted cells at tt,",
             f"# written by python -m lufoc.runlog record. Runs are held to {FILL_IN_FACTOR} times these counts.", ""]
    for bench, run in found.items():
        lines += [f"[{bench}]", f"{run.solver} = {run.fill_in}", ""]
    pathlib.Path(path).write_text("\n".join(lines))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m lufoc.runlog",
                                     description="Judge ngspice run logs against a fill-in record")
    commands = parser.add_subparsers(dest="command", required=True)
    judge = commands.add_parser("check", help="fail on true gmin stepping, singular matrices or high fill-in")
    judge.add_argument("folder", help="a spec folder of signoff: BENCH/RUN/run.log")
    judge.add_argument("--record", required=True)
    judge.add_argument("--bench", action="append", help="read only this bench (repeat)")
    write = commands.add_parser("record", help="write the record from clean runs")
    write.add_argument("folders", nargs="+", help="spec folders of signoff")
    write.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    try:
        if options.command == "record":
            write_record(options.folders, options.out)
            print(f"runlog: wrote {options.out}")
            return 0
        lines, count = check(options.folder, options.record, options.bench)
    except LogError as error:
        print(f"runlog: error: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(f"runlog: {line}")
    if lines:
        print(f"runlog: FAIL, {len(lines)} faults in {count} runs")
        return 1
    print(f"runlog: PASS, {count} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
