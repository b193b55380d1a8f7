#!/usr/bin/env python3
"""DC transfer of the whole modulator on transistors: mean codes at fixed rail voltages.

    python3 benches/dc_points.py nine        nine points across full scale, 128 cycles each
    python3 benches/dc_points.py five        five points, 48 cycles each, and the typical gain for the ratio
    python3 benches/dc_points.py mismatch    low, mid and full scale of one mismatch sample, and the nominal mid
    python3 benches/dc_points.py ramp        a slow ramp across full scale (the main job's demonstration)

Under signoff the corner and seed come from its environment; alone, --corner and --seed choose them. Points run
in parallel, one single-threaded ngspice run and one folder each, and the figures are printed as name = value.
"""

import argparse
import os
import pathlib
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
import modulator  # noqa: E402
import simlib  # noqa: E402
from measure.inl import FULL_SCALE, best_fit_inl  # noqa: E402

LOW, HIGH = 0.96, 1.44
# the loop starts from mid-code three clock edges after the start; it is settled well within 24 cycles
START_CYCLES = 24

# The operating point is solved with PD low, so the bias and the sampler start settled. The synchroniser is
# preset as if edges 1 and 2 had passed, with the wake-up counter at 30 of its 32, so that RUN is low for the
# solution and rises on the third CLKG edge, as the old three-stage synchroniser did. The counter's stages
# hold their levels in static latches, so each one is preset at both its master (m) and its slave (qb), at the
# levels they take with CLK low at the start.
COUNT_PRESET = [("m", 0), ("qb", 1)] + [("m", 1), ("qb", 0)] + [("m", 0), ("qb", 0)] * 3 + [("m", 1), ("qb", 1)]


def wake_ic(prefix="xdut.xloop.xwake"):
    """.ic line that presets loop_wake under `prefix` for a start from a settled operating point."""
    levels = [("s1", 0), ("m2", 1), ("s2", 0), ("m3", 0), ("s3", 1)]
    # qb is a port of the flop, so its node carries the stage's name at the wake cell's level
    levels += [(f"xc{index // 2}.m" if node == "m" else f"qb{index // 2}", level)
               for index, (node, level) in enumerate(COUNT_PRESET)]
    return ".ic " + " ".join(f"v({prefix}.{node})={'{vdd}' if level else 0}" for node, level in levels)


WAKE_IC = wake_ic()


def point(job):
    """Mean code of one DC point; job = (corner, seed, vrail, cycles, folder, own header)."""
    corner, seed, vrail, cycles, folder, own = job
    stop_ns = (START_CYCLES + cycles + 1) * modulator.T_NS + 2
    if not own:
        saved = os.environ.pop("SIGNOFF_HEADER", None)
    try:
        deck = modulator.testbench(f"{vrail}", "0", stop_ns, corner, seed, extra=WAKE_IC)
    finally:
        if not own and saved is not None:
            os.environ["SIGNOFF_HEADER"] = saved
    began = time.process_time()
    simlib.run_deck(folder, deck)
    vdd = simlib.corners()[corner]["vdd"]
    codes, _, _ = modulator.read_codes(folder, vdd, START_CYCLES * modulator.T_NS + 2, cycles)
    return float(np.mean(codes)), codes, time.process_time() - began


def run_points(corner, seed, volts, cycles, work, label, own=True):
    jobs = [(corner, seed, float(v), cycles, pathlib.Path(work) / f"{label}_{v:.4f}", own) for v in volts]
    results = simlib.parallel(point, jobs)
    means = np.array([item[0] for item in results])
    for v, (mean, codes, _) in zip(volts, results):
        print(f"# {label} {corner} seed {seed} vrail {v:.4f} V: mean code {mean:.4f}, codes {codes.min()} to {codes.max()}")
    return means


def setting():
    """Corner, seed and work folder: signoff's when it runs this, else the command line's."""
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["nine", "five", "mismatch", "ramp"])
    parser.add_argument("--corner", default="tt_1v20_27")
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--work", default="build/dc_points")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    seed = int(os.environ.get("SIGNOFF_SEED") or args.seed) or None
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", args.work)).resolve()
    return args.bench, corner, seed, work


def report_fit(volts, means, prefix=""):
    fit = best_fit_inl(volts, means, FULL_SCALE)
    print(f"{prefix}inl_pct = {fit.inl_percent:.4f}")
    print(f"{prefix}monotonic = {int(fit.monotonic)}")
    print(f"{prefix}gain_codes_per_v = {fit.gain:.4f}")
    return fit


def main():
    bench, corner, seed, work = setting()
    began = time.time()
    if bench == "nine":
        volts = np.linspace(LOW, HIGH, 9)
        means = run_points(corner, seed, volts, 128, work, "nine")
        report_fit(volts, means)
    elif bench == "five":
        volts = np.linspace(LOW, HIGH, 5)
        means = run_points(corner, seed, volts, 48, work, "five")
        fit = report_fit(volts, means)
        if corner == "tt_1v20_27":
            typical = fit
        else:
            typical = best_fit_inl(volts, run_points("tt_1v20_27", None, volts, 48, work, "typical", own=False),
                                   FULL_SCALE)
        print(f"gain_ratio = {fit.gain / typical.gain:.4f}")
    elif bench == "mismatch":
        volts = np.array([LOW, (LOW + HIGH) / 2, HIGH])
        means = run_points(corner, seed, volts, 48, work, "sample")
        nominal = run_points(corner, None, volts[1:2], 48, work, "nominal", own=False)[0]
        fit = best_fit_inl(volts, means, FULL_SCALE)
        print(f"monotonic = {int(fit.monotonic)}")
        # mid-scale error in % of the nominal full-scale code span at this corner
        span = fit.gain * FULL_SCALE
        print(f"mid_code = {means[1]:.4f}")
        print(f"mid_err_pct = {abs(means[1] - nominal) / span * 100:.4f}")
    print(f"# wall time {time.time() - began:.0f} s")


if __name__ == "__main__":
    main()
