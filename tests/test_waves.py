import numpy as np
import pytest

from measure import InputFileError, LogicLevelError, MeasureError, read_wrdata, sample_levels

SUPPLY = 1.2


@pytest.fixture
def good_text(cases):
    return (cases / "clk_q.txt").read_text()


def write(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    return path


# reading

def test_good_file(cases):
    time, values = read_wrdata(cases / "clk_q.txt", 2, min_rows=17)
    assert time.shape == (17,)
    assert values.shape == (17, 2)
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(4e-9)
    assert values[5, 1] == pytest.approx(0.601234500)
    assert values[3, 0] == pytest.approx(1.199987)


def test_wrong_vector_count(cases):
    with pytest.raises(InputFileError, match="4 columns, 6 expected"):
        read_wrdata(cases / "clk_q.txt", 3)


def test_missing_and_empty(tmp_path):
    with pytest.raises(InputFileError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", 2)
    with pytest.raises(InputFileError, match="empty"):
        read_wrdata(write(tmp_path, ""), 2)
    with pytest.raises(InputFileError, match="empty"):
        read_wrdata(write(tmp_path, "\n  \n"), 2)


@pytest.mark.parametrize("cut", [1, 10, 40, 75])
def test_truncated_last_line(tmp_path, good_text, cut):
    text = good_text[: len(good_text) - cut]
    with pytest.raises(InputFileError, match="truncated"):
        read_wrdata(write(tmp_path, text), 2)


def test_truncated_line_closed_by_newline(tmp_path, good_text):
    text = good_text[: len(good_text) - 40] + "\n"
    with pytest.raises(InputFileError, match=":17: 2 columns"):
        read_wrdata(write(tmp_path, text), 2)


def test_row_missing_a_column(tmp_path, good_text):
    lines = good_text.splitlines(keepends=True)
    lines[6] = " ".join(lines[6].split()[:3]) + "\n"
    with pytest.raises(InputFileError, match=":7: 3 columns"):
        read_wrdata(write(tmp_path, "".join(lines)), 2)


@pytest.mark.parametrize("token", ["1.2e+0x", "nan", "inf", "-", "1,2", "--1.0"])
def test_garbled_token(tmp_path, good_text, token):
    lines = good_text.splitlines(keepends=True)
    fields = lines[9].split()
    fields[3] = token
    lines[9] = " ".join(fields) + "\n"
    with pytest.raises(InputFileError, match=":10: "):
        read_wrdata(write(tmp_path, "".join(lines)), 2)


def test_time_columns_disagree(tmp_path, good_text):
    lines = good_text.splitlines(keepends=True)
    fields = lines[4].split()
    fields[2] = "1.0000000001e-09"
    lines[4] = " ".join(fields) + "\n"
    with pytest.raises(InputFileError, match=":5: time columns disagree"):
        read_wrdata(write(tmp_path, "".join(lines)), 2)


@pytest.mark.parametrize("order", ["repeated", "backwards"])
def test_time_not_increasing(tmp_path, good_text, order):
    lines = good_text.splitlines(keepends=True)
    if order == "repeated":
        lines[8] = lines[7]
    else:
        lines[7], lines[8] = lines[8], lines[7]
    with pytest.raises(InputFileError, match=":9: time"):
        read_wrdata(write(tmp_path, "".join(lines)), 2)


def test_short_file(tmp_path, good_text):
    text = "".join(good_text.splitlines(keepends=True)[:3])
    time, _ = read_wrdata(write(tmp_path, text), 2)
    assert len(time) == 3
    with pytest.raises(InputFileError, match="3 rows, at least 10"):
        read_wrdata(write(tmp_path, text), 2, min_rows=10)


# sampling

def test_levels_from_file(cases):
    time, values = read_wrdata(cases / "clk_q.txt", 2)
    instants = [1.0e-9, 1.5e-9, 2.0e-9, 3.5e-9, 0.52e-9, 0.73e-9]
    levels = sample_levels(time, values, SUPPLY, instants)
    assert levels.tolist() == [[1, 1], [1, 0], [0, 0], [1, 1], [0, 1], [1, 1]]
    assert sample_levels(time, values[:, 1], SUPPLY, [1.0e-9, 1.5e-9]).tolist() == [1, 0]


@pytest.mark.parametrize(
    "instant, vector",
    [(1.25e-9, 1), (0.55e-9, 0), (0.70e-9, 0), (3.25e-9, 1)],
)
def test_unresolved_level_raises(cases, instant, vector):
    time, values = read_wrdata(cases / "clk_q.txt", 2)
    with pytest.raises(LogicLevelError, match=f"vector {vector} "):
        sample_levels(time, values, SUPPLY, [1.0e-9, instant])


def test_threshold_edges():
    time = np.array([0.0, 1.0])
    wave = np.array([0.0, 1.0])
    assert sample_levels(time, wave, 1.0, [0.1, 0.9]).tolist() == [0, 1]
    for instant in (0.1001, 0.5, 0.8999):
        with pytest.raises(LogicLevelError):
            sample_levels(time, wave, 1.0, [instant])


def test_sample_outside_waveform(cases):
    time, values = read_wrdata(cases / "clk_q.txt", 2)
    with pytest.raises(MeasureError, match="outside"):
        sample_levels(time, values, SUPPLY, [4.5e-9])
