#!/usr/bin/env python3
"""Testbenches for cells/sigvtm_loop.sp.

Usage: loop.py RUNDIR [decode|timing|hold|wake|pdown|pins|all] [--corners tt,ss,ff]

Each ngspice run gets its own folder under RUNDIR, at most two run at a time. Results are
checked against the reference model in this file and the last line gives the failure count.
"""
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = os.path.join(ROOT, "cells", "sigvtm_loop.sp")
LOADS = os.path.join(ROOT, "benches", "loop_loads.sp")
T = 3.90625e-9
sys.path.insert(0, os.path.join(ROOT, "benches"))
import simlib  # noqa: E402

CORNER_NAMES = {"tt": "tt_1v20_27", "ss": "ss_1v08_m20", "ff": "ff_1v32_105"}
CORNERS = {short: simlib.corners()[name]["vdd"] for short, name in CORNER_NAMES.items()}
SPICEINIT = simlib.spiceinit()

# W changes this long after the RCK edge (earliest at ff, typical elsewhere)
W_DELAY = {"tt": 300e-12, "ss": 450e-12, "ff": 150e-12}
LIMIT_W_SETTLE = 250e-12
LIMIT_RCK_SETTLE = 450e-12
LIMIT_SKEW = 60e-12
LIMIT_PDOWN = 50e-9
LIMIT_PIN = 5e-15


# reference model

def ref_reset():
    return (True, False, False, False)


def ref_step(state, w):
    """State (P1, P24, HH, HL) after an RCK edge that sees word w (w[0] is W1)."""
    p1, p24, hh, hl = state
    w1, w24 = w[0], w[23]
    inverted = not w1 and w24
    enter_hi = inverted and p1
    enter_lo = inverted and not p1 and not p24
    release_hi = p1 and p24 and w1 and not w24
    release_lo = not p1 and not p24 and w1 and not w24
    hh_next = enter_hi or (hh and not release_hi and not enter_lo)
    hl_next = enter_lo or (hl and not release_lo and not enter_hi)
    return (w1, w24, hh_next, hl_next)


def ref_decode(w, hh, hl, runb):
    f = hh or hl or runb
    sel = [False] * 25
    sel[0] = not runb and (hl or (not hh and not w[0]))
    for n in range(1, 24):
        sel[n] = not f and w[n - 1] and not w[n]
    sel[12] = runb or (not hh and not hl and w[11] and not w[12])
    sel[24] = not runb and not hl and (hh or w[23])
    return sel


def thermo(n):
    return [True] * n + [False] * (24 - n)


def inverted(n):
    return [False] * (24 - n) + [True] * n


def bubble_words():
    seen = set(tuple(thermo(n)) for n in range(25))
    out = []
    for n in range(25):
        for k in range(24):
            w = thermo(n)
            w[k] = not w[k]
            if tuple(w) not in seen:
                seen.add(tuple(w))
                out.append(w)
    return out


def word_str(w):
    return "".join("1" if b else "0" for b in w)


def paths(sel):
    return [i for i, x in enumerate(sel) if x]


# deck pieces

def header(corner):
    return (simlib.header(CORNER_NAMES[corner]) + f".include {CELL}\n.include {LOADS}\n"), CORNERS[corner]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def step_source(name, node, v, levels, times, edge=50e-12):
    """Source starting at levels[0] and moving to levels[k + 1] at times[k]."""
    pts = [(0, v * levels[0])]
    for k, t in enumerate(times):
        if k + 1 < len(levels) and levels[k + 1] != levels[k]:
            pts += [(t, v * levels[k]), (t + edge, v * levels[k + 1])]
    return f"V{name} {node} 0 {pwl(pts)}\n"


def word_sources(v, words, times, vdd="VDDC"):
    """W and WB pins from comparator-like drivers, word k + 1 applied at times[k]."""
    s = ""
    for b in range(24):
        s += step_source(f"w{b + 1}", f"ws{b + 1}", v, [not w[b] for w in words], times)
        s += step_source(f"wb{b + 1}", f"wbs{b + 1}", v, [w[b] for w in words], times)
        s += f"Xwd{b + 1} ws{b + 1} W{b + 1} {vdd} 0 loop_w_drive\nXwbd{b + 1} wbs{b + 1} WB{b + 1} {vdd} 0 loop_w_drive\n"
    return s


W_PINS = " ".join(f"W{i}" for i in range(1, 25)) + " " + " ".join(f"WB{i}" for i in range(1, 25))
SEL_PINS = " ".join(f"SEL{i}" for i in range(25)) + " " + " ".join(f"SELB{i}" for i in range(25))
TOP_PORTS = f"VDD VDDC 0 CLK PD CLKG RUN RUNB RCK {W_PINS} {SEL_PINS} OVR OVRHI"
SAVE_SEL = " ".join(f"v(SEL{i})" for i in range(25)) + " " + " ".join(f"v(SELB{i})" for i in range(25))
SAVE_W = " ".join(f"v(W{i})" for i in range(1, 25)) + " " + " ".join(f"v(WB{i})" for i in range(1, 25))


def block_loads():
    s = "".join(f"Xpl{i} SEL{i} SELB{i} VDDC 0 loop_path_load\n" for i in range(25))
    return s + "Xck CLKG VDD 0 loop_clkg_load\nCrun RUN 0 150f\nCrunb RUNB 0 150f\nCovr OVR 0 20f\nCovh OVRHI 0 20f\n"


def clock_source(v, period, start=0.5e-9, edge=50e-12):
    return f"Vclk CLK 0 pulse(0 {v} {start:.4e} {edge:.3e} {edge:.3e} {period / 2 - edge:.5e} {period:.6e})\n"


def rck_source(v, edges, edge=50e-12):
    pts = [(0, 0)]
    for tr, tf in edges:
        pts += [(tr - edge / 2, 0), (tr + edge / 2, v), (tf - edge / 2, v), (tf + edge / 2, 0)]
    return f"Vrck RCK 0 {pwl(pts)}\n"


def control(save, tstop, step=2e-12, tmax=10e-12):
    return (f".option method=gear reltol=1e-3\n.tran {step:.3e} {tstop:.6e} 0 {tmax:.3e}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata out.txt {save}\n.endc\n.end\n")


def run_deck(rundir, name, deck):
    d = os.path.join(rundir, name)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    with open(os.path.join(d, "bench.sp"), "w") as f:
        f.write(deck)
    out = os.path.join(d, "out.txt")
    if os.path.exists(out):
        os.remove(out)
    r = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, "ngspice.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if not os.path.exists(out) or "aborted" in r.stdout + r.stderr:
        raise RuntimeError(f"{name}: simulation incomplete, see {d}/ngspice.log")
    with open(out) as f:
        names = f.readline().split()
    a = np.loadtxt(out, skiprows=1)
    return a[:, 0], {n.lower(): a[:, i] for i, n in enumerate(names) if i > 0}


def run_all(rundir, jobs):
    with ThreadPoolExecutor(max_workers=2) as ex:
        futures = [ex.submit(run_deck, rundir, name, deck) for name, deck in jobs]
        return [f.result() for f in futures]


# waveform helpers

def crossings(t, y, level, after=0.0, before=np.inf, rising=None):
    m = (t >= after) & (t <= before)
    tt, yy = t[m], y[m]
    above = yy >= level
    idx = np.where(above[:-1] != above[1:])[0]
    out = []
    for i in idx:
        if rising is not None and above[i + 1] != rising:
            continue
        out.append(tt[i] + (level - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i]))
    return out


def value_at(t, y, when):
    return float(np.interp(when, t, y))


def settle_time(t, y, start, end, v):
    """Last time y leaves the band of 10% of v around its value at end, or None if it never does."""
    m = (t >= start) & (t <= end)
    tt, yy = t[m], y[m]
    final = yy[-1]
    out = np.abs(yy - final) > 0.1 * v
    if not out.any():
        return None
    i = np.where(out)[0][-1]
    if i + 1 >= len(tt):
        return tt[-1]
    level = final + np.sign(yy[i] - final) * 0.1 * v
    return tt[i] + (level - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i])


def sel_state(w, when, v):
    sel = [value_at(w["t"], w[f"v(sel{i})"], when) > v / 2 for i in range(25)]
    selb = [value_at(w["t"], w[f"v(selb{i})"], when) > v / 2 for i in range(25)]
    return sel, selb


def window_figures(w, v, start, end):
    """Settle time of all SEL/SELB after start and the worst SEL/SELB skew."""
    t = w["t"]
    settle, skew = None, 0.0
    for i in range(25):
        for key in (f"v(sel{i})", f"v(selb{i})"):
            s = settle_time(t, w[key], start, end, v)
            if s is not None:
                settle = s if settle is None else max(settle, s)
        # each SEL crossing against the nearest SELB crossing; a glitch that only one of them
        # completes has no partner and is left out
        a = crossings(t, w[f"v(sel{i})"], v / 2, start, end)
        b = crossings(t, w[f"v(selb{i})"], v / 2, start, end)
        for x in a:
            if b:
                d = min(abs(x - y) for y in b)
                if d < 0.3e-9:
                    skew = max(skew, d)
    return settle, skew


# decode bench: loop_dec alone, flags driven

def decode_cases():
    words = [thermo(n) for n in range(25)] + bubble_words() + [inverted(n) for n in range(1, 24)]
    cases = [(w, False, False, False) for w in words]
    forced = [thermo(0), thermo(12), thermo(24), inverted(5), inverted(20), thermo(7), bubble_words()[40]]
    for flag in range(3):
        for w in forced:
            cases.append((w, flag == 0, flag == 1, flag == 2))
    return cases


def slot_starts(cases, slot, t0=1e-9):
    """Start of each case; a RUNB change gets three slots, since RUN and RUNB drive 150 fF each."""
    starts = [t0]
    for k in range(len(cases)):
        long = k > 0 and cases[k][3] != cases[k - 1][3]
        starts.append(starts[-1] + (3 if long else 1) * slot)
    return starts


def decode_deck(corner, cases, slot):
    h, v = header(corner)
    starts = slot_starts(cases, slot)
    times = starts[1:-1]
    s = f"sigvtm_loop decode bench\n{h}Vvdd VDDC 0 {v}\n"
    s += word_sources(v, [c[0] for c in cases], times)
    s += step_source("hh", "hhs", v, [c[1] for c in cases], times)
    s += step_source("hl", "hls", v, [c[2] for c in cases], times)
    s += step_source("runb", "runbs", v, [not c[3] for c in cases], times)
    s += "Xhh hhs hh hhb VDDC 0 loop_flag_drive\nXhl hls hl hlb VDDC 0 loop_flag_drive\n"
    s += "Xrunb runbs RUNB VDDC 0 loop_inv wn=2u wp=4u\nXrun RUNB RUN VDDC 0 loop_inv wn=2u wp=4u\n"
    s += "Crunb RUNB 0 150f\nCrun RUN 0 150f\n"
    s += f"Xdec {W_PINS} hh hhb hl hlb RUN RUNB {SEL_PINS} OVR VDDC 0 loop_dec\nCovr OVR 0 20f\n"
    s += "".join(f"Xpl{i} SEL{i} SELB{i} VDDC 0 loop_path_load\n" for i in range(25))
    return s + control(f"{SAVE_SEL} {SAVE_W}", starts[-1])


def bench_decode(rundir, corners, chunks=4, slot=1.0e-9):
    cases = decode_cases()
    n_bubble = len(bubble_words())
    total = 0
    for corner in corners:
        v = CORNERS[corner]
        size = (len(cases) + chunks - 1) // chunks
        parts = [cases[i:i + size] for i in range(0, len(cases), size)]
        res = run_all(rundir, [(f"decode_{corner}_{i}", decode_deck(corner, p, slot)) for i, p in enumerate(parts)])
        fails, worst, worst_skew, worst_case = 0, 0.0, 0.0, ""
        for (t, w), part in zip(res, parts):
            w["t"] = t
            starts = slot_starts(part, slot)
            for k, (word, hh, hl, runb) in enumerate(part):
                start = starts[k]
                end = starts[k + 1] - 20e-12
                exp = ref_decode(word, hh, hl, runb)
                sel, selb = sel_state(w, end, v)
                ok = sel == exp and all(a != b for a, b in zip(sel, selb))
                if not ok:
                    fails += 1
                    print(f"  decode {corner}: {word_str(word)} HH {int(hh)} HL {int(hl)} RUNB {int(runb)}:"
                          f" want {paths(exp)} got {paths(sel)}, SELB {paths([not x for x in selb])}")
                if k == 0 or part[k - 1][1:] != part[k][1:] or part[k - 1][0] == word:
                    continue
                tw = [c[-1] for b in range(24) if part[k - 1][0][b] != word[b]
                      for c in [crossings(t, w[f"v(w{b + 1})"], v / 2, start - 0.1e-9, end)] if c]
                settle, skew = window_figures(w, v, start, end)
                if tw and settle is not None and settle - max(tw) > worst:
                    worst, worst_case = settle - max(tw), f"{word_str(part[k - 1][0])} to {word_str(word)}"
                worst_skew = max(worst_skew, skew)
        print(f"decode {CORNER_NAMES[corner]}: {len(cases)} cases (25 thermometer, {n_bubble} single bubble,"
              f" 23 inverted, {len(cases) - 48 - n_bubble} with HH, HL or RUNB forced): failures {fails}")
        ok = worst <= LIMIT_W_SETTLE and worst_skew <= LIMIT_SKEW
        print(f"decode {CORNER_NAMES[corner]}: worst W to SEL/SELB settled {worst * 1e12:.0f} ps ({worst_case}),"
              f" worst SEL/SELB skew {worst_skew * 1e12:.0f} ps{'' if ok else ' (over the ss limits)'}")
        total += fails + (0 if ok or corner != "ss" else 1)
    return total


# whole block: wake-up, then RCK edges with W words

def block_deck(corner, words, edges, wdelay, tstop, pd_fall=2e-9, extra_save=""):
    h, v = header(corner)
    s = f"sigvtm_loop block bench\n{h}Vvdd VDD 0 {v}\n"
    s += f"Vvddc vddcs 0 {pwl([(0, 0), (pd_fall, 0), (pd_fall + 1e-9, v)])}\nRvddc vddcs VDDC 1\n"
    s += f"Vpd PD 0 {pwl([(0, v), (pd_fall, v), (pd_fall + 50e-12, 0)])}\n"
    s += clock_source(v, T) + rck_source(v, edges)
    s += word_sources(v, words, [tr + wdelay for tr, _ in edges[:len(words) - 1]])
    s += f"Xdut {TOP_PORTS} sigvtm_loop\n" + block_loads()
    save = f"v(RCK) v(RUN) v(OVR) v(OVRHI) {SAVE_SEL} {SAVE_W} {extra_save}"
    return s + control(save, tstop)


def check_block(t, w, corner, words, edges, label, quiet=True):
    """Compare each RCK cycle with the model; returns failures and the timing figures."""
    v = CORNERS[corner]
    w["t"] = t
    fails = 0
    fig = {"w": (0.0, ""), "rck": (0.0, ""), "both": (0.0, ""), "skew": 0.0}
    run_up = crossings(t, w["v(run)"], v / 2, rising=True)
    if not run_up or run_up[0] > edges[0][0] - 1e-9:
        print(f"  {label}: RUN did not rise before the first RCK edge")
        return 1, fig
    sel, selb = sel_state(w, run_up[0] - 0.2e-9, v)
    if paths(sel) != [12] or any(a == b for a, b in zip(sel, selb)):
        fails += 1
        print(f"  {label}: before RUN want [12] got {paths(sel)}")
    state = ref_reset()
    for k, (tr, tf) in enumerate(edges):
        prev = state
        state = ref_step(state, words[k])
        nxt = words[k + 1] if k + 1 < len(words) else words[k]
        exp = ref_decode(nxt, state[2], state[3], False)
        end = (edges[k + 1][0] if k + 1 < len(edges) else t[-1]) - 30e-12
        sel, selb = sel_state(w, end, v)
        ovr = value_at(t, w["v(ovr)"], end) > v / 2
        ovrhi = value_at(t, w["v(ovrhi)"], end) > v / 2
        ok = (sel == exp and all(a != b for a, b in zip(sel, selb))
              and ovr == (state[2] or state[3]) and ovrhi == state[2])
        rck = crossings(t, w["v(rck)"], v / 2, tr - 0.1e-9, tr + 0.1e-9, rising=True)[0]
        settle, skew = window_figures(w, v, rck, end)
        fig["skew"] = max(fig["skew"], skew)
        wchange = nxt != words[k]
        hchange = state[2:] != prev[2:]
        note = ""
        if settle is not None:
            if wchange and not hchange:
                tw = [c[-1] for b in range(24) if nxt[b] != words[k][b]
                      for c in [crossings(t, w[f"v(w{b + 1})"], v / 2, rck, end)] if c]
                d = settle - max(tw)
                note = f"W to settled {d * 1e12:4.0f} ps"
                if d > fig["w"][0]:
                    fig["w"] = (d, f"edge {k}")
            elif hchange:
                d = settle - rck
                key = "both" if wchange else "rck"
                note = f"RCK to settled {d * 1e12:4.0f} ps{' (W too)' if wchange else ''}"
                if d > fig[key][0]:
                    fig[key] = (d, f"edge {k}")
        if not ok:
            fails += 1
        if not quiet or not ok:
            print(f"  {label} edge {k:2d} sees {word_str(words[k])}: HH {int(state[2])} HL {int(state[3])}"
                  f" want {paths(exp)} got {paths(sel)} OVR {int(ovr)} OVRHI {int(ovrhi)} {note}"
                  f" {'ok' if ok else 'FAIL'}")
    return fails, fig


def regular_edges(t0, n, period):
    return [(t0 + k * period, t0 + (k + 0.5) * period) for k in range(n)]


def timing_words():
    return [thermo(12), thermo(13), thermo(11), thermo(0), thermo(24), thermo(1), thermo(23), thermo(24),
            inverted(5), inverted(5), thermo(24), thermo(20), thermo(20), thermo(3), thermo(0),
            inverted(18), inverted(18), thermo(0), thermo(4), thermo(4), thermo(12)]


def bench_timing(rundir, corners):
    words = timing_words()
    t0 = 20e-9
    edges = regular_edges(t0, len(words), T)
    jobs = [(f"timing_{c}", block_deck(c, words, edges, W_DELAY[c], edges[-1][0] + T)) for c in corners]
    total = 0
    for c, (t, w) in zip(corners, run_all(rundir, jobs)):
        f, fig = check_block(t, w, c, words, edges, f"timing {c}")
        ok = fig["w"][0] <= LIMIT_W_SETTLE and fig["rck"][0] <= LIMIT_RCK_SETTLE and fig["skew"] <= LIMIT_SKEW
        print(f"timing {CORNER_NAMES[c]} (W {W_DELAY[c] * 1e12:.0f} ps after RCK): W to SEL/SELB settled"
              f" {fig['w'][0] * 1e12:.0f} ps ({fig['w'][1]}), RCK through HH/HL to SEL/SELB settled"
              f" {fig['rck'][0] * 1e12:.0f} ps ({fig['rck'][1]}), SEL/SELB skew {fig['skew'] * 1e12:.0f} ps,"
              f" failures {f} {'ok' if ok else 'over limit' if c == 'ss' else ''}")
        total += f + (0 if ok or c != "ss" else 1)
    return total


def hold_words():
    up = [thermo(n) for n in (20, 22, 23, 24)] + [inverted(n) for n in (23, 18, 10, 3)] + [thermo(0)]
    up += [thermo(n) for n in (2, 9, 16, 23, 24)] + [inverted(21), thermo(24), thermo(23), thermo(21), thermo(19)]
    down = [thermo(n) for n in (6, 3, 1, 0)] + [inverted(n) for n in (2, 8, 15, 22)] + [thermo(24)]
    down += [thermo(n) for n in (22, 13, 5, 1, 0)] + [inverted(4), thermo(0), thermo(1), thermo(3), thermo(6)]
    return up + down


def slow_words():
    return [thermo(23), thermo(24), inverted(9), thermo(0), inverted(9), thermo(24), thermo(22), thermo(21)]


def bench_hold(rundir, corners):
    words = hold_words()
    t0 = 20e-9
    edges = regular_edges(t0, len(words), T)
    jobs = [(f"hold_{c}", block_deck(c, words, edges, W_DELAY[c], edges[-1][0] + T)) for c in corners]
    # out-of-range pace at ff: one RCK edge every 50 ns, so the dynamic nodes hold 50 ns each way
    slow = slow_words()
    slow_edges = [(t0 + k * 100e-9, t0 + k * 100e-9 + 50e-9) for k in range(len(slow))]
    jobs.append(("hold_slow_ff", block_deck("ff", slow, slow_edges, W_DELAY["ff"], slow_edges[-1][0] + 60e-9)))
    total = 0
    results = run_all(rundir, jobs)
    for c, (t, w) in zip(corners, results):
        f, _ = check_block(t, w, c, words, edges, f"hold {c}", quiet=False)
        print(f"hold {CORNER_NAMES[c]}: {len(words)} edges (slip up, return from the top, slip down, return from"
              f" the bottom), W {W_DELAY[c] * 1e12:.0f} ps after RCK: failures {f}")
        total += f
    t, w = results[-1]
    f, _ = check_block(t, w, "ff", slow, slow_edges, "hold slow ff", quiet=False)
    print(f"hold {CORNER_NAMES['ff']}, RCK edges 50 ns apart: {len(slow)} edges: failures {f}")
    return total + f


# wake-up and power-down

def wake_deck(corner, pd_fall):
    h, v = header(corner)
    s = f"sigvtm_loop wake-up bench\n{h}Vvdd VDD 0 {v}\n"
    s += f"Vvddc vddcs 0 {pwl([(0, 0), (pd_fall, 0), (pd_fall + 1e-9, v)])}\nRvddc vddcs VDDC 1\n"
    s += f"Vpd PD 0 {pwl([(0, v), (pd_fall, v), (pd_fall + 50e-12, 0)])}\n"
    s += clock_source(v, T) + "Vrck RCK 0 0\n"
    s += word_sources(v, [thermo(12)], [])
    s += f"Xdut {TOP_PORTS} sigvtm_loop\n" + block_loads()
    return s + control("v(CLKG) v(RUN) v(RUNB) v(PD)", pd_fall + 6 * T)


def bench_wake(rundir, corners):
    # PD falls in the middle of a CLK low phase, and just after CLK rose
    cases = [("low", 0.5e-9 + 1.75 * T), ("high", 0.5e-9 + 2 * T + 0.1e-9)]
    jobs = [(f"wake_{c}_{p}", wake_deck(c, tpd)) for c in corners for p, tpd in cases]
    total = 0
    for (name, _), (t, w) in zip(jobs, run_all(rundir, jobs)):
        c, phase = name.split("_")[1:]
        tpd = dict(cases)[phase]
        v = CORNERS[c]
        edges = crossings(t, w["v(clkg)"], v / 2, tpd, rising=True)
        run = crossings(t, w["v(run)"], v / 2, tpd, rising=True)
        runb = crossings(t, w["v(runb)"], v / 2, tpd, rising=False)
        if not run:
            print(f"wake {CORNER_NAMES[c]}, PD falls with CLK {phase}: RUN did not rise FAIL")
            total += 1
            continue
        n = sum(1 for e in edges if e < run[0])
        a = crossings(t, w["v(run)"], 0.2 * v, tpd, rising=True)[0]
        b = crossings(t, w["v(run)"], 0.8 * v, tpd, rising=True)[0]
        ca = crossings(t, w["v(clkg)"], 0.2 * v, edges[0] - 0.2e-9, rising=True)[0]
        cb = crossings(t, w["v(clkg)"], 0.8 * v, edges[0] - 0.2e-9, rising=True)[0]
        # with CLK high the PD edge itself makes the first CLKG edge
        ok = n == 3
        total += 0 if ok else 1
        print(f"wake {CORNER_NAMES[c]}, PD falls with CLK {phase}: RUN rises {(run[0] - edges[n - 1]) * 1e12:.0f} ps"
              f" after CLKG edge {n}, RUNB {(runb[0] - run[0]) * 1e12:+.0f} ps from RUN, RUN 20-80%"
              f" {(b - a) * 1e12:.0f} ps, CLKG 20-80% {(cb - ca) * 1e12:.0f} ps {'ok' if ok else 'FAIL'}")
    return total


def pdown_deck(corner, settle, periods):
    h, v = header(corner)
    s = f"sigvtm_loop power-down bench\n{h}Vvdd VDD 0 {v}\nVvddc VDDC 0 0\nVpd PD 0 {v}\n"
    s += clock_source(v, T) + "Vrck RCK 0 0\n"
    s += "".join(f"Vw{b} W{b} 0 0\nVwb{b} WB{b} 0 0\n" for b in range(1, 25))
    s += f"Xdut {TOP_PORTS} sigvtm_loop\n" + block_loads()
    t1 = 0.5e-9 + settle * T
    t2 = t1 + periods * T
    s += ".option method=gear reltol=1e-3\n"
    s += f".tran 5p {t2 + 1e-9:.6e} 0 20p\n"
    s += (f".control\nrun\nmeas tran ivdd avg i(Vvdd) from={t1:.6e} to={t2:.6e}\n"
          f"meas tran ivddc avg i(Vvddc) from={t1:.6e} to={t2:.6e}\n"
          f"meas tran iclk avg i(Vclk) from={t1:.6e} to={t2:.6e}\n"
          f"meas tran clkgmax max v(CLKG) from={t1:.6e} to={t2:.6e}\n"
          "echo RESULT $&ivdd $&ivddc $&iclk $&clkgmax\n.endc\n.end\n")
    return s


def bench_pdown(rundir):
    res = subprocess_deck(rundir, "pdown_ff", pdown_deck("ff", 25, 40))
    if res is None:
        print("pdown ff: no result FAIL")
        return 1
    ivdd, ivddc, iclk, clkg = res
    ok = -ivdd <= LIMIT_PDOWN and clkg < 0.1
    print(f"pdown {CORNER_NAMES['ff']}: PD high, CLK at 256 MHz, VDDC at 0 V, averaged over 40 CLK periods after"
          f" 100 ns: VDD {-ivdd * 1e9:.1f} nA (limit 50), into VDDC {ivddc * 1e9:.2f} nA, CLK source {-iclk * 1e9:.2f} nA,"
          f" CLKG max {clkg * 1e3:.1f} mV {'ok' if ok else 'FAIL'}")
    return 0 if ok else 1


def subprocess_deck(rundir, name, deck):
    d = os.path.join(rundir, name)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    with open(os.path.join(d, "bench.sp"), "w") as f:
        f.write(deck)
    r = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, "ngspice.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    for line in r.stdout.splitlines():
        if line.startswith("RESULT"):
            return [float(x) for x in line.split()[1:]]
    return None


# pin loads

def pins_deck(corner):
    """Charge drawn by each W/WB pin and by CLK over one rising edge, ideal 50 ps ramps."""
    h, v = header(corner)
    s = f"sigvtm_loop pin load bench\n{h}Vvdd VDD 0 {v}\nVvddc VDDC 0 {v}\n"
    s += f"Vpd PD 0 {pwl([(0, v), (2e-9, v), (2.05e-9, 0)])}\nVrck RCK 0 0\n"
    s += f"Vclk CLK 0 {pwl([(0, 0), (60e-9, 0), (60.05e-9, v)])}\n"
    meas = ""
    for i, pin in enumerate([f"W{b}" for b in range(1, 25)] + [f"WB{b}" for b in range(1, 25)]):
        ts = 5e-9 + i * 1e-9
        s += f"V{pin} {pin} 0 {pwl([(0, 0), (ts, 0), (ts + 50e-12, v)])}\n"
        meas += f"meas tran q{pin} integ i(V{pin}) from={ts - 20e-12:.5e} to={ts + 0.6e-9:.5e}\n"
    meas += "meas tran qCLK integ i(Vclk) from=59.98n to=60.6n\n"
    s += f"Xdut {TOP_PORTS} sigvtm_loop\n" + block_loads()
    names = [f"W{b}" for b in range(1, 25)] + [f"WB{b}" for b in range(1, 25)] + ["CLK"]
    s += ".option method=gear reltol=1e-3\n.tran 2p 61n 0 10p\n.control\nrun\n" + meas
    s += "echo RESULT " + " ".join(f"$&q{n}" for n in names) + "\n.endc\n.end\n"
    return s, names


def bench_pins(rundir):
    deck, names = pins_deck("tt")
    res = subprocess_deck(rundir, "pins_tt", deck)
    if res is None:
        print("pins tt: no result FAIL")
        return 1
    v = CORNERS["tt"]
    caps = {n: -q / v for n, q in zip(names, res)}
    worst = max((c, n) for n, c in caps.items() if n != "CLK")
    ok = worst[0] <= LIMIT_PIN and caps["CLK"] <= 10e-15
    print(f"pins {CORNER_NAMES['tt']}: largest W/WB pin load {worst[0] * 1e15:.2f} fF ({worst[1]}), median"
          f" {np.median([c for n, c in caps.items() if n != 'CLK']) * 1e15:.2f} fF, CLK {caps['CLK'] * 1e15:.2f} fF"
          f" {'ok' if ok else 'FAIL'}")
    print("  " + " ".join(f"{n} {c * 1e15:.1f}" for n, c in caps.items()))
    return 0 if ok else 1


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("rundir")
    ap.add_argument("what", nargs="?", default="all",
                    choices=["decode", "timing", "hold", "wake", "pdown", "pins", "all"])
    ap.add_argument("--corners", default="tt,ss,ff")
    a = ap.parse_args()
    corners = a.corners.split(",")
    os.makedirs(a.rundir, exist_ok=True)
    fails = 0
    if a.what in ("decode", "all"):
        fails += bench_decode(a.rundir, [c for c in corners if c in ("tt", "ss")])
    if a.what in ("timing", "all"):
        fails += bench_timing(a.rundir, corners)
    if a.what in ("hold", "all"):
        fails += bench_hold(a.rundir, corners)
    if a.what in ("wake", "all"):
        fails += bench_wake(a.rundir, corners)
    if a.what in ("pdown", "all"):
        fails += bench_pdown(a.rundir)
    if a.what in ("pins", "all"):
        fails += bench_pins(a.rundir)
    print(f"failures: {fails}")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
