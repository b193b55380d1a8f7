#!/usr/bin/env python3
"""Sampler S1 and S4 with the divider: delay against VRAIL, mirror mismatch, wake-up and power-down.

    python3 benches/sampler.py curve [--work build/sampler]
    python3 benches/sampler.py mismatch [--seeds 8]
    python3 benches/sampler.py wake
    python3 benches/sampler.py pdown
"""

import argparse
import pathlib
import sys

import numpy as np
from scipy.optimize import curve_fit

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]
from measure.waves import read_wrdata  # noqa: E402
from ring_block import edges as crossings  # noqa: E402
import simlib  # noqa: E402

LEAVES = ["sigvtm_stage", "sigvtm_ring", "sigvtm_div", "sigvtm_mux"]
CORNERS = ["tt_1v20_27", "ss_1v08_m20", "ff_1v32_105"]
VOLTS = np.round(np.sort(np.concatenate([np.linspace(0.90, 1.50, 11), [0.93, 1.47]])), 4)
FULL_SCALE = (0.96, 1.44)
PERIOD = 2 * simlib.T_CLK
CYCLES = 6
JOBS = 2

# Starver references at the typical locked current, from a tt transient of sigvtm_bias (NB 0.480 V,
# PB 0.495 V). The same currents are used at every corner, which stands in for the lock only as far as
# the starved delays follow their current.
NB_TYP, PB_TYP = 62.3e-6, 98.2e-6
REFERENCES = """
inb vdd nb pwl(0 {nb} {pd_at} {nb} {pd_edge} {nb_after})
xnr nb nb 0 0 sg13_lv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnbc nb pd 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn nb 0 cap_cmim w=36.5u l=36.5u
ipb pb 0 pwl(0 {pb} {pd_at} {pb} {pd_edge} {pb_after})
xpr pb pb vdd vdd sg13_lv_pmos w=9.8u l=1u m=2 as=3.332p ad=3.332p ps=20.28u pd=20.28u
xcp vdd pb cap_cmim w=25.8u l=25.8u
"""


def references(off_at=None):
    """Bias references, switched off at off_at (s) like the bias in power-down."""
    nb, pb = NB_TYP, PB_TYP
    if off_at is None:
        return REFERENCES.format(nb=nb, pb=pb, pd_at=1, pd_edge=2, nb_after=nb, pb_after=pb)
    return REFERENCES.format(nb=nb, pb=pb, pd_at=off_at, pd_edge=off_at + 1e-9, nb_after=0, pb_after=0)


def inverter(name, source, out):
    """The mux's RING driver, which gives the sampler its real input edge: the selected group's tri-state,
    and the drains of the four deselected ones."""
    lines = [f"x{name} {source} vdd 0 {out} vdd 0 mux_tristate"]
    lines += [f"x{name}off{k} vdd 0 vdd {out} vdd 0 mux_tristate" for k in range(4)]
    return "\n".join(lines)


def deck(corner, vrail, seed=None, stop=None, step=10e-12, pd="vpd pd 0 0", run="vrun run 0 {vdd}",
         drive=True, off_at=None, save="v(ring) v(n1) v(n2) v(n3) v(n4) v(n5) v(vdiv) i(vrail) i(vdds) v(xdiv.vsw)"):
    """S1 and S4 driven at twice the clock period, each loaded by its starved stage and the one after.

    RING rises at 1 ns and every period after. N3 is high from 1 ns after each RING fall to 2 ns after the
    next RING rise, so that, as in the ring, S1 integrates while S4 has finished and S4 integrates while S1
    is in reset, and S4's reset comes after S2 has switched.
    """
    half = PERIOD / 2
    rise = 50e-12
    stop = stop or 1e-9 + CYCLES * PERIOD
    if drive:
        inputs = (f"vin ringb 0 pulse({{vdd}} 0 1n {rise} {rise} {half - rise} {PERIOD})\n"
                  f"vin3 n3b 0 pulse(0 {{vdd}} {1e-9 + 2e-9} {rise} {rise} {half - 1e-9 - rise} {PERIOD})")
    else:
        inputs = "vin ringb 0 {vdd}\nvin3 n3b 0 {vdd}"
    return f"""sampler S1 and S4 with the divider, VRAIL {vrail} V
{simlib.header(corner, seed, vrail)}
{simlib.netlist_text(LEAVES, [])}
vdd vdd 0 {{vdd}}
* the sampler and the divider on supplies of their own, for their power
vdds vdds 0 {{vdd}}
vddd vddd 0 {{vdd}}
vrail rsrc 0 {{vrail}}
rrail rsrc vrail 10
{pd}
{run}

* inputs
{inputs}
{inverter("dr", "ringb", "ring")}
{inverter("d3", "n3b", "n3")}
cring ring 0 10f

* the string current is measured between the divider and the diode
xdiv vrail vdivs pd vddd 0 sigvtm_div
vstring vdivs vdiv 0
xsampler ring n1 n3 n4 run vdiv nb vdds 0 sigvtm_sampler
cvdiv vdiv 0 20f

* loads: S2 and S5 with their next stages
xs2 n1 n2 nb pb vdd 0 sigvtm_stage
xs3 n2 n3x nb pb vdd 0 sigvtm_stage
xs5 n4 n5 nb pb vdd 0 sigvtm_stage
xs6 n5 n6 nb pb vdd 0 sigvtm_stage
{references(off_at)}
.option method=gear reltol=1e-3
.tran {step} {stop} 0 {step}
.control
run
wrdata waves.txt {save} i(vstring)
.endc
.end
"""


def delays(start, stop):
    """Delay from each start edge to the first stop edge after it."""
    result = []
    for edge in start:
        later = stop[stop > edge]
        if len(later) == 0:
            raise simlib.SimError("an input edge has no output edge after it")
        result.append(later[0] - edge)
    return np.array(result)


def curve_point(job):
    corner, vrail, folder, seed = job
    folder = pathlib.Path(folder)
    simlib.run_deck(folder, deck(corner, vrail, seed))
    return curve_measure(corner, vrail, folder)


def curve_measure(corner, vrail, folder):
    """Delays (s), VDIV, switch drop and power (W) of one curve run."""
    vdd = simlib.corners()[corner]["vdd"]
    time, values = read_wrdata(folder / "waves.txt", 11, min_rows=100)
    ring, n1, n2, n3, n4, n5, vdiv, i_rail, i_supply, switched, i_string = values.T

    # the first two periods settle VDIV
    start = 1e-9 + 2 * PERIOD
    ring_up = crossings(time, ring, vdd / 2, True)
    n3_up = crossings(time, n3, vdd / 2, True)
    ring_up, n3_up = ring_up[ring_up > start], n3_up[n3_up > start]
    if len(ring_up) < CYCLES - 3 or len(n3_up) < CYCLES - 3:
        raise simlib.SimError(f"{folder}: too few input edges")
    s1 = delays(ring_up, crossings(time, n2, vdd / 2, True))
    own = delays(ring_up, crossings(time, n1, vdd / 2, False))
    n1_down = crossings(time, n1, vdd / 2, False)
    n1_up = crossings(time, n1, vdd / 2, True)
    s2 = np.concatenate([delays(n1_down[n1_down > start], crossings(time, n2, vdd / 2, True)),
                         delays(n1_up[n1_up > start], crossings(time, n2, vdd / 2, False))])
    s4 = delays(n3_up, crossings(time, n5, vdd / 2, True))
    own4 = delays(n3_up, crossings(time, n4, vdd / 2, False))

    # the reset edges pass the sampler unstarved, so they are part of its unlocked delay
    ring_down = crossings(time, ring, vdd / 2, False)
    n3_down = crossings(time, n3, vdd / 2, False)
    reset = delays(ring_down[ring_down > start], crossings(time, n1, vdd / 2, True))
    reset4 = delays(n3_down[n3_down > start], crossings(time, n4, vdd / 2, True))

    # Power over three whole periods. The steered mirror current flows all the time, while the reset charge
    # comes once a ring period, which is one clock period in the ring and two in this bench.
    window = (time >= start) & (time <= start + 3 * PERIOD)
    quiet = (time >= ring_up[0] - 0.3e-9) & (time <= ring_up[0] - 0.1e-9)
    rail_current = -np.trapezoid(i_rail[window], time[window]) / (3 * PERIOD)
    steady = -np.mean(i_supply[quiet])
    cycle_charge = -np.trapezoid(i_supply[window], time[window]) / 3 - steady * PERIOD
    power = vrail * rail_current + vdd * (steady + cycle_charge / simlib.T_CLK)

    string = np.mean(i_string[window])
    switch_volts = np.mean(vrail - 10 * (-i_rail[window]) - switched[window])
    return {"s1": float(np.mean(s1)), "s1_spread": float(np.ptp(s1)), "s2": float(np.mean(s2)),
            "s4": float(np.mean(s4)), "own": float(np.mean(own)), "own4": float(np.mean(own4)),
            "reset": float(np.mean(reset)), "reset4": float(np.mean(reset4)), "vdiv": float(np.mean(vdiv[window])),
            "vdiv_ripple_mv": float(np.ptp(vdiv[window]) * 1e3),
            "switch_pct": float(100 * switch_volts / np.mean(switched[window] - vdiv[window])),
            "string_ua": float(string * 1e6), "power_uw": float(power * 1e6)}


def hyperbola(volts, scale, offset, fixed):
    return scale / (volts - offset) + fixed


def fit(volts, delay_ps):
    guess = (delay_ps[0] * (volts[0] - 0.3) / 2, 0.3, delay_ps[-1] / 2)
    parameters, _ = curve_fit(hyperbola, volts, delay_ps, p0=guess, maxfev=20000)
    return parameters, delay_ps - hyperbola(volts, *parameters)


def run_curve(work):
    jobs = [(corner, float(volts), str(work / "curve" / f"{corner}_v{volts:.3f}"), None)
            for corner in CORNERS for volts in VOLTS]
    points = simlib.parallel(curve_point, jobs, JOBS)
    inside = (VOLTS >= FULL_SCALE[0] - 1e-9) & (VOLTS <= FULL_SCALE[1] + 1e-9)
    scales, owns, shares, fixed_parts, resets = {}, {}, {}, {}, {}
    for corner in CORNERS:
        rows = [point for job, point in zip(jobs, points) if job[0] == corner]
        print(f"# {corner}")
        print("#  VRAIL   S1 ps  N1 ps  reset ps  S4-S1 ps  fit ps  VDIV V  ripple mV  switch %  string uA  power uW")
        s1 = np.array([row["s1"] for row in rows]) * 1e12
        (scale, offset, fixed), residual = fit(VOLTS, s1)
        for volts, row, error in zip(VOLTS, rows, residual):
            print(f"#  {volts:5.3f} {row['s1'] * 1e12:7.1f} {row['own'] * 1e12:6.1f} {row['reset'] * 1e12:9.1f} "
                  f"{(row['s4'] - row['s1']) * 1e12:8.1f} {error:7.2f} {row['vdiv']:7.4f} "
                  f"{row['vdiv_ripple_mv']:9.2f} {row['switch_pct']:9.3f} {row['string_ua']:10.2f} "
                  f"{row['power_uw']:9.1f}")
        span = hyperbola(FULL_SCALE[0], scale, offset, fixed) - hyperbola(FULL_SCALE[1], scale, offset, fixed)
        scales[corner] = scale
        print(f"{corner}.a_ps_v = {scale:.2f}")
        print(f"{corner}.v0_v = {offset:.4f}")
        print(f"{corner}.c_ps = {fixed:.2f}")
        print(f"{corner}.fit_rms_ps = {np.sqrt(np.mean(residual ** 2)):.3f}")
        print(f"{corner}.fit_max_pct_fs = {100 * np.max(np.abs(residual[inside])) / span:.3f}")
        print(f"{corner}.span_fs_ps = {span:.1f}")

        # the sampler's own delay, to N1, without S2
        own = np.array([row["own"] for row in rows]) * 1e12
        (own_scale, own_offset, own_fixed), own_residual = fit(VOLTS, own)
        owns[corner] = (own, (own_scale, own_offset, own_fixed))
        fixed_parts[corner] = own_fixed
        print(f"{corner}.own_a_ps_v = {own_scale:.2f}")
        print(f"{corner}.own_v0_v = {own_offset:.4f}")
        print(f"{corner}.own_c_ps = {own_fixed:.2f}")
        print(f"{corner}.own_fit_rms_ps = {np.sqrt(np.mean(own_residual ** 2)):.3f}")
        print(f"{corner}.own_fit_max_ps = {np.max(np.abs(own_residual)):.3f}")

        # a pass through the sampler: integration on one edge, reset on the other
        reset = np.array([row["reset"] for row in rows]) * 1e12
        resets[corner] = float(np.mean(reset))
        share = own + reset
        shares[corner] = (share, fit(VOLTS, share)[0])
        print(f"{corner}.reset_ps = {np.mean(reset):.2f}")
        print(f"{corner}.s2_ps = {np.mean([row['s2'] for row in rows]) * 1e12:.2f}")
        print(f"{corner}.reset_range_ps = {np.ptp(reset):.2f}")

        s4_minus_s1 = np.array([row["s4"] - row["s1"] for row in rows]) * 1e12
        print(f"{corner}.s4_minus_s1_max_ps = {np.max(np.abs(s4_minus_s1)):.2f}")
        print(f"{corner}.switch_max_pct = {max(row['switch_pct'] for row in np.array(rows)[inside]):.3f}")
        for volts in FULL_SCALE:
            row = rows[list(VOLTS).index(volts)]
            print(f"{corner}.power_uw_{volts:.2f}v = {row['power_uw']:.1f}")
    for corner in CORNERS:
        print(f"{corner}.a_vs_typ_pct = {100 * (scales[corner] / scales['tt_1v20_27'] - 1):.2f}")
        print(f"{corner}.own_c_vs_typ_ps = {fixed_parts[corner] - fixed_parts['tt_1v20_27']:.2f}")
        print(f"{corner}.reset_vs_typ_ps = {resets[corner] - resets['tt_1v20_27']:.2f}")
    equivalent_range(owns, "")
    equivalent_range(shares, "pass.")


def equivalent_range(delays_by_corner, prefix):
    """Typical-equivalent rail of each corner's delay over full scale.

    Each corner's delay is mapped onto the typical fit. A change of A and V0 alone maps full scale onto a
    straight line; its slope is the corner's code gain against typical, and what is left is the bend.
    """
    scale, offset, fixed = delays_by_corner["tt_1v20_27"][1]
    inside = (VOLTS >= FULL_SCALE[0] - 1e-9) & (VOLTS <= FULL_SCALE[1] + 1e-9)
    low, high = [], []
    for corner in CORNERS:
        delay = delays_by_corner[corner][0][inside]
        if np.any(delay <= fixed):
            raise simlib.SimError(f"{corner}: delay below the typical fixed part, no typical equivalent")
        equivalent = offset + scale / (delay - fixed)
        slope, intercept = np.polyfit(VOLTS[inside], equivalent, 1)
        bend = equivalent - (slope * VOLTS[inside] + intercept)
        low.append(equivalent[0])
        high.append(equivalent[-1])
        print(f"{prefix}{corner}.typ_equiv_0v96 = {equivalent[0]:.4f}")
        print(f"{prefix}{corner}.typ_equiv_1v44 = {equivalent[-1]:.4f}")
        print(f"{prefix}{corner}.gain_vs_typ = {slope:.4f}")
        print(f"{prefix}{corner}.bend_pct_fs = "
              f"{100 * np.max(np.abs(bend)) / slope / (FULL_SCALE[1] - FULL_SCALE[0]):.3f}")
    print(f"{prefix}typ_equiv_range_x_fs = {(max(high) - min(low)) / (FULL_SCALE[1] - FULL_SCALE[0]):.3f}")


def mirror_point(job):
    """Mirror current over twice the string current with both stages idle (all of it through xd)."""
    corner, vrail, folder, seed = job
    folder = pathlib.Path(folder)
    simlib.run_deck(folder, deck(corner, vrail, seed, stop=100e-9, drive=False,
                                 save="v(vdiv) i(vdds)"))
    time, values = read_wrdata(folder / "waves.txt", 3, min_rows=20)
    vdiv, i_supply, i_string = values.T
    window = time >= 60e-9
    mirror = -np.trapezoid(i_supply[window], time[window])
    string = np.trapezoid(i_string[window], time[window])
    return mirror / (2 * string)


def run_mismatch(work, seeds, corner="ss_1v08_m20", vrail=1.2):
    jobs = [(corner, vrail, str(work / "mismatch" / f"mirror_{corner}_nominal"), None)]
    jobs += [(corner, vrail, str(work / "mismatch" / f"mirror_{corner}_seed{seed}"), seed)
             for seed in range(1, seeds + 1)]
    ratios = np.array(simlib.parallel(mirror_point, jobs, JOBS))
    delay_jobs = [(corner, vrail, job[2].replace("mirror_", "delay_"), job[3]) for job in jobs]
    points = simlib.parallel(curve_point, delay_jobs, JOBS)
    errors = 100 * (ratios[1:] / ratios[0] - 1)
    s1 = np.array([point["own"] for point in points]) * 1e12
    s4 = np.array([point["own4"] for point in points]) * 1e12
    print("#  seed  mirror error %  S1 to N1 ps  S4 to N4 ps")
    print(f"#  nominal {'':12} {s1[0]:9.2f} {s4[0]:11.2f}")
    for seed, error, one, four in zip(range(1, seeds + 1), errors, s1[1:], s4[1:]):
        print(f"#  {seed:4d} {error:14.3f} {one:12.2f} {four:11.2f}")
    print(f"mismatch.seeds = {seeds}")
    print(f"mismatch.mirror_ratio_nominal = {ratios[0]:.5f}")
    print(f"mismatch.mirror_sigma_pct = {np.std(errors, ddof=1):.3f}")
    print(f"mismatch.mirror_max_pct = {np.max(np.abs(errors)):.3f}")
    print(f"mismatch.s1_delay_sigma_ps = {np.std(s1[1:] - s1[0], ddof=1):.2f}")
    print(f"mismatch.s4_delay_sigma_ps = {np.std(s4[1:] - s4[0], ddof=1):.2f}")
    print(f"mismatch.mean_delay_sigma_ps = {np.std((s1[1:] + s4[1:] - s1[0] - s4[0]) / 2, ddof=1):.2f}")


def run_wake(work, corner="tt_1v20_27", vrail=0.96):
    """S1 delay cycle by cycle after power-down falls at 20 ns, against its value 400 ns later."""
    folder = work / "wake" / f"{corner}_v{vrail:.3f}"
    stop = 1e-9 + 62 * PERIOD
    pd = "vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)"
    simlib.run_deck(folder, deck(corner, vrail, stop=stop, pd=pd, save="v(ring) v(n1) v(vdiv)"))
    vdd = simlib.corners()[corner]["vdd"]
    time, values = read_wrdata(folder / "waves.txt", 4, min_rows=100)
    ring, n1, vdiv, _ = values.T
    rises = crossings(time, ring, vdd / 2, True)
    own = delays(rises, crossings(time, n1, vdd / 2, False))
    final = np.mean(own[-5:])
    error = 100 * (own / final - 1)
    print("#  RING edge ns  S1 to N1 ps  error %")
    for edge, delay, err in zip(rises, own, error):
        print(f"#  {edge * 1e9:8.1f} {delay * 1e12:12.2f} {err:8.3f}")
    outside = np.where(np.abs(error) > 0.1)[0]
    settled = rises[outside[-1] + 1] if len(outside) else rises[0]
    print(f"wake.{corner}.settle_0p1pct_ns = {(settled - 20e-9) * 1e9:.1f}")
    print(f"wake.{corner}.error_at_250ns_pct = {np.interp(270e-9, rises, error):.3f}")


def run_pdown(work, corner="ff_1v32_105", vrail=1.44):
    """Currents after power-down rises at 50 ns: RUN, RING and N3 low, bias references off.

    The sampler sits on VDD here; in the macro it is behind the power gate on VDDC.
    """
    folder = work / "pdown" / f"{corner}_v{vrail:.3f}"
    pd = "vpd pd 0 pwl(0 0 50n 0 50.1n {vdd})"
    run = "vrun run 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)"
    simlib.run_deck(folder, deck(corner, vrail, stop=2e-6, step=1e-9, pd=pd, run=run, drive=False,
                                 off_at=50e-9, save="i(vrail) i(vddd) i(vdds) v(xdiv.gate)"))
    time, values = read_wrdata(folder / "waves.txt", 5, min_rows=100)
    i_rail, i_divider, i_sampler, gate = -values[:, 0], -values[:, 1], -values[:, 2], values[:, 3]
    window = time >= 1.5e-6

    def mean(current):
        return np.trapezoid(current[window], time[window]) / np.ptp(time[window])

    above = np.where(i_rail + i_divider + i_sampler > 1e-6)[0]
    off = time[above[-1]] if len(above) else 0.0
    print(f"pdown.{corner}.vrail_na = {mean(i_rail) * 1e9:.2f}")
    print(f"pdown.{corner}.divider_vdd_na = {mean(i_divider) * 1e9:.2f}")
    print(f"pdown.{corner}.divider_na = {(mean(i_rail) + mean(i_divider)) * 1e9:.2f}")
    print(f"pdown.{corner}.sampler_vdd_na = {mean(i_sampler) * 1e9:.2f}")
    print(f"pdown.{corner}.under_1ua_after_ns = {(off - 50e-9) * 1e9:.1f}")
    print(f"pdown.{corner}.gate_v = {np.mean(gate[window]):.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("what", choices=["curve", "mismatch", "wake", "pdown"])
    parser.add_argument("--work", type=pathlib.Path, default=HERE.parent / "build" / "sampler")
    parser.add_argument("--seeds", type=int, default=8)
    arguments = parser.parse_args()
    try:
        if arguments.what == "curve":
            run_curve(arguments.work)
        elif arguments.what == "mismatch":
            run_mismatch(arguments.work, arguments.seeds)
        elif arguments.what == "wake":
            run_wake(arguments.work)
        else:
            run_pdown(arguments.work)
    except (simlib.SimError, RuntimeError, OSError, ValueError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
