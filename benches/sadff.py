#!/usr/bin/env python3
"""Block testbench of sigvtm_sadff, the sense-amplifier flip-flop."""

import argparse
import math
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import simlib  # noqa: E402

CORNERS = {name: corner["vdd"] for name, corner in simlib.corners().items()}
TYPICAL = "tt_1v20_27"
SLOW = "ss_1v08_m20"

PERIOD = 3906.25        # ps, 256 MHz
CLOCK_EDGE = 50.0       # ps, clock source 0 to 100 %
FIRST_EDGE = 2500.0     # ps
SUPPLY_START = 200.0    # ps
SUPPLY_RAMP = 5000.0    # ps
SLOW_RAMP = 600.0       # ps, data source ramp, gives D/DB edges near 100 ps 20-80
FAST_RAMP = 150.0       # ps, gives D/DB edges near 40 ps 20-80
OFFSETS = [1, 3, 10, 30, 100]
SENSE_OFFSET = 0.01     # V, static offset on D for the input-referred sensitivity

DECISION_LIMIT = 300.0  # ps, slow corner, crossing 30 ps before CLK
BALANCED_LIMIT = 1000.0 # ps, slow corner, 1 ps from the balance point
POWER_LIMIT = 12.0      # uW, typical
NOISE_LIMIT = 1.0       # ps rms


# at most two ngspice processes at a time
SLOTS = threading.Semaphore(2)


def ngspice(folder, deck, corner, files, seed=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(simlib.spiceinit())
    (folder / "corner.inc").write_text(simlib.header(corner, seed))
    for name, text in files.items():
        (folder / name).write_text(text)
    shutil.copy(ROOT / "benches" / deck, folder / deck)
    with SLOTS:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")


class Waves:
    def __init__(self, folder, vdd):
        path = folder / "waves.txt"
        names = path.open().readline().split()
        data = np.loadtxt(path, skiprows=1)
        self.columns = {name: data[:, i] for i, name in enumerate(names)}
        self.t = self.columns["time"] * 1e12
        self.vdd = vdd

    def v(self, node):
        return self.columns[f"v({node})"]

    def i(self, source):
        return self.columns[f"i({source})"]

    def at(self, node, time):
        return float(np.interp(time, self.t, self.v(node)))

    def crossings(self, y, level, direction=0, start=-math.inf, stop=math.inf):
        s = y - level
        hits = []
        for k in np.nonzero(np.sign(s[:-1]) != np.sign(s[1:]))[0]:
            rising = s[k + 1] > s[k]
            if (direction > 0 and not rising) or (direction < 0 and rising):
                continue
            x = self.t[k] - s[k] * (self.t[k + 1] - self.t[k]) / (s[k + 1] - s[k])
            if start <= x <= stop:
                hits.append(x)
        return np.array(hits)

    def clock_edges(self):
        return self.crossings(self.v("clk"), self.vdd / 2, 1)

    def data_crossing(self, start, stop):
        hits = self.crossings(self.v("d") - self.v("db"), 0.0, 0, start, stop)
        return hits[0] if len(hits) else math.nan

    def edge_2080(self, node, direction, start, stop):
        y = self.v(node)
        low = self.crossings(y, 0.2 * self.vdd, direction, start, stop)
        high = self.crossings(y, 0.8 * self.vdd, direction, start, stop)
        if not len(low) or not len(high):
            return math.nan
        return abs(high[0] - low[0])


class Stimulus:
    """Clock source, data level (D; the sources drive inverters) and the supply."""

    def __init__(self, vdd, data_ramp, supply_ramp=False, input_offset=0.0):
        self.vdd = vdd
        self.input_offset = input_offset
        self.data_ramp = data_ramp
        self.supply_ramp = supply_ramp
        self.clock = [(0.0, 0.0)]
        self.data = [(0.0, 0.0)]
        self.stop = 0.0

    def clock_edge(self, t):
        half = CLOCK_EDGE / 2
        self.clock += [(t - half, 0.0), (t + half, 1.0),
                       (t + PERIOD / 2 - half, 1.0), (t + PERIOD / 2 + half, 0.0)]

    def data_edge(self, t, level):
        last = self.data[-1][1]
        if last == level:
            return
        half = self.data_ramp / 2
        if t - half <= self.data[-1][0]:
            raise ValueError("data edges overlap")
        self.data += [(t - half, last), (t + half, level)]

    def pwl(self, points, invert):
        ramp_end = SUPPLY_START + SUPPLY_RAMP
        values = []
        for t, level in points:
            if self.supply_ramp and t <= ramp_end:
                continue
            level = 1.0 - level if invert else level
            values.append(f"{t * 1e-12:.6e} {level * self.vdd:.6g}")
        if self.supply_ramp:
            # held levels follow the supply up
            level = points[0][1]
            level = 1.0 - level if invert else level
            values = ["0 0", f"{SUPPLY_START}p 0", f"{ramp_end}p {level * self.vdd:.6g}"] + values
        return " ".join(values)

    def text(self):
        if self.supply_ramp:
            supply = f"vdd vdd 0 pwl(0 0 {SUPPLY_START}p 0 {SUPPLY_START + SUPPLY_RAMP}p {self.vdd})"
        else:
            supply = f"vdd vdd 0 {self.vdd}"
        return "\n".join([
            supply,
            f".param input_offset={self.input_offset:.6g}",
            f"vclkin clkin 0 pwl({self.pwl(self.clock, False)})",
            f"vdatain datain 0 pwl({self.pwl(self.data, True)})",
            f"vdatabin databin 0 pwl({self.pwl(self.data, False)})",
            f".tran 1p {self.stop:.0f}p 0 10p",
            "",
        ])


class Bench:
    def __init__(self, cell, work):
        self.cell_text = Path(cell).read_text()
        self.work = work
        self.runs = 0
        self.lock = threading.Lock()

    def transient(self, folder, corner, stimulus, seed=None):
        with self.lock:
            self.runs += 1
        ngspice(folder, "sadff.sp", corner,
                {"stimulus.inc": stimulus.text(), "sigvtm_sadff.sp": self.cell_text}, seed)
        return Waves(folder, CORNERS[corner])

    # calibration: data edges while CLK is low, at least 0.7 ns from a clock edge

    def calibrate(self, corner, data_ramp, name):
        vdd = CORNERS[corner]
        stim = Stimulus(vdd, data_ramp)
        # The input capacitance changes with CLK, so every data edge is placed while CLK is low, as
        # are the edges near the decisions. Five cycles decide 1, five decide 0, six alternate.
        early, late = -700.0, PERIOD / 2 + 550.0
        edges = [FIRST_EDGE + k * PERIOD for k in range(16)]
        for k, t in enumerate(edges):
            stim.clock_edge(t)
            level = 1.0 if k < 5 else 0.0 if k < 10 else float(k % 2)
            stim.data_edge(t + early, level)
            stim.data_edge(t + late, 1.0 - level)
        stim.stop = edges[-1] + PERIOD / 2 - 200
        w = self.transient(self.work / f"{corner}_{name}", corner, stim)

        clock = w.clock_edges()
        clock_delay = float(np.median(clock - np.array(edges[:len(clock)])))

        delays = {1: [], -1: []}
        vcross = []
        for source in [t + dt for t in edges for dt in (early, late)]:
            x = w.data_crossing(source - 300, source + 300)
            if math.isnan(x):
                continue
            direction = 1 if w.at("d", source - 300) < vdd / 2 else -1
            delays[direction].append(x - source)
            vcross.append(w.at("d", x))

        # kickback with D and DB held, at both clock edges
        kick = {"rise": 0.0, "fall": 0.0}
        for t in clock:
            for edge, te, span in (("rise", t, 400), ("fall", t + PERIOD / 2, 200)):
                if te + span > w.t[-1]:
                    continue
                window = (w.t > te - 100) & (w.t < te + span)
                for node in ("d", "db"):
                    glitch = np.max(np.abs(w.v(node)[window] - w.at(node, te - 100)))
                    kick[edge] = max(kick[edge], float(glitch))

        # power over whole cycles, block supply and the charge into the clock pin
        def power(first, count):
            start = clock[first] - 300
            stop = start + count * PERIOD
            m = (w.t >= start) & (w.t <= stop)
            scale = vdd / (count * PERIOD * 1e-12) * 1e6
            block = -np.trapezoid(w.i("vdd")[m], w.t[m] * 1e-12) * scale
            pin = np.trapezoid(np.clip(w.i("vclkpin")[m], 0, None), w.t[m] * 1e-12) * scale
            return block, pin

        high = power(1, 3)
        low = power(6, 3)
        toggling = power(11, 4)

        mid = edges[2] + early
        x = w.data_crossing(mid - 300, mid + 300)
        diff = w.v("d") - w.v("db")
        slope = abs(np.interp(x + 2, w.t, diff) - np.interp(x - 2, w.t, diff)) / 4
        return {
            "clock_delay": clock_delay,
            "delay": {d: float(np.median(v)) for d, v in delays.items()},
            "vcross": float(np.median(vcross)),
            "slope": float(slope),
            "d_rise": w.edge_2080("d", 1, mid - 300, mid + 300),
            "d_fall": w.edge_2080("d", -1, edges[2] + late - 300, edges[2] + late + 300),
            "clk_rise": w.edge_2080("clk", 1, edges[2] - 200, edges[2] + 300),
            "kick_rise": kick["rise"] * 1e3,
            "kick_fall": kick["fall"] * 1e3,
            "power_block": (high[0] + low[0]) / 2,
            "power_clock": (high[1] + low[1]) / 2,
            "power_toggling": sum(toggling),
        }

    # clocked cases (direction, skew, before): direction +1 is D rising, skew is CLK 50 % minus
    # the undisturbed D/DB crossing (positive: crossing first), before is the previous decision

    def cases(self, folder, corner, cal, data_ramp, cases, supply_ramp=False, seed=None, input_offset=0.0):
        vdd = CORNERS[corner]
        stim = Stimulus(vdd, data_ramp, supply_ramp, input_offset)
        t = SUPPLY_START + SUPPLY_RAMP + 1500.0 if supply_ramp else FIRST_EDGE
        plan = []
        for direction, skew, before in cases:
            if before is not None:
                # a held cycle sets the previous decision
                stim.data_edge(t - PERIOD / 2 + 600, float(before))
                stim.clock_edge(t - cal["clock_delay"])
                t += PERIOD
            stim.data_edge(t - PERIOD / 2 + 600, 0.0 if direction > 0 else 1.0)
            stim.data_edge(t - skew - cal["delay"][direction], 1.0 if direction > 0 else 0.0)
            stim.clock_edge(t - cal["clock_delay"])
            plan.append((t, direction, skew, before))
            t += PERIOD
        stim.stop = t - PERIOD / 2 - 200
        w = self.transient(folder, corner, stim, seed)

        clock = w.clock_edges()
        results = []
        for nominal, direction, skew, before in plan:
            edge = clock[np.argmin(np.abs(clock - nominal))]
            settle = edge + PERIOD / 2 - 250
            q = w.at("q", settle) > vdd / 2
            qb = w.at("qb", settle) > vdd / 2
            hits_q = w.crossings(w.v("q"), vdd / 2, 0, edge, settle)
            hits_qb = w.crossings(w.v("qb"), vdd / 2, 0, edge, settle)
            toggled = len(hits_q) > 0 and len(hits_qb) > 0
            times = sorted([hits_q[0] - edge, hits_qb[0] - edge]) if toggled else [math.nan] * 2
            crossing = w.data_crossing(edge - skew - 250, edge - skew + 250)
            results.append({
                "direction": direction, "skew": skew, "before": before, "seen": edge - crossing,
                "decision": int(q) if q != qb else None,
                "first": times[0], "last": times[1], "toggled": toggled,
                "window": self.window(w, edge, vdd),
            })
        return results

    @staticmethod
    def window(w, edge, vdd):
        """CLK 50 % until the mean of the latch outputs has fallen by VDD/4."""
        mean = (w.v("xdut.out_d") + w.v("xdut.out_db")) / 2
        hits = w.crossings(mean, 0.75 * vdd, -1, edge, edge + 2000)
        return hits[0] - edge if len(hits) else math.nan

    def balance(self, corner, cal, data_ramp, direction, before, tag, seed=None, resolution=0.02,
                input_offset=0.0):
        """Skew at which the decision flips, by bisection."""
        early = 1 if direction > 0 else 0
        low, high = -250.0, 100.0
        step = 0
        while high - low > resolution:
            mid = (low + high) / 2
            folder = self.work / f"{corner}_{tag}_{step:02d}"
            result = self.cases(folder, corner, cal, data_ramp, [(direction, mid, before)], seed=seed,
                                input_offset=input_offset)[0]
            if result["decision"] == early:
                high = mid
            else:
                low = mid
            step += 1
        return (low + high) / 2

    # noise estimate from .noise of the input pair

    def pair_devices(self):
        lines = []
        for name in ("xtail", "xin_d", "xin_db"):
            match = re.search(rf"^{name}\s[^;\n]*", self.cell_text, re.IGNORECASE | re.MULTILINE)
            lines.append(match.group(0).strip())
        return "\n".join(lines) + "\n"

    def noise(self, corner, vcross, vdrain):
        folder = self.work / f"{corner}_noise"
        ngspice(folder, "sadff_noise.sp", corner,
                {"pair.inc": self.pair_devices(),
                 "bias.inc": f".param vcm={vcross:.4f} vdrain={vdrain:.4f}\n"})
        data = np.loadtxt(folder / "inoise.txt", skiprows=1)
        return data[:, 0], data[:, 1]

    # one corner

    def corner(self, corner, mismatch):
        vdd = CORNERS[corner]
        cal = self.calibrate(corner, SLOW_RAMP, "calibrate")
        cal_fast = self.calibrate(corner, FAST_RAMP, "calibrate_fast")

        with ThreadPoolExecutor(max_workers=6) as pool:
            jobs = {}
            for direction in (1, -1):
                name = "rise" if direction > 0 else "fall"
                for before in (0, 1):
                    jobs[(direction, before)] = pool.submit(
                        self.balance, corner, cal, SLOW_RAMP, direction, before, f"balance_{name}_after{before}")
                jobs[("offset", direction)] = pool.submit(
                    self.balance, corner, cal, SLOW_RAMP, direction, 0 if direction > 0 else 1,
                    f"balance_{name}_offset", None, 0.02, SENSE_OFFSET)
                jobs[("fast", direction)] = pool.submit(
                    self.balance, corner, cal_fast, FAST_RAMP, direction, 0 if direction > 0 else 1,
                    f"balance_fast_{name}")
            balance = {key: job.result() for key, job in jobs.items()}

        def toggling(direction, skew, balances):
            # the previous decision that makes this case toggle the outputs
            for decision in (0, 1):
                before = 1 - decision
                early = skew > balances[(direction, before)]
                if (early == (direction > 0)) == bool(decision):
                    return before
            return 0

        cases = []
        for direction in (1, -1):
            for size in OFFSETS:
                for skew in (float(size), -float(size)):
                    cases.append((direction, skew, toggling(direction, skew, balance)))
        # 30 ps and 1 ps to the toggling side of each balance point, near-balanced last
        for distance in (30.0, 1.0):
            for direction in (1, -1):
                for before in (0, 1):
                    toward = 1.0 if (before == 0) == (direction > 0) else -1.0
                    cases.append((direction, balance[(direction, before)] + toward * distance, before))
        table = self.cases(self.work / f"{corner}_decision", corner, cal, SLOW_RAMP, cases)

        fast_balance = {(d, b): balance[("fast", d)] for d in (1, -1) for b in (0, 1)}
        fast_cases = [(d, s, toggling(d, s, fast_balance)) for d in (1, -1) for s in (30.0, -30.0)]
        fast_table = self.cases(self.work / f"{corner}_decision_fast", corner, cal_fast, FAST_RAMP, fast_cases)

        # power-up with CLK low, then the first edge
        powerup = []
        for direction in (1, -1):
            name = "rise" if direction > 0 else "fall"
            result = self.cases(self.work / f"{corner}_powerup_{name}", corner, cal, SLOW_RAMP,
                                [(direction, 30.0, None)], supply_ramp=True)[0]
            powerup.append(result["decision"] == (1 if direction > 0 else 0))

        # input-referred sensitivity, from the shift of the balance point under a static offset on D
        shifts = [abs(balance[("offset", d)] - balance[(d, 0 if d > 0 else 1)]) for d in (1, -1)]
        sensitivity = SENSE_OFFSET / float(np.mean(shifts))

        # timing noise: input pair density over the near-balanced integration window
        near = table[-4:]
        window = float(np.nanmin([row["window"] for row in near]))
        frequency, density = self.noise(corner, cal["vcross"], vdd / 2)
        band = frequency >= 1e4
        weight = np.sinc(frequency[band] * window * 1e-12) ** 2
        sigma_v = math.sqrt(np.trapezoid(density[band] ** 2 * weight, frequency[band]))
        sigma_t = sigma_v / min(sensitivity, cal["slope"])

        result = {
            "cal": cal, "cal_fast": cal_fast, "balance": balance,
            "offset": float(np.mean([balance[(d, b)] for d in (1, -1) for b in (0, 1)])),
            "table": table, "fast_table": fast_table, "powerup": powerup,
            "window": window, "sigma_v": sigma_v, "sigma_t": sigma_t, "sensitivity": sensitivity,
        }

        if mismatch:
            with ThreadPoolExecutor(max_workers=2) as pool:
                jobs = [pool.submit(self.balance, corner, cal, SLOW_RAMP, 1, 0, f"mismatch{seed:02d}", seed, 0.05)
                        for seed in range(1, mismatch + 1)]
                result["mismatch"] = [job.result() for job in jobs]
        return result


def report(results, bench):
    print("sigvtm_sadff block bench")
    print("Skew is CLK 50 % minus the D/DB crossing, positive when D/DB crossed first. The crossing is")
    print("placed from driver delays calibrated away from the clock edges. Decision time is CLK 50 % to")
    print("the first and to the last of Q and QB at 50 %. The first is the output that rises, set straight")
    print("from the latch; the other follows through the NAND feedback.")
    for corner, r in results.items():
        cal = r["cal"]
        balance = r["balance"]
        print(f"\n{corner}")
        print(f"  edges 20-80: D/DB {cal['d_rise']:.0f}/{cal['d_fall']:.0f} ps (fast "
              f"{r['cal_fast']['d_rise']:.0f}/{r['cal_fast']['d_fall']:.0f} ps), CLK {cal['clk_rise']:.0f} ps")
        print("  skew ps   D rising: Q  first  last ps   D falling: Q  first  last ps")
        rows = {}
        for row in r["table"][:-8]:
            rows.setdefault(row["skew"], {})[row["direction"]] = row
        for skew in sorted(rows, reverse=True):
            line = f"  {skew:+7.1f}"
            for direction in (1, -1):
                row = rows[skew][direction]
                mark = "" if row["toggled"] else " (no toggle)"
                line += f"   {row['decision']!s:>11} {row['first']:6.0f} {row['last']:5.0f}{mark}"
            print(line)
        print("  from the balance point, 30 ps and then 1 ps (near-balanced):")
        for row in r["table"][-8:]:
            print(f"    D {'rising ' if row['direction'] > 0 else 'falling'} after Q={row['before']}, "
                  f"skew {row['skew']:+.2f} ps: Q={row['decision']}, {row['first']:.0f} / {row['last']:.0f} ps")
        shift = max(abs(row["seen"] - row["skew"]) for row in r["table"][-4:])
        print(f"    the crossing seen at D/DB moves by up to {shift:.1f} ps from kickback")
        print("  timing offset, skew of the 50/50 decision (ps):")
        print(f"    D rising {balance[(1, 0)]:+.2f} after Q=0, {balance[(1, 1)]:+.2f} after Q=1; "
              f"D falling {balance[(-1, 0)]:+.2f} after Q=0, {balance[(-1, 1)]:+.2f} after Q=1")
        print(f"    memory of the last decision: {balance[(1, 0)] - balance[(1, 1)]:+.2f} ps D rising, "
              f"{balance[(-1, 1)] - balance[(-1, 0)]:+.2f} ps D falling")
        print(f"    fast D edges: rising {balance[('fast', 1)]:+.2f}, falling {balance[('fast', -1)]:+.2f}")
        for row in r["fast_table"]:
            print(f"    fast D edges, D {'rising ' if row['direction'] > 0 else 'falling'} skew {row['skew']:+.0f} ps: "
                  f"Q={row['decision']}, {row['first']:.0f} / {row['last']:.0f} ps")
        print(f"  kickback on D/DB, held, minimum inverter and 2 fF: {cal['kick_rise']:.0f} mV at CLK rising, "
              f"{cal['kick_fall']:.0f} mV at CLK falling")
        print(f"  power at 256 MHz, decision held: {cal['power_block']:.2f} uW block + "
              f"{cal['power_clock']:.2f} uW clock pin = {cal['power_block'] + cal['power_clock']:.2f} uW; "
              f"{cal['power_toggling']:.2f} uW with the decision toggling every cycle")
        print(f"  power-up, first decision right: {'yes' if all(r['powerup']) else 'no'} (D rising, D falling)")
        print(f"  timing noise (estimate): {r['sigma_t']:.3f} ps rms, input pair {r['sigma_v'] * 1e3:.2f} mV rms over "
              f"{r['window']:.0f} ps, sensitivity {r['sensitivity'] * 1e3:.1f} mV/ps "
              f"(D-DB slope {cal['slope'] * 1e3:.1f} mV/ps), crossing at {cal['vcross']:.3f} V")
        if "mismatch" in r:
            spread = np.array(r["mismatch"])
            print(f"  timing offset over {len(spread)} mismatch seeds (D rising after Q=0): "
                  f"mean {spread.mean():+.2f} ps, sigma {spread.std(ddof=1):.2f} ps")

    print("\nThe timing noise is an estimate, since ngspice devices make no noise in a transient. The tail")
    print("and input pair are biased by .noise at the D/DB crossing voltage with CLK high and the drains")
    print("at VDD/2. Their differential input density is weighted by a boxcar of the integration window")
    print("(CLK 50 % until the latch outputs' mean has fallen by VDD/4, near balance) and integrated from")
    print("10 kHz. The rms voltage is turned into time by the smaller of two slopes: the balance point's")
    print("shift under a 10 mV static offset on D, and the slope of D-DB at its crossing with the slow")
    print("edges. The latch devices are left out, since their noise reaches the input divided by the")
    print("integration gain.")

    print(f"\n{bench.runs} transient runs\n")
    for corner, r in results.items():
        near = r["table"][-4:]
        thirty = [row for row in r["table"] if abs(row["skew"]) == 30 and row["toggled"]]
        print(f"{corner}.decision_30_ps = {max(row['first'] for row in thirty if row['skew'] > 0):.1f}")
        print(f"{corner}.decision_30_last_ps = {max(row['last'] for row in thirty if row['skew'] > 0):.1f}")
        print(f"{corner}.decision_30_from_balance_ps = {max(row['first'] for row in r['table'][-8:-4]):.1f}")
        print(f"{corner}.balanced_ps = {max(row['first'] for row in near):.1f}")
        print(f"{corner}.balanced_last_ps = {max(row['last'] for row in near):.1f}")
        print(f"{corner}.offset_ps = {r['offset']:.2f}")
        print(f"{corner}.kickback_mv = {max(r['cal']['kick_rise'], r['cal']['kick_fall']):.1f}")
        print(f"{corner}.power_uw = {r['cal']['power_block'] + r['cal']['power_clock']:.2f}")
        print(f"{corner}.noise_ps = {r['sigma_t']:.3f}")
        print(f"{corner}.powerup_ok = {int(all(r['powerup']))}")
        if "mismatch" in r:
            print(f"{corner}.offset_sigma_ps = {np.std(r['mismatch'], ddof=1):.2f}")
    offsets = [r["offset"] for r in results.values()]
    if len(offsets) > 1:
        print(f"offset_spread_ps = {max(offsets) - min(offsets):.2f}")

    failures = []
    if SLOW in results:
        r = results[SLOW]
        if max(row["first"] for row in r["table"] if row["skew"] == 30) > DECISION_LIMIT:
            failures.append("decision time at the slow corner")
        if max(row["first"] for row in r["table"][-4:]) > BALANCED_LIMIT:
            failures.append("near-balanced decision at the slow corner")
    if TYPICAL in results:
        cal = results[TYPICAL]["cal"]
        if cal["power_block"] + cal["power_clock"] > POWER_LIMIT:
            failures.append("power at typical")
    for corner, r in results.items():
        if r["sigma_t"] > NOISE_LIMIT:
            failures.append(f"timing noise at {corner}")
        if not all(r["powerup"]):
            failures.append(f"power-up at {corner}")
        if any(math.isnan(row["first"]) for row in r["table"]):
            failures.append(f"a case that left the outputs unchanged at {corner}")
    print("\n" + ("fail: " + ", ".join(failures) if failures else "all targets met"))
    return not failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="folder for the run folders")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default: all three")
    parser.add_argument("--cell", type=Path, default=ROOT / "cells" / "sigvtm_sadff.sp")
    parser.add_argument("--mismatch", type=int, default=0, metavar="N",
                        help="seeds for the spread of the timing offset at the slow corner")
    args = parser.parse_args()

    corners = args.corner or list(CORNERS)
    bench = Bench(args.cell, args.work.resolve())
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        jobs = {c: pool.submit(bench.corner, c, args.mismatch if c == SLOW else 0) for c in corners}
        results = {c: jobs[c].result() for c in corners}
    sys.exit(0 if report(results, bench) else 1)


if __name__ == "__main__":
    main()
