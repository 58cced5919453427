"""Order of matched resistors in a ladder"""

import itertools
import pathlib
import re
import tomllib

import pytest

from lufoc.primitives.resistor_ladder import DUMMY, LadderError, matched_pattern

CASES = pathlib.Path(__file__).parent / "cases" / "ladder"
MATCHED = tomllib.loads((CASES / "matched.toml").read_text())
ORDERS = {case["name"]: case for case in MATCHED["case"]}
BASE = {"pairs": [["P", "N", 19]], "rows": 2, "centre": ["G", 2]}

# The cases that the properties are held on
STAGES = ["stage1_rows2", "stage2_rows2", "stage2_rows4"]


def order_of(case):
    return {key: case[key] for key in ("pairs", "rows", "centre") if key in case}


@pytest.fixture(scope="module")
def patterns(say):
    found = {}
    for name, case in ORDERS.items():
        found[name] = matched_pattern(**order_of(case))
        say(f"{name}: {found[name]}")
    return found


def exchanged(case):
    """Each letter's image: the sides of a pair swap, the centre and D keep their place."""
    found = {DUMMY: DUMMY}
    for p, n, _ in case["pairs"]:
        found[p], found[n] = n, p
    if "centre" in case:
        found[case["centre"][0]] = case["centre"][0]
    return found


def offsets(line, letter):
    """Twice each segment's distance from the axis, so that half columns stay whole."""
    return [2 * column - (len(line) - 1) for column, found in enumerate(line) if found == letter]


@pytest.mark.parametrize("name", ORDERS)
def test_pattern_holds_every_segment_once(patterns, name):
    case, rows = ORDERS[name], patterns[name].split("/")
    assert len(rows) == case["rows"]
    assert {len(line) for line in rows} == {case["width"]}
    for p, n, count in case["pairs"]:
        assert patterns[name].count(p) == patterns[name].count(n) == count
    if "centre" in case:
        assert patterns[name].count(case["centre"][0]) == case["centre"][1]
    assert set(patterns[name]) <= set(exchanged(case)) | {"/"}


@pytest.mark.parametrize("name", ORDERS)
def test_each_row_is_its_own_mirror_image_with_the_sides_exchanged(patterns, name):
    images = exchanged(ORDERS[name])
    for line in patterns[name].split("/"):
        assert "".join(images[letter] for letter in reversed(line)) == line


@pytest.mark.parametrize("name", ORDERS)
def test_each_side_has_its_centroid_on_the_axis(patterns, name):
    rows = patterns[name].split("/")
    for p, n, _ in ORDERS[name]["pairs"]:
        assert sum(sum(offsets(line, p)) for line in rows) == 0, p
        assert sum(sum(offsets(line, n)) for line in rows) == 0, n

        # Both sides use the same rows with the same count, so they share a centroid in y
        assert [line.count(p) for line in rows] == [line.count(n) for line in rows]


@pytest.mark.parametrize("name", [name for name, case in ORDERS.items() if "centre" in case])
def test_centre_lies_on_the_axis_nearest_the_sides_centroid_in_y(patterns, name):
    case, rows = ORDERS[name], patterns[name].split("/")
    letter = case["centre"][0]
    width = case["width"]
    middle = {width // 2} if width % 2 else {width // 2 - 1, width // 2}
    for line in rows:
        columns = {column for column, found in enumerate(line) if found == letter}
        assert columns in (set(), middle), line

    # No other choice of rows for the centre comes nearer the sides' centroid
    weights = [sum(line.count(p) for p, _, _ in case["pairs"]) for line in rows]
    sides = sum(row * weight for row, weight in enumerate(weights)) / sum(weights)
    held = [row for row, line in enumerate(rows) if letter in line]
    error = abs(sum(held) / len(held) - sides)
    best = min(abs(sum(chosen) / len(chosen) - sides) for chosen in itertools.combinations(range(len(rows)), len(held)))
    assert error == pytest.approx(best)


@pytest.mark.parametrize("name", ORDERS)
def test_no_row_holds_three_neighbours_of_one_letter(patterns, name):
    letters = {letter for p, n, _ in ORDERS[name]["pairs"] for letter in (p, n)}
    runs = [match[0] for match in re.finditer(r"(.)\1*", patterns[name]) if match[1] in letters]
    assert max(len(run) for run in runs) <= 2


@pytest.mark.parametrize("name", STAGES)
def test_stage_rows_are_interleaved_in_runs_of_two(patterns, name):
    """Most neighbours of a side come in twos, as in ABBA, so that they can be strapped."""
    letters = {letter for p, n, _ in ORDERS[name]["pairs"] for letter in (p, n)}
    runs = [len(match[0]) for match in re.finditer(r"(.)\1*", patterns[name]) if match[1] in letters]
    assert runs.count(2) > runs.count(1)


@pytest.mark.parametrize("name", ORDERS)
def test_fill_dummies_are_mirror_pairs_and_only_what_the_width_leaves(patterns, name):
    case, rows = ORDERS[name], patterns[name].split("/")
    active = sum(2 * count for _, _, count in case["pairs"]) + (case["centre"][1] if "centre" in case else 0)
    assert patterns[name].count(DUMMY) == case["rows"] * case["width"] - active
    for line in rows:
        assert offsets(line, DUMMY) == sorted(-offset for offset in offsets(line, DUMMY))


@pytest.mark.parametrize("name", ["stage1_rows2", "stage2_rows4", "sense_rows4"])
def test_fill_pairs_sit_next_to_the_row_ends(patterns, name):
    for line in patterns[name].split("/"):
        assert DUMMY not in line.strip(DUMMY), line


def test_stage1_in_two_rows_has_one_fill_pair_in_the_row_of_nine(patterns):
    rows = patterns["stage1_rows2"].split("/")
    assert sorted(line.count("P") for line in rows) == [9, 10]
    assert [line.count(DUMMY) for line in rows] == [2 if line.count("P") == 9 else 0 for line in rows]


def test_r3_of_both_sides_shares_rows_with_r4(patterns):
    for name in ("stage2_rows2", "stage2_rows4"):
        for line in patterns[name].split("/"):
            assert line.count("T") == line.count("U")
            assert line.count("P") == line.count("N") > 0


@pytest.mark.parametrize("case", MATCHED["refused"], ids=[case["case"] for case in MATCHED["refused"]])
def test_bad_order_is_refused_by_name(case):
    with pytest.raises(LadderError, match="^" + re.escape(case["error"])):
        matched_pattern(**{**BASE, **case["set"]})
