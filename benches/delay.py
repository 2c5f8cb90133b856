import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as waves  # noqa: E402
import spice  # noqa: E402

PERIOD = 4e-9           # 250 MHz reference
WARM = 6                # cycles before any is measured, for the input coupling to settle
LOAD = "45f"            # injection pair gate, 40 fF, and 5 fF of wire
REF_LOAD = "20f"        # pfd ref input, divider clock and wire on ref_out
CODE_EDGE = 30e-12
STEP = "2.5p"
CODES = list(range(64))

# Pairs of codes far apart in delay, written just after a rising edge of the line input
GLITCH_CODES = [0, 63, 0, 63, 31, 32, 31, 32, 0, 32, 63, 31, 0]


def code_source(bit, schedule, vdd):
    """PWL for one code bit. SCHEDULE lists (time, code) and starts at time 0."""
    points = [(0.0, (schedule[0][1] >> bit) & 1)]
    for time, code in schedule[1:]:
        old, new = points[-1][1], (code >> bit) & 1
        if new != old:
            points += [(time, old), (time + CODE_EDGE, new)]
    text = " ".join(f"{t:.6e} {level * vdd:.4g}" for t, level in points)
    return f"Vcode{bit} code{bit} 0 pwl({text})"


def deck(corner, schedule, cycles, enable=True):
    stop = (cycles + 0.5) * PERIOD
    lines = [
        "Vdd vdd 0 {vdd}",
        "Ven inj_en 0 {vdd}" if enable else "Ven inj_en 0 0",
        f"Vref source 0 sin(0 0.4 {1 / PERIOD:.6g})",
        "Rref source ref_in 50",
        "XSHAPE ref_in ref_out vdd 0 reference_shaper",
        "XDELAY ref_out code0 code1 code2 code3 code4 code5 line_out vdd 0 injection_delay",
        "XGATE line_out inj_en inj vdd 0 pulse_gate",
        f"XLOAD inj 0 cparasitic c={LOAD}",
        f"XREFLOAD ref_out 0 cparasitic c={REF_LOAD}",
    ]
    lines += [code_source(bit, schedule, corner.vdd) for bit in range(6)]
    lines += [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {STEP} {stop:.6e} 0 {STEP}",
        "wrdata waves.txt v(ref_in) v(ref_out) v(inj) i(vdd) v(xshape.o1)",
        ".endc",
    ]
    return "\n".join(lines)


def simulate(corner, name, schedule, cycles, enable=True):
    run = spice.run(corner, name, deck(corner, schedule, cycles, enable))
    return run.table("waves.txt", ["ref_in", "ref_out", "inj", "idd", "first"])


def cycle_pulses(table, corner, cycles):
    """For every reference cycle after the warm-up: the reference edge, the line input edge and
    the pulses in it."""
    time = table["time"]
    references = waves.crossings(time, table["ref_in"], 0.0, "rise")
    inputs = waves.crossings(time, table["ref_out"], corner.vdd / 2, "rise")
    found = waves.pulses(time, table["inj"], corner.vdd / 2)
    result = {}
    for index in range(WARM, cycles):
        start = index * PERIOD
        near = references[np.abs(references - start) < PERIOD / 4]
        if near.size != 1:
            raise spice.SimulationError(f"no single reference edge near {start * 1e9:.0f} ns")
        reference = near[0]
        line = inputs[(inputs >= reference - PERIOD / 4) & (inputs < reference + 3 * PERIOD / 4)]
        inside = found[(found[:, 0] >= reference) & (found[:, 0] < reference + PERIOD)]
        window = (time >= reference) & (time < reference + PERIOD)
        peak = table["inj"][window].max() if window.any() else float("nan")
        result[index] = {"reference": reference, "line": line, "pulses": inside, "peak": peak}
    return result


def sweep(corner, codes=CODES, name="delay_sweep"):
    """Delay from the reference input to the pulse centre, pulse width and peak for each code."""
    codes = list(codes)
    ordered = [codes[0]] * WARM + codes
    cycles = len(ordered)
    schedule = [(0.0, ordered[0])] + [(index * PERIOD - PERIOD / 4, code)
                                      for index, code in enumerate(ordered) if index > 0]
    table = simulate(corner, name, schedule, cycles)
    measured = cycle_pulses(table, corner, cycles)

    delays, widths, peaks, offsets, phases = [], [], [], [], []
    for index in range(WARM, cycles):
        cycle = measured[index]
        if len(cycle["pulses"]) != 1 or len(cycle["line"]) != 1:
            raise spice.SimulationError(f"{name}: cycle {index} (code {ordered[index]}) has "
                                        f"{len(cycle['pulses'])} pulses and {len(cycle['line'])} "
                                        "line input edges, expected one of each")
        start, width = cycle["pulses"][0]
        delays.append((start + width / 2 - cycle["reference"]) * 1e12)
        widths.append(width * 1e12)
        peaks.append(cycle["peak"])
        offsets.append((cycle["line"][0] - cycle["reference"]) * 1e12)
        phases.append(cycle["reference"] - index * PERIOD)

    window = table["time"] >= WARM * PERIOD
    power = -np.mean(table["idd"][window]) * corner.vdd * 1e6
    return {"codes": codes, "delay_ps": np.array(delays), "width_ps": np.array(widths),
            "peak_v": np.array(peaks), "line_offset_ps": float(np.mean(offsets)),
            "reference_s": float(np.mean(phases)),
            "power_uw": power, "first_slope": first_stage_slope(table, corner)}


def first_stage_slope(table, corner):
    """Mean slope in V/s of the shaper's first stage output where it falls through mid supply."""
    time, first = table["time"], table["first"]
    late = time >= WARM * PERIOD
    slope = np.gradient(first[late], time[late])
    falls = waves.crossings(time[late], first[late], corner.vdd / 2, "fall")
    if falls.size == 0:
        raise spice.SimulationError("the shaper's first stage never crosses mid supply")
    return float(np.mean(np.abs(np.interp(falls, time[late], slope))))


def shaper_noise_v(corner):
    """Integrated noise at the shaper's first stage output, self-biased at its trip point."""
    body = "\n".join([
        "Vdd vdd 0 {vdd}",
        "Vref source 0 dc 0 ac 1",
        "Rref source ref_in 50",
        "XSHAPE ref_in ref_out vdd 0 reference_shaper",
        f"XREFLOAD ref_out 0 cparasitic c={REF_LOAD}",
        ".control",
        "set num_threads=1",
        "noise v(xshape.o1) Vref dec 20 1meg 20g",
        "setplot noise2",
        'echo "first_noise_v = $&onoise_total"',
        ".endc",
    ])
    return spice.run(corner, "delay_noise", body).figure("first_noise_v")


def code_delays(corner):
    """Delay in ps from the reference input to the pulse centre, indexed by code 0 to 63."""
    return sweep(corner)["delay_ps"]


def mean_step_ps(corner):
    """Mean step from the end codes alone, a short run for the loop presets."""
    result = sweep(corner, codes=[0, 63, 0, 63], name="delay_ends")
    delay = result["delay_ps"]
    return float((delay[1] + delay[3] - delay[0] - delay[2]) / 2 / 63)


def code_glitches(corner, reference):
    """Cycles whose pulse is missing, doubled, reshaped or moved by a late code write.

    A code written just after a rising edge of the line input must reach the line only at the
    next edge, so every pulse must match the sweep at the code written in the cycle before."""
    cycles = WARM + len(GLITCH_CODES)
    ordered = [GLITCH_CODES[0]] * WARM + GLITCH_CODES
    offset = reference["line_offset_ps"] * 1e-12
    schedule = [(0.0, ordered[0])] + [((index - 1) * PERIOD + offset + 10e-12, code)
                                      for index, code in enumerate(ordered) if index > 0]
    table = simulate(corner, "delay_glitch", schedule, cycles)
    measured = cycle_pulses(table, corner, cycles)

    by_code = dict(zip(reference["codes"], zip(reference["delay_ps"], reference["width_ps"])))
    step = (reference["delay_ps"][-1] - reference["delay_ps"][0]) / 63
    bad = 0
    for index in range(WARM, cycles):
        expected = ordered[index]
        cycle = measured[index]
        if len(cycle["pulses"]) != 1:
            bad += 1
            continue
        start, width = cycle["pulses"][0]
        delay = (start + width / 2 - cycle["reference"]) * 1e12
        nominal_delay, nominal_width = by_code[expected]
        if abs(width * 1e12 - nominal_width) > max(0.1 * nominal_width, 3.0):
            bad += 1
        elif abs(delay - nominal_delay) > step / 2:
            bad += 1
    return bad


def disabled_peak_v(corner):
    """Highest level of inj over a few cycles with inj_en low, codes at both ends."""
    cycles = WARM + 2
    schedule = [(0.0, 0), ((cycles - 1) * PERIOD - PERIOD / 4, 63)]
    table = simulate(corner, "delay_disabled", schedule, cycles, enable=False)
    return float(table["inj"][table["time"] >= WARM * PERIOD].max())


def measure(corner):
    result = sweep(corner)
    delay = result["delay_ps"]
    steps = np.diff(delay)
    return {
        "step_max_ps": float(steps.max()),
        "step_min_ps": float(steps.min()),
        "step_mean_ps": float(steps.mean()),
        "range_ps": float(delay[-1] - delay[0]),
        "delay_min_ps": float(delay[0]),
        "width_ps": float(result["width_ps"].max()),
        "width_min_ps": float(result["width_ps"].min()),
        "peak_min_v": float(result["peak_v"].min()),
        "power_uw": result["power_uw"],
        "shaper_jitter_fs": shaper_noise_v(corner) / result["first_slope"] * 1e15,
        "code_glitches": code_glitches(corner, result),
        "disabled_peak_v": disabled_peak_v(corner),
    }


if __name__ == "__main__":
    spice.main(measure)
