#!/usr/bin/env python3
"""Period lock with the bias at one corner: wake-up from power-down, then re-lock from both ends of the range.

    python3 benches/lock.py --corner ss_1v08_m20

One ngspice run a corner. CLK comes through a kit-device driver and the macro's clock gate (loop_wake),
VDDC through the real header, and NB and PB carry the ring's and banks' starver gates. After the
wake-up, a bench source pulls VCTL through a resistor against the lock's range servo, first up to the
fast end and then down to the slow end, and lets it go each time.
"""

import argparse
import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
import modulator  # noqa: E402
import simlib  # noqa: E402

T_NS = simlib.T_CLK * 1e9
LEAVES = ["sigvtm_stage", "sigvtm_bias", "sigvtm_lock", "sigvtm_loop", "sigvtm_pgate"]

# starver gates of the ring and banks: on NB 28 stages (8u/1u) and the interpolators' 116 um2 of nmos,
# 42 stage starvers in all; on PB the interpolators' 230 um2 of pmos, 14 of 16u/1u
NB_UNITS = 42
PB_UNITS = 14

# schedule, ns
# Each start gets 160 ns; a lock that has not settled by then fails.
PD_FALL = 20.0
FAST_ON, FAST_OFF = 180.0, 210.0
SLOW_ON, SLOW_OFF = 370.0, 400.0
STOP = 560.0
# the bench pull on VCTL, through 4 kOhm to the supply or to VSS
PULL_OHMS = 4000

SETTLE_BAND = 0.003
# ripple is taken over the last cycles of the wake-up window
LOCK_WINDOW = 15


def deck(corner, step_ps):
    return f"""sigvtm period lock and bias
{simlib.header(corner)}
{simlib.netlist_text(LEAVES, [])}
vsup vsup 0 {{vdd}}
rsup vsup vdd 0.5
cbrd vdd 0 10p
vbench vddb 0 {{vdd}}
vpd pd 0 pwl(0 {{vdd}} {PD_FALL}n {{vdd}} {PD_FALL + 0.1}n 0)

* CLK: 50-ohm source, two kit inverters, the clock gate
{modulator.CLOCK}
xwake clk pd clkg run runb vdd 0 loop_wake
* the threshold chain's first stage and tap buffer, and the wire, on CLKG
xu1 clkg u1 nb pb vddc 0 sigvtm_stage
xt0p t0 clkg vddc vddc sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xt0n t0 clkg 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cclkg clkg 0 10f

* header, bias and lock, each on its own meter
xpg vdd vddc pd 0 sigvtm_pgate
vmb vddc vddcb 0
vml vddc vddcl 0
xbias vddcb 0 pd vctl nb pb sigvtm_bias
xlock vddcl 0 pd clkg vctl sigvtm_lock
cwn nb 0 50f
cwp pb 0 50f

* ring and bank starvers, one of each measured
xringn dringn nb 0 0 sg13_lv_nmos w=8u l=1u m={NB_UNITS - 1} as=2.72p ad=2.72p ps=16.68u pd=16.68u
vringn dringn 0 0.6
xmeasn dmeasn nb 0 0 sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
vmeasn dmeasn 0 0.6
xringp dringp pb vddc vddc sg13_lv_pmos w=16u l=1u ng=2 m={PB_UNITS - 1} as=2.72p ad=2.72p ps=17.36u pd=17.36u
vringp vddc dringp 0.6
xmeasp dmeasp pb vddc vddc sg13_lv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
vmeasp vddc dmeasp 0.6

* bench pull on VCTL, up to the fast end and then down to the slow end
vfup fup 0 pwl(0 0 {FAST_ON}n 0 {FAST_ON + 0.1}n 1 {FAST_OFF}n 1 {FAST_OFF + 0.1}n 0)
vfdn fdn 0 pwl(0 0 {SLOW_ON}n 0 {SLOW_ON + 0.1}n 1 {SLOW_OFF}n 1 {SLOW_OFF + 0.1}n 0)
rpu vddb pup {PULL_OHMS}
sup pup vctl fup 0 swforce
rpd pdn 0 {PULL_OHMS}
sdn vctl pdn fdn 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=100 roff=1e13

.option method=gear reltol=1e-3
.tran 20p {STOP}n 0 {step_ps}p
.control
run
wrdata lock.txt v(xlock.ckr) v(xlock.r36) v(vctl) i(vmeasn) i(vmeasp) i(vmb) i(vml) i(vsup)
.endc
.end
"""


def load(path, vectors):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * vectors or len(table) < 100:
        raise simlib.SimError(f"{path}: unexpected table shape {table.shape}")
    time = table[:, 0]
    keep = np.concatenate([[True], np.diff(time) > 0])
    return time[keep], table[keep][:, 1::2]


def rises(time, wave, level):
    above = wave >= level
    index = np.where(~above[:-1] & above[1:])[0]
    return time[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (time[index + 1] - time[index])


def window_mean(time, wave, start_ns, stop_ns):
    inside = (time >= start_ns * 1e-9) & (time <= stop_ns * 1e-9)
    if inside.sum() < 10:
        raise simlib.SimError(f"no samples between {start_ns} and {stop_ns} ns")
    return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settling(launch, delay, start_ns, stop_ns, period, start_delay=None):
    """Settle time from start_ns, overshoot and mean correction per cycle of the delays launched in a window.

    The overshoot is taken against start_delay, the delay held before the start, when one is given.
    """
    # only edges that came out before the next bench pull starts
    inside = (launch > start_ns * 1e-9) & (launch + delay < stop_ns * 1e-9)
    d, t = delay[inside], launch[inside]
    if len(d) < 30:
        raise simlib.SimError(f"only {len(d)} replica edges between {start_ns} and {stop_ns} ns")
    final = float(np.mean(d[-10:]))
    outside = np.where(np.abs(d - final) > SETTLE_BAND * period)[0]
    if len(outside) and outside[-1] >= len(d) - 10:
        raise simlib.SimError(f"the lock has not settled by {stop_ns} ns")
    # the first launch after the start is not settled unless it is already in the band
    settle = (t[outside[-1] + 1] + d[outside[-1] + 1] if len(outside) else t[0]) * 1e9 - start_ns
    error = d - final
    initial = error[0] if start_delay is None else start_delay - final
    beyond = -error * np.sign(initial)
    overshoot = max(0.0, float(beyond.max())) / abs(initial) * 100 if abs(initial) > SETTLE_BAND * period else 0.0
    # correction a cycle, from cycles whose error is between 1% and 20% of T
    usable = (np.abs(error[:-1]) > 0.01 * period) & (np.abs(error[:-1]) < 0.2 * period)
    gain = float(np.mean(1 - error[1:][usable] / error[:-1][usable])) if usable.sum() >= 2 else float("nan")
    return settle, overshoot, gain, final, d[-LOCK_WINDOW:], float(d[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt_1v20_27")
    parser.add_argument("--work", default="build/lock")
    # A 50 ps cap gives the same settle time at typical (48.55 against 48.54 ns) but leaves 3.7 ps of
    # numerical ripple, and at ff a wander of 0.4% of T that never settles.
    parser.add_argument("--step", type=float, default=20, help="step cap, ps")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", args.work)).resolve() / corner

    simlib.run_deck(work, deck(corner, args.step))
    report(work, corner)


def report(work, corner):
    vdd = simlib.corners()[corner]["vdd"]
    period = simlib.T_CLK
    time, values = load(work / "lock.txt", 8)
    ckr, rep, vctl = values[:, 0], values[:, 1], values[:, 2]
    launch = rises(time, ckr, vdd / 2)
    out = rises(time, rep, vdd / 2)
    if len(launch) < 100 or len(out) < 100:
        raise simlib.SimError("the replica did not run")
    # the replica is a delay line, so its k-th output edge belongs to its k-th launch
    count = min(len(launch), len(out))
    launch, delay = launch[:count], out[:count] - launch[:count]

    def forced(start, stop, pick):
        inside = (launch > (start + 12) * 1e-9) & (launch + delay < stop * 1e-9)
        if inside.sum() < 3:
            raise simlib.SimError("no replica edge while VCTL was held at the end of its range")
        return float(pick(delay[inside]))

    # the servo holds each end with some ripple, so the extreme delay counts
    fast_end, slow_end = forced(FAST_ON, FAST_OFF, np.min), forced(SLOW_ON, SLOW_OFF, np.max)
    wake = settling(launch, delay, PD_FALL, FAST_ON, period)
    fast = settling(launch, delay, FAST_OFF, SLOW_ON, period, fast_end)
    slow = settling(launch, delay, SLOW_OFF, STOP, period, slow_end)
    locked_ua = -window_mean(time, values[:, 3], FAST_ON - 8 * T_NS, FAST_ON) * 1e6
    locked_p_ua = -window_mean(time, values[:, 4], FAST_ON - 8 * T_NS, FAST_ON) * 1e6
    lock_uw = window_mean(time, values[:, 6], FAST_ON - 8 * T_NS, FAST_ON) * vdd * 1e6
    bias_uw = window_mean(time, values[:, 5], FAST_ON - 8 * T_NS, FAST_ON) * vdd * 1e6
    pd_lock_na = window_mean(time, values[:, 6], PD_FALL - 10, PD_FALL - 0.5) * 1e9
    pd_bias_na = window_mean(time, values[:, 5], PD_FALL - 10, PD_FALL - 0.5) * 1e9
    pd_supply_na = -window_mean(time, values[:, 7], PD_FALL - 10, PD_FALL - 0.5) * 1e9

    for name, case in (("wake", wake), ("fast", fast), ("slow", slow)):
        print(f"# from {name}: settle {case[0]:.1f} ns, first delay {case[5] / period:.3f} T, final "
              f"{case[3] / period:.5f} T, overshoot {case[1]:.2f}%, correction a cycle {case[2]:.3f}")
    print(f"# VCTL locked {window_mean(time, vctl, FAST_ON - 8 * T_NS, FAST_ON):.4f} V")
    print(f"settle_ns = {max(wake[0], fast[0], slow[0]):.2f}")
    print(f"settle_wake_ns = {wake[0]:.2f}")
    print(f"settle_fast_ns = {fast[0]:.2f}")
    print(f"settle_slow_ns = {slow[0]:.2f}")
    print(f"ripple_ps = {np.ptp(wake[4]) * 1e12:.3f}")
    print(f"overshoot_pct = {max(wake[1], fast[1], slow[1]):.3f}")
    print(f"locked_at_t = {int(abs(slow[3] / period - 1) < 0.05 and abs(wake[3] / period - 1) < 0.05)}")
    print(f"gain_min = {np.nanmin([wake[2], fast[2], slow[2]]):.3f}")
    print(f"gain_max = {np.nanmax([wake[2], fast[2], slow[2]]):.3f}")
    print(f"locked_t = {wake[3] / period:.5f}")
    print(f"fast_end_t = {fast_end / period:.4f}")
    print(f"slow_end_t = {slow_end / period:.4f}")
    print(f"stage_ps = {wake[3] / 36 * 1e12:.2f}")
    print(f"locked_n_ua = {locked_ua:.2f}")
    print(f"locked_p_ua = {locked_p_ua:.2f}")
    print(f"lock_uw = {lock_uw:.1f}")
    print(f"bias_uw = {bias_uw:.1f}")
    print(f"pd_lock_na = {pd_lock_na:.3f}")
    print(f"pd_bias_na = {pd_bias_na:.3f}")
    print(f"pd_supply_na = {pd_supply_na:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (simlib.SimError, OSError, ValueError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
