import importlib.util

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

FULL = 64 ** 3


def one_run(codes, ovr=None, lead=3):
    """Cycles with RST_N high throughout: a few idle lines, then one enabled run of these codes."""
    cycles = logic.Cycles()
    cycles.add([0] * lead, en=0)
    words = [logic.thermometer(code) for code in codes]
    cycles.add(words, ovr=ovr if ovr is not None else 0)
    cycles.add([0] * 4, en=0)
    return cycles


# sinc3 reference

def test_kernel_is_three_boxes():
    kernel = logic.sinc3_kernel()
    assert kernel.size == 3 * 64 - 2
    assert kernel.sum() == FULL
    assert np.array_equal(kernel, kernel[::-1])
    assert kernel[0] == 1 and kernel[1] == 3


def test_dc_words_after_fill():
    codes, words = logic.expected(one_run([7] * (64 * 5 + 20)))
    assert len(words) == 5
    first = [data for data, _, _ in words[:2]]
    assert first[0] == 7 * logic.sinc3_kernel()[:64].sum()
    assert first[1] == 7 * logic.sinc3_kernel()[:128].sum()
    assert [data for data, _, _ in words[2:]] == [7 * FULL] * 3
    assert [valid for _, _, valid in words] == [0, 0, 1, 1, 1]


def test_full_scale_fits_the_output_width():
    _, words = logic.expected(one_run([24] * (64 * 4 + 20)))
    assert words[-1][0] == 24 * FULL
    assert 24 * FULL < 2 ** 23


def test_impulse_gives_the_kernel():
    codes = [0] * (64 * 6 + 20)
    codes[64 * 2 + 10] = 1
    _, words = logic.expected(one_run(codes))
    kernel = logic.sinc3_kernel()
    # word k ends on input 64k + 63, so the impulse sits 53 + 64m taps back in word 2 + m
    assert [data for data, _, _ in words[2:5]] == [kernel[53], kernel[117], kernel[181]]
    assert sum(data for data, _, _ in words) == 64 ** 2


# overrange window

@pytest.mark.parametrize("cycle", [64 * 1, 64 * 3 + 63])
def test_overrange_marks_three_words_from_either_end(cycle):
    length = 64 * 6 + 20
    ovr = [0] * length
    ovr[cycle] = 1
    _, words = logic.expected(one_run([5] * length, ovr=ovr))
    frame = cycle // 64
    assert [flag for _, flag, _ in words] == [int(frame <= k <= frame + 2) for k in range(6)]


def test_reset_delays_the_run_by_the_synchroniser():
    cycles = logic.Cycles()
    cycles.add([0] * 3, rst_n=0)
    cycles.add([logic.thermometer(4)] * (64 * 3 + 22))
    cycles.add([0] * 4, en=0)
    _, words = logic.expected(cycles)
    assert len(words) == 3
    assert words[0][0] == 4 * logic.sinc3_kernel()[:64].sum()


# inputs that must fail

def test_run_ending_near_a_word_is_refused():
    with pytest.raises(logic.BenchError, match="too near a word"):
        logic.expected(one_run([3] * (64 * 4 + 2)))


def test_garbled_hand_table_is_refused(tmp_path, monkeypatch):
    table = tmp_path / "words.txt"
    table.write_text("# Q OVR OVRHI code\n000003 0 0\n")
    monkeypatch.setattr(logic, "HAND_WORDS", table)
    with pytest.raises(logic.BenchError, match="expected 'Q OVR OVRHI code'"):
        logic.hand_words()


def test_wrong_hand_code_is_refused(tmp_path, monkeypatch):
    table = tmp_path / "words.txt"
    table.write_text("000007 0 0 2\n")
    monkeypatch.setattr(logic, "HAND_WORDS", table)
    with pytest.raises(logic.BenchError, match="gives code 3"):
        logic.check_hand_words()


def test_missing_hand_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "HAND_WORDS", tmp_path / "absent.txt")
    with pytest.raises(FileNotFoundError):
        logic.hand_words()
