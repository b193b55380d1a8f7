"""The wake-up benches' presets and constants."""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import dc_points  # noqa: E402
import wake_power  # noqa: E402


def preset_levels(line, prefix):
    found = re.findall(rf"v\({re.escape(prefix)}\.(\S+?)\)=(\S+)", line)
    return {node: value != "0" for node, value in found}


def test_full_scale_is_twenty_codes():
    assert wake_power.FULL_SCALE_CODES == 20


def test_dc_preset_leaves_two_counts_to_run():
    levels = preset_levels(dc_points.WAKE_IC, "xdut.xloop.xwake")
    # q of a stage is the complement of its slave node qb
    count = sum((not levels[f"qb{stage}"]) << stage for stage in range(6))
    assert count == 32 - 2
    assert not levels["s1"] and levels["m2"] and not levels["s2"]
    assert not levels["m3"] and levels["s3"]
    assert all(f"xc{stage}.m" in levels for stage in range(6))


def test_dc_preset_names_exist_in_the_cell():
    cell = (pathlib.Path(dc_points.__file__).parent.parent / "cells" / "sigvtm_loop.sp").read_text()
    wake = cell[cell.index(".subckt loop_wake"):]
    wake = wake[:wake.index(".ends")]
    nodes = {word for line in wake.splitlines() if line.startswith("X") for word in line.split()[1:]}
    instances = {line.split()[0].lower() for line in wake.splitlines() if line.startswith("X")}
    for node in preset_levels(dc_points.WAKE_IC, "xdut.xloop.xwake"):
        if "." in node:
            assert node.split(".")[0] in instances
        else:
            assert node in nodes


def test_release_deck_presets_the_standalone_cell():
    text, _, _ = wake_power.release_deck("tt_1v20_27", "preset")
    assert "v(xwake.xc5.m)" in text and "xwake clk pd clkg run runb vdd 0 loop_wake" in text
