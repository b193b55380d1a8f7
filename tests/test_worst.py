import math

import pytest

from measure import MeasureError, pick_worst


@pytest.mark.parametrize(
    "values, direction, worst",
    [
        ({"tt": 1.0, "ss": 3.0}, "max", (3.0, "ss")),
        ({"tt": 3.0, "ss": 1.0}, "max", (3.0, "tt")),
        ({"tt": 1.0, "ss": 3.0}, "min", (1.0, "tt")),
        ({"tt": 3.0, "ss": 1.0}, "min", (1.0, "ss")),
        ({"tt": 2.0, "ss": -5.0}, "abs", (-5.0, "ss")),
        ({"tt": -5.0, "ss": 2.0}, "abs", (-5.0, "tt")),
        ({"tt": -2.0, "ss": 5.0}, "abs", (5.0, "ss")),
        ({"tt": 5.0, "ss": -2.0}, "abs", (5.0, "tt")),
    ],
)
def test_two_values_both_orders(values, direction, worst):
    assert tuple(pick_worst(values, direction)) == worst


def test_corners_each_direction():
    gains = {"tt_1v20_27": 29.5, "ss_1v08_m20": 21.0, "ff_1v32_105": 34.5}
    assert pick_worst(gains, "max") == (34.5, "ff_1v32_105")
    assert pick_worst(gains, "min") == (21.0, "ss_1v08_m20")

    offsets = [("sample0", 0.8), ("sample1", -1.9), ("sample2", 1.4), ("sample3", -0.2)]
    assert pick_worst(offsets, "abs") == (-1.9, "sample1")
    assert pick_worst(offsets, "max") == (1.4, "sample2")
    assert pick_worst(offsets, "min") == (-1.9, "sample1")

    worst = pick_worst(offsets, "abs")
    assert worst.name == "sample1" and worst.value == -1.9


def test_tie_keeps_first():
    assert pick_worst([("a", 2.0), ("b", -2.0)], "abs").name == "a"
    assert pick_worst([("b", -2.0), ("a", 2.0)], "abs").name == "b"


@pytest.mark.parametrize(
    "values, direction, message",
    [
        ({}, "max", "no values"),
        ({"tt": 1.0, "ss": math.nan}, "max", "ss"),
        ({"tt": math.inf}, "min", "tt"),
        ({"tt": 1.0}, "largest", "direction"),
    ],
)
def test_bad_input(values, direction, message):
    with pytest.raises(MeasureError, match=message):
        pick_worst(values, direction)
