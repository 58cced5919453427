"""Figures of the dac testbench"""

import math
import os
import pathlib
import sys

CODES = 64
BITS = 6
SETTLE_BAND = 0.5         # LSB about the final current
LEVEL_SLACK = 1e-6        # of a step source at rest, in its 0 to 1 scale


class FigureError(ValueError):
    """A testbench output that gives no figure."""


def read_table(path, names):
    """The named columns of a table that ngspice's wrdata wrote with its vector names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FigureError(f"no table at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FigureError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise FigureError(f"{path} has no column {', '.join(missing)} (its columns: {' '.join(header)})")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise FigureError(f"{path} line {number} has {len(row)} values for {len(header)} columns")
        for name in names:
            word = row[header.index(name)]
            try:
                value = float(word)
            except ValueError:
                raise FigureError(f"{path} line {number}: {name} is {word!r}, not a number") from None
            if not math.isfinite(value):
                raise FigureError(f"{path} line {number}: {name} is {word}")
            columns[name].append(value)
    if not rows:
        raise FigureError(f"{path} holds no values")
    return columns


def transfer(codes, currents):
    """The output current of each code 0 to 63, from the dc sweep's code and current columns."""
    if len(codes) != len(currents):
        raise FigureError(f"{len(codes)} codes and {len(currents)} currents")
    found = {}
    for code, current in zip(codes, currents):
        if not (isinstance(current, (int, float)) and math.isfinite(current)):
            raise FigureError(f"code {code:g}: the current {current!r} is not a number")
        whole = round(code)
        if abs(code - whole) > 1e-6 or not 0 <= whole < CODES:
            raise FigureError(f"code {code:g} is no code of {BITS} bits")
        if whole in found:
            raise FigureError(f"code {whole} appears twice")
        found[whole] = current
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise FigureError(f"codes {', '.join(map(str, missing[:8]))} are missing")
    return [found[code] for code in range(CODES)]


def linearity(currents):
    """LSB from the end points, DNL of each of the 63 steps, and the figures of the transfer."""
    if len(currents) != CODES:
        raise FigureError(f"{len(currents)} currents, and the transfer has {CODES} codes")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise FigureError(f"the current of code {CODES - 1} is not above that of code 0 "
                          f"({currents[-1]:.6g} A against {currents[0]:.6g} A), so there is no LSB")
    steps = [(after - before) / lsb for before, after in zip(currents, currents[1:])]
    dnl = [step - 1 for step in steps]
    worst = max(range(len(dnl)), key=lambda index: abs(dnl[index]))
    return {"lsb": lsb, "dnl": dnl, "worst": worst, "dnl_lsb": abs(dnl[worst]), "least_step_lsb": min(steps),
            "pedestal": currents[0], "full_scale": currents[-1]}


def code_at(levels):
    return sum(round(level) << bit for bit, level in enumerate(levels))


def at_rest(levels):
    return all(min(abs(level), abs(level - 1)) <= LEVEL_SLACK for level in levels)


def crossing(t0, y0, t1, y1, level):
    return t0 if y1 == y0 else t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def edges(times, bits):
    """(time, code before, code after) of each step from one resting code to another.

    A step is timed where a bit that changed crosses one half. Time points on
    the ramp are not decoded, because several bits at one half at once would
    read as a code that the inputs never hold.
    """
    found = []
    levels = list(zip(*bits))
    resting = None
    for index, level in enumerate(levels):
        if not at_rest(level):
            continue
        code = code_at(level)
        if resting is not None and code != resting[1]:
            start = resting[0]
            bit = next(bit for bit in range(len(bits)) if round(levels[start][bit]) != round(level[bit]))
            values = bits[bit]
            point = next(point for point in range(start, index)
                         if (values[point] - 0.5) * (values[point + 1] - 0.5) <= 0 and values[point] != values[point + 1])
            found.append((crossing(times[point], values[point], times[point + 1], values[point + 1], 0.5),
                          resting[1], code))
        resting = (index, code)
    return found


def settling(times, currents, bits, lsb):
    """The longest time from a code step to the last entry of the current into its band, in s.

    The band is half an LSB about the current at the end of the step's hold,
    and the entry is interpolated between the time points on either side.
    """
    if not lsb > 0:
        raise FigureError(f"an LSB of {lsb!r} A gives no band")
    if not times or len(currents) != len(times) or any(len(bit) != len(times) for bit in bits):
        raise FigureError("the transient's columns differ in length or are empty")
    found = edges(times, bits)
    if not found:
        raise FigureError("the transient holds no code step")
    band = SETTLE_BAND * lsb
    levels = list(zip(*bits))
    longest = None
    for number, (start, before, after) in enumerate(found):
        end = found[number + 1][0] if number + 1 < len(found) else math.inf
        inside = [index for index, time in enumerate(times) if start < time < end]
        resting = [index for index in inside if at_rest(levels[index]) and code_at(levels[index]) == after]
        if not resting:
            raise FigureError(f"code {after} never rests after its step at {start:.6g} s")
        last = resting[-1]
        final = currents[last]
        window = [index for index in inside if index <= last]
        outside = [index for index in window if abs(currents[index] - final) > band]
        if not outside:
            raise FigureError(f"the step from code {before} to {after} at {start:.6g} s leaves the current "
                              f"within half an LSB of its final value at every time point")
        index = outside[-1]
        target = final + math.copysign(band, currents[index] - final)
        entry = crossing(times[index], currents[index], times[index + 1], currents[index + 1], target)
        longest = max(longest or 0.0, entry - start)
    return longest


def figures(folder):
    folder = pathlib.Path(folder)
    dc = read_table(folder / "dac_codes.txt", ["code", "iout"])
    currents = transfer(dc["code"], dc["iout"])
    found = linearity(currents)
    names = ["time", "iout"] + [f"v(step{bit})" for bit in range(BITS)]
    steps = read_table(folder / "dac_steps.txt", names)
    settle = settling(steps["time"], steps["iout"], [steps[f"v(step{bit})"] for bit in range(BITS)],
                      found["lsb"])
    worst = found["worst"]
    return {
        "dnl_lsb": found["dnl_lsb"],
        "dnl_step": f"{worst} to {worst + 1}",
        "least_step_lsb": found["least_step_lsb"],
        "lsb_na": found["lsb"] * 1e9,
        "pedestal_ua": found["pedestal"] * 1e6,
        "full_scale_ua": found["full_scale"] * 1e6,
        "settle_ns": settle * 1e9,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dac: error: give the run's folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(folder)
    except FigureError as error:
        print(f"dac: error: {error}", file=sys.stderr)
        return 1
    print(f"dac: largest DNL at the step from code {found.pop('dnl_step')}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
