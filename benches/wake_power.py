#!/usr/bin/env python3
"""Wake-up from power-down, power-down current and running power of the whole modulator on transistors.

    python3 benches/wake_power.py wakeup     mean code 250 to 500 ns after PD falls, against a settled run
    python3 benches/wake_power.py pdown      current from VDD and VRAIL with PD high and CLK running
    python3 benches/wake_power.py power      power from VDD and VRAIL while converting

VRAIL is the corner's (or signoff's) vrail parameter. Figures are printed as name = value.
"""

import argparse
import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
import dc_points  # noqa: E402
import modulator  # noqa: E402
import simlib  # noqa: E402

# one code of full scale is 1/16 of it: codes 4 to 20 span 0.96 to 1.44 V by design
FULL_SCALE_CODES = 16
WAKE_NS = 2.0
SETTLE_CYCLES = 24


def wake_run(job):
    corner, seed, vrail, folder = job
    stop = WAKE_NS + 502
    deck = modulator.testbench(f"{vrail}", f"pwl(0 {{vdd}} {WAKE_NS}n {{vdd}} {WAKE_NS + 0.05}n 0)", stop, corner, seed)
    simlib.run_deck(folder, deck)
    vdd = simlib.corners()[corner]["vdd"]
    codes, _, _ = modulator.read_codes(folder, vdd, WAKE_NS + 250, 64)
    return float(codes.mean()), codes


def settled_run(job):
    corner, seed, vrail, folder = job
    stop = (SETTLE_CYCLES + 65) * modulator.T_NS + 2
    simlib.run_deck(folder, modulator.testbench(f"{vrail}", "0", stop, corner, seed, extra=dc_points.WAKE_IC))
    vdd = simlib.corners()[corner]["vdd"]
    codes, _, _ = modulator.read_codes(folder, vdd, SETTLE_CYCLES * modulator.T_NS + 2, 64)
    return float(codes.mean()), codes


def run(job):
    kind, *rest = job
    return wake_run(rest) if kind == "wake" else settled_run(rest)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["wakeup", "pdown", "power"])
    parser.add_argument("--corner", default="tt_1v20_27")
    parser.add_argument("--vrail", type=float)
    parser.add_argument("--work", default="build/wake_power")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    seed = int(os.environ.get("SIGNOFF_SEED") or 0) or None
    vrail = float(os.environ.get("SIGNOFF_VRAIL") or args.vrail or simlib.corners()[corner]["params"]["vrail"])
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", args.work)).resolve()
    vdd = simlib.corners()[corner]["vdd"]

    if args.bench == "wakeup":
        (woken, codes), (settled, _) = simlib.parallel(
            run, [("wake", corner, seed, vrail, work / "wake"), ("settled", corner, seed, vrail, work / "settled")])
        print(f"# wake-up window codes {codes.min()} to {codes.max()}, mean {woken:.4f}; settled mean {settled:.4f}")
        print(f"err_pct = {abs(woken - settled) / FULL_SCALE_CODES * 100:.4f}")

    elif args.bench == "pdown":
        # PD high from the start, so the operating point is the powered-down state
        stop = 20 * modulator.T_NS + 2
        folder = work / "pdown"
        simlib.run_deck(folder, modulator.testbench(f"{vrail}", "{vdd}", stop, corner, seed))
        _, time, values = modulator.read_codes(folder, vdd, 2, 1)
        total, supply, rail = modulator.supply_power(time, values, vdd, vrail, (stop - 40) * 1e-9, stop * 1e-9)
        print(f"# VDD {supply * 1e9:.1f} nA, VRAIL {rail * 1e9:.1f} nA, over the last 40 ns with CLK running")
        print(f"i_ua = {(supply + rail) * 1e6:.5f}")

    else:
        cycles = 16
        stop = (SETTLE_CYCLES + cycles) * modulator.T_NS + 2
        folder = work / "power"
        simlib.run_deck(folder, modulator.testbench(f"{vrail}", "0", stop, corner, seed, extra=dc_points.WAKE_IC))
        _, time, values = modulator.read_codes(folder, vdd, 2, 1)
        start = (SETTLE_CYCLES * modulator.T_NS + 2) * 1e-9
        total, supply, rail = modulator.supply_power(time, values, vdd, vrail, start, stop * 1e-9)
        print(f"# VDD {supply * 1e3:.4f} mA, VRAIL {rail * 1e6:.3f} uA, over {cycles} cycles")
        print(f"p_mw = {total * 1e3:.4f}")


if __name__ == "__main__":
    main()
