#!/usr/bin/env python3
"""SNDR budget of the model at one corner: the bench's parameters with one departure from ideal at a time.

    python3 model/budget.py build/model/tt_1v20_27/model.params [--work build/budget]

The parameter file is the one benches/model.py writes. Every case runs the Icarus model on the bench's
tone and seed, and prints its SNDR, its distortion and the best-fit INL of its static transfer.
"""

import argparse
import json
import math
import pathlib
import sys

import numpy as np
from scipy.signal.windows import blackmanharris

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import model as bench  # noqa: E402
import simlib  # noqa: E402
from measure.inl import best_fit_inl  # noqa: E402
from measure.spectrum import LOBE_BINS, estimate_sndr  # noqa: E402

T_PS = bench.T_PS
OSR = simlib.T_CLK ** -1 / 2 / 1e6
HARMONICS = range(2, 11)


def read_params(path):
    """The bench's parameter file as arrays: ring volts and ps, a_rise, a_fall, thresholds, jitter."""
    words = pathlib.Path(path).read_text().split()
    at = words.index("ring") + 1
    points = int(words[at])
    ring = np.array(words[at + 1:at + 1 + 2 * points], dtype=float).reshape(points, 2)
    at = words.index("feedback") + 1
    codes = int(words[at])
    feedback = np.array(words[at + 1:at + 1 + 3 * codes], dtype=float).reshape(codes, 3)
    at = words.index("thresholds") + 1
    thresholds = np.array(words[at + 1:at + 1 + 2 * (codes - 1)], dtype=float).reshape(codes - 1, 2)[:, 1]
    jitter = float(words[words.index("jitter_ps") + 1])
    return {"volts": ring[:, 0], "ring": ring[:, 1], "rise": feedback[:, 1], "fall": feedback[:, 2],
            "thresholds": thresholds, "jitter": jitter}


def ideal_thresholds(sums, g, first_ps):
    """Threshold times as the placement sets them: each code's bin is its period change over g."""
    change = np.diff(sums)
    bins = (change[:-1] + change[1:]) / 2 / g
    return first_ps + np.concatenate([[0.0], np.cumsum(bins[::-1])])


def static_codes(params, inputs):
    """Mean code of a first-order loop at each input: the balance interpolated between the levels."""
    sums = params["rise"] + params["fall"]
    need = T_PS - np.interp(inputs, params["volts"], params["ring"])
    return np.interp(need, sums, np.arange(sums.size))


def harmonic_power(stream, tone_bin):
    """Power of harmonics 2 to 10 within 1 MHz, in codes squared, with the estimator's window and bins."""
    result = estimate_sndr(stream)
    count = stream.size
    window = blackmanharris(count, sym=False)
    spectrum = np.fft.rfft((stream - stream.mean()) * window)
    power = 2 * np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))
    band_bin = int(math.floor(1e6 / result.resolution * (1 + 1e-12)))
    total = 0.0
    for order in HARMONICS:
        centre = order * tone_bin
        low, high = centre - LOBE_BINS, min(centre + LOBE_BINS, band_bin)
        if low <= band_bin:
            total += float(np.sum(power[low:high + 1]))
    return result, total


def smooth_curve(volts):
    """Hyperbola through the typical column of doc/ring_curve.csv, the curve that the placement reads."""
    table = np.loadtxt(ROOT / "doc" / "ring_curve.csv", delimiter=",", comments="#", skiprows=3)
    _, _, fit, _ = bench.ring_table(table[:, 0], table[:, 1], 0.0, table_volts=table[:, 0])
    return bench.hyperbola(np.asarray(volts), *fit)


def cases(base, levels):
    """(label, params) with one change from ideal at a time, in the order of the table."""
    volts = base["volts"]
    level_volts = np.asarray(levels["level_volts"])
    first = base["thresholds"][0]
    g = 0.7

    def split(sums):
        return {"rise": sums / 2, "fall": sums / 2}

    # a straight ring through the model's own at the end levels, and evenly spaced levels on it
    ends = np.interp(level_volts[[0, -1]], volts, base["ring"])
    straight = ends[0] + (volts - level_volts[0]) * (ends[1] - ends[0]) / (level_volts[-1] - level_volts[0])
    uniform = T_PS - (ends[0] + (level_volts - level_volts[0]) * (ends[1] - ends[0]) / (level_volts[-1] - level_volts[0]))
    on_model = T_PS - np.interp(level_volts, volts, base["ring"])
    goal = np.asarray(levels["feedback_goal_ps"])
    smooth = T_PS - (smooth_curve(level_volts) - levels["curve_reference_ps"])
    measured = base["rise"] + base["fall"]

    quiet = dict(base, jitter=0.0)
    yield "straight ring, even levels, ideal thresholds g = 1", dict(
        quiet, ring=straight, thresholds=ideal_thresholds(uniform, 1.0, first), **split(uniform))
    yield "straight ring, even levels, ideal thresholds g = 0.7", dict(
        quiet, ring=straight, thresholds=ideal_thresholds(uniform, g, first), **split(uniform))
    yield "model ring, even levels, ideal thresholds g = 0.7", dict(
        quiet, thresholds=ideal_thresholds(uniform, g, first), **split(uniform))
    yield "model ring, levels on the model ring, ideal thresholds", dict(
        quiet, thresholds=ideal_thresholds(on_model, g, first), **split(on_model))
    yield "levels on doc/ring_curve.csv (placement goal), ideal thresholds", dict(
        quiet, thresholds=ideal_thresholds(goal, g, first), **split(goal))
    yield "measured levels, equal split, ideal thresholds", dict(
        quiet, thresholds=ideal_thresholds(goal, g, first), **split(measured))
    yield "measured levels and split, ideal thresholds", dict(
        quiet, thresholds=ideal_thresholds(goal, g, first))
    yield "measured levels, ideal thresholds g = 1.25", dict(
        quiet, thresholds=ideal_thresholds(goal, 1.25, first))
    yield "measured levels, measured thresholds", quiet
    yield "measured levels, measured thresholds, jitter (the bench)", base
    yield "levels on the model ring, ideal thresholds, jitter", dict(
        base, thresholds=ideal_thresholds(on_model, g, first), **split(on_model))
    for share in (0.5, 0.25, 0.15):
        sums = on_model + share * (goal - on_model)
        yield f"{share} of the placement goal's error from the model ring, jitter", dict(
            base, thresholds=ideal_thresholds(sums, g, first), **split(sums))
    yield "levels on a hyperbola through doc/ring_curve.csv, ideal thresholds, jitter", dict(
        base, thresholds=ideal_thresholds(smooth, g, first), **split(smooth))


def job(item):
    image, folder, name, params = item
    folder = pathlib.Path(folder)
    path = folder / f"{name}.params"
    bench.write_params(path, params["volts"], params["ring"], params["rise"], params["fall"],
                       params["thresholds"], params["jitter"])
    amplitude = (bench.HIGH - bench.LOW) / 2 * 10 ** (bench.TONE_DBFS / 20)
    frequency = bench.TONE_BINS / (bench.TONE_CYCLES * simlib.T_CLK)
    stream, _ = bench.run_model(pathlib.Path(image), path, folder, name, bench.SEED, bench.MID,
                                bench.TONE_CYCLES, params["rise"].size, amplitude, frequency)
    return stream


def textbook_db(codes_over_full_scale, g):
    """First-order loop with white quantization noise, -3 dBFS tone, NTF (1 - 1/z) / g in band."""
    amplitude = codes_over_full_scale / 2 * 10 ** (bench.TONE_DBFS / 20)
    noise = 1 / 12 * math.pi ** 2 / (3 * OSR ** 3) / g ** 2
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("params")
    parser.add_argument("--work", default="build/budget")
    parser.add_argument("--levels", default=str(ROOT / "cells" / "levels.json"))
    args = parser.parse_args()
    work = pathlib.Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    base = read_params(args.params)
    levels = json.loads(pathlib.Path(args.levels).read_text())
    image = bench.compile_model(work)

    labelled = list(cases(base, levels))
    items = [(str(image), str(work), f"case{index:02d}", params) for index, (_, params) in enumerate(labelled)]
    streams = simlib.parallel(job, items, workers=bench.JOBS)

    step = float(levels["range_step_v"])
    print(f"params: {pathlib.Path(args.params).resolve()}; seed {bench.SEED}, {bench.TONE_CYCLES} cycles, "
          f"tone bin {bench.TONE_BINS}")
    print(f"textbook, {(bench.HIGH - bench.LOW) / step:.0f} codes over full scale, OSR {OSR:.0f}: "
          f"{textbook_db((bench.HIGH - bench.LOW) / step, 1.0):.1f} dB at g = 1, "
          f"{textbook_db((bench.HIGH - bench.LOW) / step, 0.7):.1f} dB at g = 0.7")
    inputs = np.linspace(bench.LOW, bench.HIGH, 49)
    print("| Case | SNDR (dB) | Harmonics 2 to 10 (dBc) | Static INL (% FS) | Codes at 0.96, 1.2, 1.44 V |")
    print("|---|---|---|---|---|")
    for (label, params), stream in zip(labelled, streams):
        result, harmonics = harmonic_power(stream, bench.TONE_BINS)
        codes = static_codes(params, inputs)
        inl = best_fit_inl(inputs, codes).inl_percent
        thd = 10 * math.log10(harmonics / result.signal_power) if harmonics > 0 else -math.inf
        print(f"| {label} | {result.sndr_db:.2f} | {thd:.1f} | {inl:.3f} | "
              f"{codes[0]:.2f}, {codes[24]:.2f}, {codes[-1]:.2f} |")


if __name__ == "__main__":
    main()
