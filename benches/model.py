#!/usr/bin/env python3
"""Real-number model bench: block runs at one corner, then the model's SNDR and mean codes.

    python3 benches/model.py [--corner tt_1v20_27] [--work build/model]

Under signoff the corner, header, netlist and run folder are signoff's own.
"""

import argparse
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy as np
from scipy.optimize import curve_fit

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT), str(HERE), str(ROOT / "cells")]
import place_levels  # noqa: E402
import ring_block  # noqa: E402
import simlib  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.spectrum import estimate_sndr  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402

MODEL_SOURCES = [ROOT / "model" / "sigvtm_model.sv", ROOT / "model" / "sigvtm_model_tb.sv"]
T_PS = simlib.T_CLK * 1e12
JOBS = 2

# Ring points. VDIV leaves its operating point and settles over tens of ns, first with about 18 ns and
# then with a slower creep. An exponential fitted to a 56 ns run read the period 12.6 ps long at 1.1 V
# against a 160 ns run (build/ringcheck). On the bank placed against the closed ring, a window from 100 ns
# still moved 6.3 ps (tt) and 3.4 ps (ff) between its halves in CI, so the runs last 220 ns and the period is
# read from 140 ns on.
RING_VOLTS = np.round(np.linspace(0.90, 1.50, 4), 3)
TABLE_VOLTS = np.round(np.arange(0.90, 1.5005, 0.01), 3)
RING_NS, RING_FROM_NS = 220, 140
RING_DRIFT_PS = 3.0
NOISE_VRAIL = 1.2

# model runs
LOW, HIGH = 0.96, 1.44
MID = (LOW + HIGH) / 2
TONE_DBFS = -3.0
TONE_CYCLES = 131072
TONE_BINS = 51                  # 99.6 kHz, coprime with the record length
SKIP_CYCLES = 1024
DC_INPUTS = [0.96, 1.08, 1.20, 1.32, 1.44]
DC_CYCLES = 8192
SEED = 20251


class BenchError(RuntimeError):
    pass


# block runs

def timed(function, *args):
    """function(*args) and the CPU seconds of the simulators it ran."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = function(*args)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def settled_period(time_s, wave, vdd, from_s):
    """Mean period in ps of a settled ring, from its rising edges after from_s.

    The two halves of the window must agree within RING_DRIFT_PS, or the ring is still settling.
    """
    rises = ring_block.edges(np.asarray(time_s), np.asarray(wave), vdd / 2, True)
    rises = rises[rises > from_s]
    if len(rises) < 9:
        raise BenchError(f"the ring ran only {max(len(rises) - 1, 0)} periods after {from_s * 1e9:.0f} ns")
    middle = len(rises) // 2
    first = (rises[middle] - rises[0]) / middle * 1e12
    second = (rises[-1] - rises[middle]) / (len(rises) - 1 - middle) * 1e12
    if abs(second - first) > RING_DRIFT_PS:
        raise BenchError(f"the ring is still settling after {from_s * 1e9:.0f} ns "
                         f"({first:.1f} then {second:.1f} ps)")
    return float((rises[-1] - rises[0]) / (len(rises) - 1) * 1e12)


def ring_deck(corner, vrail, vctl):
    """ring_block's path-0 deck, which must carry the top level's wire loads on A as the phase run does."""
    deck = ring_block.deck(corner, vrail, 0, vctl, stop_ns=RING_NS)
    if not re.search(r"^cwa0 a0 0 ", deck, re.M):
        raise BenchError("the ring deck carries no wire load on A0, unlike the phase run")
    return deck


def ring_point(corner, vdd, vctl, work, vrail):
    folder = pathlib.Path(work) / f"ring_{vrail:.3f}"
    simlib.run_deck(folder, ring_deck(corner, vrail, vctl))
    time_s, values = read_wrdata(folder / "ring.txt", 1, min_rows=100)
    return settled_period(time_s, values[:, 0], vdd, RING_FROM_NS * 1e-9)


def pass_delays(time_s, values, vdd, start_s, inverting=False):
    """Mean delay from RING to each output for each RING edge, in ps: (rising, falling), one row a code.

    RING to A is non-inverting, so a rising RING edge is matched with A's next rise and a falling one
    with A's next fall. Through a copy of the selected mux path the output is inverting, and each RING
    edge is matched with the output's next opposite edge.
    """
    ring = values[:, 0]
    outputs = values.shape[1] - 1
    if outputs < 1:
        raise BenchError("the phase run holds no A outputs")
    table = np.zeros((outputs, 2))
    for column in range(outputs):
        wave = values[:, column + 1]
        for side, rising in enumerate((True, False)):
            starts = ring_block.edges(time_s, ring, vdd / 2, rising)
            starts = starts[starts > start_s][:-1]
            if len(starts) < 3:
                raise BenchError("too few RING edges in the phase run")
            crossings = ring_block.edges(time_s, wave, vdd / 2, rising != inverting)
            following = np.searchsorted(crossings, starts)
            if following.max() >= len(crossings):
                raise BenchError(f"output A{column} stops switching in the phase run")
            table[column, side] = np.mean(crossings[following] - starts) * 1e12
    return table


def feedback_run(corner, vdd, vctl, cells, work):
    folder = pathlib.Path(work) / "feedback"
    # each A drives a copy of a selected mux path, as the loop loads the selected output
    simlib.run_deck(folder, place_levels.phase_deck(cells, corner, vctl=vctl))
    time_s, values = read_wrdata(folder / "paths.txt", len(cells) + 1, min_rows=100)
    return pass_delays(time_s, values, vdd, 4 * simlib.T_CLK, inverting=True)


def threshold_run(corner, vctl, cells, work):
    return place_levels.measure_thresholds(work, "thresholds", cells, corner, vctl)


def noise_deck(corner, vctl):
    """Sampler with RING and N3 low, so its mirror current flows through the steering device from its own
    supply, which an H source turns into volts for .noise."""
    return f"""sampler mirror current noise
{simlib.header(corner, None, NOISE_VRAIL)}
{simlib.netlist_text(["sigvtm_stage", "sigvtm_ring", "sigvtm_div", "sigvtm_bias"], [])}
vdd vdd 0 {{vdd}}
vsampler vdds 0 {{vdd}}
vrail rsrc 0 dc {{vrail}} ac 1
rrail rsrc vrail 10
vpd pd 0 0
vrun run 0 {{vdd}}
vring ring 0 0
vn3 n3 0 0
{ring_block.bias(vctl)}
xdiv vrail vdiv pd vdd 0 sigvtm_div
xsampler ring n1 n3 n4 run vdiv nb vdds 0 sigvtm_sampler
hout out 0 vsampler 1
.control
op
let mirror_ua = -1e6 * i(vsampler)
print mirror_ua
noise v(out) vrail dec 20 1k 20g
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
"""


def noise_run(corner, vctl, work):
    folder = pathlib.Path(work) / "noise"
    log = simlib.run_deck(folder, noise_deck(corner, vctl))
    current = simlib.measured(log, "mirror_ua") * 1e-6
    frequency, values = read_wrdata(folder / "noise.txt", 2, min_rows=50)
    density = values[:, 0]
    gain = values[:, 0] / values[:, 1]
    return frequency, density, float(gain[0]), current


def block_job(job):
    kind, args = job
    function = {"ring": ring_point, "feedback": feedback_run, "thresholds": threshold_run, "noise": noise_run}[kind]
    return timed(function, *args)


# derived parameters

def hyperbola(v, constant, scale, offset):
    return constant + scale / (v - offset)


def ring_table(volts, periods, path0_ps, table_volts=TABLE_VOLTS):
    """The ring's own period (path 0's two passes taken out) on a fine grid, from a hyperbola through the runs.

    Returns the grid, the table, the fitted (constant, scale, offset) and the fit's rms residual in ps.
    """
    volts = np.asarray(volts, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if volts.shape != periods.shape or volts.size < 4:
        raise BenchError("the ring table needs at least four points")
    if not np.all(np.diff(volts) > 0) or not np.all(np.isfinite(periods)):
        raise BenchError("ring points must be finite and in rising VRAIL")
    if table_volts[0] < volts[0] or table_volts[-1] > volts[-1]:
        raise BenchError("the table reaches beyond the ring points")
    if not np.all(np.diff(periods) < 0):
        raise BenchError("the ring period must fall as VRAIL rises")
    guess_offset = volts[0] - (volts[-1] - volts[0])
    guess_scale = (periods[0] - periods[-1]) / (1 / (volts[0] - guess_offset) - 1 / (volts[-1] - guess_offset))
    guess = [periods[-1] - guess_scale / (volts[-1] - guess_offset), guess_scale, guess_offset]
    try:
        fit, _ = curve_fit(hyperbola, volts, periods, p0=guess, maxfev=20000)
    except RuntimeError:
        raise BenchError("the ring points do not fit a hyperbola") from None
    if not fit[2] < volts[0] or not fit[1] > 0:
        raise BenchError(f"the ring's hyperbola has its pole at {fit[2]:.3f} V, inside the points")
    residual = float(np.sqrt(np.mean((periods - hyperbola(volts, *fit)) ** 2)))
    table_volts = np.asarray(table_volts, dtype=float)
    return table_volts, hyperbola(table_volts, *fit) - path0_ps, fit, residual


def sampler_jitter(frequency, density, gain, current, slope_ps_per_v, period_ps=T_PS):
    """Period jitter in ps rms from the sampler's current noise, and the integration time of one stage.

    S1 and S4 each integrate the mirror current I for t to a fixed charge, so the period falls by 2t/I per
    ampere and the slope of the ring curve gives t = -slope * I / (2 dI/dV). The noise is weighted by the
    two windows, t long and half a period apart, and divided by I.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise BenchError("noise spectrum must rise in frequency and hold no negative density")
    if not (gain > 0 and current > 0 and slope_ps_per_v < 0):
        raise BenchError(f"sampler gain {gain!r}, current {current!r} and curve slope {slope_ps_per_v!r} "
                         "must be positive, positive and negative")
    window_s = -slope_ps_per_v * 1e-12 * current / (2 * gain)
    period_s = period_ps * 1e-12

    fine = np.geomspace(frequency[0], frequency[-1], 200001)
    power = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    weight = (window_s * np.sinc(fine * window_s)) ** 2 * 4 * np.cos(np.pi * fine * period_s / 2) ** 2
    charge = math.sqrt(np.trapezoid(power * weight, fine))
    return charge / current * 1e12, window_s * 1e12


# model

def write_params(path, table_volts, table_ps, rise_ps, fall_ps, threshold_ps, jitter_ps, period_ps=T_PS):
    rise_ps, fall_ps, threshold_ps = (np.asarray(values, dtype=float) for values in (rise_ps, fall_ps, threshold_ps))
    if rise_ps.shape != fall_ps.shape or threshold_ps.size != rise_ps.size - 1:
        raise BenchError(f"{rise_ps.size} codes need {rise_ps.size - 1} thresholds, got {threshold_ps.size}")
    every = np.concatenate([table_ps, rise_ps, fall_ps, threshold_ps, [jitter_ps, period_ps]])
    if not np.all(np.isfinite(every)):
        raise BenchError("a model parameter is not finite")
    lines = ["sigvtm_model_params", f"period_ps {period_ps:.6f}", f"ring {len(table_volts)}"]
    lines += [f"{v:.4f} {p:.4f}" for v, p in zip(table_volts, table_ps)]
    lines.append(f"feedback {rise_ps.size}")
    lines += [f"{n} {rise:.4f} {fall:.4f}" for n, (rise, fall) in enumerate(zip(rise_ps, fall_ps))]
    lines.append(f"thresholds {threshold_ps.size}")
    lines += [f"{n} {value:.4f}" for n, value in enumerate(threshold_ps, 1)]
    lines += [f"jitter_ps {jitter_ps:.6f}", "end"]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    if not shutil.which("iverilog"):
        raise BenchError("iverilog is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, MODEL_SOURCES)],
                          capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:300]}")
    return image


def read_codes(path, count, codes):
    text = pathlib.Path(path).read_text() if pathlib.Path(path).exists() else ""
    lines = text.split()
    if len(lines) != count:
        raise BenchError(f"{path}: {len(lines)} codes, {count} expected")
    try:
        stream = np.array([int(line) for line in lines])
    except ValueError:
        raise BenchError(f"{path}: a line is not a code") from None
    if stream.min() < 0 or stream.max() > codes - 1:
        raise BenchError(f"{path}: a code lies outside 0 to {codes - 1}")
    return stream


def run_model(image, params, folder, name, seed, offset, cycles, codes, amplitude=0.0, frequency=0.0):
    """One model run; returns the code stream and the cycles that the overrange hold took."""
    output = folder / f"{name}.codes"
    output.unlink(missing_ok=True)
    arguments = ["vvp", "-n", str(image), f"+params={params}", f"+seed={seed}", f"+offset={offset:.6f}",
                 f"+amplitude={amplitude:.6f}", f"+frequency={frequency:.6f}", f"+cycles={cycles}",
                 f"+skip={SKIP_CYCLES}", f"+codes={output}"]
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "FATAL" in log or "held_cycles" not in log:
        raise BenchError(f"model run {name} failed: {log.strip()[:300]}")
    return read_codes(output, cycles, codes), int(simlib.measured(log, "held_cycles"))


def model_job(job):
    image, params, folder, name, seed, offset, cycles, codes, amplitude, frequency = job
    return run_model(pathlib.Path(image), params, pathlib.Path(folder), name, seed, offset, cycles, codes,
                     amplitude, frequency)


# bench

def committed_cells(key, text_of, bank):
    """A bank's cells from cells/levels.json, which must still write the committed bank exactly."""
    data = place_levels.load()
    if key not in data:
        raise BenchError(f"cells/levels.json holds no {key}")
    cells = [(int(first), int(span), float(weight)) for first, span, weight in data[key]]
    if text_of(cells) != (ROOT / "cells" / bank).read_text():
        raise BenchError(f"cells/{bank} is not the bank that cells/levels.json places")
    return cells


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt_1v20_27")
    parser.add_argument("--work", default="build/model")
    args = parser.parse_args()
    start = time.time()
    os.nice(10)

    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    if "SIGNOFF_DIR" in os.environ:
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        work = (pathlib.Path(args.work) / corner).resolve()
    work.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else simlib.corners()[corner]["vdd"]
    feedback_cells = committed_cells("feedback_cells", place_levels.fbank_text, "sigvtm_fbank.sp")
    threshold_cells = committed_cells("threshold_cells", place_levels.tbank_text, "sigvtm_tbank.sp")
    codes = len(feedback_cells)
    if len(threshold_cells) != codes - 1:
        raise BenchError(f"{codes} feedback cells need {codes - 1} threshold cells, got {len(threshold_cells)}")

    # lock, then the block runs two at a time, longest first
    vctl, cpu = timed(ring_block.locked_vctl, corner, work / "lock")
    cpu_runs = [cpu]
    jobs = [("feedback", (corner, vdd, vctl, feedback_cells, work)),
            ("thresholds", (corner, vctl, threshold_cells, work))]
    jobs += [("ring", (corner, vdd, vctl, work, float(v))) for v in RING_VOLTS]
    jobs.append(("noise", (corner, vctl, work)))
    results = simlib.parallel(block_job, jobs, workers=JOBS)
    cpu_runs += [cpu for _, cpu in results]
    passes = results[0][0]
    thresholds = results[1][0]
    periods = np.array([result for result, _ in results[2:2 + len(RING_VOLTS)]])
    frequency, density, gain, current = results[-1][0]

    # parameters; a_rise is the pass that ends in RING's rise, so it starts on RING's fall
    a_rise, a_fall = passes[:, 1], passes[:, 0]
    table_volts, table_ps, fit, residual = ring_table(RING_VOLTS, periods, a_rise[0] + a_fall[0])
    slope = -fit[1] / (NOISE_VRAIL - fit[2]) ** 2
    jitter_ps, window_ps = sampler_jitter(frequency, density, gain, current, slope)
    params = work / "model.params"
    write_params(params, table_volts, table_ps, a_rise, a_fall, thresholds, jitter_ps)

    # model runs
    image = compile_model(work)
    amplitude = (HIGH - LOW) / 2 * 10 ** (TONE_DBFS / 20)
    frequency_hz = TONE_BINS / (TONE_CYCLES * simlib.T_CLK)
    model_jobs = [(str(image), str(params), str(work), "tone", SEED, MID, TONE_CYCLES, codes, amplitude, frequency_hz)]
    model_jobs += [(str(image), str(params), str(work), f"dc_{round(v * 1000):04d}", SEED + 1 + index, v, DC_CYCLES,
                    codes, 0.0, 0.0) for index, v in enumerate(DC_INPUTS)]
    runs = simlib.parallel(model_job, model_jobs, workers=JOBS)
    tone, tone_held = runs[0]

    # figures
    print(f"note: schematic block runs at {corner}; the model's period jitter is an estimate from .noise of the "
          "sampler's mirror current alone, since ngspice has no periodic noise analysis")
    print(f"vctl_v = {vctl:.5f}")
    for v, p in zip(RING_VOLTS, periods):
        print(f"ring_path0_{round(v * 1000):04d}_ps = {p:.2f}")
    print(f"ring_fit_rms_ps = {residual:.2f}")
    print(f"path0_passes_ps = {a_rise[0] + a_fall[0]:.2f}")
    print(f"feedback_span_ps = {(a_rise[-1] + a_fall[-1]) - (a_rise[0] + a_fall[0]):.2f}")
    print(f"threshold_span_ps = {thresholds[-1] - thresholds[0]:.2f}")
    print(f"sampler_window_ps = {window_ps:.1f}")
    print(f"jitter_ps = {jitter_ps:.3f}")
    print(f"tone_held_cycles = {tone_held}")
    for v, (stream, held) in zip(DC_INPUTS, runs[1:]):
        print(f"code_{round(v * 1000):04d} = {stream.mean():.4f}")
        if held:
            print(f"held_{round(v * 1000):04d}_cycles = {held}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_minutes = {total / 60:.2f}")
    print(f"longest_run_s = {max(cpu_runs):.1f}")
    print(f"wall_minutes = {(time.time() - start) / 60:.2f}")

    # last, since a stream that never leaves one code has no SNDR and fails the bench
    if tone.min() == tone.max():
        raise BenchError(f"the tone run held code {tone[0]} in every cycle, so the loop does not balance here")
    result = estimate_sndr(tone)
    print(f"tone_min_code = {tone.min()}")
    print(f"tone_max_code = {tone.max()}")
    print(f"sndr_db = {result.sndr_db:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, simlib.SimError, place_levels.PlacementError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")
