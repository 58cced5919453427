"""Figures of the knee study"""

import dataclasses
import os
import pathlib
import sys

# The dac testbench's script beside this one holds the reader of wrdata tables
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from dac import FigureError, read_table  # noqa: E402

TABLE = "knee.txt"
COLUMNS = ["time", "v(input)", "vod"]

LEVEL_SLACK = 1e-9        # V, of an input at rest
SHORTEST_HOLD = 10e-6     # s, for a level of a staircase
LONGEST_EDGE = 3e-6       # s, between two levels of one staircase
SETTLE_WINDOW = 20e-6     # s, at the end of each level
SHORTEST_RAMP = 50e-6     # s
RATE_SLACK = 1e-3         # relative, of the input's slope along one ramp
GAIN_SPAN = 1e-3          # V about zero, for the small-signal gain
KNEE_FRACTION = 0.5       # of the small-signal gain


@dataclasses.dataclass
class Level:
    value: float
    start: int
    end: int


@dataclasses.dataclass
class Ramp:
    rate: float           # V/s, signed
    start: int
    end: int


def levels(times, inputs):
    """Every stretch of the input at rest for SHORTEST_HOLD or longer."""
    found = []
    start = 0
    for index in range(1, len(inputs) + 1):
        if index < len(inputs) and abs(inputs[index] - inputs[start]) <= LEVEL_SLACK:
            continue
        if times[index - 1] - times[start] >= SHORTEST_HOLD:
            found.append(Level(inputs[start], start, index - 1))
        start = index
    return found


def staircases(times, found):
    """Runs of three or more levels one edge apart that move by one and the same step."""
    runs = []
    current = found[:1]
    for level in found[1:]:
        previous = current[-1]
        step = level.value - previous.value
        joined = times[level.start] - times[previous.end] <= LONGEST_EDGE
        same = len(current) < 2 or abs(step - (previous.value - current[-2].value)) <= LEVEL_SLACK
        if joined and same and abs(step) > LEVEL_SLACK:
            current.append(level)
            continue
        if len(current) >= 3:
            runs.append(current)
        # A level where the staircase turns is the last of one run and the first of the next
        current = [previous, level] if joined and abs(step) > LEVEL_SLACK else [level]
    if len(current) >= 3:
        runs.append(current)
    return runs


def ramps(times, inputs):
    """Every stretch of SHORTEST_RAMP or longer over which the input moves at one rate."""
    found = []
    start = 0
    rate = None
    for index in range(len(inputs) - 1):
        slope = (inputs[index + 1] - inputs[index]) / (times[index + 1] - times[index])
        if rate is not None and abs(slope - rate) <= RATE_SLACK * abs(rate):
            continue
        if rate is not None and times[index] - times[start] >= SHORTEST_RAMP:
            found.append(Ramp(rate, start, index))
        start, rate = index, (slope if abs(slope) * SHORTEST_RAMP > LEVEL_SLACK else None)
    if rate is not None and times[-1] - times[start] >= SHORTEST_RAMP:
        found.append(Ramp(rate, start, len(inputs) - 1))
    return found


def direction_name(sign):
    return "up" if sign > 0 else "down"


def dip(values):
    """Largest fall of a sequence below its running peak, with the indices of the peak and the trough."""
    peak = 0
    best = (0.0, 0, 0)
    for index, value in enumerate(values):
        if value > values[peak]:
            peak = index
        if values[peak] - value > best[0]:
            best = (values[peak] - value, peak, index)
    return best


def staircase_figures(times, outputs, run):
    """Knee, largest fall, dip and settling of one staircase."""
    sign = 1 if run[1].value > run[0].value else -1
    values = [level.value for level in run]
    settled = [outputs[level.end] for level in run]

    # check that each level has settled
    drift = 0.0
    for level in run:
        if times[level.end] - times[level.start] < SETTLE_WINDOW:
            raise FigureError(f"the level at {level.value * 1e3:.4g} mV lasts less than the settling window")
        early = max(index for index in range(level.start, level.end + 1)
                    if times[index] <= times[level.end] - SETTLE_WINDOW)
        drift = max(drift, abs(outputs[level.end] - outputs[early]))

    # find the small-signal gain about zero, where the staircase crosses it
    central = [(values[index], values[index + 1], settled[index], settled[index + 1])
               for index in range(len(run) - 1)
               if abs(values[index]) <= GAIN_SPAN + LEVEL_SLACK and abs(values[index + 1]) <= GAIN_SPAN + LEVEL_SLACK]
    gain = knee = None
    if central:
        gain = sum((after - before) / (right - left) for left, right, before, after in central) / len(central)
        if not gain > 0:
            raise FigureError(f"the {direction_name(sign)} staircase has a small-signal gain of {gain:.6g} V/V")

    # find the knee: the last level before the first step outward of zero at less than half the gain
    for index in range(1, len(run) if central else 0):
        if sign * values[index - 1] < -LEVEL_SLACK:
            continue
        if (settled[index] - settled[index - 1]) / (values[index] - values[index - 1]) < KNEE_FRACTION * gain:
            knee = values[index - 1]
            break
    if central and knee is None:
        raise FigureError(f"the gain of the {direction_name(sign)} staircase never falls below "
                          f"{KNEE_FRACTION:g} of {gain:.6g} V/V, so it has no knee")

    # find the largest fall against the input's direction
    falls = [(sign * (settled[index - 1] - settled[index]), values[index]) for index in range(1, len(run))]
    fall, fall_at = max(falls)
    deepest, _, _ = dip([sign * value for value in settled])
    return {
        "gain": gain, "knee": knee,
        "fall": max(fall, 0.0), "fall_at": fall_at if fall > 0 else None, "dip": deepest, "drift": drift,
    }


def ramp_figures(inputs, outputs, ramp):
    """Dip of the output along each half of one ramp, with the input levels of its peak and trough.

    The half that leaves saturation runs up to zero input, and the half that enters
    saturation on the other side runs on from zero. A ramp that stays on one side of
    zero has only that half.
    """
    sign = 1 if ramp.rate > 0 else -1
    halves = {
        "leave": [index for index in range(ramp.start, ramp.end + 1) if sign * inputs[index] < 0],
        "enter": [index for index in range(ramp.start, ramp.end + 1) if sign * inputs[index] >= 0],
    }
    found = {}
    for half, span in halves.items():
        if not span:
            continue
        depth, peak, trough = dip([sign * outputs[index] for index in span])
        found[half] = {"dip": depth, "dip_at": inputs[span[trough]], "peak_at": inputs[span[peak]]}
    return found


def figures(folder, say=print):
    folder = pathlib.Path(folder)
    table = read_table(folder / TABLE, COLUMNS)
    times, inputs, outputs = table["time"], table["v(input)"], table["vod"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise FigureError(f"the times of {TABLE} do not rise at every row")
    say(f"knee: {len(times)} time points over {times[-1] * 1e3:.4g} ms")

    found = {}
    knees = 0
    for run in staircases(times, levels(times, inputs)):
        name = direction_name(run[1].value - run[0].value)
        step = abs(run[1].value - run[0].value) * 1e6
        label = f"steps_{step:.3g}_{name}".replace(".", "p")
        if any(key.startswith(f"{label}_") for key in found):
            raise FigureError(f"two staircases go {name} in steps of {step:.3g} uV")
        result = staircase_figures(times, outputs, run)
        say(f"knee: staircase {name} from {run[0].value * 1e3:.4g} mV to {run[-1].value * 1e3:.4g} mV, "
            f"{len(run)} levels")
        if result["knee"] is not None:
            knees += 1
            found[f"{label}_gain_vv"] = result["gain"]
            found[f"{label}_knee_mv"] = result["knee"] * 1e3
        found[f"{label}_fall_mv"] = result["fall"] * 1e3
        if result["fall_at"] is not None:
            found[f"{label}_fall_at_mv"] = result["fall_at"] * 1e3
        found[f"{label}_dip_mv"] = result["dip"] * 1e3
        found[f"{label}_settle_uv"] = result["drift"] * 1e6
    if not found:
        raise FigureError(f"{TABLE} holds no staircase")
    if not knees:
        raise FigureError(f"no staircase of {TABLE} crosses zero, so there is no small-signal gain and no knee")

    sweeps = ramps(times, inputs)
    if not sweeps:
        raise FigureError(f"{TABLE} holds no ramp")
    for ramp in sweeps:
        name = direction_name(ramp.rate)
        label = f"ramp_{abs(ramp.rate):.3g}_{name}".replace(".", "p")
        if any(key.startswith(f"{label}_") for key in found):
            raise FigureError(f"two ramps go {name} at {abs(ramp.rate):.3g} mV/ms")
        say(f"knee: ramp {name} at {abs(ramp.rate):.4g} mV/ms from {inputs[ramp.start] * 1e3:.4g} mV "
            f"to {inputs[ramp.end] * 1e3:.4g} mV")
        for half, result in ramp_figures(inputs, outputs, ramp).items():
            for key, value in result.items():
                found[f"{label}_{half}_{key}_mv"] = value * 1e3
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("knee: error: give the run's folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(folder)
    except FigureError as error:
        print(f"knee: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
