import math
import shutil
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

T_PS = 3906.25
VDD = 1.2


# synthetic waves

def square(time, edges, high_first=False):
    """A 0 to VDD wave with 20 ps ramps at the given (time, rising) edges."""
    level = np.full(time.shape, VDD if high_first else 0.0)
    for at, rising in edges:
        ramp = np.clip((time - at) / 20e-12 + 0.5, 0, 1)
        level = np.where(time >= at - 10e-12, VDD * ramp if rising else VDD * (1 - ramp), level)
    return level


def ring_and_outputs(delays, periods=12):
    """RING at T with 50% duty, and one output for each (rise delay, fall delay) in ps."""
    period = T_PS * 1e-12
    time = np.arange(0, periods * period, 2e-12)
    ring_edges = [(k * period + 100e-12, True) for k in range(periods)]
    ring_edges += [(k * period + 100e-12 + period / 2, False) for k in range(periods)]
    ring_edges.sort()
    columns = [square(time, ring_edges)]
    for rise, fall in delays:
        shifted = [(at + (rise if rising else fall) * 1e-12, rising) for at, rising in ring_edges]
        columns.append(square(time, sorted(shifted)))
    return time, np.column_stack(columns)


# pass delays

def test_pass_delays_keep_rise_and_fall_apart():
    time, values = ring_and_outputs([(1000.0, 1300.0), (1500.0, 1100.0)])
    table = model.pass_delays(time, values, VDD, 2 * T_PS * 1e-12)
    assert table[0] == pytest.approx([1000.0, 1300.0], abs=1.0)
    assert table[1] == pytest.approx([1500.0, 1100.0], abs=1.0)


def test_pass_delays_past_half_a_period():
    # a delay longer than the high time still pairs each RING edge with the next like edge of A
    time, values = ring_and_outputs([(2900.0, 3100.0)])
    table = model.pass_delays(time, values, VDD, 2 * T_PS * 1e-12)
    assert table[0] == pytest.approx([2900.0, 3100.0], abs=1.0)


def test_pass_delays_through_an_inverting_path():
    # the mux path copy inverts, so RING's rise is matched with the output's fall; a like-edge match reads
    # about half a period off
    time, values = ring_and_outputs([(1000.0, 1300.0)])
    values[:, 1] = VDD - values[:, 1]
    table = model.pass_delays(time, values, VDD, 2 * T_PS * 1e-12, inverting=True)
    assert table[0] == pytest.approx([1000.0, 1300.0], abs=1.0)
    assert model.pass_delays(time, values, VDD, 2 * T_PS * 1e-12)[0][0] != pytest.approx(1000.0, abs=100.0)


def test_pass_delays_output_that_stops():
    time, values = ring_and_outputs([(1000.0, 1300.0)])
    values[time > 6 * T_PS * 1e-12, 1] = 0.0
    with pytest.raises(model.BenchError, match="stops switching"):
        model.pass_delays(time, values, VDD, 2 * T_PS * 1e-12)


def test_pass_delays_too_few_edges():
    time, values = ring_and_outputs([(1000.0, 1300.0)], periods=3)
    with pytest.raises(model.BenchError, match="too few"):
        model.pass_delays(time, values, VDD, 2 * T_PS * 1e-12)


# ring deck

def test_ring_deck_has_the_wire_loads_on_a():
    deck = model.ring_deck("tt_1v20_27", 1.2, 0.44)
    loads = [line for line in deck.splitlines() if line.startswith("cwa")]
    assert len(loads) == 25
    assert deck.index("cwa24 a24 0") < deck.index("\n.tran ")


def test_ring_deck_without_wire_loads_fails(monkeypatch):
    monkeypatch.setattr(model.ring_block, "wire_loads", lambda net, node: "")
    with pytest.raises(model.BenchError):
        model.ring_deck("tt_1v20_27", 1.2, 0.44)


# settled period

def settling_ring(final_ps, steps, stop_ns=model.RING_NS):
    """RING of a ring whose period settles as a sum of exponentials, steps being (ps, tau in ns)."""
    edges, now = [], 1e-9
    while now < stop_ns * 1e-9:
        edges.append((now, True))
        period = (final_ps - sum(step * np.exp(-now * 1e9 / tau) for step, tau in steps)) * 1e-12
        edges.append((now + period / 2, False))
        now += period
    time = np.arange(0, stop_ns * 1e-9, 2e-12)
    return time, square(time, edges)


def read(time, wave):
    return model.settled_period(time, wave, VDD, model.RING_FROM_NS * 1e-9)


def test_settled_period_is_the_final_one():
    time, wave = settling_ring(3650.0, [(400.0, 18.0)])
    assert read(time, wave) == pytest.approx(3650.0, abs=1.0)


def test_settled_period_after_a_slow_creep():
    # VDIV's fast settling and a slower creep; one exponential fitted to the first 56 ns of this wave
    # reads the period 4.7 ps short
    time, wave = settling_ring(3677.0, [(250.0, 12.0), (60.0, 25.0)])
    assert read(time, wave) == pytest.approx(3677.0, abs=1.0)


def test_settled_period_of_a_steady_ring():
    time, wave = settling_ring(3500.0, [])
    assert read(time, wave) == pytest.approx(3500.0, abs=0.5)


def test_settled_period_refuses_a_ring_still_settling():
    time, wave = settling_ring(3650.0, [(400.0, 60.0)])
    with pytest.raises(model.BenchError, match="still settling"):
        read(time, wave)


def test_settled_period_needs_periods():
    time, wave = settling_ring(3650.0, [(400.0, 18.0)], stop_ns=120.0)
    with pytest.raises(model.BenchError):
        read(time, wave)


# ring table

def hyperbola(v):
    return 2600.0 + 350.0 / (v - 0.35)


def test_ring_table_follows_a_hyperbola():
    volts = model.RING_VOLTS
    table_volts, table_ps, fit, residual = model.ring_table(volts, hyperbola(volts), 1000.0)
    assert np.max(np.abs(table_ps - (hyperbola(table_volts) - 1000.0))) < 0.1
    assert fit == pytest.approx([2600.0, 350.0, 0.35], rel=1e-3)
    assert residual < 0.01


def test_ring_table_residual_shows_a_bad_point():
    volts = np.linspace(0.9, 1.5, 5)
    periods = hyperbola(volts)
    periods[2] += 6.0
    *_, residual = model.ring_table(volts, periods, 1000.0)
    assert 0.5 < residual < 6.0


@pytest.mark.parametrize("volts, periods", [
    ([0.9, 1.1, 1.0, 1.3, 1.5], [3700, 3500, 3600, 3400, 3300]),
    ([0.9, 1.2, 1.5], [3700, 3400, 3300]),
    ([0.9, 1.0, 1.1, 1.2, 1.5], [3700, 3600, float("nan"), 3400, 3300]),
    ([1.0, 1.1, 1.2, 1.3, 1.5], [3600, 3500, 3400, 3350, 3300]),
    ([0.9, 1.1, 1.3, 1.5], [3300, 3400, 3500, 3600]),
])
def test_ring_table_refuses_bad_points(volts, periods):
    with pytest.raises(model.BenchError):
        model.ring_table(np.array(volts), np.array(periods, dtype=float), 1000.0)


# jitter

def test_sampler_jitter_of_white_noise():
    # t = 600 ps/V * 40 uA / (2 * 40 uA/V) = 300 ps, and two independent windows give S * sqrt(t) / I
    frequency = np.geomspace(1e3, 1e11, 161)
    density = np.full(frequency.shape, 1e-11)
    jitter, window = model.sampler_jitter(frequency, density, 4e-5, 40e-6, -600.0)
    assert window == pytest.approx(300.0, rel=1e-9)
    assert jitter == pytest.approx(1e-11 * math.sqrt(300e-12) / 40e-6 * 1e12, rel=0.02)


def test_sampler_jitter_grows_with_noise():
    frequency = np.geomspace(1e3, 1e11, 161)
    low, _ = model.sampler_jitter(frequency, np.full(frequency.shape, 1e-11), 4e-5, 40e-6, -600.0)
    high, _ = model.sampler_jitter(frequency, np.full(frequency.shape, 2e-11), 4e-5, 40e-6, -600.0)
    assert high == pytest.approx(2 * low, rel=1e-6)


@pytest.mark.parametrize("gain, current, slope", [(4e-5, 40e-6, 600.0), (0.0, 40e-6, -600.0), (4e-5, 0.0, -600.0)])
def test_sampler_jitter_refuses_bad_operating_point(gain, current, slope):
    frequency = np.geomspace(1e3, 1e11, 161)
    with pytest.raises(model.BenchError):
        model.sampler_jitter(frequency, np.full(frequency.shape, 1e-11), gain, current, slope)


def test_sampler_jitter_refuses_unsorted_spectrum():
    frequency = np.geomspace(1e3, 1e11, 161)[::-1]
    with pytest.raises(model.BenchError):
        model.sampler_jitter(frequency, np.full(frequency.shape, 1e-11), 4e-5, 40e-6, -600.0)


# model in Icarus

CODES = 25
THRESHOLDS = 500.0 + 16.0 * np.arange(CODES - 1)
RISE = 900.0 + 30.0 * np.arange(CODES)
FALL = 1300.0 - 10.0 * np.arange(CODES)
RING_VOLTS = np.array([0.4, 2.0])
RING_PS = np.array([1900.0, 1100.0])


def ring(v):
    return float(np.interp(v, RING_VOLTS, RING_PS))


def loop(v, cycles, rise=RISE, fall=FALL):
    """The loop equation by hand, with e and the held range as the model starts them."""
    low = -THRESHOLDS[-1] - T_PS / 2
    high = -THRESHOLDS[0] + T_PS / 2
    e = -(THRESHOLDS[0] + THRESHOLDS[-1]) / 2
    last = int(np.sum(-THRESHOLDS < e))
    stream = []
    for _ in range(cycles):
        d = int(np.sum(-THRESHOLDS < e))
        stream.append(d)
        e = min(max(e + T_PS - ring(v) - fall[last] - rise[d], low), high)
        last = d
    return stream


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    return model.compile_model(tmp_path_factory.mktemp("model"))


def params(folder, jitter=0.0, thresholds=THRESHOLDS):
    path = folder / "model.params"
    model.write_params(path, RING_VOLTS, RING_PS, RISE, FALL, thresholds, jitter, T_PS)
    return path


def test_mean_code_balances_the_loop(image, tmp_path):
    # the passes add 2200 + 20 n ps and the ring 2100 - 500 V, so the mean code is (T - 4300 + 500 V) / 20
    path = params(tmp_path)
    for v in (1.0, 1.2, 1.4):
        stream, held = model.run_model(image, path, tmp_path, "dc", 1, v, 4096, CODES)
        assert held == 0
        assert stream.mean() == pytest.approx((T_PS - 4300.0 + 500.0 * v) / 20.0, abs=0.02)


def test_new_code_takes_the_rise(image, tmp_path):
    # unequal passes: only the RING-low pass (a_rise) may take this cycle's code
    path = params(tmp_path)
    stream, _ = model.run_model(image, path, tmp_path, "dc", 1, 1.13, 300, CODES)
    skip = model.SKIP_CYCLES
    assert stream.tolist() == loop(1.13, skip + 300)[skip:]
    assert loop(1.13, skip + 300)[skip:] != loop(1.13, skip + 300, rise=FALL, fall=RISE)[skip:]


@pytest.mark.parametrize("v, code", [(1.95, CODES - 1), (0.6, 0)])
def test_overrange_is_held(image, tmp_path, v, code):
    path = params(tmp_path)
    stream, held = model.run_model(image, path, tmp_path, "dc", 1, v, 512, CODES)
    assert held > 0
    assert np.all(stream == code)


def test_jitter_is_seeded(image, tmp_path):
    path = params(tmp_path, jitter=3.0)
    first, _ = model.run_model(image, path, tmp_path, "a", 7, 1.2, 2048, CODES)
    again, _ = model.run_model(image, path, tmp_path, "b", 7, 1.2, 2048, CODES)
    other, _ = model.run_model(image, path, tmp_path, "c", 8, 1.2, 2048, CODES)
    quiet, _ = model.run_model(image, params(tmp_path), tmp_path, "d", 7, 1.2, 2048, CODES)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert not np.array_equal(first, quiet)
    assert first.mean() == pytest.approx(quiet.mean(), abs=0.05)


def test_truncated_params_fail(image, tmp_path):
    path = params(tmp_path)
    text = path.read_text()
    path.write_text(text[: text.index("thresholds")])
    with pytest.raises(model.BenchError):
        model.run_model(image, path, tmp_path, "dc", 1, 1.2, 64, CODES)


def test_garbled_params_fail(image, tmp_path):
    path = params(tmp_path)
    path.write_text(path.read_text().replace("jitter_ps", "jitter"))
    with pytest.raises(model.BenchError):
        model.run_model(image, path, tmp_path, "dc", 1, 1.2, 64, CODES)


def test_missing_params_fail(image, tmp_path):
    with pytest.raises(model.BenchError):
        model.run_model(image, tmp_path / "nothing.params", tmp_path, "dc", 1, 1.2, 64, CODES)


def test_params_need_one_threshold_fewer_than_codes(tmp_path):
    with pytest.raises(model.BenchError):
        params(tmp_path, thresholds=THRESHOLDS[:-1])


# code files

def test_code_file_checks(tmp_path):
    path = tmp_path / "run.codes"
    path.write_text("3\n4\n5\n")
    assert model.read_codes(path, 3, CODES).tolist() == [3, 4, 5]
    with pytest.raises(model.BenchError):
        model.read_codes(path, 4, CODES)
    path.write_text("3\nx\n5\n")
    with pytest.raises(model.BenchError):
        model.read_codes(path, 3, CODES)
    path.write_text("3\n25\n5\n")
    with pytest.raises(model.BenchError):
        model.read_codes(path, 3, CODES)
    with pytest.raises(model.BenchError):
        model.read_codes(tmp_path / "none.codes", 3, CODES)
