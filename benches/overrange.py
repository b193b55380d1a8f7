#!/usr/bin/env python3
"""Overrange hold of sigvtm_loop: RCK at the periods of a collapsed, a slipping and a fast ring.

    benches/overrange.py [--corner tt_1v20_27] [--cases collapse25,...] [--work build/loop/overrange]
    benches/overrange.py --pdown [--corner ff_1v32_105]

The cell runs from its real power gate with the 24 comparators, the mux and CLK from a driver. The
threshold phases are pulses at the typical threshold delays of cells/levels.json after each CLK edge,
so each comparator gives the word it would give for that RCK instant, and CLKD is threshold 12's
complement, as at the top level. The code of each cycle is read on CLK's falling edge with
measure.codes from Q (the W pins), OVR and OVRHI.
"""

import argparse
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import simlib  # noqa: E402
from decode import crossings, inverter, loop_under_test, pwl, read_raw  # noqa: E402
from measure.codes import words_to_codes  # noqa: E402

LEAVES = ["sigvtm_mux", "sigvtm_sadff", "sigvtm_loop", "sigvtm_pgate"]
T = simlib.T_CLK
FIRST = 1.5e-9          # first CLK rising edge
PD_FALL = 2e-9
START = FIRST + 5 * T   # first RCK edge of a case, two cycles after RUN
EDGE = 60e-12
STEP = 20e-12
TMAX = 50e-12
BOUNDARY = 12           # CLKD is DB12
SKIP = 4                # cycles left out at the start of each segment


def thresholds():
    levels = json.loads((ROOT / "cells" / "levels.json").read_text())
    return [ps * 1e-12 for ps in levels["threshold_ps"]]


def periodic(period, count, phase, start):
    """RCK (rise, fall) pairs: `count` edges `period` apart, the first `phase` after a CLK edge."""
    first = start + phase
    return [(first + k * period, first + k * period + period / 2) for k in range(count)]


def cases():
    """Name, RCK edges, PD-high spans, and per segment (start, stop, rule, what it shows)."""
    out = {}

    edges = periodic(2.5 * T, 8, 0.9e-9, START)
    back = periodic(T, 8, 1.33e-9, START + 21 * T)
    out["collapse25"] = (edges + back, [], [(START, START + 21 * T, "low", "RING period 2.5 T"),
                                           (START + 21 * T, START + 29 * T, "free", "then in range, code 1")])

    edges = periodic(1.2 * T, 17, 0.9e-9, START)
    out["collapse12"] = (edges, [], [(START, START + 20 * T, "low", "RING period 1.2 T")])

    edges = periodic(0.45 * T, 29, 0.3e-9, START)
    back = periodic(T, 8, 0.55e-9, START + 14 * T)
    out["fast045"] = (edges + back, [], [(START, START + 14 * T, "high", "RING period 0.45 T"),
                                        (START + 14 * T, START + 22 * T, "free", "then in range, code 23")])

    period = T * (1 + 1 / 30)
    edges = periodic(period, 44, 2.0e-9, START)
    out["drift30"] = (edges, [], [(START, START + 46 * T, "low", "RING period 31/30 T, one edge dropped in 30")])

    # a low hold, power-down, and a wake-up into range
    edges = periodic(2.5 * T, 6, 0.9e-9, START)
    off = START + 16 * T
    wake = off + 8 * T
    back = periodic(T, 8, 1.0e-9, FIRST + np.ceil((wake - FIRST) / T + 5) * T)
    out["pd"] = (edges + back, [(off, wake)], [(START, off, "low", "RING period 2.5 T"),
                                               (back[0][0] - 0.9e-9, back[-1][0] + T, "free",
                                                "after power-down, in range")])
    return out


def deck(corner, name, duty=0.5):
    vdd = simlib.corners()[corner]["vdd"]
    edges, offs, segments = cases()[name]
    stop = max(segment[1] for segment in segments) + T
    theta = thresholds()
    periods = int(stop / T) + 2

    pd_points = [(0, vdd), (PD_FALL, vdd), (PD_FALL + EDGE, 0)]
    for rise, fall in offs:
        pd_points += [(rise, 0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0)]

    def powered(t):
        return t > PD_FALL and not any(rise - T < t < fall + T for rise, fall in offs)

    lines = [f"sigvtm_loop overrange, {name}", simlib.header(corner), simlib.netlist_text(LEAVES, [])]
    lines += ["vdd vsup 0 {vdd}", "rsup vsup vdd 0.5", "vbench vddb 0 {vdd}",
              "xpg vdd vddc pd 0 sigvtm_pgate",
              f"vclk csrc 0 pulse(0 {{vdd}} {FIRST:.4e} 50p 50p {duty * T - 50e-12:.5e} {T:.5e})",
              "rclk csrc c0 50", inverter("c1", "c0", "c1", "vddb", 1, 2), inverter("c2", "c1", "clk", "vddb", 1, 2),
              f"vpd pdsrc 0 {pwl(pd_points)}", "rpd pdsrc pd 1k"]

    # RCK through a driver as strong as the ring's
    points = [(0, vdd)]
    for rise, fall in edges:
        points += [(rise, vdd), (rise + EDGE, 0), (fall, 0), (fall + EDGE, vdd)]
    lines += [f"vrck rsrc 0 {pwl(points)}", inverter("r1", "rsrc", "r1", "vddb", 1, 2),
              inverter("r2", "r1", "rckb", "vddb", 1, 2), inverter("r3", "rckb", "rck", "vddb", 5, 10),
              "crck rck 0 30f"]

    # CLKD: threshold 12's complement, rising theta after CLK falls while CLKG runs
    cycles = [FIRST + k * T for k in range(periods) if powered(FIRST + k * T)]
    points = [(0, 0)]
    for rise in cycles:
        a, b = rise + theta[BOUNDARY - 1], rise + duty * T + theta[BOUNDARY - 1]
        points += [(a, 0), (a + 2 * EDGE, vdd), (b, vdd), (b + 2 * EDGE, 0)]
    lines += [f"vsclkd sclkd 0 {pwl(points)}", inverter("clkd", "sclkd", "clkd", "vddb", 1, 2), "cclkd clkd 0 3f"]

    # Each comparator sees, at every RCK edge, the level its threshold phase has then: high from
    # theta after CLK rises to theta after it falls. The levels are set while RCK is low, so the
    # run carries a few breakpoints a cycle instead of the phases' own edges.
    def high(n, when):
        for rise in cycles:
            if rise + theta[n - 1] <= when < rise + duty * T + theta[n - 1]:
                return 1
        return 0

    for n in range(1, 25):
        levels = [high(n, rise) for rise, _ in edges]
        d_points, db_points = [(0, vdd)], [(0, 0)]
        previous = 0
        for (rise, _), (_, fall_before), level in zip(edges, [(0, 0)] + edges[:-1], levels):
            if level != previous:
                move = max(fall_before + EDGE, rise - 0.5e-9)
                d_points += [(move, vdd * (1 - previous)), (move + EDGE, vdd * (1 - level))]
                db_points += [(move, vdd * previous), (move + EDGE, vdd * level)]
                previous = level
        bit = 24 - n
        lines += [f"vsd{n} sd{n} 0 {pwl(d_points)}", inverter(f"d{n}", f"sd{n}", f"d{n}", "vddb", 1, 2),
                  f"vsdb{n} sdb{n} 0 {pwl(db_points)}", inverter(f"db{n}", f"sdb{n}", f"db{n}", "vddb", 1, 2),
                  f"cd{n} d{n} 0 3f", f"cdb{n} db{n} 0 3f",
                  f"xcmp{n} d{n} db{n} rck wb{bit + 1} w{bit + 1} vddc 0 sigvtm_sadff"]

    lines += loop_under_test("clkd")

    saved = ["v(clk)", "v(clkg)", "v(rck)", "v(run)", "v(pd)", "v(ovr)", "v(ovrhi)", "v(clkd)",
             "v(xdut.xhold.bk)", "v(xdut.xhold.hlow)", "v(xdut.xhold.hhigh)"]
    saved += [f"v(w{k})" for k in range(1, 25)] + [f"v(sel{k})" for k in range(25)]
    saved += [f"v(selb{k})" for k in range(25)]
    lines += [".option method=gear reltol=1e-3", f".tran {STEP:.3e} {stop:.5e} 0 {TMAX:.3e}",
              ".control", "set filetype=binary", "run", "linearize " + " ".join(saved),
              "write overrange.raw " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n", saved, segments


def run(job):
    corner, name, folder = job
    text, saved, _ = deck(corner, name)
    simlib.run_deck(folder, text, minutes=120)
    return read_raw(pathlib.Path(folder) / "overrange.raw", saved)


def analyse(waves, segments, vdd):
    """Per segment: codes, OVR and OVRHI read on CLK's falling edges, selection faults and hold-time SEL edges."""
    t = waves["time"]
    half = vdd / 2
    falls = [x for x in crossings(t, waves["v(clk)"], half, 0, t[-1])
             if waves["v(clk)"][min(np.searchsorted(t, x) + 2, len(t) - 1)] < half]
    rises = [x for x in crossings(t, waves["v(clk)"], half, 0, t[-1])
             if waves["v(clk)"][min(np.searchsorted(t, x) + 2, len(t) - 1)] > half]

    def level(name, when):
        return waves[name][np.searchsorted(t, when)]

    report = []
    for begin, end, rule, text in segments:
        reads = [x for x in falls if begin <= x <= end][SKIP:]
        words = [[int(level(f"v(w{k})", x) > half) for k in range(1, 25)] for x in reads]
        ovr = [int(level("v(ovr)", x) > half) for x in reads]
        ovrhi = [int(level("v(ovrhi)", x) > half) for x in reads]
        unclean = sum(1 for x in reads for name in ("v(ovr)", "v(ovrhi)")
                      if 0.1 * vdd < level(name, x) < 0.9 * vdd)
        codes = words_to_codes(np.array(words), np.array(ovr), np.array(ovrhi)) if reads else np.array([])
        wrong_path = 0
        for x, code in zip(reads, codes):
            on = [k for k in range(25) if level(f"v(sel{k})", x) > half]
            off = [k for k in range(25) if level(f"v(selb{k})", x) < half]
            if on != [code] or off != [code]:
                wrong_path += 1

        # SEL edges while OVR stays high between two reads
        hold_edges = 0
        for a, b in zip(reads[:-1], reads[1:]):
            if min(waves["v(ovr)"][(t >= a) & (t <= b)]) > half:
                hold_edges += sum(len(crossings(t, waves[f"v(sel{k})"], half, a, b)) for k in range(25))
        report.append(dict(text=text, rule=rule, codes=codes, ovr=ovr, ovrhi=ovrhi, wrong_path=wrong_path,
                           hold_edges=hold_edges, unclean=unclean))

    # where the boundary and the decision fall after CLK rises
    timing = {}
    for name in ("v(xdut.xhold.bk)", "v(xdut.xhold.hlow)", "v(xdut.xhold.hhigh)", "v(ovr)"):
        after = []
        for x in crossings(t, waves[name], half, START - T, t[-1]):
            if name.endswith(".bk)") and waves[name][min(np.searchsorted(t, x) + 2, len(t) - 1)] < half:
                continue
            previous = [r for r in rises if r <= x]
            if previous:
                after.append(x - previous[-1])
        if after:
            timing[name] = (min(after), max(after))
    return report, timing


def judge(item):
    """Failures of one segment: a low hold must read 0 to 2 with no fold-back, a high one 22 to 24."""
    codes = item["codes"]
    if len(codes) == 0:
        return 1
    bad = item["wrong_path"] + item["hold_edges"] + item["unclean"]
    if item["rule"] == "low":
        bad += int(np.sum(codes > 2)) + int(sum(item["ovrhi"]))
    elif item["rule"] == "high":
        bad += int(np.sum(codes < 22))
    return bad


def pdown_deck(corner):
    """PD high, CLK running, VDDC held at 0 V as the power gate leaves it; currents averaged from 100 ns."""
    vdd = simlib.corners()[corner]["vdd"]
    w = " ".join(f"w{k}" for k in range(1, 25))
    wb = " ".join(f"wb{k}" for k in range(1, 25))
    sel = " ".join(f"sel{k}" for k in range(25))
    selb = " ".join(f"selb{k}" for k in range(25))
    begin, end = 100e-9, 100e-9 + 40 * T
    lines = [f"sigvtm_loop power-down, {corner}", simlib.header(corner), simlib.netlist_text(LEAVES, []),
             "vdd vdd 0 {vdd}", "vddc vddc 0 0", "vbench vddb 0 {vdd}", "vpd pd 0 {vdd}",
             f"vclk csrc 0 pulse(0 {{vdd}} {FIRST:.4e} 50p 50p {T / 2 - 50e-12:.5e} {T:.5e})",
             "rclk csrc c0 50", inverter("c1", "c0", "c1", "vddb", 1, 2), inverter("c2", "c1", "clk", "vddb", 1, 2),
             f"xdut vdd vddc 0 clk pd clkg run runb 0 0 {w} {wb} {sel} {selb} ovr ovrhi sigvtm_loop",
             "crun run 0 150f", "cclkg clkg 0 10f",
             f"xmux {' '.join(['0'] * 25)} {sel} {selb} ring vddc 0 sigvtm_mux"]
    lines += [f"vw{k} w{k} 0 0\nvwb{k} wb{k} 0 0" for k in range(1, 25)]
    lines += [".option method=gear reltol=1e-3", f".tran 5p {end + 1e-9:.5e} 0 20p", ".control", "run",
              f"meas tran ivdd avg i(vdd) from={begin:.5e} to={end:.5e}",
              f"meas tran ivddc avg i(vddc) from={begin:.5e} to={end:.5e}",
              f"meas tran clkgmax max v(clkg) from={begin:.5e} to={end:.5e}",
              f"meas tran runmax max v(run) from={begin:.5e} to={end:.5e}",
              "echo pdown_vdd_na = $&ivdd", "echo pdown_vddc_na = $&ivddc",
              "echo clkg_max_v = $&clkgmax", "echo run_max_v = $&runmax", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pdown(corner, work):
    folder = work / f"pdown_{corner}"
    log = simlib.run_deck(folder, pdown_deck(corner))
    ivdd = -simlib.measured(log, "pdown_vdd_na") * 1e9
    ivddc = simlib.measured(log, "pdown_vddc_na") * 1e9
    clkg = simlib.measured(log, "clkg_max_v")
    run_max = simlib.measured(log, "run_max_v")
    print(f"corner = {corner}")
    print(f"pdown_vdd_na = {ivdd:.2f}")
    print(f"pdown_vddc_na = {ivddc:.3f}")
    print(f"clkg_max_mv = {clkg * 1e3:.1f}")
    print(f"run_max_mv = {run_max * 1e3:.1f}")
    print(f"  run folder: {folder}")
    return 0 if clkg < 0.1 and run_max < 0.1 else 1


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt_1v20_27")
    parser.add_argument("--cases", default="collapse25,collapse12,fast045,drift30,pd")
    parser.add_argument("--pdown", action="store_true")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--work", default="build/loop/overrange")
    args = parser.parse_args()
    work = pathlib.Path(args.work).resolve() / args.corner
    if args.pdown:
        return pdown(args.corner, pathlib.Path(args.work).resolve())

    vdd = simlib.corners()[args.corner]["vdd"]
    names = args.cases.split(",")
    jobs = [(args.corner, name, work / name) for name in names]
    results = simlib.parallel(run, jobs, workers=args.jobs)
    failures = 0
    print(f"corner = {args.corner}")
    for (_, name, folder), waves in zip(jobs, results):
        segments = cases()[name][2]
        report, timing = analyse(waves, segments, vdd)
        for item in report:
            bad = judge(item)
            failures += bad
            codes = item["codes"]
            print(f"{name}: {item['text']}: {len(codes)} cycles, codes {sorted(set(codes.tolist()))},"
                  f" OVR high {sum(item['ovr'])}, OVRHI high {sum(item['ovrhi'])},"
                  f" wrong path {item['wrong_path']}, SEL edges in a hold {item['hold_edges']},"
                  f" failures {bad}")
            print(f"  codes {' '.join(str(c) for c in codes)}")
        for node, (low, high) in timing.items():
            print(f"  {node} changes {low * 1e9:.2f} to {high * 1e9:.2f} ns after CLK rises")
        if name == "pd":
            t = waves["time"]
            off_end = cases()["pd"][1][0][1]
            run_up = [x for x in crossings(t, waves["v(run)"], vdd / 2, off_end, t[-1])][:1]
            clkg = [x for x in crossings(t, waves["v(clkg)"], vdd / 2, off_end, t[-1])
                    if waves["v(clkg)"][np.searchsorted(t, x) + 2] > vdd / 2]
            count = sum(1 for x in clkg if run_up and x < run_up[0])
            ovr_at_run = waves["v(ovr)"][np.searchsorted(t, run_up[0])] if run_up else vdd
            print(f"  pd: RUN rises after CLKG edge {count}, OVR at RUN {ovr_at_run:.2f} V")
            failures += 0 if count == 3 and ovr_at_run < vdd / 2 else 1
        print(f"  run folder: {folder}")
    print(f"overrange_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
