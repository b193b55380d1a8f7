#!/usr/bin/env python3
"""Threshold phases D1..D24 in the whole macro, after CLKG's rise, against the placed ones, with RCK's phase.

    python3 benches/macro_thresholds.py [--vrail 1.2] [--stop 180] [--work build/macro_thresholds]

The macro is woken from PD at 2 ns at typical and the last 60 ns are read. One run takes about an hour of CPU.
"""

import argparse
import json
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
import modulator  # noqa: E402
import ring_block  # noqa: E402
import simlib  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402

CORNER = "tt_1v20_27"
NODES = ["clkg", "rck", "pb", "nb", "vddc", "ring", "vctl"] + [f"d{k}" for k in range(1, 25)]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--vrail", type=float, default=1.2)
    parser.add_argument("--stop", type=float, default=180.0)
    parser.add_argument("--work", default="build/macro_thresholds")
    args = parser.parse_args()
    folder = pathlib.Path(args.work).resolve()
    probes = " ".join(f"v(xdut.{name})" for name in NODES)

    deck = modulator.testbench(f"{args.vrail}", "pwl(0 {vdd} 2n {vdd} 2.05n 0)", args.stop, CORNER)
    deck = deck.replace(".save v(clk)", f".save {probes} v(clk)")
    deck = deck.replace("wrdata pins.txt", f"wrdata nodes.txt {probes}\nwrdata pins.txt")
    simlib.run_deck(folder, deck, minutes=240)

    time, values = read_wrdata(folder / "nodes.txt", len(NODES), min_rows=100)
    wave = {name: values[:, index] for index, name in enumerate(NODES)}
    vdd = simlib.corners()[CORNER]["vdd"]
    starts = ring_block.edges(time, wave["clkg"], vdd / 2, True)
    starts = starts[starts > (args.stop - 60) * 1e-9][:-1]
    window = time > starts[0]
    placed = json.loads((simlib.CELLS / "levels.json").read_text())["threshold_ps"]
    print(f"{len(starts)} CLKG edges from {starts[0] * 1e9:.1f} ns, VDDC mean {wave['vddc'][window].mean():.4f} V, "
          f"PB {wave['pb'][window].min():.3f} to {wave['pb'][window].max():.3f} V")
    print("| Threshold | in the macro (ps) | spread (ps) | placed (ps) | difference (ps) |")
    print("|---|---|---|---|---|")
    for k in range(1, 25):
        rises = ring_block.edges(time, wave[f"d{k}"], vdd / 2, True)
        delays = np.array([rises[rises > start][0] - start for start in starts]) * 1e12
        print(f"| D{k} | {delays.mean():.1f} | {np.ptp(delays):.1f} | {placed[k - 1]:.1f} | "
              f"{delays.mean() - placed[k - 1]:.1f} |")
    rck = ring_block.edges(time, wave["rck"], vdd / 2, True)
    rck = rck[rck > starts[0]]
    phases = [(edge - starts[starts < edge][-1]) * 1e12 for edge in rck]
    print("RCK after CLKG's rise (ps): " + ", ".join(f"{phase:.0f}" for phase in phases))


if __name__ == "__main__":
    main()
