#!/usr/bin/env python3
"""The main job at typical: a DC input and a slow ramp across full scale, on transistors.

    python3 benches/demo.py [--work build/demo] [--ramp-cycles 160]

Prints the codes of both runs and whether the ramp's 16-cycle running mean rises monotonically, and writes
doc/demo.png.
"""

import argparse
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
import dc_points  # noqa: E402
import modulator  # noqa: E402
import simlib  # noqa: E402

CORNER = "tt_1v20_27"
START = dc_points.START_CYCLES


def run(job):
    kind, cycles, folder = job
    begin_ns = START * modulator.T_NS + 2
    stop_ns = begin_ns + (cycles + 1) * modulator.T_NS
    if kind == "dc":
        source = "1.2"
    else:
        source = f"pwl(0 0.96 {begin_ns}n 0.96 {begin_ns + cycles * modulator.T_NS}n 1.44 {stop_ns + 10}n 1.44)"
    deck = modulator.testbench(source, "0", stop_ns, CORNER, extra=dc_points.WAKE_IC)
    simlib.run_deck(folder, deck)
    codes, _, _ = modulator.read_codes(folder, 1.2, begin_ns, cycles)
    return codes


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--work", default="build/demo")
    parser.add_argument("--ramp-cycles", type=int, default=160)
    args = parser.parse_args()
    work = pathlib.Path(args.work).resolve()
    dc, ramp = simlib.parallel(run, [("dc", 64, work / "dc"), ("ramp", args.ramp_cycles, work / "ramp")])

    print("DC input 1.2 V, 64 cycles:", " ".join(map(str, dc)))
    print(f"mean code {dc.mean():.4f}")
    print(f"ramp 0.96 to 1.44 V over {args.ramp_cycles} cycles:", " ".join(map(str, ramp)))
    running = np.convolve(ramp, np.ones(16) / 16, mode="valid")
    steps = np.diff(running)
    print(f"16-cycle running mean from {running[0]:.3f} to {running[-1]:.3f}; "
          f"largest fall {max(0.0, -steps.min()):.4f} codes; monotonic = {int((steps >= 0).all())}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    volts = np.linspace(0.96, 1.44, len(ramp))
    axis.step(volts, ramp, where="post", linewidth=0.6, label="code")
    axis.plot(volts[15:], running, label="16-cycle mean")
    axis.set_xlabel("VRAIL (V)")
    axis.set_ylabel("code")
    axis.set_title("Slow ramp at typical (schematic)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE.parent / "doc" / "demo.png")


if __name__ == "__main__":
    main()
