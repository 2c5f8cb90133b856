#!/usr/bin/env python3
"""Divider chain from a tank-like source: division, path delay, clk_out and power."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as waves  # noqa: E402
import spice  # noqa: E402

F_IN = 8e9
F_SLOW = 7.2e9
F_FAST = 8.8e9
TANK_CM = 0.55
TANK_PEAK = 0.35
SOURCE_OHMS = 50
F_REF = 250e6
RELEASE = 5e-9
REF_DELAY = 2.3e-9  # keeps the reference edges clear of both releases
SETTLED = 12e-9
VCO_BAND = 3
VCO_VCTRL = 0.73
VCO_RELEASE = 8e-9
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

SUPPLIES = ["cml", "conv", "tspc", "buf"]
NODES = ["tank_p", "tank_n", "div4_p", "div4_n", "div2_p", "div2_n", "clk_out", "clk2g",
         "fb_a", "fb_b", "fb", "fbq", "ref_out", "clk"]
PROBES = [f"{instance}.{node}" for instance in ("xout", "xconv") for node in ("o", "d", "e", "f")]
COLUMNS = NODES + PROBES + [f"i_{name}" for name in SUPPLIES] + ["i_ref8", "i_ref4"]


def tank(f_in):
    if f_in is not None:
        return f"""
* TANK
vtank_p src_p 0 sin({TANK_CM} {TANK_PEAK} {f_in} 0 0 0)
vtank_n src_n 0 sin({TANK_CM} {TANK_PEAK} {f_in} 0 0 180)
rtank_p src_p tank_p {SOURCE_OHMS}
rtank_n src_n tank_n {SOURCE_OHMS}
rvco vdd_bias ib_vco 2k
"""
    bits = [f"{{vdd}}" if (VCO_BAND >> bit) & 1 else "0" for bit in range(3)]
    return f"""
* OSCILLATOR
vdd_vco vdd_vco 0 {{vdd}}
vctrl vctrl 0 {VCO_VCTRL}
vband0 band0 0 {bits[0]}
vband1 band1 0 {bits[1]}
vband2 band2 0 {bits[2]}
xcore tank_p tank_n coil_ct vctrl band0 band1 band2 0 ib_vco vdd_vco 0 vco_core
xcoil tank_p tank_n coil_ct 0 coil
.ic v(tank_p)=0.65 v(tank_n)=0.45
"""


# The PFD on fb and ref_out, with the top level's wires on its outputs, for the loop's timing.
PFD_LOAD = """* PFD AS THE LOAD OF FB
xpfd ref_out fb up up_b dn dn_b up_s dn_s vdd_tspc 0 pfd
cwup up 0 3f
cwupb up_b 0 3f
cwdn dn 0 3f
cwdnb dn_b 0 3f
cwups up_s 0 4f
cwdns dn_s 0 4f
"""


def chain_deck(f_in, stop, release, pfd_load=False):
    """The chain from the tank source at F_IN, or from the oscillator when F_IN is None. With
    PFD_LOAD the PFD loads fb and ref_out as in the top level, for the loop's timing."""
    period = 1 / F_REF
    saved = " ".join([f"v({node})" for node in NODES + PROBES] +
                     [f"i(vdd_{name})" for name in SUPPLIES] + ["i(vref8)", "i(vref4)"])
    return f"""
* SUPPLIES
vdd_cml vdd_cml 0 {{vdd}}
vdd_conv vdd_conv 0 {{vdd}}
vdd_tspc vdd_tspc 0 {{vdd}}
vdd_buf vdd_buf 0 {{vdd}}
vdd_bias vdd_bias 0 {{vdd}}
{tank(f_in)}
* BIAS
* The unused outputs are parked on resistors inside their compliance.
xbias ib_vco ib_div8 ib_div4 ib_cp vmid vdd_bias 0 bias
rcp ib_cp 0 5k
vref8 ib_div8 ibias8 0
vref4 ib_div4 ibias4 0

* CHAIN
xdiv8 tank_p tank_n div4_p div4_n ibias8 vdd_cml 0 cml_divider
xdiv4 div4_p div4_n div2_p div2_n ibias4 vdd_cml 0 cml_divider
xout div4_p div4_n clk_out vdd_conv 0 cml_to_cmos
xconv div2_p div2_n clk2g vdd_conv 0 cml_to_cmos
xfb1 clk2g rst fb_a vdd_tspc 0 tspc_divider
xfb2 fb_a rst fb_b vdd_tspc 0 tspc_divider
xfb3 fb_b rst fb vdd_tspc 0 tspc_divider
xfbq1 fb rst fbq_a vdd_tspc 0 tspc_divider
xfbq2 fbq_a rst fbq vdd_tspc 0 tspc_divider
xlogic ref_out rst clk vdd_tspc 0 tspc_divider

* LOADS
xclkbuf clk_buf clk_out vdd_buf 0 sg13g2_buf_16
xwclk clk_out 0 cparasitic c=100f
xwdiv4p div4_p 0 cparasitic c=6f
xwdiv4n div4_n 0 cparasitic c=6f
xwclk2g clk2g 0 cparasitic c=3f
xwfb fb 0 cparasitic c=4f
xwref ref_out 0 cparasitic c=8f
{PFD_LOAD if pfd_load else ""}
* REFERENCE AND RESET
vref ref_out 0 pulse(0 {{vdd}} {REF_DELAY} 50p 50p {period / 2 - 50e-12} {period})
vrst rst 0 pwl(0 {{vdd}} {release} {{vdd}} {release + 30e-12} 0)

.control
set num_threads=1
option method=trap
tran 2.5p {stop} 0 2.5p
wrdata chain.dat {saved}
.endc
"""


def run_chain(corner, f_in, name, pfd_load=False):
    """Simulate the chain at F_IN, or from the oscillator when F_IN is None, for its waveforms."""
    release = RELEASE if f_in is not None else VCO_RELEASE
    stop = release + 7 * 32 / (f_in or F_IN) + 1e-9
    run = spice.run(corner, name, chain_deck(f_in, stop, release, pfd_load), includes=[STDCELLS])
    table = run.table("chain.dat", COLUMNS)
    if table["time"][-1] < stop * 0.999:
        raise spice.SimulationError(f"{name}: transient stopped at {table['time'][-1]:.3g} s")
    return table


def edges(table, node, vdd, after=RELEASE):
    found = waves.crossings(table["time"], table[node], vdd / 2, "rise")
    return found[found > after]


def exact_division(output_edges, input_edges, ratio, count):
    """True when COUNT or more output periods each hold exactly RATIO input rising edges.

    Each stage is counted against its own input, where its delay is small against the input
    period, so the count stays exact while the oscillator drifts."""
    if output_edges.size < count + 1:
        return False
    held = np.diff(np.searchsorted(input_edges, output_edges))
    return bool(np.all(held == ratio))


def tank_edges(table):
    return waves.crossings(table["time"], table["tank_p"] - table["tank_n"], 0.0, "rise")


def zero_edges(table, positive, negative, after=RELEASE):
    found = waves.crossings(table["time"], table[positive] - table[negative], 0.0, "rise")
    return found[found > after]


def divides(table, vdd, release=RELEASE):
    """fb at exactly a 32nd of the tank and fbq at exactly a quarter of fb.

    Only output edges after the release are counted, against every input edge, so an output
    edge caused just before the release is not charged to the next period."""
    found = {"tank": tank_edges(table),
             "div4": zero_edges(table, "div4_p", "div4_n", 0.0),
             "div2": zero_edges(table, "div2_p", "div2_n", 0.0)}
    found.update({node: edges(table, node, vdd, 0.0)
                  for node in ("clk2g", "fb_a", "fb_b", "fb", "fbq")})
    stages = [("div4", "tank", 2, 6), ("div2", "div4", 2, 6), ("clk2g", "div2", 1, 6),
              ("fb_a", "clk2g", 2, 6), ("fb_b", "fb_a", 2, 6), ("fb", "fb_b", 2, 6),
              ("fbq", "fb", 4, 1)]
    return all(exact_division(found[output][found[output] > release], found[source], ratio, count)
               for output, source, ratio, count in stages)


def clock_divides(table, vdd):
    """clk_out at exactly half the tank frequency over the settled end of the run."""
    after = table["time"][-1] - SETTLED
    div4 = zero_edges(table, "div4_p", "div4_n", 0.0)
    return exact_division(edges(table, "clk_out", vdd, after), div4, 1, 20) and \
        exact_division(div4[div4 > after], tank_edges(table), 2, 20)


def cause(output_edges, input_edges):
    """Each output edge traced to the latest input edge before it; the delay must be steady."""
    slot = np.searchsorted(input_edges, output_edges) - 1
    keep = slot >= 0
    delays = output_edges[keep] - input_edges[slot[keep]]
    spacing = np.median(np.diff(input_edges))
    if delays.size == 0 or np.ptp(delays) > 5e-12 or delays.max() >= spacing:
        raise spice.SimulationError(f"a stage delay is not steady or not inside one input period "
                                    f"({delays.size} edges)")
    return input_edges[slot[keep]], delays.mean()


def traced_delay(table, vdd, output):
    """Delay from the 8 GHz rising zero crossing that causes each rising edge of OUTPUT.

    Each stage is traced through the edge that drives it, and every stage on the path is fast
    against its own input period. The converter takes longer than a 4 GHz period at slow, so it
    is traced through its inner nodes (o follows in_p, then four inverters)."""
    time = table["time"]

    def zero(positive, negative, edge):
        return waves.crossings(time, table[positive] - table[negative], 0.0, edge)

    def logic(node, edge, level=vdd / 2):
        return waves.crossings(time, table[node], level, edge)

    def converter(instance):
        swing = table[f"{instance}.o"][time > RELEASE]
        middle = 0.5 * (swing.min() + swing.max())
        return [logic(f"{instance}.f", "fall"), logic(f"{instance}.e", "rise"),
                logic(f"{instance}.d", "fall"), logic(f"{instance}.o", "rise", middle)]

    if output == "fb":
        sources = [logic("fb_b", "rise"), logic("fb_a", "rise"), logic("clk2g", "rise")]
        sources += converter("xconv") + [zero("div2_p", "div2_n", "rise")]
    else:
        sources = converter("xout")
    sources += [zero("div4_p", "div4_n", "rise"), tank_edges(table)]
    current = edges(table, output, vdd, time[-1] - SETTLED)
    total = 0.0
    for source in sources:
        current, delay = cause(current, source)
        total += delay
    return total


def power(table, vdd):
    time = table["time"]
    window = time > RELEASE + 2e-9
    mean = {}
    for name in SUPPLIES + ["ref8", "ref4"]:
        current = -table[f"i_{name}"][window]
        mean[name] = np.trapezoid(current, time[window]) / (time[window][-1] - time[window][0])
    mean["cml"] += abs(mean["ref8"]) + abs(mean["ref4"])
    return {name: mean[name] * vdd * 1e3 for name in SUPPLIES}


def chain_delay_ps(corner):
    """Path delay from the tank to fb, for the loop bench."""
    table = run_chain(corner, F_IN, "chain_8g0")
    return traced_delay(table, corner.vdd, "fb") * 1e12


def loop_timing(corner):
    """Tank-to-fb and tank-to-fbq delays and the 10-90 % rise time of fb, for the loop's
    behavioural divider. fb carries the PFD's input as in the top level (review R31: the first
    fit had only the wire, and fb then came later in the transistor loop than in the fit)."""
    table = run_chain(corner, F_IN, "chain_loop", pfd_load=True)
    vdd = corner.vdd
    to_fb = traced_delay(table, vdd, "fb")
    after = table["time"][-1] - SETTLED
    fb = edges(table, "fb", vdd, 0.0)
    _, fb_to_fbq = cause(edges(table, "fbq", vdd, RELEASE + 1e-9), fb)
    time, level = table["time"], table["fb"]
    rises = [waves.crossings(time, level, share * vdd, "rise") for share in (0.1, 0.9)]
    late = rises[1][rises[1] > after]
    early = np.array([rises[0][rises[0] < edge][-1] for edge in late])
    return {"fb_s": to_fb, "fbq_s": to_fb + fb_to_fbq, "fb_rise_s": float(np.mean(late - early))}


def input_capacitance_ff(corner):
    """Capacitance at in_p of the 8 GHz divider at the tank common mode, in_n held, at 8 GHz."""
    body = f"""
vdd vdd 0 {{vdd}}
vin_p in_p 0 dc {TANK_CM} ac 1
vin_n in_n 0 dc {TANK_CM}
iref vdd ibias 50u
xdiv in_p in_n out_p out_n ibias vdd 0 cml_divider
.control
set num_threads=1
ac lin 1 {F_IN} {F_IN}
let cin = -imag(i(vin_p)) / (2 * pi * {F_IN})
echo "input_cap = $&cin"
.endc
"""
    run = spice.run(corner, "input_cap", body)
    return run.figure("input_cap") * 1e15


def measure(corner):
    vdd = corner.vdd
    nominal = run_chain(corner, F_IN, "chain_8g0")
    figures = {
        "chain_delay_ps": traced_delay(nominal, vdd, "fb") * 1e12,
        "clkout_delay_ps": traced_delay(nominal, vdd, "clk_out") * 1e12,
        "divides": float(divides(nominal, vdd)),
    }
    clk = edges(nominal, "clk", vdd)
    figures["divides_ref"] = float(exact_division(clk, edges(nominal, "ref_out", vdd, 0), 2, 3))
    rise = edges(nominal, "clk_out", vdd, nominal["time"][-1] - SETTLED)
    fall = waves.crossings(nominal["time"], nominal["clk_out"], vdd / 2, "fall")
    fall = fall[fall > rise[0]]
    count = min(rise.size - 1, fall.size)
    if count < 10:
        raise spice.SimulationError("clk_out does not toggle")
    figures["clkout_duty_pct"] = 100 * np.mean(fall[:count] - rise[:count]) * F_IN / 2
    figures["clkout_divides"] = float(clock_divides(nominal, vdd))
    window = nominal["time"] > RELEASE
    figures["div4_swing_mv"] = 1e3 * np.max(np.abs(nominal["div4_p"] - nominal["div4_n"])[window])
    shares = power(nominal, vdd)
    figures["power_mw"] = sum(shares.values())
    figures.update({f"{name}_mw": value for name, value in shares.items()})
    for label, f_in in (("7g2", F_SLOW), ("8g8", F_FAST)):
        table = run_chain(corner, f_in, f"chain_{label}")
        figures[f"divides_{label}"] = float(divides(table, vdd))
        figures[f"clkout_divides_{label}"] = float(clock_divides(table, vdd))
    figures["input_cap_ff"] = input_capacitance_ff(corner)

    oscillator = run_chain(corner, None, "chain_vco")
    settled = oscillator["time"] > oscillator["time"][-1] - SETTLED
    f_vco = waves.frequency(oscillator["time"][settled],
                              (oscillator["tank_p"] - oscillator["tank_n"])[settled], 0.0)
    figures["vco_ghz"] = f_vco / 1e9
    figures["divides_vco"] = float(divides(oscillator, vdd, VCO_RELEASE))
    figures["chain_delay_vco_ps"] = traced_delay(oscillator, vdd, "fb") * 1e12
    return figures


if __name__ == "__main__":
    spice.main(measure)
