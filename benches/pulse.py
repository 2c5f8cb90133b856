"""Injection pulse at the tank pair gate, and the share of a phase error that one pulse removes."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure as waves  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

# PULSE TRAINS
# A short probe train, 9 ps a period slower than the oscillator, walks across its phase and
# gives the range of the frequency pull of the pulses. Vctrl is then set so that a 250 MHz
# train sits at the centre of the lock range, the oscillator locks, the train steps 5 ps late
# after LOCK pulses, and beta is read from the landing error that follows.
# The step is kept small because one pulse corrects at most about 2 ps, so a 20 ps step reads
# that limit rather than beta.
PERIOD = 4e-9
PROBE = 4.009e-9
RISE = 35e-12           # edge from the delay line, 0 to 100 %
SOURCE = "100"          # its output resistance
PROBES = 16
WARM = 2                # probe moves left out while the first pulses upset the amplitude
LOCK = (16, 32)         # pulses before the step, a longer train only if the first does not lock
AFTER = 10
STEP = 5e-12
FIRST = 6e-9

# LOCK AND FIT RULES
LOCKED = 0.05e-12       # largest landing move over the last SETTLED pulses before the step
SETTLED = 3
FIT_RMS = 0.1e-12       # largest rms misfit of the decay after the first corrected pulse


def edge_times(period=PERIOD, count=LOCK[0] + AFTER, step=STEP, first=FIRST, lock=LOCK[0]):
    index = np.arange(count)
    return first + period * index + step * (index >= lock)


def edge_source(corner, edges, period):
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise, 0.0), (rise + RISE, corner.vdd),
                   (rise + period / 2, corner.vdd), (rise + period / 2 + RISE, 0.0)]
    # Times are written to 0.1 fs because six digits round a 100 ns edge by up to 0.5 ps.
    return "Vedge edge_src 0 pwl(" + " ".join(f"{t:.9e} {v:.4g}" for t, v in points) + ")"


def train(corner, name, band, vctrl, edges, period):
    """Oscillator driven by pulse_gate from EDGES. Returns the waveforms and, for each pulse at
    inj, the time and level of its peak, its half-swing width and the middle of that width."""
    body = "\n".join([
        vco.fixture(corner, band=band, vctrl=vctrl, inj="edge"),
        edge_source(corner, edges, period),
        f"Rsrc edge_src edge {SOURCE}",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 2.5p {edges[-1] + 0.5e-9:.6g} 0 2.5p",
        "let diff = v(tank_p) - v(tank_n)",
        "wrdata pulse.txt diff v(inj) v(tank_p)",
        ".endc",
    ])
    table = spice.run(corner, name, body).table("pulse.txt", ["diff", "inj", "tank_p"])
    time, inj = table["time"], table["inj"]
    peaks = []
    for edge in edges:
        window = (time > edge) & (time < edge + 0.5e-9)
        index = np.argmax(np.where(window, inj, -np.inf))
        base = inj[(time > edge - 0.3e-9) & (time < edge)].mean()
        if inj[index] - base < 0.3:
            raise spice.SimulationError(f"{name}: no pulse at inj after the edge at {edge * 1e9:.2f} ns")
        found = waves.pulses(time[window], inj[window], (base + inj[index]) / 2)
        if len(found) != 1:
            raise spice.SimulationError(f"{name}: {len(found)} pulses at inj after the edge at {edge * 1e9:.2f} ns")
        rise, width = found[0]
        peaks.append((time[index], inj[index], width, rise + width / 2))
    return table, np.array(peaks)


def injection_device(corner):
    """Size of the vco_core device whose gate is inj, as written in the netlist."""
    text = corner.netlist.read_text()
    body = re.search(r"^\.subckt\s+vco_core\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise spice.SimulationError("the netlist holds no vco_core")
    for line in body.group(0).splitlines():
        tokens = line.split(";")[0].split()
        if len(tokens) > 5 and tokens[0].upper().startswith("X") and tokens[2] == "inj":
            sizes = " ".join(t for t in tokens[6:] if t.split("=")[0] in ("w", "l", "ng", "m"))
            return tokens[5], sizes
    raise spice.SimulationError("vco_core has no device with its gate on inj")


def threshold(corner, gate, level):
    """Threshold of the injection device with its source and body as at the zero crossing."""
    model, sizes = injection_device(corner)
    body = "\n".join([
        f"XMI d g s 0 {model} {sizes}",
        f"Vd d 0 {level + 0.05:.4f}",
        f"Vg g 0 {gate:.4f}",
        f"Vs s 0 {level:.4f}",
        ".control",
        "set num_threads=1",
        "op",
        f"let vt = @n.xmi.n{model}[vth]",
        'echo "vth = $&vt"',
        ".endc",
    ])
    return spice.run(corner, "pulse_vth", body).figure("vth")


def landing(time, diff, edges):
    """Time from the oscillator's last rising zero crossing to each edge, projected from the
    cycles between 1.5 ns and 0.1 ns before the edge so that no pulse disturbs the reading,
    unwrapped over the train, and the mean oscillator period."""
    rising = waves.crossings(time, diff, 0.0, "rise")
    offsets, periods = [], []
    for edge in edges:
        before = rising[(rising > edge - 1.5e-9) & (rising < edge - 0.1e-9)]
        if before.size < 5:
            raise spice.SimulationError(f"no oscillation before the pulse at {edge * 1e9:.2f} ns")
        slope, start = np.polyfit(np.arange(before.size), before, 1)
        offsets.append((edge - start) % slope)
        periods.append(slope)
    period = float(np.mean(periods))
    return np.unwrap(np.array(offsets) * 2 * np.pi / period) * period / (2 * np.pi), period


def decay_share(error):
    """1 - r of the best fit ERROR[n] = settled + size * r**n, searched over r, and the rms misfit."""
    count = np.arange(error.size)
    best = None
    for ratio in np.linspace(0.01, 0.995, 986):
        basis = np.column_stack([np.ones(error.size), ratio ** count])
        coeffs = np.linalg.lstsq(basis, error, rcond=None)[0]
        spread = float(np.sqrt(np.mean((basis @ coeffs - error) ** 2)))
        if best is None or spread < best[0]:
            best = (spread, ratio)
    return 1 - best[1], best[0]


def stable_landing(offsets, moves, middle, half):
    """Landing, modulo HALF a period, where the probe's move falls through MIDDLE. Once the
    oscillator is centred, that is where the pull of one pulse cancels the drift between pulses."""
    found = []
    for k in range(moves.size - 1):
        if moves[k] > middle >= moves[k + 1]:
            share = (moves[k] - middle) / (moves[k] - moves[k + 1])
            found.append(offsets[k] + share * (offsets[k + 1] - offsets[k]))
    if not found:
        raise spice.SimulationError("pulse_probe: the pull of the pulses never falls through its middle")
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.array(found) / half)))
    return (angle / (2 * np.pi) % 1) * half


def first_edge(corner, band, vctrl, target, half):
    """Time of a first edge at landing TARGET on the idle oscillator, no later than FIRST.
    The lock run matches the idle run up to that edge."""
    idle = spice.run(corner, "pulse_idle", "\n".join([
        vco.fixture(corner, band=band, vctrl=vctrl), ".control", "set num_threads=1",
        "option method=trap", f"tran 2.5p {FIRST:.6g} 0 2.5p", "let diff = v(tank_p) - v(tank_n)",
        "wrdata idle.txt diff", ".endc"])).table("idle.txt", ["diff"])
    rising = waves.crossings(idle["time"], idle["diff"], 0.0, "rise")
    rising = rising[rising > FIRST - 1.5e-9]
    if rising.size < 5:
        raise spice.SimulationError("pulse_idle: no oscillation before the first edge")
    start = np.polyfit(np.arange(rising.size), rising, 1)[1]
    return start + np.floor((FIRST - target - start) / half) * half + target


def measure(corner, tuning=None, shape=None):
    """Pulse figures. TUNING is (band, vctrl, Kvco) from vco.tuning when the caller has it. A dict
    passed as SHAPE receives the inj waveform of the last pulse before the step, with its
    half-swing middle, for the loop's behavioural oscillator."""
    band, vctrl, kvco = tuning if tuning is not None else vco.tuning(corner)

    # CENTRE OF THE LOCK RANGE
    # Landings are read against the source edges, never the pulse peaks, because a peak falls on
    # the 2.5 ps time grid and would add up to 1.25 ps of error to each reading.
    edges = edge_times(PROBE, PROBES, 0.0)
    table, peaks = train(corner, "pulse_probe", band, vctrl, edges, PROBE)
    offsets, period = landing(table["time"], table["diff"], edges)
    # The landing moves by PROBE - PERIOD plus the period error and the pull of the pulses.
    # The middle of the range of the moves marks the centre of the lock range. Their mean does
    # not, because the pull curve is far from a sine.
    offsets = offsets[WARM:]
    moves = np.diff(offsets)
    middle = (moves.max() + moves.min()) / 2
    vctrl -= (middle - (PROBE - PERIOD)) / PERIOD * vco.TARGET / kvco

    # FIRST LANDING
    # The first pulse is aimed at the landing where lock settles, because at slow the pull is
    # weak and a 3 ps start error takes about 30 pulses to die out. Both zero crossings pull,
    # so that landing repeats every half period.
    target = stable_landing(offsets[:-1], moves, middle, period / 2)
    first = first_edge(corner, band, vctrl, target, period / 2)

    # LOCK AND STEP
    for lock in LOCK:
        edges = edge_times(count=lock + AFTER, first=first, lock=lock)
        table, peaks = train(corner, f"pulse_lock{lock}", band, vctrl, edges, PERIOD)
        time, diff = table["time"], table["diff"]
        offsets, period = landing(time, diff, edges)
        drift = np.abs(np.diff(offsets[lock - SETTLED - 1:lock])).max()
        if drift <= LOCKED:
            break
        print(f"note: the landing still moved {drift * 1e12:.3f} ps a pulse after {lock} pulses",
              file=sys.stderr)
    else:
        raise spice.SimulationError(f"no lock: the landing still moved {drift * 1e12:.3f} ps a pulse "
                                    f"after {lock} pulses, more than {LOCKED * 1e12:.3f} ps")

    # BETA
    # The step adds to the landing before pulse LOCK. Beta is the share of that error that the
    # first pulse removes. The drift left over from locking is extended as a straight line and
    # taken out of both readings, because 0.02 ps of drift already moves beta by 0.004.
    trend = offsets[lock - 1] - offsets[lock - 2]
    error = offsets[lock] - offsets[lock - 1] - trend
    left = offsets[lock + 1] - offsets[lock - 1] - 2 * trend
    beta = 1 - left / error
    settled, spread = decay_share(offsets[lock + 1:])
    if not (np.isfinite(beta) and np.isfinite(settled)):
        raise spice.SimulationError("beta could not be read from the landing after the step")
    if spread > FIT_RMS:
        raise spice.SimulationError(f"the decay after the step misses a single exponential by "
                                    f"{spread * 1e12:.3f} ps rms, more than {FIT_RMS * 1e12:.3f} ps")

    # OVERDRIVE AT THE ZERO CROSSING
    # Both tank nodes meet there, and that is the source level the injection pair sees.
    quiet = time > edges[0] - 1.5e-9
    zeros = waves.crossings(time[quiet], diff[quiet], 0.0, "both")
    level = float(np.mean(np.interp(zeros, time, table["tank_p"])))
    peak = float(np.mean(peaks[:, 1]))
    vth = threshold(corner, peak, level)

    # Landing of the half-swing middle of the pulse on the nearest zero crossing, late positive
    centre = offsets[lock - 1] + float(np.mean(peaks[:lock, 3] - edges[:lock]))
    if shape is not None:
        edge = edges[lock - 1]
        window = (time > edge) & (time < edge + 0.4e-9)
        shape.update(time=time[window].copy(), inj=table["inj"][window].copy(),
                     middle=float(peaks[lock - 1, 3]))
    return {
        "width_ps": peaks[:, 2].max() * 1e12,
        "beta": beta,
        "beta_settled": settled,
        "beta_fit_rms_ps": spread * 1e12,
        "overdrive_mv": (peak - level - vth) * 1e3,
        "peak_v": peak,
        "crossing_v": level,
        "landing_ps": ((centre + period / 4) % (period / 2) - period / 4) * 1e12,
        "lock_pulses": lock,
        "lock_drift_ps": drift * 1e12,
        "step_error_ps": error * 1e12,
    }


if __name__ == "__main__":
    spice.main(measure)
