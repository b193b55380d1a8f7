import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]
import budget  # noqa: E402
import model  # noqa: E402

T_PS = 3906.25
VOLTS = np.round(np.arange(0.90, 1.5005, 0.01), 3)


def ring(volts):
    return 1000.0 + 300.0 / (np.asarray(volts) - 0.2)


def test_params_read_back(tmp_path):
    rise = 1400.0 + 8.0 * np.arange(25)
    fall = rise + 3.0
    thresholds = 600.0 + 20.0 * np.arange(24)
    path = tmp_path / "model.params"
    model.write_params(path, VOLTS, ring(VOLTS), rise, fall, thresholds, 1.25, T_PS)
    params = budget.read_params(path)
    assert params["volts"] == pytest.approx(VOLTS)
    assert params["ring"] == pytest.approx(ring(VOLTS), abs=1e-3)
    assert params["rise"] == pytest.approx(rise)
    assert params["fall"] == pytest.approx(fall)
    assert params["thresholds"] == pytest.approx(thresholds)
    assert params["jitter"] == pytest.approx(1.25)


def test_levels_on_the_ring_give_a_straight_transfer():
    level_volts = 0.912 + 0.024 * np.arange(25)
    sums = T_PS - ring(level_volts)
    params = {"volts": VOLTS, "ring": ring(VOLTS), "rise": sums / 2, "fall": sums / 2}
    inputs = np.linspace(0.96, 1.44, 9)
    # only the ring table's own 10 mV steps bend the transfer between levels
    assert budget.static_codes(params, inputs) == pytest.approx((inputs - 0.912) / 0.024, abs=0.01)


def test_ideal_thresholds_follow_the_level_steps():
    sums = 2900.0 + 20.0 * np.arange(25) - 0.2 * np.arange(25) ** 2
    thresholds = budget.ideal_thresholds(sums, 0.5, 580.0)
    assert thresholds[0] == 580.0
    # threshold n separates code 24 - n from 23 - n, so the first bins are the top codes'
    change = np.diff(sums)
    assert thresholds[1] - thresholds[0] == pytest.approx((change[-2] + change[-1]) / 2 / 0.5)
    assert np.all(np.diff(thresholds) > 0)
