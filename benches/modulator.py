"""The whole modulator on transistors in a testbench: decks, runs and the code stream read back from the pins."""

import pathlib

import numpy as np

from measure.codes import words_to_codes
from measure.waves import read_wrdata, sample_levels
import simlib

T_NS = simlib.T_CLK * 1e9
TMAX_PS = 20

# CLK from a 50-ohm source through two kit inverters on the bench supply vddb, first rising edge at 2 ns
CLOCK = f"""vclk csrc 0 pulse(0 {{vdd}} 1.5n 50p 50p {T_NS / 2 - 0.05:.5f}n {T_NS:.5f}n)
rclk csrc c0 50
xc1n c1 c0 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xc1p c1 c0 vddb vddb sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xc2n clk c1 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xc2p clk c1 vddb vddb sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u"""

# pins sampled every cycle, in the order written by the deck
PINS = [f"q{k}" for k in range(24)] + ["ovr", "ovrhi"]


def testbench(vrail_source, pd_source, stop_ns, corner, seed=None, tmax_ps=TMAX_PS, extra=""):
    """Deck of the macro with its real drivers and loads.

    CLK comes from a 50-ohm source with 50 ps edges through a kit-device buffer, VRAIL through 10 ohm, and
    every output pin drives one inverter input, as the digital block's capture flop would. The clock's
    first rising edge is at 2 ns.
    """
    pins = " ".join(f"q{k}" for k in range(24))
    loads = "\n".join(f"xl{name}n l{name} {name} 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u\n"
                      f"xl{name}p l{name} {name} vddb vddb sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u"
                      for name in PINS)
    return f"""sigvtm modulator
{simlib.header(corner, seed)}
{simlib.netlist_text()}
* supplies: board decoupling and package resistance
vsup vsup 0 {{vdd}}
rsup vsup vdd 0.5
cbrd vdd 0 10p
* the clock driver and the pin loads have their own supply, so the macro's power is read alone
vbench vddb 0 {{vdd}}
vrailsrc rsrc 0 {vrail_source}
rrail rsrc vrail 10
vpd pdsrc 0 {pd_source}
rpd pdsrc pd 1k

* reference clock: 50-ohm source, then two kit inverters
{CLOCK}
xdut vdd 0 vrail clk pd {pins} ovr ovrhi sigvtm
{loads}
{extra}
* Only the written vectors are kept, which cuts the run time by a fifth.
.save v(clk) {" ".join(f"v({name})" for name in PINS)} i(vsup) i(vrailsrc)
.option method=gear reltol=1e-3
.tran 20p {stop_ns}n 0 {tmax_ps}p
.control
run
wrdata pins.txt v(clk) {" ".join(f"v({name})" for name in PINS)} i(vsup) i(vrailsrc)
.endc
.end
"""


def read_codes(folder, vdd, start_ns, cycles):
    """Codes captured on CLK's rising edge for `cycles` cycles from start_ns, and the run's waveforms.

    Q changes 1.6 to 2.1 ns after CLK rises at typical, across CLK's falling edge, so the word is taken at
    the next rising edge. A pin that is not at a clean level at its capture instant raises, as the capture
    flop would be metastable.
    """
    time, values = read_wrdata(pathlib.Path(folder) / "pins.txt", len(PINS) + 3, min_rows=100)
    clk = values[:, 0]
    above = clk >= vdd / 2
    index = np.where(~above[:-1] & above[1:])[0]
    rises = time[index] + (vdd / 2 - clk[index]) / (clk[index + 1] - clk[index]) * (time[index + 1] - time[index])
    rises = rises[rises >= start_ns * 1e-9][:cycles]
    if len(rises) < cycles:
        raise simlib.SimError(f"{folder}: only {len(rises)} of {cycles} cycles were simulated")
    levels = sample_levels(time, values[:, 1:1 + len(PINS)], vdd, rises)
    codes = words_to_codes(levels[:, :24], levels[:, 24], levels[:, 25])
    return codes, time, values


def supply_power(time, values, vdd, vrail, start_s, stop_s):
    """Mean power from the macro supply and the rail over a window, in watts."""
    window = (time >= start_s) & (time <= stop_s)
    supply = -np.trapezoid(values[window, -2], time[window]) / (time[window][-1] - time[window][0])
    rail = -np.trapezoid(values[window, -1], time[window]) / (time[window][-1] - time[window][0])
    return supply * vdd + rail * vrail, supply, rail
