#!/usr/bin/env python3
"""Clearance of every transmission-gate control edge from the old and new feedback phases' edges.

    python3 benches/dr2.py [--corners tt_1v20_27 ss_1v08_m20] [--cycles 40]

The whole modulator runs at 0.96, 1.2 and 1.44 V. For each change of selection, the SEL and SELB edges
(50%) of both paths are compared with the 10-90% windows of the two phases' edges; the smallest gap is
printed per run. A gap must be at least 0.1 ns.
"""

import argparse
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
import dc_points  # noqa: E402
import modulator  # noqa: E402
import ring_block  # noqa: E402
import simlib  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402

PATHS = range(25)


def run(job):
    corner, vrail, cycles, folder = job
    vdd = simlib.corners()[corner]["vdd"]
    stop = (dc_points.START_CYCLES + cycles) * modulator.T_NS + 2
    nodes = [f"v(xdut.a{n})" for n in PATHS] + [f"v(xdut.sel{n})" for n in PATHS] + [f"v(xdut.selb{n})" for n in PATHS]
    deck = modulator.testbench(f"{vrail}", "0", stop, corner, extra=dc_points.WAKE_IC)
    deck = deck.replace("wrdata pins.txt", "wrdata select.txt " + " ".join(nodes) + "\nwrdata pins.txt")
    simlib.run_deck(folder, deck)
    time, values = read_wrdata(pathlib.Path(folder) / "select.txt", len(nodes), min_rows=100)
    begin = dc_points.START_CYCLES * modulator.T_NS * 1e-9
    phases, sels, selbs = values[:, :25], values[:, 25:50], values[:, 50:75]

    def windows(wave):
        """10-90% windows of every edge of a phase."""
        spans = []
        for rising in (True, False):
            low = ring_block.edges(time, wave, 0.1 * vdd, rising)
            high = ring_block.edges(time, wave, 0.9 * vdd, rising)
            for start in (low if rising else high):
                later = (high if rising else low)
                later = later[later >= start]
                if len(later):
                    spans.append((start, later[0]))
        return spans

    gaps = []
    for path in PATHS:
        controls = [t for wave in (sels[:, path], selbs[:, path]) for rising in (True, False)
                    for t in ring_block.edges(time, wave, vdd / 2, rising) if t > begin]
        if not controls:
            continue
        others = set()
        for t in controls:
            index = np.searchsorted(time, t)
            before = np.where(sels[max(index - 40, 0)] > vdd / 2)[0]
            after = np.where(sels[min(index + 40, len(time) - 1)] > vdd / 2)[0]
            others |= set(before) | set(after)
        spans = [span for phase in others | {path} for span in windows(phases[:, phase])]
        for t in controls:
            gaps.append(min(0.0 if start <= t <= stop_ else min(abs(t - start), abs(t - stop_))
                            for start, stop_ in spans))
    return min(gaps) if gaps else float("nan"), len(gaps)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", nargs="+", default=["tt_1v20_27"])
    parser.add_argument("--cycles", type=int, default=40)
    parser.add_argument("--work", default="build/dr2")
    args = parser.parse_args()
    work = pathlib.Path(args.work).resolve()
    jobs = [(corner, v, args.cycles, work / f"{corner}_{v}") for corner in args.corners for v in (0.96, 1.2, 1.44)]
    for (corner, v, _, _), (gap, count) in zip(jobs, simlib.parallel(run, jobs)):
        print(f"{corner} VRAIL {v:.2f} V: {count} control edges, least clearance {gap * 1e9:.3f} ns")


if __name__ == "__main__":
    main()
