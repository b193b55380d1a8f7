"""Free-running ring block with a fixed feedback code: bias, divider, ring, feedback bank and mux on transistors."""

import re

import numpy as np

from measure.waves import read_wrdata
import simlib

RING_LEAVES = ["sigvtm_stage", "sigvtm_pi", "sigvtm_ring", "sigvtm_mux", "sigvtm_div", "sigvtm_bias"]
LOCK_LEAVES = ["sigvtm_stage", "sigvtm_bias", "sigvtm_lock"]

# lock run: PD falls at 2 ns, CLKG starts at 4 ns, VCTL is read over the last cycles
LOCK_STOP_NS = 140
LOCK_WINDOW_CYCLES = 8


def bias(vctl):
    """Bias with VCTL held at the lock's value, so block runs start locked and carry no lock ripple."""
    return f"xbias vdd 0 pd vctl nb pb sigvtm_bias\nvctl vctl 0 {vctl:.6f}"


def lock_deck(corner):
    """Bias and period lock alone, woken from PD, with the ring's and banks' starvers on NB."""
    t_ns = simlib.T_CLK * 1e9
    return f"""period lock, locked VCTL
{simlib.header(corner)}
{simlib.netlist_text(LOCK_LEAVES, [])}
vdd vdd 0 {{vdd}}
vpd pd 0 pwl(0 {{vdd}} 2n {{vdd}} 2.1n 0)
vclkg clkg 0 pulse(0 {{vdd}} 4n 50p 50p {t_ns / 2 - 0.05:.5f}n {t_ns:.5f}n)
xbias vdd 0 pd vctl nb pb sigvtm_bias
xlock vdd 0 pd clkg vctl sigvtm_lock
xstarve dn nb 0 0 sg13_lv_nmos w=8u l=1u m=42 as=2.72p ad=2.72p ps=16.68u pd=16.68u
vstarve dn 0 0.6
cnb nb 0 50f
.option method=gear reltol=1e-3
.tran 20p {LOCK_STOP_NS}n 0 20p
.control
run
let window = time ge {LOCK_STOP_NS - LOCK_WINDOW_CYCLES * t_ns:.4f}n
let vctl_locked = mean(v(vctl) * window) / mean(window)
print vctl_locked
let vctl_span = 1000 * (vecmax(v(vctl) * window) - vecmin(v(vctl) * window + 9 * (1 - window)))
print vctl_span
.endc
.end
"""


def locked_vctl(corner, folder):
    """VCTL of the settled lock at a corner, in volts."""
    log = simlib.run_deck(folder, lock_deck(corner))
    return simlib.measured(log, "vctl_locked")

def wire_loads(net, node):
    """The top level's estimated wire loads on one kind of net (A0, A1, ... or D1, D2, ...), onto this deck's nodes.

    5 fF on each A moved the feedback sums by 70 to 92 ps, and unevenly, so every run that holds a bank carries them.
    """
    found = re.findall(rf"^cw_\w+ {net}(\d+) VSS (\S+)", (simlib.CELLS / "sigvtm.sp").read_text(), re.M)
    if not found:
        raise simlib.SimError(f"sigvtm.sp has no wire loads on {net}")
    return "\n".join(f"cw{node}{index} {node}{index} 0 {value}" for index, value in found)


# the comparators' 24 clock inputs and the wire on RCK, and the wire on RING
LOADS = """
crck rck 0 150f
cring ring 0 10f
"""


def deck(corner, vrail, code, vctl, stop_ns=160, tmax_ps=50, seed=None, bank=None):
    """Deck of the ring running with path `code` selected and VCTL held; writes RING's waveform to ring.txt.

    bank is the text of a feedback bank to run instead of the committed one.
    """
    select = []
    for path in range(25):
        on = "vdd" if path == code else "0"
        off = "0" if path == code else "vdd"
        select.append(f"vs{path} s{path} 0 {{{on}}}")
        select.append(f"vsb{path} sb{path} 0 {{{off}}}")
    phases = " ".join(f"a{path}" for path in range(25))
    sels = " ".join(f"s{path}" for path in range(25))
    selbs = " ".join(f"sb{path}" for path in range(25))
    return f"""ring block, path {code}, VRAIL {vrail} V
{simlib.header(corner, seed, vrail)}
{simlib.netlist_text(RING_LEAVES, [] if bank else ["sigvtm_fbank"])}
{bank or ""}
vdd vdd 0 {{vdd}}
* rail through 10 ohm of package and board
vrail rsrc 0 {{vrail}}
rrail rsrc vrail 10
vpd pd 0 0
vrun run 0 pwl(0 0 1n 0 1.05n {{vdd}})
{bias(vctl)}
xdiv vrail vdiv pd vdd 0 sigvtm_div
xring ring run vdiv nb pb b0 b2 b4 b6 b8 b10 rck vdd 0 sigvtm_ring
xbank b0 b2 b4 b6 b8 b10 {phases} nb pb vdd 0 sigvtm_fbank
xmux {phases} {sels} {selbs} ring vdd 0 sigvtm_mux
{chr(10).join(select)}
{LOADS}
{wire_loads("A", "a")}
.option method=gear reltol=1e-3
.tran 20p {stop_ns}n 0 {tmax_ps}p
.control
run
wrdata ring.txt v(ring)
.endc
.end
"""


def edges(time, wave, level, rising=True):
    """Interpolated crossing times of a level."""
    above = wave >= level
    index = np.where((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (time[index + 1] - time[index])


def period(folder, vdd, settle_ns=80):
    """Mean RING period after settle_ns, and the mean high time, in seconds."""
    time, values = read_wrdata(folder / "ring.txt", 1, min_rows=100)
    wave = values[:, 0]
    rises = edges(time, wave, vdd / 2, True)
    falls = edges(time, wave, vdd / 2, False)
    rises = rises[rises > settle_ns * 1e-9]
    if len(rises) < 4:
        raise simlib.SimError(f"{folder}: the ring ran only {len(rises)} periods after {settle_ns} ns")
    mean = (rises[-1] - rises[0]) / (len(rises) - 1)
    high = [falls[falls > rise][0] - rise for rise in rises[:-1] if (falls > rise).any()]
    return mean, float(np.mean(high))
