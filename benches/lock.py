#!/usr/bin/env python3
"""Lock of the canlock loop in two runs: a settling run with the behavioural oscillator and
dividers, then ten reference cycles of the whole transistor loop started in lock."""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import pfd  # noqa: E402
import presets  # noqa: E402
import pulse  # noqa: E402
import spice  # noqa: E402

FREF = 250e6
CYCLE = 1 / FREF
F_OSC = 8e9
F_OUT = 4e9
EDGE = 30e-12
MODEL = "model/oscillator.va"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# SETTLING RUN SCHEDULE
# Stops fall 0.7 ns before a reference edge, where every block is quiet.
QUIET = 0.7e-9
SEGMENT = 12            # cycles at one delay code while the trim walks
READ = 6                # cycles of lead averaged at the end of a segment
WALK = 6                # most codes the walk may take
HOLD = 32               # cycles with the pump held while the phase error dies out
CHECK = 100e-9          # span over which the drift is judged
# After the pump is enabled the static error moves in two parts: a fast part, most of it the kick
# of the pump's enable, which the start is lowered by, then the slow mode of the type-I loop that
# the pump and the injection form. Its time constant is the filter's capacitance over the detector
# gain times the injection's phase per volt, so the filter sized for the detector's gain (73 pF and
# 3.9 pF) settles about three times slower than one sized for Icp: a development run at typical
# moved 0.198, 0.089, 0.066 and 0.036 ps and passed at the fourth span.
CHECKS = 6              # most spans before the run gives up
# After the enable the pump's net charge at a held offset keeps falling for about 150 ns (by
# 0.13 fC at typical and 0.25 fC at slow), so a read after 12 cycles put the settled loop's
# charge off by two to six balance codes; the balance run reads it after 40.
BALANCE_SPAN = 40       # cycles the pump runs in the balance run
# With the pump enabled at once, the trim's current and the oscillator's start moved the balance
# point by several ps over the first ten cycles; the trim run holds the pump for its walk.
BALANCE_HOLD = 8        # cycles with the pump held before a balance point is read
KICK_CYCLES = 4         # cycles from the pump's enable over which its kick is read
DRIFT = 0.05e-12        # largest drift of the static error over CHECK
PHASE_ERROR = 20e-12    # the oscillator starts this late in the settling run
RELEASE = 2e-9          # logic divider leaves reset
SETTLE_RSHUNT = "1e12"   # leak from every node in the settling runs (settling_circuit)
MOVE_RELEASE = 1e-9     # a hold that moves its nodes after the operating point lets go here
# With no transistor tank the run could take larger steps, but the injection path's edges then
# come late: at typical the oscillator settled 2.8 ps off with a 1 ns limit and 0.5 ps off with
# 5 ps, against a run at 2.5 ps. 5 ps keeps the trim's decision within a fifth of a code step.
STEP_LIMIT = 5e-12
SETTLE_STEP = "5p"

# TRANSISTOR RUN SCHEDULE
T_RELEASE = 4e-9        # dividers leave reset
T_ALIGN = 10e-9         # reference phase set against the running tank and fb
T_RAMP = 3e-9           # the reference never runs backward while it moves at most 2 ns
T_START = 14e-9         # pump and injection on
T_FREE = 6e-9           # the filter nodes are let go this long before T_START
T_CYCLES = 10
T_LAST = 5
# The reference arrives this much early of the settled relation, so fb is late at the PFD. The
# PFD, whose state holds the reference edges seen before fb starts, then pairs each fb edge with
# the reference edge before it; with fb early it would pair it with the one after.
PHASE_STEP = 5e-12
MOVE_MIN = 0.5e-12      # a first move smaller than this shows no step to correct

SETTLE_SAVED = ["v(ref_out)", "v(fb)", "v(fbq)", "v(inj)", "v(phase)", "v(vctrl)",
                "v(xfilter.zero)", "v(lead)", "v(cp_en)"]
SETTLE_COLUMNS = ["ref_out", "fb", "fbq", "inj", "phase", "vctrl", "zero", "lead", "cp_en"]
LOOP_SAVED = ["v(xdut.ref_out)", "v(xdut.fb)", "v(fbq)", "v(xdut.inj)", "v(xdut.tank_p)",
              "v(xdut.tank_n)", "v(clk_out)", "v(vctrl)", "v(xdut.xfilter.zero)", "v(lead)",
              "i(vdd)"]
LOOP_COLUMNS = ["ref_out", "fb", "fbq", "inj", "tank_p", "tank_n", "clk_out", "vctrl", "zero",
                "lead", "idd"]


# SOURCES

def level_source(name, node, vdd, level):
    """A control level from the logic, through 2 kohm, which nutmeg can alter."""
    return f"V{name} {node}_drive 0 dc {level * vdd}\nR{name} {node}_drive {node} 2k\n"


def step_source(name, node, vdd, steps):
    """A control level that follows STEPS, (time, level) pairs, with real edges through 2 kohm."""
    state = steps[0][1]
    points = ["0", f"{state * vdd}"]
    for time, value in steps[1:]:
        if value != state:
            points += [f"{time:.6e}", f"{state * vdd}", f"{time + EDGE:.6e}", f"{value * vdd}"]
            state = value
    return f"V{name} {node}_drive 0 pwl({' '.join(points)})\nR{name} {node}_drive {node} 2k\n"


def code_lines(prefix, bits, vdd):
    lines = []
    for bit, level in enumerate(bits):
        lines.append(f"V{prefix}{bit} {prefix}{bit}_drive 0 dc {vdd * level}")
        lines.append(f"R{prefix}{bit} {prefix}{bit}_drive {prefix}{bit} 2k")
    return "\n".join(lines) + "\n"


def alter_code(prefix, count, variable, vdd):
    """Nutmeg that sets code sources from the integer vector VARIABLE (clamped to its range)."""
    lines = [f"if {variable} lt 0", f"let {variable} = 0", "end",
             f"if {variable} gt {2 ** count - 1}", f"let {variable} = {2 ** count - 1}", "end",
             f"let rest = {variable}"]
    for bit in range(count):
        lines += ["let bitv = rest - 2*floor(rest/2 + 1e-9)",
                  "let rest = floor(rest/2 + 1e-9)",
                  f"let level = bitv*{vdd}",
                  f"alter V{prefix}{bit} dc = $&level"]
    return "\n".join(lines)


def hold_lines(nodes, release=0.0, name="hold", at_op=True, moved=None):
    """Hold NODES (name: volts) at their presets for the operating point, and let go over 1 ps at
    RELEASE (the first picosecond by default).

    The loops' latches, the pump's parked trim and the tank leave ngspice's operating point with
    no start, and its transient fallback drops every .ic. A 1 S conductance to the preset keeps
    the preset through the stepping and that fallback, and acts on nothing after it lets go,
    which is always before the loops close. With AT_OP false the hold is off for the operating
    point and pulls the nodes to their presets from the first picosecond. MOVED (name: volts)
    gives values that the hold pulls the nodes to from the first picosecond, so the operating
    point is found at the presets and the run starts from the moved values; the hold then lets
    go at MOVE_RELEASE unless RELEASE is later."""
    if moved is not None:
        release = max(release, MOVE_RELEASE)
    first = "0 1" if at_op else "0 0 1p 1"
    ramp = f"{first} {release:.6e} 1 {release + 1e-12:.6e} 0" if release > 0 else "0 1 1p 0"
    lines = ["* START STATE", f"V{name}_release {name}_release 0 pwl({ramp})"]
    for index, (node, value) in enumerate(nodes.items()):
        level = (f"{value:.6f}" if moved is None
                 else f"pwl(0 {value:.6f} 1p {moved[node]:.6f})")
        lines += [f"V{name}{index} {name}{index} 0 {level}",
                  f"B{name}{index} 0 {node} I = (v({name}{index}) - v({node}))*v({name}_release)"]
    return "\n".join(lines) + "\n"


# SETTLING RUN

def oscillator_model(preset, vdd, phase0, slot):
    tuning = preset["tuning"]
    sharp = 2.1972 / (2 * math.pi * FREF * preset["fb_rise_s"])
    return (f".model oscillator canlock_oscillator fref={FREF:.6g} vfit={tuning['vfit']:.6f} "
            f"f0={tuning['f0']:.9e} f1={tuning['f1']:.6e} f2={tuning['f2']:.6e} "
            f"kinj={preset['kinj']:.6e} vt={preset['threshold_v']:.5f} vs={presets.SOFTNESS} "
            f"gamma={preset['gamma']:.6f} delay_fb={preset['chain_fb_s']:.6e} "
            f"delay_fbq={preset['chain_fbq_s']:.6e} slot_fb={slot:.6f} slot_fbq={slot / 4:.6f} "
            f"vhigh={vdd} sharp={sharp:.4f} rout=300 phase0={phase0:.9f}")


def settling_circuit(corner, preset, trim, cp_en, phase0, slot):
    """The loop with the behavioural oscillator and dividers, every other block transistors.
    CP_EN is a level, or a list of (time, level) steps."""
    vdd = corner.vdd
    model, sizes = pulse.injection_device(corner)
    enable = (level_source("cp_en", "cp_en", vdd, cp_en) if not isinstance(cp_en, list)
              else step_source("cp_en", "cp_en", vdd, cp_en))
    controls = (enable
                + level_source("inj_en", "inj_en", vdd, 1)
                + level_source("preset", "preset", vdd, 0)
                + step_source("rst", "rst", vdd, [(0, 1), (RELEASE, 0)])
                + code_lines("trim", presets.code_bits(trim, 6), vdd)
                + code_lines("icp", presets.code_bits(preset["icp_code"], 2), vdd)
                + code_lines("bal", presets.signed_bits(preset["balance_code"]), vdd))
    return f"""
* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref ref_source 0 sin(0 0.4 {FREF:.6g})
Rref ref_source ref_in 50

* CONTROL LEVELS
{controls}
* INJECTION PATH
Xshaper ref_in ref_out vdd 0 reference_shaper
Xdelay ref_out trim0 trim1 trim2 trim3 trim4 trim5 delayed vdd 0 injection_delay
Xgate delayed inj_en inj vdd 0 pulse_gate

* OSCILLATOR AND DIVIDERS
* The injection device of the core, its channel held at the tank's crossing level, loads the
* pulse gate as in the loop.
{oscillator_model(preset, vdd, phase0, slot)}
Nosc vctrl inj phase fb fbq oscillator
XMI channel inj channel 0 {model} {sizes}
Vchannel channel 0 {preset['crossing_v']:.4f}
Xlogic ref_out rst clk vdd 0 tspc_divider

* PHASE DETECTION
Xpfd ref_out fb up up_b dn dn_b up_s dn_s vdd 0 pfd
Xsign up_s dn_s lead vdd 0 sign_flop
Xwindow up_s dn_s early late vdd 0 lock_window

* PUMP, FILTER AND BIAS
Xpump up up_b dn dn_b cp_en preset icp0 icp1 bal0 bal1 bal2 bal3 bal4 bal5 bal6 bal7 vctrl vmid ib_cp
+ vdd 0 charge_pump
Xfilter vctrl 0 loop_filter
Xbias ib_vco ib_div8 ib_div4 ib_cp vmid vdd 0 bias
Rvco vdd ib_vco 5k
Rdiv8 ib_div8 0 5k
Rdiv4 ib_div4 0 5k

* WIRE LOADS
XWref ref_out 0 cparasitic c=8f
XWfb fb 0 cparasitic c=4f
XWup up 0 cparasitic c=3f
XWdn dn 0 cparasitic c=3f
XWupb up_b 0 cparasitic c=3f
XWdnb dn_b 0 cparasitic c=3f
XWups up_s 0 cparasitic c=4f
XWdns dn_s 0 cparasitic c=4f
XWlead lead 0 cparasitic c=10f
XWearly early 0 cparasitic c=10f
XWlate late 0 cparasitic c=10f
XWvctrl vctrl 0 cparasitic c=10f

* A 1 Tohm leak from every node lets source stepping find the operating point; without it the
* latches and the pump's parked trim failed every stepping and, at some presets, ngspice's
* transient fallback too. It draws 0.5 pA from vctrl, against the trim's 16 nA unit. The
* operating point is found at presets where it was found before (hold_lines), since small moves
* of them made the transient fallback fail.
.options method=trap rshunt={SETTLE_RSHUNT}
"""


def control_head(saved):
    return [".control", "set num_threads=1", "set wr_singlescale", "save " + " ".join(saved)]


def control_tail(saved, filename="settle.txt"):
    return [f"wrdata {filename} " + " ".join(saved), ".endc"]


# nutmeg that goes on to the next stop unless the run has finished
RESUME = ["if finished eq 0", "resume", "end"]


def segment_stop(index):
    return index * SEGMENT * CYCLE - QUIET


def lead_nutmeg(stop, half):
    return (f"meas tran lead_mean avg v(lead) from={stop - READ * CYCLE:.6e} to={stop:.6e}\n"
            f"let lead = lead_mean gt {half}")


def trim_deck(corner, preset, phase0, slot):
    """Pump held, injection on, the oscillator at its 8.0 GHz control voltage. The delay code
    walks one step a segment toward the lead change, as the logic's trim does. The pump is then
    enabled for a segment at that code and one at the code before, and the net charge a cycle
    against the fb offset over both gives the pump's balance point in the loop."""
    vdd = corner.vdd
    half = vdd / 2
    start = preset["trim_code"] - preset["trim_direction"]
    circuit = settling_circuit(corner, preset, start, 0, phase0, slot)
    vctrl = preset["vctrl_8g"]
    circuit += hold_lines({"vctrl": vctrl, "xfilter.zero": vctrl})
    segments = WALK + 3
    control = control_head(SETTLE_SAVED)
    control += [f"stop when time = {segment_stop(k):.6e}" for k in range(1, segments + 1)]
    control += [f"tran {SETTLE_STEP} {segment_stop(segments) + 0.1e-9:.6e} 0 {STEP_LIMIT:.3g}",
                f"let code = {start}", "let found = 0", "let finished = 0",
                lead_nutmeg(segment_stop(1), half),
                'echo "trim_lead_1 = $&lead"', 'echo "trim_code_1 = $&code"',
                "let direction = 1 - 2*lead", "let previous = lead",
                "let code = code + direction", alter_code("trim", 6, "code", vdd), "resume"]
    for k in range(2, segments + 1):
        control += [
            "if finished eq 0",
            lead_nutmeg(segment_stop(k), half),
            "if found eq 2",
            "let finished = 1",
            f'echo "trim_pump_end_s = {segment_stop(k):.6e}"',
            "end",
            "if found eq 1",
            "let found = 2",
            "let code = code - direction",
            alter_code("trim", 6, "code", vdd),
            "end",
            "if found eq 0",
            f'echo "trim_lead_{k} = $&lead"',
            f'echo "trim_code_{k} = $&code"',
            "if lead eq previous",
            "let code = code + direction",
            alter_code("trim", 6, "code", vdd),
            "else",
            "let found = 1",
            f'echo "trim_found_segment = {k}"',
            f"alter Vcp_en dc = {vdd}",
            "end",
            "let previous = lead",
            "end",
            *RESUME,
            "end",
        ]
    control += control_tail(SETTLE_SAVED)
    return circuit + "\n".join(control) + "\n"


def settle_deck(corner, preset, trim, phase0, slot, vctrl, start):
    """Both loops from the predicted state with a phase error, the pump held for HOLD cycles,
    then checked every CHECK until the phase moves less than DRIFT over one. The operating point
    is found with the filter at VCTRL, and the run starts with it at START."""
    hold = HOLD * CYCLE
    circuit = settling_circuit(corner, preset, trim, [(0, 0), (hold - QUIET, 1)], phase0, slot)
    circuit += hold_lines({"vctrl": vctrl, "xfilter.zero": vctrl},
                          moved={"vctrl": start, "xfilter.zero": start})
    stops = [hold + k * CHECK - QUIET for k in range(CHECKS + 1)]
    control = control_head(SETTLE_SAVED)
    control += [f"stop when time = {stop:.6e}" for stop in stops]
    control += [f"tran {SETTLE_STEP} {stops[-1] + 0.1e-9:.6e} 0 {STEP_LIMIT:.3g}",
                "let finished = 0",
                f"meas tran phase_mean avg v(phase) from={stops[0] - CYCLE:.6e} to={stops[0]:.6e}",
                "let previous = phase_mean", "resume"]
    limit = DRIFT * 2 * math.pi * F_OSC
    for k, stop in enumerate(stops[1:], start=1):
        control += [
            "if finished eq 0",
            f"meas tran phase_mean avg v(phase) from={stop - CYCLE:.6e} to={stop:.6e}",
            "let moved = abs(phase_mean - previous)",
            f'echo "settle_moved_{k} = $&moved"',
            "let previous = phase_mean",
            f"if moved lt {limit:.6e}",
            "let finished = 1",
            f'echo "settle_end_s = {stop:.6e}"',
            "end",
            *RESUME,
            "end",
        ]
    control += control_tail(SETTLE_SAVED)
    return circuit + "\n".join(control) + "\n"


# MEASUREMENTS

def rising(table, node, level, start=None, stop=None):
    edges = measure.crossings(table["time"], table[node], level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    return edges


def cycle_offsets(table, half, start, stop, ref="ref_out", fb="fb"):
    """fb minus ref_out at each reference edge between START and STOP."""
    refs = rising(table, ref, half, start, stop)
    return refs, measure.nearest_offsets(refs, rising(table, fb, half))


def filter_charge(table, refs, c1, c2, wire=10e-15):
    """Charge on the filter just before each of the reference edges REFS, from the mean of its
    nodes over the quiet nanosecond before the edge."""
    charges = []
    for edge in refs:
        window = (table["time"] > edge - 1.6e-9) & (table["time"] < edge - 0.6e-9)
        if np.count_nonzero(window) < 2:
            raise measure.MeasureError("no samples in a quiet window")
        time = table["time"][window]
        span = time[-1] - time[0]
        zero = np.trapezoid(table["zero"][window], time) / span
        vctrl = np.trapezoid(table["vctrl"][window], time) / span
        charges.append(c1 * zero + (c2 + wire) * vctrl)
    return np.array(charges)


def enable_kick(table, preset, half, enable, steady, cycles=KICK_CYCLES):
    """Charge that enabling the pump puts into the filter: the charge over the cycle of the
    enable and the CYCLES - 1 after it, less CYCLES times the STEADY net charge a cycle."""
    refs = rising(table, "ref_out", half, enable - 2 * CYCLE, enable + (cycles + 0.5) * CYCLE)
    before = refs[refs < enable - 1.6e-9]
    if before.size == 0:
        raise measure.MeasureError("no reference edge before the pump was enabled")
    first = int(np.searchsorted(refs, before[-1]))
    if refs.size < first + cycles + 1:
        raise measure.MeasureError("too few reference edges after the pump was enabled")
    charges = filter_charge(table, refs[[first, first + cycles]], preset["filter_c1"],
                            preset["filter_c2"])
    return float(charges[1] - charges[0] - cycles * steady)


def kick_start(preset, vctrl, kick):
    """Filter preset that the enable's kick brings to VCTRL: both nodes lower by the kick over
    the filter's whole capacitance."""
    return vctrl - kick / (preset["filter_c1"] + preset["filter_c2"])


def pulse_middles(table, half, start, stop):
    time = table["time"]
    window = (time >= start) & (time <= stop)
    found = measure.pulses(time[window], table["inj"][window], half)
    if found.size == 0:
        raise measure.MeasureError("no injection pulse in the window")
    return found[:, 0] + found[:, 1] / 2


def model_offsets(table, middles):
    """Time from each pulse middle to the behavioural oscillator's nearest zero crossing."""
    phase = np.interp(middles, table["time"], table["phase"])
    theta = 2 * math.pi * F_OSC * middles + phase
    return -np.array([presets.wrap(value, math.pi) for value in theta]) / (2 * math.pi * F_OSC)


def tank_offsets(table, middles):
    """Time from each pulse middle to the transistor tank's nearest zero crossing."""
    crossings = measure.crossings(table["time"], table["tank_p"] - table["tank_n"], 0.0, "both")
    return measure.nearest_offsets(middles, crossings)


def phase_before(table, times):
    """The behavioural oscillator's excess phase 50 ps before each of TIMES."""
    return np.interp(np.asarray(times) - 50e-12, table["time"], table["phase"])


def fb_counts(table, half, refs):
    """fb edges about each reference edge but the last, from half a cycle before it to half after.

    In lock fb rises within picoseconds of the reference, so windows that start on the
    reference edges put an fb edge into the previous cycle whenever fb leads by a picosecond,
    and count 2 and 0 in a loop that divides right."""
    fb = rising(table, "fb", half)
    return np.diff(np.searchsorted(fb, refs - CYCLE / 2))


# THE TWO RUNS

def run_trim(corner, preset):
    """The trim walk and the pump's balance point, on the behavioural oscillator."""
    half = corner.vdd / 2
    # Start on the lock point of the first code, with fb on the side of the sign flop's
    # decision point that the walk approaches from.
    start = preset["trim_code"] - preset["trim_direction"]
    error = presets.wrap(preset["delays_s"][start] + preset["landing_s"] + preset["chain_fb_s"]
                         - preset["sign_offset_s"], presets.HALF_PERIOD)
    ref_out = preset["line_offset_s"]
    fb_target = ref_out + preset["sign_offset_s"] + error
    # a rising zero crossing the chain delay before fb, which is a lock point of the pulse
    rise = fb_target - preset["chain_fb_s"]
    phase0 = presets.wrap(-2 * math.pi * F_OSC * rise, 2 * math.pi)
    delay = preset["chain_fb_s"] - phase0 / (2 * math.pi * F_OSC) - fb_target
    slot = (2 * math.pi * FREF * delay) % (2 * math.pi)

    run = run_settling(corner, "settle_trim", trim_deck(corner, preset, phase0, slot), 3600)
    figures = run.figures()
    table = run.table("settle.txt", SETTLE_COLUMNS)
    if "trim_found_segment" not in figures or "trim_pump_end_s" not in figures:
        raise spice.SimulationError("the trim walk found no lead change within "
                                    f"{WALK} codes of the predicted code")
    found = int(figures["trim_found_segment"])
    end = figures["trim_pump_end_s"]
    if table["time"][-1] < end - 1e-12:
        raise spice.SimulationError(f"settle_trim stopped at {table['time'][-1] * 1e9:.1f} ns")

    # held at the code before the lead change and at the final code, just before the pump
    refs, offsets = cycle_offsets(table, half, segment_stop(found - 1) - READ * CYCLE,
                                  segment_stop(found - 1))
    before = float(np.mean(offsets))
    held_end = segment_stop(found)
    refs, offsets = cycle_offsets(table, half, held_end - READ * CYCLE, held_end)
    middles = pulse_middles(table, half, held_end - READ * CYCLE, held_end)
    held = {"offset": float(np.mean(offsets)), "phase": float(phase_before(table, middles[-1:])[0]),
            "middle": float(middles[-1]), "tank": float(np.mean(model_offsets(table, middles)))}

    # pump on at two codes: balance point where the net charge a cycle, fitted against the fb
    # offset, is zero
    offsets, per_cycle = [], []
    for stop in (segment_stop(found + 1), end):
        refs, found_offsets = cycle_offsets(table, half, stop - READ * CYCLE - 0.5e-9, stop)
        charges = filter_charge(table, refs, preset["filter_c1"], preset["filter_c2"])
        offsets += list(found_offsets[:-1])
        per_cycle += list(np.diff(charges))
    slope, intercept = np.polyfit(offsets, per_cycle, 1)
    if slope <= 0:
        raise measure.MeasureError("the pump's net charge does not rise with the fb offset")
    balance = float(-intercept / slope)

    # The balance search as the logic runs it in the loop: lead read at the pump's balance point
    # for each code, which the trim's steady current moves by a unit over the charge slope.
    # The flop decides midway between the offsets held at the two codes of the lead change.
    decision = 0.5 * (before + held["offset"])
    unit = preset["balance"]["balance_unit_na"] * 1e-9 * CYCLE
    bench_code = preset["balance_code"]

    def point(code):
        return balance - (code - bench_code) * unit / slope

    code = pfd.search(lambda trial: point(trial) > decision)

    codes = [int(figures[f"trim_code_{k}"]) for k in range(1, found + 1)]
    leads = [int(figures[f"trim_lead_{k}"]) for k in range(1, found + 1)]
    return {"codes": codes, "leads": leads, "code": codes[-1], "held": held,
            "balance_bench_s": balance, "balance_code": int(code), "balance_s": point(code),
            "decision_s": decision, "charge_gain": float(slope), "slot": slot, "phase0": phase0}


def balance_deck(corner, preset, trim):
    """Both loops from the held state of the trim run, with a balance code that the search
    found. The pump is held for BALANCE_HOLD cycles while the oscillator relocks to the pulses
    and the trim's current settles, then runs for BALANCE_SPAN cycles."""
    phase = trim["held"]["phase"] - 2 * math.pi * (presets.frequency(preset["tuning"],
                                                                      preset["vctrl_8g"]) - F_OSC) \
        * ((trim["held"]["middle"] % CYCLE) - 50e-12)
    hold = BALANCE_HOLD * CYCLE - QUIET
    circuit = settling_circuit(corner, preset, trim["code"], [(0, 0), (hold, 1)], phase,
                               trim["slot"])
    vctrl = preset["vctrl_8g"]
    circuit += hold_lines({"vctrl": vctrl, "xfilter.zero": vctrl})
    stop = hold + BALANCE_SPAN * CYCLE
    control = (control_head(SETTLE_SAVED)
               + [f"tran {SETTLE_STEP} {stop + 0.1e-9:.6e} 0 {STEP_LIMIT:.3g}"]
               + control_tail(SETTLE_SAVED))
    return circuit + "\n".join(control) + "\n", stop, hold


def run_balance(corner, preset, trim):
    """The pump's net charge a cycle and the fb offset in the loop at a balance code, held at the
    trim run's state, averaged over the last READ cycles; and the balance point that the trim
    run's charge slope gives from them."""
    half = corner.vdd / 2
    deck, stop, enable = balance_deck(corner, preset, trim)
    code = preset["balance_code"]
    name = f"settle_balance_{'m' if code < 0 else 'p'}{abs(code)}"
    run = run_settling(corner, name, deck, 3600)
    table = run.table("settle.txt", SETTLE_COLUMNS)
    if table["time"][-1] < stop - 1e-12:
        raise spice.SimulationError(f"{name} stopped at {table['time'][-1] * 1e9:.1f} ns")
    refs, offsets = cycle_offsets(table, half, stop - READ * CYCLE - 0.5e-9, stop)
    charges = filter_charge(table, refs, preset["filter_c1"], preset["filter_c2"])
    per_cycle = np.diff(charges)
    offset = float(np.mean(offsets[:-1]))
    charge = float(np.mean(per_cycle))
    return {"offset_s": offset, "charge_c": charge,
            "balance_s": offset - charge / trim["charge_gain"],
            "kick_c": enable_kick(table, preset, half, enable, charge)}


def balance_setting(corner, preset, trim):
    """The balance code at which the pump balances in the loop, from one balance run at the code
    that the trim run's search found: its net charge a cycle over the trim's unit charge (the
    unit current from the pfd bench over one cycle) gives the code, and the charge there."""
    unit = preset["balance"]["balance_unit_na"] * 1e-9 * CYCLE
    first = trim["balance_code"]
    run = run_balance(corner, dict(preset, balance_code=first), trim)
    code = int(np.clip(first + round(-run["charge_c"] / unit), -128, 127))
    charge = run["charge_c"] + (code - first) * unit
    return dict(run, code=code, charge_c=charge, charge_read_c=run["charge_c"],
                balance_s=run["offset_s"] - charge / trim["charge_gain"], unit_c=unit)


def settle_prediction(preset, trim, shift):
    """Control voltage and phase of the settled loop, from the trim run.

    Settled, the PFD sits at the pump's balance point, so fb must move by SHIFT, the held offset
    less that point, and the oscillator's frequency offset holds it there against the pulses."""
    beta = preset["beta"]
    tuning = preset["tuning"]
    held_offset = presets.frequency(tuning, preset["vctrl_8g"]) - F_OSC
    held_angle = presets.static_shift(beta, held_offset)
    angle = held_angle + 2 * math.pi * F_OSC * shift
    share = math.sin(2 * angle)
    offset_hz = share * FREF * beta / (4 * math.pi)
    vctrl = presets.vctrl_for(tuning, F_OSC + offset_hz)
    settled_phase = trim["held"]["phase"] + (angle - held_angle)
    middle = trim["held"]["middle"] % CYCLE
    phase0 = settled_phase - 2 * math.pi * offset_hz * (middle - 50e-12)
    return {"vctrl": vctrl, "offset_hz": offset_hz, "shift_s": shift, "phase0": phase0}


def run_settle(corner, preset, trim, prediction):
    half = corner.vdd / 2
    phase0 = prediction["phase0"] - 2 * math.pi * F_OSC * PHASE_ERROR
    run = run_settling(corner, "settle_loop",
                       settle_deck(corner, preset, trim["code"], phase0, trim["slot"],
                                   prediction["op_vctrl"], prediction["start_vctrl"]), 5400)
    figures = run.figures()
    table = run.table("settle.txt", SETTLE_COLUMNS)
    end = figures.get("settle_end_s", table["time"][-1])
    start = HOLD * CYCLE
    if table["time"][-1] < end - 1e-12:
        raise spice.SimulationError(f"settle_loop stopped at {table['time'][-1] * 1e9:.1f} ns")
    moves = [figures[f"settle_moved_{k}"] for k in range(1, CHECKS + 1) if f"settle_moved_{k}" in figures]
    if not moves:
        raise spice.SimulationError("settle_loop made no drift check")
    result = {"settle_found": float("settle_end_s" in figures)}

    middles = pulse_middles(table, half, start - 8 * CYCLE, end)
    offsets = model_offsets(table, middles)
    last = middles >= end - 8 * CYCLE
    refs, fb_offsets = cycle_offsets(table, half, end - 8 * CYCLE, end)
    counts = fb_counts(table, half, rising(table, "ref_out", half, start, end))

    result["settle_ns"] = (end - start) * 1e9 if "settle_end_s" in figures else float("nan")
    result["settle_static_error_ps"] = abs(float(np.mean(offsets[last]))) * 1e12
    result["settle_offset_ps"] = float(np.mean(offsets[last])) * 1e12
    result["settle_drift_ps"] = moves[-1] / (2 * math.pi * F_OSC) * 1e12
    result["settle_balance_ps"] = float(np.mean(fb_offsets)) * 1e12
    result["settle_fb_counts_right"] = float(np.all(counts == 1))
    result["settle_wander_ps"] = float(np.ptp(offsets[last])) * 1e12
    result["settle_locked"] = float(result["settle_found"] == 1
                                    and result["settle_drift_ps"] < DRIFT * 1e12
                                    and result["settle_fb_counts_right"] == 1
                                    and result["settle_static_error_ps"] < presets.HALF_PERIOD * 0.5e12)

    refs, _ = cycle_offsets(table, half, end - READ * CYCLE - 0.5e-9, end)
    steady = float(np.mean(np.diff(filter_charge(table, refs, preset["filter_c1"],
                                                 preset["filter_c2"]))))
    result["settle_kick_fc"] = enable_kick(table, preset, half, start - QUIET, steady) * 1e15
    window = table["time"] >= end - CYCLE
    refs_last = rising(table, "ref_out", half, end - 2 * CYCLE, end)
    result["_vctrl"] = float(np.mean(table["vctrl"][window]))
    result["_zero"] = float(np.mean(table["zero"][window]))
    result["_offset_s"] = float(np.mean(offsets[last]))
    result["_balance_s"] = float(np.mean(fb_offsets))
    result["_middle_s"] = float(np.mean((middles[last] - start) % CYCLE))
    result["_ref_out_s"] = float(refs_last[-1] % CYCLE)
    result["_table"] = table
    return result


# TRANSISTOR RUN

# Start states of the transistor run, tried in turn until ngspice finds the operating point: the
# filter free for the operating point with a 1 Gohm leak from every node (gmin stepping converged
# at typical, source stepping at slow, and the transient fallback failed at fast), then the filter
# held at its settled values with a 1 Tohm leak (source stepping converged at fast and typical;
# at slow the transient fallback ran for over 30 minutes). Either way the filter is at its
# settled values 6 ns before the loops close, and the 0.5 nA that 1 Gohm draws from vctrl moves
# it by 0.02 fC over the run.
T_STARTS = ({"filter_at_op": False, "rshunt": "1e9"}, {"filter_at_op": True, "rshunt": "1e12"})


def transistor_deck(corner, preset, trim, settled, start=T_STARTS[0], nodesets=""):
    vdd = corner.vdd
    half = vdd / 2
    controls = (step_source("rst", "rst", vdd, [(0, 1), (T_RELEASE, 0)])
                + step_source("cp_en", "cp_en", vdd, [(0, 0), (T_START, 1)])
                + step_source("inj_en", "inj_en", vdd, [(0, 0), (T_START, 1)])
                + level_source("preset", "preset", vdd, 0)
                + code_lines("trim", presets.code_bits(trim, 6), vdd)
                + code_lines("band", presets.code_bits(preset["band"], 3), vdd)
                + code_lines("icp", presets.code_bits(preset["icp_code"], 2), vdd)
                + code_lines("bal", presets.signed_bits(preset["balance_code"]), vdd))
    end = T_START + (T_CYCLES + 1.2) * CYCLE
    circuit = f"""
* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
* the reference delay, in ns on ref_delay, is set against the running tank before the loop closes
Vdelay ref_delay 0 pulse(0 0 1 1n 1n 1 2)
Bref ref_source 0 V = 0.4*sin(2*pi*{FREF}*(time - v(ref_delay)*1e-9))
Rref ref_source ref_in 50

* CONTROL LEVELS
{controls}
* LOOP
Xdut ref_in clk_out fbq clk lead early late vctrl cp_en preset inj_en rst
+ trim0 trim1 trim2 trim3 trim4 trim5 band0 band1 band2 icp0 icp1
+ bal0 bal1 bal2 bal3 bal4 bal5 bal6 bal7 vdd 0 canlock

* OUTPUT LOAD
Xclk_load clk_load clk_out vdd_load 0 sg13g2_buf_16
Cclk_wire clk_out 0 100f

* a leak from every node for the operating point (T_STARTS)
.options method=trap rshunt={start['rshunt']}
{nodesets or ""}"""
    # The tank's nodes are held at its crossing level for the operating point (with the tank
    # free, or held 0.2 V apart by .ic, every stepping and the transient fallback failed at some
    # balance codes), and a 100 fC kick across the tank starts it. The filter nodes are held at
    # their settled values as T_STARTS says, and let go T_FREE before the loops close.
    crossing = preset["crossing_v"]
    circuit += hold_lines({"xdut.tank_p": crossing, "xdut.tank_n": crossing}, name="tank")
    circuit += "Ikick xdut.tank_n xdut.tank_p pulse(0 2m 10p 10p 10p 40p 1)\n"
    # Both filter nodes start lower by the kick that enabling the pump gave in the settling run.
    kick = settled["settle_kick_fc"] * 1e-15
    nodes = {"vctrl": settled["_vctrl"], "xdut.xfilter.zero": settled["_zero"]}
    circuit += hold_lines(nodes, release=T_START - T_FREE, at_op=start["filter_at_op"],
                          moved={node: kick_start(preset, value, kick)
                                 for node, value in nodes.items()})
    if nodesets is None:
        return circuit
    period_guess = 1 / F_OSC
    control = f"""
.control
set num_threads=1
set wr_singlescale
save {' '.join(LOOP_SAVED)}
stop when time = {T_ALIGN:.6e}
tran 2.5p {end:.6e} 0 2.5p

* ALIGN THE REFERENCE
* fb of the running dividers sets the reference's phase against the settled PFD offset and the
* phase step. The pulse is then moved onto the nearest lock point of the free tank, whose phase
* and period come from its zero crossings over the last nanosecond.
let diff = v(xdut.tank_p) - v(xdut.tank_n)
meas tran zero_last when diff=0 cross=last
meas tran zero_first when diff=0 cross=1 td={T_ALIGN - 1.0e-9:.6e}
let count = floor((zero_last - zero_first)/{period_guess / 2:.6e} + 0.5)
let period = 2*(zero_last - zero_first)/count
meas tran fb_last when v(xdut.fb)={half} rise=last
let ref_out = fb_last - {settled['_balance_s']:.6e} - {PHASE_STEP:.6e}
let coarse = ref_out - {settled['_ref_out_s']:.6e}
let middle = coarse + {settled['_middle_s']:.6e}
let ticks = floor((middle + {settled['_offset_s']:.6e} + {PHASE_STEP:.6e} - zero_last)/(period/2) + 0.5)
let middle = zero_last + ticks*period/2 - {settled['_offset_s']:.6e} - {PHASE_STEP:.6e}
let shift = middle - {settled['_middle_s']:.6e}
let shift = shift - {CYCLE:.6e}*floor(shift/{CYCLE:.6e} + 0.5)
let shift_ns = shift*1e9
alter @Vdelay[pulse] = [ 0 $&shift_ns {T_ALIGN + 0.1e-9:.6e} {T_RAMP:.6e} 1n 1 2 ]
echo "align_shift_ns = $&shift_ns"
echo "align_period_s = $&period"
resume
wrdata loop.txt {' '.join(LOOP_SAVED)}
.endc
"""
    return circuit + control, end


# how ngspice reports a DC analysis that found no operating point
NO_OP = re.compile(r"timestep too small|operating point|gmin stepping|source stepping", re.IGNORECASE)


def dc_nodesets(corner, name, circuit, includes=("cells/canlock.sp", STDCELLS), models=()):
    """The operating point of CIRCUIT from ngspice's DC analysis, as .nodeset lines.

    At fast, with the PFD of the shared reset, the transient's own operating point failed every
    stepping at both starts, and at the second its transient fallback ran for the whole hour,
    while `op` on the same circuit and start converged by source stepping in 13 s. Given that
    solution's node voltages as nodesets, the transient's operating point converged in its
    first iterations (failure note on the transistor run at fast). The nodesets only start
    ngspice's Newton iterations; the transient still solves its own operating point. Device
    internal nodes and branch currents (names with a #) are left to ngspice."""
    control = ".control\nset num_threads=1\nset width=400\nop\nprint all > op.values\n.endc\n"
    run = spice.run(corner, name, circuit + control, includes=list(includes), timeout=1800,
                    models=models)
    path = run.folder / "op.values"
    if not path.is_file():
        raise spice.SimulationError(f"{name}: no op.values")
    lines = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) != 3 or parts[1] != "=" or "#" in parts[0]:
            continue
        value = float(parts[2])
        if not math.isfinite(value):
            raise spice.SimulationError(f"{name}: {parts[0]} = {parts[2]} at the operating point")
        lines.append(f".nodeset v({parts[0]})={value:.6e}")
    if not lines:
        raise spice.SimulationError(f"{name}: no node voltages in op.values")
    return "* START STATE: the DC operating point (dc_nodesets)\n" + "\n".join(lines) + "\n"


def run_settling(corner, name, deck, timeout):
    """A settling-circuit run, started again from the nodesets of its DC operating point when
    the transient's own operating point fails.

    At fast, with the pump's two-inverter switch drivers, the first balance run's transient
    operating point failed every stepping and its fallback, while `op` on the same deck
    converged in 12 s, as the transistor run did before (dc_nodesets)."""
    try:
        return spice.run(corner, name, deck, timeout=timeout, paused=True, models=[MODEL])
    except spice.SimulationError as error:
        if not NO_OP.search(str(error)):
            raise
    split = deck.index(".control")
    nodesets = dc_nodesets(corner, name + "_op", deck[:split], includes=(), models=[MODEL])
    return spice.run(corner, name, deck[:split] + nodesets + deck[split:], timeout=timeout,
                     paused=True, models=[MODEL])


def run_transistor(corner, preset, trim, settled):
    half = corner.vdd / 2
    for index, start in enumerate(T_STARTS):
        name = "transistor_loop" if index == 0 else f"transistor_loop_{index}"
        circuit = transistor_deck(corner, preset, trim, settled, start, nodesets=None)
        try:
            nodesets = dc_nodesets(corner, name + "_op", circuit)
        except spice.SimulationError as error:
            # without the DC solution the transient tries its own steppings from nothing
            if not NO_OP.search(str(error)):
                raise
            nodesets = ""
        deck, end = transistor_deck(corner, preset, trim, settled, start, nodesets)
        try:
            run = spice.run(corner, name, deck, includes=["cells/canlock.sp", STDCELLS],
                            timeout=3600, paused=True)
            break
        except spice.SimulationError as error:
            if "operating point" not in str(error) or index == len(T_STARTS) - 1:
                raise
    figures = run.figures()
    table = run.table("loop.txt", LOOP_COLUMNS)
    if table["time"][-1] < end - 1e-12:
        raise spice.SimulationError(f"transistor_loop stopped at {table['time'][-1] * 1e9:.1f} ns")
    result = {"align_shift_ns": figures["align_shift_ns"], "t_start_state": float(index),
              "t_start_nodesets": float(nodesets.count(".nodeset"))}

    middles = pulse_middles(table, half, T_START, end)
    if middles.size < T_CYCLES:
        raise measure.MeasureError(f"{middles.size} injection pulses in the transistor run")
    middles = middles[:T_CYCLES]
    offsets = tank_offsets(table, middles)
    refs = rising(table, "ref_out", half, middles[0] - 0.9 * CYCLE, end)[:T_CYCLES + 1]
    if refs.size < T_CYCLES + 1:
        raise measure.MeasureError(f"{refs.size} reference edges in the transistor run")
    last = slice(T_CYCLES - T_LAST, T_CYCLES)

    # COUNT
    fb = rising(table, "fb", half, refs[0], refs[-1])
    fb_right = np.all(fb_counts(table, half, refs) == 1)
    fbq = rising(table, "fbq", half, refs[0], refs[-1])
    fbq_right = fbq.size >= 2 and np.all(np.diff(np.searchsorted(fb, fbq)) == 4)
    tank = measure.crossings(table["time"], table["tank_p"] - table["tank_n"], 0.0, "rise")
    tank_counts = np.diff(np.searchsorted(tank, refs[-T_LAST - 1:]))
    result["tank_cycles_min"] = float(tank_counts.min())
    result["tank_cycles_max"] = float(tank_counts.max())
    result["count_right"] = float(fb_right and fbq_right and np.all(tank_counts == 32))

    # WHERE THIS LOOP SETTLES
    charges = filter_charge(table, refs, preset["filter_c1"], preset["filter_c2"])
    per_cycle = np.diff(charges)
    _, fb_offsets = cycle_offsets(table, half, refs[0], refs[-1] + 1e-12)
    tank_now = float(np.mean(offsets[last]))
    # The pump's net charge a cycle over g, its slope at the balance code on the pfd bench: with
    # the PFD of the shared reset g is about 2.4 times Icp, so dividing by Icp would put the
    # settled point 2.4 times too far from the tank's offset.
    gain = preset["balance"]["charge_gain_local_fc_per_ps"] * 1e-15 / 1e-12
    if not gain > 0:
        raise measure.MeasureError(f"the pump's charge slope at the balance code is {gain:.3g} C/s")
    pump_shift = float(np.mean(per_cycle[last])) / gain
    settled_offset = tank_now - pump_shift
    result["tank_offset_ps"] = tank_now * 1e12
    result["pump_offset_ps"] = -pump_shift * 1e12
    result["static_error_ps"] = abs(settled_offset) * 1e12
    result["fit_error_ps"] = float(np.mean(fb_offsets[last]) - settled["_balance_s"]) * 1e12

    # CORRECTION
    # The tank's lock point in this run differs from the settling run's by the behavioural fit's
    # error (R20), so the step is judged by the tank's own moves: the pulses pull it toward its
    # lock point, and the move from one cycle to the next must fall by at least half from the
    # first cycle to the fourth. The pump's balance point is the settling run's, where the same
    # PFD and pump balanced, and its charge must have the sign that moves fb toward it.
    moves = np.diff(offsets)
    result["step_first_ps"] = (offsets[0] - settled["_offset_s"]) * 1e12
    result["step_last_ps"] = (tank_now - settled["_offset_s"]) * 1e12
    result["tank_move_first_ps"] = float(moves[0]) * 1e12
    result["tank_move_fourth_ps"] = float(moves[3]) * 1e12
    result["pump_charge_first_fc"] = float(np.mean(per_cycle[:3])) * 1e15
    result["correction_right"] = float(correction_right(
        offsets, per_cycle, fb_offsets[:3] - settled["_balance_s"]))

    # SPUR AND POWER
    window = (refs[-T_LAST - 1], refs[-1])
    spur = measure.sideband_dbc(table["time"], table["clk_out"], F_OUT, FREF, start=window[0],
                                cycles=T_LAST - 1)
    landing = preset["landing_s"]
    scale = abs(settled_offset - landing) / max(abs(tank_now - landing), 1e-15)
    result["spur_measured_dbc"] = spur
    result["spur_dbc"] = spur + 20 * math.log10(scale) if scale > 1 else spur
    inside = (table["time"] >= window[0]) & (table["time"] <= window[1])
    time = table["time"][inside]
    result["power_mw"] = float(-np.trapezoid(table["idd"][inside], time) / np.ptp(time)
                               * corner.vdd * 1e3)
    result["_table"] = table
    return result


def correction_right(offsets, per_cycle, pfd_error):
    """True when the tank's move from one pulse to the next falls by at least half from the first
    cycle to the fourth, and the pump's net charge over the first three cycles has the sign of
    the PFD's error from the pump's balance point (fb late gives charge into vctrl)."""
    if len(offsets) < 5 or len(per_cycle) < 3 or len(pfd_error) < 1:
        raise measure.MeasureError("too few cycles to judge the correction")
    moves = np.diff(offsets)
    shrinks = abs(moves[0]) > max(2 * abs(moves[3]), MOVE_MIN)
    charge = np.mean(per_cycle[:3])
    error = np.mean(pfd_error)
    holds = charge != 0 and error != 0 and np.sign(charge) == np.sign(error)
    return bool(shrinks and holds)


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def measure_lock(corner):
    start = cpu_seconds()
    preset = presets.loop_presets(corner)
    blocks = cpu_seconds()
    trim = run_trim(corner, preset)
    bench_code = preset["balance_code"]
    searched = trim["balance_code"]
    found = balance_setting(corner, preset, trim)
    preset = dict(preset, balance_code=found["code"])
    trim = dict(trim, balance_code=found["code"], balance_s=found["balance_s"])
    # Settled, the pump's net charge is zero: fb sits where the balance run read it, moved by its
    # charge at the kept code over the trim run's slope, and the filter starts lower by the kick
    # that enabling the pump gave in that run. The operating point is found at the held state
    # (vctrl and phase), where ngspice found it in every earlier run; the filter moves to its
    # start in the first nanosecond, and the phase is set by the pulses within the HOLD cycles.
    shift = trim["held"]["offset"] - found["offset_s"] + found["charge_c"] / trim["charge_gain"]
    held = settle_prediction(preset, trim, 0.0)
    prediction = settle_prediction(preset, trim, shift)
    prediction.update(phase0=held["phase0"], op_vctrl=held["vctrl"],
                      start_vctrl=kick_start(preset, prediction["vctrl"], found["kick_c"]))
    trimmed = cpu_seconds()
    settled = run_settle(corner, preset, trim, prediction)
    settling = cpu_seconds()
    transistor = run_transistor(corner, preset, trim["code"], settled)
    done = cpu_seconds()

    result = {
        "locked": float(settled["settle_locked"] == 1 and transistor["count_right"] == 1
                        and transistor["correction_right"] == 1),
        "settle_locked": settled["settle_locked"],
        "count_right": transistor["count_right"],
        "correction_right": transistor["correction_right"],
        "static_error_ps": transistor["static_error_ps"],
        "spur_dbc": transistor["spur_dbc"],
        "power_mw": transistor["power_mw"],
        "drift_ps": settled["settle_drift_ps"],
        "settle_ns": settled["settle_ns"],
        "settle_static_error_ps": settled["settle_static_error_ps"],
        "static_error_untrimmed_ps": untrimmed_error(preset) * 1e12,
        "trim_code": trim["code"],
        "trim_correction": trim["code"] - presets.RESET_CODE,
        "trim_steps": len(trim["codes"]) - 1,
        "lead_at_neighbour": trim["leads"][-2] if len(trim["leads"]) > 1 else float("nan"),
        "lead_at_code": trim["leads"][-1],
        "lead_flips": float(len(trim["leads"]) > 1 and trim["leads"][-1] != trim["leads"][-2]),
        "balance_code": trim["balance_code"],
        "balance_code_bench": bench_code,
        "balance_residual_loop_ps": (trim["balance_s"] - trim["decision_s"]) * 1e12,
        "balance_code_first": searched,
        "balance_charge_read_fc": found["charge_read_c"] * 1e15,
        "balance_charge_fc": found["charge_c"] * 1e15,
        "settle_shift_ps": shift * 1e12,
        "balance_unit_fc": found["unit_c"] * 1e15,
        "kick_balance_fc": found["kick_c"] * 1e15,
        "band": preset["band"],
        "icp_code": preset["icp_code"],
        "beta": preset["beta"],
        "vctrl_8g_v": preset["vctrl_8g"],
        "vctrl_settled_v": settled["_vctrl"],
        "vctrl_predicted_v": prediction["vctrl"],
        "pump_balance_ps": trim["balance_s"] * 1e12,
        "pump_balance_bench_code_ps": trim["balance_bench_s"] * 1e12,
        "cpu_s": done - start,
        "cpu_blocks_s": blocks - start,
        "cpu_trim_s": trimmed - blocks,
        "cpu_settle_s": settling - trimmed,
        "cpu_transistor_s": done - settling,
    }
    for key, value in settled.items():
        if not key.startswith("_") and key not in result:
            result[key] = value
    for key, value in transistor.items():
        if not key.startswith("_") and key not in result:
            result[key] = value
    write_trace(corner.folder / "lock_trace.csv", settled["_table"], corner.vdd)
    return result


def untrimmed_error(preset):
    """Static error with both trims at their reset codes, from the block benches: the pump holds
    the PFD at its untrimmed balance point, which pulls the oscillator off its lock point."""
    balance = preset["balance"]
    untrimmed = preset["sign_offset_s"] + balance["balance_ps"] * 1e-12
    held = (preset["delays_s"][presets.RESET_CODE] + preset["landing_s"] + preset["chain_fb_s"])
    return abs(preset["landing_s"] - presets.wrap(held - untrimmed, presets.HALF_PERIOD))


def write_trace(path, table, vdd):
    """Per reference cycle of the settling run: fb-minus-ref offset and vctrl, for the datasheet."""
    times, offsets = cycle_offsets(table, vdd / 2, 0, table["time"][-1])
    vctrl = np.interp(times, table["time"], table["vctrl"])
    rows = ["time_ns,offset_ps,vctrl_v"] + [f"{t * 1e9:.3f},{o * 1e12:.3f},{v:.5f}"
                                           for t, o, v in zip(times, offsets, vctrl)]
    path.write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    spice.main(measure_lock)
