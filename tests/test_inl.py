import numpy as np
import pytest

from measure import FULL_SCALE, MeasureError, best_fit_inl

# Five rail points on a 30 codes/V line, 14.4 codes over full scale.
RAIL = np.array([0.96, 1.08, 1.20, 1.32, 1.44])
GAIN = 30.0


def line():
    return 5.0 + GAIN * (RAIL - 0.96)


def test_linear_set():
    x = np.linspace(0.96, 1.44, 9)
    fit = best_fit_inl(x, 5.0 + GAIN * (x - 0.96))
    assert fit.inl_percent < 1e-9
    assert fit.gain == pytest.approx(GAIN)
    assert fit.offset == pytest.approx(5.0 - GAIN * 0.96)
    assert fit.monotonic


# A bump d on the middle point moves the offset by d/5 and leaves the gain,
# so that point keeps 4d/5 and the others -d/5.
@pytest.mark.parametrize("bump", [0.36, -0.36])
def test_bent_middle_point(bump):
    fit = best_fit_inl(RAIL, line() + bump * (np.arange(5) == 2))
    assert fit.gain == pytest.approx(GAIN)
    assert fit.offset == pytest.approx(5.0 - GAIN * 0.96 + bump / 5)
    assert fit.residuals == pytest.approx([-bump / 5, -bump / 5, 4 * bump / 5, -bump / 5, -bump / 5])
    assert fit.worst_index == 2
    assert fit.inl_percent == pytest.approx(2.0)
    assert fit.monotonic


# Bumps of +0.2 and -0.4 on points 1 and 3 tilt the line by -0.5 codes/V and
# drop it by 0.04 codes, leaving residuals 0.18 and -0.30 on those points.
@pytest.mark.parametrize("small, large", [(1, 3), (3, 1)])
def test_worst_of_two_bends(small, large):
    y = line()
    y[small] += 0.2
    y[large] -= 0.4
    fit = best_fit_inl(RAIL, y)
    assert fit.worst_index == large
    assert fit.residuals[large] == pytest.approx(-0.30)
    assert fit.residuals[small] == pytest.approx(0.18)
    assert fit.gain == pytest.approx(GAIN + (0.5 if large == 1 else -0.5))
    assert fit.inl_percent == pytest.approx(0.30 / (fit.gain * FULL_SCALE) * 100)


@pytest.mark.parametrize("change", ["dip", "flat"])
def test_non_monotonic(change):
    y = line()
    y[3] = y[2] - 0.1 if change == "dip" else y[2]
    fit = best_fit_inl(RAIL, y)
    assert not fit.monotonic
    assert fit.worst_index == 3


def test_full_scale_scales_inl():
    y = line() + 0.36 * (np.arange(5) == 2)
    assert best_fit_inl(RAIL, y, full_scale=0.24).inl_percent == pytest.approx(4.0)


@pytest.mark.parametrize(
    "x, y, message",
    [
        ([0.96, 1.2], [1.0, 2.0], "at least 3"),
        ([0.96, 1.2, 1.44], [1.0, np.nan, 3.0], "finite"),
        ([0.96, np.inf, 1.44], [1.0, 2.0, 3.0], "finite"),
        ([0.96, 1.44, 1.2], [1.0, 2.0, 3.0], "strictly increasing"),
        ([0.96, 1.2, 1.2], [1.0, 2.0, 3.0], "strictly increasing"),
        ([0.96, 1.2, 1.44], [1.0, 2.0], "one length"),
        ([0.96, 1.2, 1.44], [3.0, 2.0, 1.0], "rising"),
    ],
)
def test_bad_input(x, y, message):
    with pytest.raises(MeasureError, match=message):
        best_fit_inl(x, y)
