"""The benches' own measurements: edge times, ring period, codes read from the pins, and supply power."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import modulator  # noqa: E402
import ring_block  # noqa: E402
from measure.errors import InputFileError, LogicLevelError  # noqa: E402


def write_table(path, time, columns):
    with open(path, "w") as handle:
        for row in range(len(time)):
            handle.write(" ".join(f"{time[row]:.9e} {column[row]:.9e}" for column in columns) + "\n")


def square(time, period, high, delay=0.0, vdd=1.2, edge=20e-12):
    """A clock with linear edges: high for `high` seconds of every period, first rise at `delay`."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return vdd * (rise - fall)


def test_edges_rising_and_falling():
    time = np.linspace(0, 10e-9, 10001)
    wave = square(time, 2e-9, 0.8e-9, delay=0.5e-9)
    rises = ring_block.edges(time, wave, 0.6, True)
    falls = ring_block.edges(time, wave, 0.6, False)
    assert rises[:3] == pytest.approx([0.51e-9, 2.51e-9, 4.51e-9], abs=1e-13)
    assert falls[:3] == pytest.approx([1.31e-9, 3.31e-9, 5.31e-9], abs=1e-13)


def test_ring_period_and_high_time(tmp_path):
    time = np.linspace(0, 160e-9, 80001)
    write_table(tmp_path / "ring.txt", time, [square(time, 3.5e-9, 1.2e-9, delay=0.3e-9)])
    period, high = ring_block.period(tmp_path, 1.2)
    assert period == pytest.approx(3.5e-9, rel=1e-5)
    assert high == pytest.approx(1.2e-9, rel=1e-3)


def test_ring_period_needs_a_running_ring(tmp_path):
    time = np.linspace(0, 80e-9, 4001)
    write_table(tmp_path / "ring.txt", time, [square(time, 30e-9, 10e-9)])
    with pytest.raises(Exception, match="periods"):
        ring_block.period(tmp_path, 1.2)


def pins_file(path, codes, flags=None, vdd=1.2, late=None):
    """A pins.txt as the modulator deck writes it: clk, q0..q23, ovr, ovrhi, then the two supply currents.

    CLK rises at 0.1 ns and every period after, and the word of cycle n appears 2.5 ns after its rising edge,
    past CLK's fall, so the rising edge that ends cycle n captures code n and a capture on the falling edge
    would read every word a cycle late.
    """
    period = 1 / 256e6
    time = np.linspace(0, (len(codes) + 1) * period, (len(codes) + 1) * 400 + 1)
    clk = square(time, period, period / 2, delay=0.1e-9, vdd=vdd)
    cycle = np.clip(np.floor((time - 2.6e-9) / period).astype(int), 0, len(codes) - 1)
    columns = [clk]
    for bit in range(24):
        level = vdd * (np.array(codes)[cycle] > bit)
        if late is not None and bit == late[0]:
            level = np.where(cycle == late[1], vdd / 2, level)
        columns.append(level)
    ovr, ovrhi = flags if flags is not None else (np.zeros(len(codes)), np.zeros(len(codes)))
    columns += [vdd * np.asarray(ovr)[cycle], vdd * np.asarray(ovrhi)[cycle]]
    columns += [np.full_like(time, -1e-3), np.full_like(time, -5e-6)]
    write_table(path / "pins.txt", time, columns)


def test_codes_from_pins(tmp_path):
    codes = [12, 13, 12, 11, 0, 24, 5]
    pins_file(tmp_path, codes)
    read, _, _ = modulator.read_codes(tmp_path, 1.2, 1, len(codes))
    assert read.tolist() == codes


def test_codes_follow_the_overrange_flags(tmp_path):
    pins_file(tmp_path, [7, 7, 7], flags=([0, 1, 1], [0, 0, 1]))
    read, _, _ = modulator.read_codes(tmp_path, 1.2, 1, 3)
    assert read.tolist() == [7, 0, 24]


def test_codes_refuse_an_undecided_pin(tmp_path):
    pins_file(tmp_path, [3, 9, 3], late=(5, 1))
    with pytest.raises(LogicLevelError):
        modulator.read_codes(tmp_path, 1.2, 1, 3)


def test_codes_refuse_a_short_run(tmp_path):
    pins_file(tmp_path, [3, 3])
    with pytest.raises(Exception, match="cycles"):
        modulator.read_codes(tmp_path, 1.2, 1, 5)


def test_codes_refuse_a_truncated_file(tmp_path):
    pins_file(tmp_path, [3, 4, 5])
    text = (tmp_path / "pins.txt").read_text()
    (tmp_path / "pins.txt").write_text(text[: len(text) - 40])
    with pytest.raises(InputFileError):
        modulator.read_codes(tmp_path, 1.2, 1, 2)


def test_supply_power_signs_and_units():
    time = np.linspace(0, 10e-9, 101)
    values = np.zeros((101, 29))
    values[:, -2] = -2e-3
    values[:, -1] = -5e-6
    total, supply, rail = modulator.supply_power(time, values, 1.2, 1.44, 2e-9, 8e-9)
    assert supply == pytest.approx(2e-3)
    assert rail == pytest.approx(5e-6)
    assert total == pytest.approx(2e-3 * 1.2 + 5e-6 * 1.44)
