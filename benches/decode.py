#!/usr/bin/env python3
"""Leading-ones decode of sigvtm_loop over every thermometer, single-bubble and inverted word.

    benches/decode.py [--corner tt_1v20_27] [--parts 2] [--work build/loop/decode]

The 24 comparators are real, clocked by an RCK driver as strong as the ring's, and their threshold
inputs are set a word at a time, so W and WB change through the comparators' own edges. SEL and SELB
drive the real mux with the top level's wire loads. A word's selection is checked just before the next
RCK edge against measure.codes, and the time from RCK to the last SEL or SELB edge of the slot is
recorded.
"""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import simlib  # noqa: E402
from measure.codes import words_to_codes  # noqa: E402

LEAVES = ["sigvtm_mux", "sigvtm_sadff", "sigvtm_loop"]
BITS = 24
START = 20e-9           # RUN is up by then
SLOT = 2.0e-9           # one word
RCK_AT = 0.5e-9         # RCK rises this long after the slot starts, the thresholds move at its start
RCK_HIGH = 1.0e-9
CHECK = 0.05e-9         # the selection is read this long before the next RCK edge
EDGE = 100e-12
STEP = 10e-12          # output grid
TMAX = 50e-12


# words

def thermometer(code):
    return [1] * code + [0] * (BITS - code)


def inverted(ones):
    return [0] * (BITS - ones) + [1] * ones


def words():
    """Every thermometer word, every distinct single bubble of them and every inverted word."""
    seen, out = set(), []

    def add(word):
        if tuple(word) not in seen:
            seen.add(tuple(word))
            out.append(list(word))

    for code in range(BITS + 1):
        add(thermometer(code))
    for code in range(BITS + 1):
        for bit in range(BITS):
            word = thermometer(code)
            word[bit] ^= 1
            add(word)
    for ones in range(1, BITS):
        add(inverted(ones))
    # a few long jumps at the end
    for word in (thermometer(0), thermometer(24), inverted(23), thermometer(0), inverted(1), thermometer(24),
                 thermometer(1), thermometer(23), thermometer(12)):
        out.append(list(word))
    return out


# deck

def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v}" for t, v in points) + ")"


def level_source(name, levels, vdd):
    """Source that takes levels[j] (0 or 1) in slot j, moving at the slot's start."""
    points = [(0, levels[0] * vdd)]
    for j in range(1, len(levels)):
        if levels[j] != levels[j - 1]:
            t = START + j * SLOT
            points += [(t, levels[j - 1] * vdd), (t + EDGE, levels[j] * vdd)]
    return f"v{name} {name} 0 {pwl(points)}"


def inverter(name, a, y, supply, wn, wp):
    return (f"x{name}n {y} {a} 0 0 sg13_lv_nmos w={wn}u l=0.13u ad={wn * 0.34:.3f}p as={wn * 0.34:.3f}p "
            f"pd={2 * (wn + 0.34):.2f}u ps={2 * (wn + 0.34):.2f}u\n"
            f"x{name}p {y} {a} {supply} {supply} sg13_lv_pmos w={wp}u l=0.13u ad={wp * 0.34:.3f}p "
            f"as={wp * 0.34:.3f}p pd={2 * (wp + 0.34):.2f}u ps={2 * (wp + 0.34):.2f}u")


def loop_under_test(clkd):
    """The loop cell with the mux, pin and wire loads it has in the macro; CLKD on the given node."""
    w = " ".join(f"w{k}" for k in range(1, BITS + 1))
    wb = " ".join(f"wb{k}" for k in range(1, BITS + 1))
    sel = " ".join(f"sel{k}" for k in range(25))
    selb = " ".join(f"selb{k}" for k in range(25))
    lines = [f"xdut vdd vddc 0 clk pd clkg run runb rck {clkd} {w} {wb} {sel} {selb} ovr ovrhi sigvtm_loop",
             inverter("lo", "ovr", "lo", "vddb", 0.5, 1), inverter("lh", "ovrhi", "lh", "vddb", 0.5, 1),
             inverter("lg", "clkg", "lg", "vddc", 0.5, 1), "cclkg clkg 0 10f", "crun run 0 150f",
             f"xmux {' '.join(['0'] * 25)} {sel} {selb} ring vddc 0 sigvtm_mux", "cring ring 0 10f"]
    lines += [f"cws{k} sel{k} 0 10f\ncwsb{k} selb{k} 0 10f" for k in range(25)]
    return lines + [f"cwq{k} w{k} 0 10f" for k in range(1, BITS + 1)]


def deck(corner, part):
    vdd = simlib.corners()[corner]["vdd"]
    slots = len(part)
    stop = START + slots * SLOT + RCK_AT
    lines = [f"sigvtm_loop decode, {slots} words", simlib.header(corner), simlib.netlist_text(LEAVES, [])]
    lines += ["vdd vdd 0 {vdd}", "vddc vddcs 0 {vdd}", "rvddc vddcs vddc 1", "vbench vddb 0 {vdd}"]

    # clock and power-down
    period = simlib.T_CLK
    lines += [f"vclk csrc 0 pulse(0 {{vdd}} 1.5n 50p 50p {period / 2 - 50e-12:.5e} {period:.5e})",
              "rclk csrc c0 50", inverter("c1", "c0", "c1", "vddb", 1, 2), inverter("c2", "c1", "clk", "vddb", 1, 2),
              "vpd pdsrc 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)", "rpd pdsrc pd 1k"]

    # RCK, as strong as the ring's driver, with the wire
    points = [(0, vdd)]
    for j in range(slots):
        rise = START + j * SLOT + RCK_AT
        points += [(rise, vdd), (rise + EDGE, 0), (rise + RCK_HIGH, 0), (rise + RCK_HIGH + EDGE, vdd)]
    lines += [f"vrck rsrc 0 {pwl(points)}", inverter("r1", "rsrc", "r1", "vddb", 1, 2),
              inverter("r2", "r1", "rckb", "vddb", 1, 2), inverter("r3", "rckb", "rck", "vddb", 5, 10),
              "crck rck 0 30f"]

    # thresholds: comparator n holds W(25-n), which is 1 while its threshold is not reached (D low)
    for n in range(1, BITS + 1):
        bit = BITS - n
        high = [word[bit] for word in part]          # source level, inverted by the driver
        lines += [level_source(f"sd{n}", high, vdd), inverter(f"d{n}", f"sd{n}", f"d{n}", "vddb", 1, 2),
                  level_source(f"sdb{n}", [1 - x for x in high], vdd),
                  inverter(f"db{n}", f"sdb{n}", f"db{n}", "vddb", 1, 2),
                  f"cd{n} d{n} 0 3f", f"cdb{n} db{n} 0 3f",
                  f"xcmp{n} d{n} db{n} rck wb{bit + 1} w{bit + 1} vddc 0 sigvtm_sadff"]

    # the cell, with the boundary clock held low so that no hold starts
    lines += loop_under_test("0")

    saved = ["v(rck)"] + [f"v(sel{k})" for k in range(25)] + [f"v(selb{k})" for k in range(25)]
    saved += [f"v(w{k})" for k in range(1, BITS + 1)]
    lines += [".option method=gear reltol=1e-3",
              f".tran {STEP:.3e} {stop:.5e} 0 {TMAX:.3e}",
              ".control", "set filetype=binary", "run", "linearize " + " ".join(saved),
              "write decode.raw " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n", saved


def read_raw(path, names):
    """Vectors of a binary ngspice raw file of real data, by name."""
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise simlib.SimError(f"{path}: no binary section")
    head = blob[:marker].decode(errors="replace").splitlines()
    count = int(next(line for line in head if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in head if line.startswith("No. Points:")).split(":")[1])
    start = head.index("Variables:") + 1
    found = [line.split()[1].lower() for line in head[start:start + count]]
    data = np.frombuffer(blob[marker + 8:], dtype="<f8")
    if data.size != count * points:
        raise simlib.SimError(f"{path}: {data.size} values, {count * points} expected")
    data = data.reshape(points, count)
    out = {"time": data[:, 0]}
    for name in names:
        if name.lower() not in found:
            raise simlib.SimError(f"{path}: {name} missing")
        out[name.lower()] = data[:, found.index(name.lower())]
    return out


# checks

def crossings(t, y, level, start, stop):
    pick = (t >= start) & (t <= stop)
    tt, yy = t[pick], y[pick]
    above = yy > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    return tt[index] + (level - yy[index]) * (tt[index + 1] - tt[index]) / (yy[index + 1] - yy[index])


def check(waves, part, vdd):
    """Failures, word errors and the worst RCK-to-last-edge time with its slot."""
    t = waves["time"]
    codes = words_to_codes(np.array(part), np.zeros(len(part), int), np.zeros(len(part), int))
    rck = crossings(t, waves["v(rck)"], vdd / 2, START, t[-1])
    rises = [x for x in rck if waves["v(rck)"][np.searchsorted(t, x) + 1] > vdd / 2]
    if len(rises) != len(part):
        raise simlib.SimError(f"{len(rises)} RCK edges for {len(part)} words")
    failures, bad_words, worst, where = [], 0, 0.0, None
    for j, word in enumerate(part):
        read = START + (j + 1) * SLOT + RCK_AT - CHECK
        at = np.searchsorted(t, read)
        sel = [waves[f"v(sel{k})"][at] > vdd / 2 for k in range(25)]
        selb = [waves[f"v(selb{k})"][at] > vdd / 2 for k in range(25)]
        held = [int(waves[f"v(w{k})"][at] > vdd / 2) for k in range(1, BITS + 1)]
        if held != word:
            bad_words += 1
        high = [k for k in range(25) if sel[k]]
        low = [k for k in range(25) if not selb[k]]
        if high != [codes[j]] or low != [codes[j]]:
            failures.append((j, word, codes[j], high, low))
        edges = [c for k in range(25) for name in (f"v(sel{k})", f"v(selb{k})")
                 for c in crossings(t, waves[name], vdd / 2, rises[j], read)]
        if edges and max(edges) - rises[j] > worst:
            worst, where = max(edges) - rises[j], j
    return failures, bad_words, worst, where


def run(job):
    corner, index, part, folder = job
    text, saved = deck(corner, part)
    simlib.run_deck(folder, text, minutes=120)
    return read_raw(pathlib.Path(folder) / "decode.raw", saved)


def word_text(word):
    return "".join(str(bit) for bit in word)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt_1v20_27")
    parser.add_argument("--parts", type=int, default=2)
    parser.add_argument("--limit", type=int, default=0, help="first N words only, for a quick look")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--work", default="build/loop/decode")
    args = parser.parse_args()

    vdd = simlib.corners()[args.corner]["vdd"]
    every = words()
    if args.limit:
        every = every[:args.limit]
    size = -(-len(every) // args.parts)
    # each part starts where the one before ended, so that no transition is left out
    parts = [every[max(0, i - 1):i + size] for i in range(0, len(every), size)]
    work = pathlib.Path(args.work).resolve() / args.corner
    jobs = [(args.corner, i, part, work / f"part{i}") for i, part in enumerate(parts)]
    results = simlib.parallel(run, jobs, workers=args.jobs)

    failures, bad_words, worst, where = 0, 0, 0.0, ""
    for (_, i, part, folder), waves in zip(jobs, results):
        missed, bad, slowest, slot = check(waves, part, vdd)
        failures += len(missed)
        bad_words += bad
        for j, word, code, high, low in missed[:20]:
            print(f"  {folder.name} word {j} {word_text(word)}: code {code}, SEL high {high}, SELB low {low}")
        if slowest > worst:
            worst = slowest
            where = f"{folder.name}, {word_text(part[slot - 1]) if slot else '-'} to {word_text(part[slot])}"
    print(f"corner = {args.corner}")
    print(f"words = {len(every)}")
    print(f"word_errors = {bad_words}")
    print(f"decode_failures = {failures}")
    print(f"rck_to_sel_ps = {worst * 1e12:.0f}")
    print(f"  slowest: {where}")
    return 1 if failures or bad_words else 0


if __name__ == "__main__":
    sys.exit(main())
