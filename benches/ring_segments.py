#!/usr/bin/env python3
"""Ring period of path 0 split into its segments at each corner, both edges summed, with the lock's VCTL held.

    python3 benches/ring_segments.py [--vrail 1.2] [--work build/ring_segments]
"""

import argparse
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
import ring_block  # noqa: E402
import simlib  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402

NODES = [("RING", "v(ring)"), ("N1", "v(xring.n1)"), ("N3", "v(xring.n3)"), ("N4", "v(xring.n4)"),
         ("N7", "v(xring.n7)"), ("B0", "v(b0)"), ("A0", "v(a0)"), ("G0", "v(xmux.g0)"), ("RING", "v(ring)")]
SEGMENTS = ["S1", "S2 and S3", "S4", "S5 to S7", "tap buffer", "interpolator", "path gate", "RING driver"]
RUN_NS, SETTLE_NS = 160, 100


def crossings(time, wave, level):
    """Interpolated times of every crossing of a level, either way."""
    above = wave >= level
    index = np.where(above[:-1] != above[1:])[0]
    return time[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (time[index + 1] - time[index])


def run(job):
    corner, vrail, folder = job
    folder = pathlib.Path(folder)
    vctl = ring_block.locked_vctl(corner, folder / "lock")
    columns = list(dict.fromkeys(probe for _, probe in NODES))
    deck = ring_block.deck(corner, vrail, 0, vctl, stop_ns=RUN_NS).replace(
        "wrdata ring.txt v(ring)", f"wrdata ring.txt v(ring)\nwrdata nodes.txt {' '.join(columns)}")
    simlib.run_deck(folder / "ring", deck)
    vdd = simlib.corners()[corner]["vdd"]
    time, values = read_wrdata(folder / "ring" / "nodes.txt", len(columns), min_rows=100)
    edges = {probe: crossings(time, values[:, columns.index(probe)], vdd / 2) for probe in columns}

    # follow each RING edge after the settle time round the loop
    starts = edges["v(ring)"]
    starts = starts[(starts > SETTLE_NS * 1e-9) & (starts < (RUN_NS - 12) * 1e-9)]
    starts = starts[:2 * ((len(starts) - 1) // 2)]
    sums = np.zeros(len(SEGMENTS))
    for start in starts:
        now = start
        for index, (_, probe) in enumerate(NODES[1:]):
            later = edges[probe][edges[probe] > now]
            sums[index] += later[0] - now
            now = later[0]
    passes = len(starts) // 2
    period = ring_block.period(folder / "ring", vdd, SETTLE_NS)[0]
    return vctl, period, sums / passes


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--vrail", type=float, default=1.2)
    parser.add_argument("--corners", default=",".join(simlib.corners()))
    parser.add_argument("--work", default="build/ring_segments")
    args = parser.parse_args()
    names = args.corners.split(",")
    work = pathlib.Path(args.work).resolve()
    results = simlib.parallel(run, [(name, args.vrail, work / name) for name in names])
    print("| Segment | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    for index, segment in enumerate(SEGMENTS):
        print(f"| {segment} | " + " | ".join(f"{result[2][index] * 1e12:.0f}" for result in results) + " |")
    print("| sum of segments | " + " | ".join(f"{result[2].sum() * 1e12:.0f}" for result in results) + " |")
    print("| period | " + " | ".join(f"{result[1] * 1e12:.0f}" for result in results) + " |")
    print("| locked VCTL (V) | " + " | ".join(f"{result[0]:.4f}" for result in results) + " |")


if __name__ == "__main__":
    main()
