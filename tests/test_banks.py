"""Generated interpolator banks: their placement record, their tap fill and the committed files."""

import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "cells"), str(ROOT / "benches")]
import place_levels  # noqa: E402

LEVELS = json.loads((ROOT / "cells" / "levels.json").read_text())


def test_placed_levels_rise_with_the_code():
    assert np.all(np.diff(LEVELS["feedback_ps"]) > 0)
    assert np.all(np.diff(LEVELS["threshold_ps"]) > 0)
    assert len(LEVELS["feedback_ps"]) == len(LEVELS["threshold_ps"]) + 1


def test_committed_banks_are_the_generator_output():
    feedback = [(int(first), int(span), weight) for first, span, weight in LEVELS["feedback_cells"]]
    thresholds = [(int(first), int(span), weight) for first, span, weight in LEVELS["threshold_cells"]]
    assert (ROOT / "cells" / "sigvtm_fbank.sp").read_text() == place_levels.fbank_text(feedback)
    assert (ROOT / "cells" / "sigvtm_tbank.sp").read_text() == place_levels.tbank_text(thresholds)


def test_fill_brings_every_tap_to_its_slots():
    taps = ["B0", "B2", "B4"]
    slots = {"B0": 4, "B2": 3, "B4": 1}
    lines = place_levels.tap_fill([(0, 1, 0.2), (0, 1, 0.7), (1, 1, 0.5)], taps, slots)
    # B0 drives two cells, B2 three, B4 one
    assert lines == ["xfillb0n VSS B0 VSS VSS sg13_lv_nmos w=2.000u l=0.13u",
                     "xfillb0p VDD B0 VDD VDD sg13_lv_pmos w=2.000u l=0.13u"]


def test_fill_refuses_a_crowded_tap():
    with pytest.raises(place_levels.PlacementError, match="B2 drives 2"):
        place_levels.tap_fill([(0, 1, 0.5), (1, 1, 0.5)], ["B0", "B2", "B4"], {"B0": 2, "B2": 1, "B4": 2})

