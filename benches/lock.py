#!/usr/bin/env python3
"""Whole transistor loop: settle, trim, then lock from a phase step."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import presets  # noqa: E402
import spice  # noqa: E402

FREF = 250e6
CYCLE = 1 / FREF
F_OUT = 4e9
RESET_CODE = 32
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# SCHEDULE (ns)
# The parts are shorter than the plan's (250 ns, 30 cycles, 100 cycles) so that one corner fits
# in CI: the whole loop costs about 6 CPU seconds a nanosecond. Part 3 starts from a vctrl preset
# at its predicted settled value, so it needs no type-I settling time of its own.
RELEASE = 12          # dividers leave reset
ALIGN = 22            # reference phase moved onto fb
ALIGN_RAMP = 4
PUMP_ON = 30          # part 1: pump on, injection off
PART2 = PUMP_ON + 130         # part 2: pump held, injection on at the reset code
TRIM = PART2 + 20 * 4         # offset read, code corrected
LEAD_CODE = TRIM + 8 * 4      # lead read at the corrected code, neighbour set
PART3 = LEAD_CODE + 8 * 4     # lead read at the neighbour; both loops from a 20 ps step
END = PART3 + 50 * 4
PHASE_STEP = 20e-12
KICK = 10             # ns over which the vctrl preset charge is delivered
EDGE = 30e-12

SAVED = ["v(ref_in)", "v(xdut.ref_out)", "v(xdut.fb)", "v(xdut.inj)", "v(xdut.tank_p)",
         "v(xdut.tank_n)", "v(clk_out)", "v(vctrl)", "v(lead)", "v(fbq)", "v(early)",
         "v(late)", "i(vdd)"]
COLUMNS = ["ref_in", "ref_out", "fb", "inj", "tank_p", "tank_n", "clk_out", "vctrl", "lead",
           "fbq", "early", "late", "idd"]


def level_source(name, node, vdd, steps):
    """A control level from the logic: PWL through 2 kohm, so every edge is a real one."""
    state = steps[0][1]
    points = ["0", f"{state * vdd}"]
    for time_ns, value in steps[1:]:
        if value != state:
            points += [f"{time_ns * 1e-9:.6e}", f"{state * vdd}",
                       f"{time_ns * 1e-9 + EDGE:.6e}", f"{value * vdd}"]
            state = value
    return (f"V{name} {node}_drive 0 pwl({' '.join(points)})\n"
            f"R{name} {node}_drive {node} 2k\n")


def code_lines(prefix, count, code, vdd):
    lines = []
    for bit in range(count):
        lines.append(f"V{prefix}{bit} {prefix}{bit}_drive 0 dc {vdd * ((code >> bit) & 1)}")
        lines.append(f"R{prefix}{bit} {prefix}{bit}_drive {prefix}{bit} 2k")
    return "\n".join(lines) + "\n"


def alter_code(prefix, count, variable, vdd):
    """Nutmeg that sets code sources from the integer vector VARIABLE (clamped to its range)."""
    lines = [f"if {variable} < 0", f"let {variable} = 0", "end",
             f"if {variable} > {2 ** count - 1}", f"let {variable} = {2 ** count - 1}", "end",
             f"let rest = {variable}"]
    for bit in range(count):
        lines += ["let bitv = rest - 2*floor(rest/2 + 1e-9)",
                  "let rest = floor(rest/2 + 1e-9)",
                  f"let level = bitv*{vdd}",
                  f"alter V{prefix}{bit} dc = $&level"]
    return "\n".join(lines)


def offset_nutmeg(name, stop_ns, cycles, half):
    """Nutmeg: mean fb-minus-ref_out time over the CYCLES reference edges before STOP_NS."""
    lines = [f"let {name} = 0"]
    for index in range(cycles):
        start = (stop_ns - (index + 1) * 4 - 0.5) * 1e-9
        lines += [f"meas tran tr_edge when v(xdut.ref_out)={half} rise=1 td={start:.6e}",
                  "let fb_from = tr_edge - 2n",
                  f"meas tran fb_edge when v(xdut.fb)={half} rise=1 td=$&fb_from",
                  f"let {name} = {name} + (fb_edge - tr_edge)/{cycles}"]
    return "\n".join(lines)


def lead_nutmeg(name, stop_ns, half):
    start = (stop_ns - 16) * 1e-9
    return (f"meas tran {name}_mean avg v(lead) from={start:.6e} to={stop_ns * 1e-9:.6e}\n"
            f"let {name} = {name}_mean gt {half}")


def deck(corner, preset):
    vdd = corner.vdd
    half = vdd / 2
    controls = (
        level_source("rst", "rst", vdd, [(0, 1), (RELEASE, 0)])
        + level_source("cp_en", "cp_en", vdd, [(0, 0), (PUMP_ON, 1), (PART2, 0), (PART3, 1)])
        + level_source("inj_en", "inj_en", vdd, [(0, 0), (PART2, 1)])
        + level_source("preset", "preset", vdd, [(0, 0)])
        + code_lines("trim", 6, RESET_CODE, vdd)
        + code_lines("band", 3, preset["band"], vdd)
        + code_lines("icp", 2, preset["icp_code"], vdd)
    )
    circuit = f"""
* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
* the reference delay, in ns on ref_delay, is moved by the control script below
Vdelay ref_delay 0 pulse(0 0 1 1n 1n 1 2)
Bref ref_source 0 V = 0.4*sin(2*pi*{FREF}*(time - v(ref_delay)*1e-9))
Rref ref_source ref_in 50

* VCTRL PRESET
* charge that moves vctrl to its predicted settled value when part 3 starts; zero until then
Ikick 0 vctrl pulse(0 0 1 1n 1n 1 2)

* CONTROL LEVELS
{controls}
* LOOP
Xdut ref_in clk_out fbq clk lead early late vctrl cp_en preset inj_en rst
+ trim0 trim1 trim2 trim3 trim4 trim5 band0 band1 band2 icp0 icp1 vdd 0 canlock

* OUTPUT LOAD
Xclk_load clk_load clk_out vdd_load 0 sg13g2_buf_16
Cclk_wire clk_out 0 100f

* PRESETS
.ic v(vctrl)={preset['vctrl']:.4f} v(xdut.tank_p)={preset['kick_high']:.3f} v(xdut.tank_n)={preset['kick_low']:.3f}
.options method=trap
"""
    control = f"""
.control
set num_threads=1
set wr_singlescale
save {' '.join(SAVED)}
stop when time = {ALIGN}n
stop when time = {TRIM}n
stop when time = {LEAD_CODE}n
stop when time = {PART3}n
tran 2.5p {END}n 0 2.5p

* ALIGN REFERENCE TO FB
meas tran ref_last when v(xdut.ref_out)={half} rise=last
let fb_from = ref_last - 2n
meas tran fb_near when v(xdut.fb)={half} rise=1 td=$&fb_from
let ref_shift = (fb_near - ref_last)*1e9
alter @Vdelay[pulse] = [ 0 $&ref_shift {ALIGN + 0.1}n {ALIGN_RAMP}n 1n 1 2 ]
echo "align_shift_ns = $&ref_shift"
resume

* TRIM CORRECTION
{offset_nutmeg("offset_reset", TRIM, 4, half)}
let trim_step = floor(offset_reset/{preset['step'] * 1e-12:.6e} + 0.5)
let trim_code = {RESET_CODE} - trim_step
{alter_code("trim", 6, "trim_code", vdd)}
echo "offset_reset_s = $&offset_reset"
echo "trim_code_corrected = $&trim_code"
resume

* LEAD AT THE CORRECTED CODE
{lead_nutmeg("lead_code", LEAD_CODE, half)}
{offset_nutmeg("offset_code", LEAD_CODE, 4, half)}
let neighbour = trim_code + 1 - 2*lead_code
{alter_code("trim", 6, "neighbour", vdd)}
echo "lead_at_code = $&lead_code"
echo "offset_code_s = $&offset_code"
echo "trim_code_neighbour = $&neighbour"
resume

* LEAD AT THE NEIGHBOUR, THEN PHASE STEP
{lead_nutmeg("lead_neighbour", PART3, half)}
{offset_nutmeg("offset_neighbour", PART3, 4, half)}
let kick = offset_neighbour*{preset['kick_gain']:.6e}
alter @Ikick[pulse] = [ 0 $&kick {PART3 + 0.5}n 0.5n 0.5n {KICK - 0.5}n 1 ]
echo "kick_a = $&kick"
let stepped = ref_shift + {PHASE_STEP * 1e9:.4f}
alter @Vdelay[pulse] = [ $&ref_shift $&stepped {PART3 + 2}n 50p 1n 1 2 ]
echo "lead_at_neighbour = $&lead_neighbour"
echo "offset_neighbour_s = $&offset_neighbour"
resume

wrdata loop.txt {' '.join(SAVED)}
.endc
"""
    return circuit + control


def per_cycle_offsets(table, half, start, stop):
    """fb minus ref_out at each reference edge between START and STOP."""
    refs = measure.crossings(table["time"], table["ref_out"], half, "rise")
    refs = refs[(refs >= start) & (refs <= stop)]
    fbs = measure.crossings(table["time"], table["fb"], half, "rise")
    return refs, measure.nearest_offsets(refs, fbs)


def static_errors(table, start, stop):
    """Signed time from each injection pulse centre to the nearest tank zero crossing."""
    time = table["time"]
    window = (time >= start) & (time <= stop)
    inj = table["inj"][window]
    peak = inj.max()
    if peak < 0.3:
        raise measure.MeasureError("no injection pulse in the window")
    found = measure.pulses(time[window], inj, peak / 2)
    centres = found[:, 0] + found[:, 1] / 2
    crossings = measure.crossings(time, table["tank_p"] - table["tank_n"], 0.0, "both")
    return centres, measure.nearest_offsets(centres, crossings)


def settle_time(times, values, final, tolerance):
    """First time after which every value stays within TOLERANCE of FINAL."""
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return times[0]
    if outside[-1] == len(values) - 1:
        return float("nan")
    return times[outside[-1] + 1]


def analyse(table, figures, vdd):
    half = vdd / 2
    end = END * 1e-9
    last32 = end - 32 * CYCLE
    result = {}

    # PART 1 SETTLING
    times, offsets = per_cycle_offsets(table, half, PUMP_ON * 1e-9, PART2 * 1e-9)
    final = np.mean(offsets[-4:])
    result["part1_settle_ns"] = (settle_time(times, offsets, final, 1e-12) - PUMP_ON * 1e-9) * 1e9
    vctrl_window = (table["time"] > PART2 * 1e-9 - 20e-9) & (table["time"] < PART2 * 1e-9)
    result["vctrl_part1_v"] = float(np.mean(table["vctrl"][vctrl_window]))

    # TRIM
    step = figures["step"]
    result["offset_reset_ps"] = figures["offset_reset_s"] * 1e12
    result["trim_correction"] = figures["trim_code_corrected"] - RESET_CODE
    result["trim_code"] = figures["trim_code_neighbour"]
    result["lead_at_code"] = figures["lead_at_code"]
    result["lead_at_neighbour"] = figures["lead_at_neighbour"]
    result["lead_flips"] = float(figures["lead_at_code"] != figures["lead_at_neighbour"])
    result["static_error_untrimmed_ps"] = abs(figures["offset_reset_s"]) * 1e12
    result["trim_step_ps"] = step

    # PART 3
    times, offsets = per_cycle_offsets(table, half, PART3 * 1e-9, end)
    final = np.mean(offsets[times >= last32])
    settled = settle_time(times, offsets, final, 1e-12)
    result["settle_ns"] = (settled - PART3 * 1e-9) * 1e9
    tail = offsets[times >= last32]
    result["phase_wander_ps"] = float(np.max(np.abs(tail - final)) * 1e12)

    centres, errors = static_errors(table, PART3 * 1e-9, end)
    late = errors[centres >= end - 8 * CYCLE]
    early = errors[(centres >= end - 100e-9 - 8 * CYCLE) & (centres < end - 100e-9)]
    result["static_error_ps"] = abs(float(np.mean(late))) * 1e12
    result["drift_ps"] = abs(float(np.mean(late) - np.mean(early))) * 1e12

    result["spur_dbc"] = measure.sideband_dbc(table["time"], table["clk_out"], F_OUT, FREF,
                                              start=last32, cycles=32)

    fb_edges = measure.crossings(table["time"], table["fb"], half, "rise")
    fbq_edges = measure.crossings(table["time"], table["fbq"], half, "rise")
    window = (last32, end)
    fb_count = np.count_nonzero((fb_edges >= window[0]) & (fb_edges < window[1]))
    fbq_count = np.count_nonzero((fbq_edges >= window[0]) & (fbq_edges < window[1]))
    tank = table["tank_p"] - table["tank_n"]
    frequency = measure.frequency(table["time"], tank, 0.0, start=last32, stop=end)
    result["fb_count"] = fb_count
    result["fbq_count"] = fbq_count
    result["f_osc_ghz"] = frequency / 1e9
    count_right = fb_count == 32 and fbq_count == 8 and abs(frequency / 8e9 - 1) < 1e-4

    tail_window = table["time"] >= last32
    result["power_mw"] = float(-np.mean(table["idd"][tail_window]) * vdd * 1e3)
    result["locked"] = float(result["phase_wander_ps"] <= 1.0 and count_right
                             and result["drift_ps"] < 0.5)
    return result


def write_trace(path, table, vdd):
    """Per reference cycle: fb-minus-ref offset and vctrl, for the datasheet's plot."""
    times, offsets = per_cycle_offsets(table, vdd / 2, PUMP_ON * 1e-9, END * 1e-9)
    vctrl = np.interp(times, table["time"], table["vctrl"])
    rows = ["time_ns,offset_ps,vctrl_v"] + [f"{t * 1e9:.3f},{o * 1e12:.3f},{v:.5f}"
                                           for t, o, v in zip(times, offsets, vctrl)]
    path.write_text("\n".join(rows) + "\n")


def measure_lock(corner):
    preset = presets.loop_presets(corner)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run = spice.run(corner, "lock", deck(corner, preset), includes=["cells/canlock.sp", STDCELLS],
                    timeout=5400, paused=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures = run.figures()
    figures["step"] = preset["step"]
    table = run.table("loop.txt", COLUMNS)
    if table["time"][-1] < END * 1e-9 - 1e-12:
        raise spice.SimulationError(f"the loop run stopped at {table['time'][-1] * 1e9:.1f} ns")
    result = analyse(table, figures, corner.vdd)
    write_trace(corner.folder / "lock_trace.csv", table, corner.vdd)
    for key in ("band", "kvco_mhz_per_v", "icp_code", "beta", "beta_from_bench", "filter_pf"):
        result[key] = preset[key]
    result["vctrl_preset_v"] = preset["vctrl"]
    result["cpu_s"] = cpu
    return result


if __name__ == "__main__":
    spice.main(measure_lock)
