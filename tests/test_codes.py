import numpy as np
import pytest

from measure import InputFileError, MeasureError, read_codes, word_to_code, words_to_codes, write_codes


def thermometer(code):
    return [1] * code + [0] * (24 - code)


# words

@pytest.mark.parametrize("code", range(25))
def test_clean_thermometer(code):
    assert word_to_code(thermometer(code), 0, 0) == code


@pytest.mark.parametrize(
    "ones, code",
    [
        ([0, 1, 2, 4], 3),
        ([1, 2, 3], 0),
        (list(range(10)) + [11, 12, 13], 10),
        (list(range(23)), 23),
        (list(range(1, 24)), 0),
    ],
)
def test_bubble_counts_leading_ones(ones, code):
    word = [1 if bit in ones else 0 for bit in range(24)]
    assert word_to_code(word, 0, 0) == code


@pytest.mark.parametrize(
    "word, ovr, ovrhi, code",
    [
        (thermometer(24), 1, 0, 0),
        (thermometer(13), 1, 0, 0),
        (thermometer(0), 0, 1, 24),
        (thermometer(7), 0, 1, 24),
        (thermometer(7), 1, 1, 24),
        (thermometer(0), 1, 1, 24),
        (thermometer(24), 0, 0, 24),
    ],
)
def test_overrange_flags(word, ovr, ovrhi, code):
    assert word_to_code(word, ovr, ovrhi) == code


def test_words_by_cycle():
    words = np.array([thermometer(5), thermometer(20), thermometer(9), thermometer(3)])
    codes = words_to_codes(words, [0, 0, 1, 0], [0, 0, 0, 1])
    assert codes.tolist() == [5, 20, 0, 24]


def test_bad_words():
    with pytest.raises(MeasureError, match="shaped"):
        words_to_codes([thermometer(5)[:23]], [0], [0])
    with pytest.raises(MeasureError, match="0 or 1"):
        word_to_code([2] + thermometer(5)[1:], 0, 0)
    with pytest.raises(MeasureError, match="OVRHI bits"):
        word_to_code(thermometer(5), 0, 0.5)
    with pytest.raises(MeasureError, match="each of 2 cycles"):
        words_to_codes([thermometer(5), thermometer(6)], [0], [0, 0])


# code-stream files

@pytest.fixture
def good_text(cases):
    return (cases / "stream.codes").read_text()


def write(tmp_path, text):
    path = tmp_path / "stream.codes"
    path.write_text(text)
    return path


def test_good_file(cases):
    codes = read_codes(cases / "stream.codes")
    assert codes.size == 32
    assert codes[:4].tolist() == [12, 13, 12, 12]
    assert codes[-1] == 11
    assert codes.sum() == 384


def test_round_trip(tmp_path):
    codes = [0, 24, 12, 7, 24, 0]
    write_codes(tmp_path / "out.codes", codes)
    assert (tmp_path / "out.codes").read_text().startswith("# codes 6\n")
    assert read_codes(tmp_path / "out.codes").tolist() == codes


def test_write_rejects_bad_codes(tmp_path):
    for codes in ([], [3, 25], [-1], [1.5]):
        with pytest.raises(MeasureError):
            write_codes(tmp_path / "out.codes", codes)


def test_missing_and_empty(tmp_path):
    with pytest.raises(InputFileError, match="no such file"):
        read_codes(tmp_path / "absent.codes")
    with pytest.raises(InputFileError, match="empty"):
        read_codes(write(tmp_path, ""))


def test_truncated(tmp_path, good_text):
    lines = good_text.splitlines(keepends=True)
    with pytest.raises(InputFileError, match="32 codes, file holds 31"):
        read_codes(write(tmp_path, "".join(lines[:-1])))
    with pytest.raises(InputFileError, match="truncated"):
        read_codes(write(tmp_path, good_text[:-1]))
    with pytest.raises(InputFileError, match="truncated"):
        read_codes(write(tmp_path, "".join(lines[:-1]) + "1"))


def test_short_and_long(tmp_path, good_text):
    lines = good_text.splitlines(keepends=True)
    with pytest.raises(InputFileError, match="32 codes, file holds 10"):
        read_codes(write(tmp_path, "".join(lines[:11])))
    with pytest.raises(InputFileError, match="32 codes, file holds 33"):
        read_codes(write(tmp_path, good_text + "12\n"))
    with pytest.raises(InputFileError, match="32 codes, file holds 33"):
        read_codes(write(tmp_path, good_text + "\n"))


@pytest.mark.parametrize(
    "value, message",
    [("25", "outside 0 to 24"), ("-1", "outside 0 to 24"), ("12.0", "not an integer"),
     ("1 2", "not an integer"), ("x", "not an integer"), ("", "not an integer")],
)
def test_garbled_value(tmp_path, good_text, value, message):
    lines = good_text.splitlines(keepends=True)
    lines[6] = value + "\n"
    with pytest.raises(InputFileError, match=":7: .*" + message):
        read_codes(write(tmp_path, "".join(lines)))


@pytest.mark.parametrize("header", ["", "# code 32\n", "codes 32\n", "# codes\n", "# codes 32 33\n", "# codes 0\n"])
def test_bad_header(tmp_path, good_text, header):
    body = "".join(good_text.splitlines(keepends=True)[1:])
    with pytest.raises(InputFileError, match=":1: "):
        read_codes(write(tmp_path, header + body))
