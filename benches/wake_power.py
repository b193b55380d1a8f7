#!/usr/bin/env python3
"""Wake-up from power-down, power-down current and running power of the whole modulator on transistors.

    python3 benches/wake_power.py release    loop_wake alone: the CLKG edge that raises RUN, and its PD current
    python3 benches/wake_power.py wakeup     mean code 250 to 500 ns after PD falls, against a settled run
    python3 benches/wake_power.py pdown      current from VDD and VRAIL with PD high and CLK running
    python3 benches/wake_power.py power      power from VDD and VRAIL while converting

VRAIL is the corner's (or signoff's) vrail parameter. Figures are printed as name = value.
"""

import argparse
import json
import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
import dc_points  # noqa: E402
import modulator  # noqa: E402
import simlib  # noqa: E402
from decode import crossings, inverter, read_raw  # noqa: E402
from measure.inl import FULL_SCALE  # noqa: E402

# 24 mV a code over the 0.48 V of full scale: 20 codes
FULL_SCALE_CODES = round(FULL_SCALE / json.loads((HERE.parent / "cells" / "levels.json").read_text())["range_step_v"])
WAKE_NS = 2.0
SETTLE_CYCLES = 24

# loop_wake alone: PD falls this long after CLK's first rising edge, which lies 1.5 ns into the run
RELEASE_PD_NS = 6.5
RELEASE_EDGE = 34
RELEASE_SAVED = ["v(clk)", "v(clkg)", "v(run)", "v(runb)", "v(pd)", "v(xwake.vw)", "i(vsup)"]


def release_deck(corner, case):
    """loop_wake with its macro loads: a wake-up from PD ('wake'), the DC benches' preset ('preset'), or PD
    high throughout ('pdown')."""
    vdd = simlib.corners()[corner]["vdd"]
    period = modulator.T_NS
    if case == "wake":
        pd_source, preset, stop = (f"pwl(0 {{vdd}} {RELEASE_PD_NS}n {{vdd}} {RELEASE_PD_NS + 0.05}n 0)", "",
                                   RELEASE_PD_NS + (RELEASE_EDGE + 3) * period)
    elif case == "preset":
        pd_source, preset, stop = "0", dc_points.wake_ic("xwake"), 6 * period
    else:
        pd_source, preset, stop = "{vdd}", "", 40 * period
    return "\n".join([
        f"loop_wake {case}", simlib.header(corner), (simlib.CELLS / "sigvtm_loop.sp").read_text(),
        "vsup vdd 0 {vdd}", "vbench vddb 0 {vdd}",
        f"vclk csrc 0 pulse(0 {{vdd}} 1.5n 50p 50p {period / 2 - 0.05:.5f}n {period:.5f}n)", "rclk csrc c0 50",
        inverter("c1", "c0", "c1", "vddb", 1, 2), inverter("c2", "c1", "clk", "vddb", 1, 2),
        f"vpd pdsrc 0 {pd_source}", "rpd pdsrc pd 1k",
        "xwake clk pd clkg run runb vdd 0 loop_wake",
        # CLKG, RUN and RUNB as the macro loads them: the threshold bank and lock, the ring's clamps
        "cclkg clkg 0 30f", "crun run 0 170f", "crunb runb 0 150f",
        preset,
        ".save " + " ".join(RELEASE_SAVED),
        ".option method=gear reltol=1e-3",
        f".tran 5p {stop:.4f}n 0 20p",
        ".control", "set filetype=binary", "run", "write release.raw " + " ".join(RELEASE_SAVED), ".endc", ".end",
    ]) + "\n", vdd, stop


def release_run(job):
    corner, case, folder = job
    text, vdd, stop = release_deck(corner, case)
    simlib.run_deck(folder, text, minutes=30)
    waves = read_raw(pathlib.Path(folder) / "release.raw", RELEASE_SAVED)
    t = waves["time"]
    if case == "pdown":
        window = t >= (stop - 20 * modulator.T_NS) * 1e-9
        current = -np.trapezoid(waves["i(vsup)"][window], t[window]) / (t[window][-1] - t[window][0])
        return {"i_na": current * 1e9}
    start = RELEASE_PD_NS * 1e-9 if case == "wake" else 0.0
    clkg = crossings(t, waves["v(clkg)"], vdd / 2, start, t[-1])
    rises = [edge for edge in clkg if np.interp(edge - 1e-12, t, waves["v(clkg)"]) < vdd / 2]
    run = crossings(t, waves["v(run)"], vdd / 2, 0, t[-1])
    if len(run) != 1:
        raise simlib.SimError(f"{folder}: RUN crossed half supply {len(run)} times, once expected")
    edge = int(np.searchsorted(rises, run[0]))
    # vw from edge 2, where the count starts, so its own ramp after PD is left out
    after = t > rises[1]
    return {"edge": edge, "run_ns": run[0] * 1e9, "lag_ps": (run[0] - rises[edge - 1]) * 1e12,
            "vw_min": float(waves["v(xwake.vw)"][after & (t < run[0])].min()) if case == "wake" else float("nan")}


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
    parser.add_argument("bench", choices=["release", "wakeup", "pdown", "power"])
    parser.add_argument("--corner", default="tt_1v20_27")
    parser.add_argument("--vrail", type=float)
    parser.add_argument("--work", default="build/wake_power")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    seed = int(os.environ.get("SIGNOFF_SEED") or 0) or None
    vrail = float(os.environ.get("SIGNOFF_VRAIL") or args.vrail or simlib.corners()[corner]["params"]["vrail"])
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", args.work)).resolve()
    vdd = simlib.corners()[corner]["vdd"]

    if args.bench == "release":
        wake, preset, pdown = simlib.parallel(release_run, [(corner, case, work / "release" / f"{corner}_{case}")
                                                            for case in ("wake", "preset", "pdown")])
        print(f"# {corner}: RUN at {wake['run_ns']:.2f} ns, {wake['lag_ps']:.0f} ps after CLKG rising edge "
              f"{wake['edge']} from PD at {RELEASE_PD_NS} ns; vw at least {wake['vw_min']:.3f} V while counting")
        print(f"# DC preset: RUN {preset['lag_ps']:.0f} ps after CLKG rising edge {preset['edge']}")
        print(f"run_edge = {wake['edge']}")
        print(f"run_edge_preset = {preset['edge']}")
        print(f"pd_na = {pdown['i_na']:.3f}")

    elif args.bench == "wakeup":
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
