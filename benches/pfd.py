"""Phase detector, sign flop and lock window samplers on transistors, driven by CMOS edges."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure as waves  # noqa: E402
import spice  # noqa: E402

PERIOD = 1e-9          # test cycle, shorter than the 4 ns reference to save run time
EDGE = 30e-12          # source edge, 0 to 100 %
SETTLE = 4             # cycles at zero phase error before the staircase
SPAN = 24              # staircase end, ps
FINE = 1.5             # quarter-picosecond steps inside this, ps
RETURN = 4             # the falling staircase covers the sign flip only, ps
WIRE = 3e-15           # wire on up and dn, as in the top level
LOGIC = 2e-15          # logic input and wire on lead, early and late

# gate widths (p, n) in um that the charge pump's switch drivers hang on each output
PUMP_GATES = {"up": (1, 2), "up_b": (4, 1), "dn": (1, 1), "dn_b": (5, 1.5)}

SIGNALS = ["up", "up_b", "dn", "dn_b", "lead", "early", "late"]


# STIMULUS

def staircase():
    """Phase errors in ps (fb edge minus ref edge), rising from -SPAN to SPAN, then falling
    back over the sign flip."""
    coarse = np.arange(-SPAN, SPAN + 0.5, 1.0)
    fine = np.arange(-FINE, FINE + 0.125, 0.25)
    rising = np.unique(np.round(np.concatenate([coarse, fine]), 3))
    falling = rising[np.abs(rising) <= RETURN][::-1]
    return rising, falling


def pwl(errors, vdd, shift):
    points = [(0.0, 0.0)]
    for cycle, error in enumerate(errors):
        start = (cycle + 0.25) * PERIOD + (error * 1e-12 if shift else 0.0)
        for edge_time, level in ((start, 0.0), (start + EDGE, vdd),
                                 (start + PERIOD / 2, vdd), (start + PERIOD / 2 + EDGE, 0.0)):
            points.append((edge_time, level))
    return " ".join(f"{t * 1e12:.4f}p {v:.4g}" for t, v in points)


def device(name, drain, gate, rail, kind, width):
    model = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"X{name} {drain} {gate} {rail} {rail} {model} w={width:g}u l=0.13u ng=1 "
            f"ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u")


def driver(name, source, out):
    """Two inverters as the shaper or the divider output stage would give."""
    lines = []
    for stage, (gate, drain, wn, wp) in enumerate(((source, f"{name}_mid", 0.5, 1.0),
                                                   (f"{name}_mid", out, 1.0, 2.0))):
        lines.append(device(f"D{name}{stage}p", drain, gate, "vdd", "p", wp))
        lines.append(device(f"D{name}{stage}n", drain, gate, "vss", "n", wn))
    return lines


def deck(corner, errors):
    stop = (len(errors) + 0.5) * PERIOD
    lines = [
        f"Vdd vdd 0 {corner.vdd}",
        "Vss vss 0 0",
        f"Vref ref_src 0 PWL({pwl(errors, corner.vdd, False)})",
        f"Vfb fb_src 0 PWL({pwl(errors, corner.vdd, True)})",
    ]
    lines += driver("r", "ref_src", "ref_in")
    lines += driver("f", "fb_src", "fb_in")
    lines += [
        "Xpfd ref_in fb_in up up_b dn dn_b vdd vss pfd",
        "Xsign up dn lead vdd vss sign_flop",
        "Xwindow up dn early late vdd vss lock_window",
    ]

    # pump and wire loads
    for net, (wp, wn) in PUMP_GATES.items():
        lines.append(device(f"L{net}p", "vdd", net, "vdd", "p", wp))
        lines.append(device(f"L{net}n", "vss", net, "vss", "n", wn))
    lines += [f"Cwire_{net} {net} vss {WIRE}" for net in ("up", "dn")]
    lines += [f"Cload_{net} {net} vss {LOGIC}" for net in ("lead", "early", "late")]

    lines += [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 1p {stop:.6e} 0 2.5p",
        "wrdata pfd.dat " + " ".join(f"v({net})" for net in SIGNALS),
        'echo "finished = 1"',
        ".endc",
    ]
    return "\n".join(lines)


# MEASUREMENT

def levels(corner, table, errors):
    """Logic level of lead, early and late late in every cycle."""
    ends = (np.arange(len(errors)) + 1.15) * PERIOD
    if ends[-1] > table["time"][-1]:
        raise spice.SimulationError("pfd: transient ended early")
    states = {}
    for net in ("lead", "early", "late"):
        value = np.interp(ends, table["time"], table[net])
        if np.any(np.abs(value - corner.vdd / 2) < 0.3 * corner.vdd):
            raise spice.SimulationError(f"pfd: {net} not at a logic level at the end of a cycle")
        states[net] = value > corner.vdd / 2
    return states


def flip(errors, hits, key):
    """Midpoint between the two steps where HITS turns from False to True as ERRORS rise."""
    order = np.argsort(errors)
    errors, hits = errors[order], hits[order]
    if hits[0] or not hits[-1] or np.any(np.diff(hits.astype(int)) < 0):
        raise spice.SimulationError(f"{key}: no single flip over {errors[0]:g} to {errors[-1]:g} ps: "
                                    + "".join(str(int(hit)) for hit in hits))
    first = int(np.argmax(hits))
    return 0.5 * (errors[first - 1] + errors[first])


def overlap(corner, table):
    """Overlap of up and dn in the last settling cycle, at zero phase error."""
    start, stop = (SETTLE - 1) * PERIOD, SETTLE * PERIOD
    window = (table["time"] > start) & (table["time"] < stop)
    time = table["time"][window]
    half = corner.vdd / 2
    edges = {}
    for net, edge in (("up", "rise"), ("up", "fall"), ("dn", "rise"), ("dn", "fall"), ("up_b", "fall")):
        found = waves.crossings(time, table[net][window], half, edge)
        if len(found) != 1:
            raise spice.SimulationError(f"{net}: {len(found)} {edge} edges in the settled cycle")
        edges[net, edge] = found[0]
    return {
        "reset_ps": (min(edges["up", "fall"], edges["dn", "fall"])
                     - max(edges["up", "rise"], edges["dn", "rise"])) * 1e12,
        "reset_swing": min(table["up"][window].max(), table["dn"][window].max()) / corner.vdd,
        "path_skew_ps": (edges["up", "rise"] - edges["dn", "rise"]) * 1e12,
        "complement_skew_ps": (edges["up_b", "fall"] - edges["up", "rise"]) * 1e12,
    }


def measure(corner):
    rising, falling = staircase()
    errors = np.concatenate([np.zeros(SETTLE), rising, falling])
    run = spice.run(corner, "pfd_staircase", deck(corner, errors))
    run.figure("finished")
    table = run.table("pfd.dat", SIGNALS)
    figures = overlap(corner, table)

    states = levels(corner, table, errors)
    sweeps = {"rising": slice(SETTLE, SETTLE + rising.size), "falling": slice(SETTLE + rising.size, None)}
    flips = {}
    for sweep, part in sweeps.items():
        flips["lead", sweep] = flip(errors[part], states["lead"][part], f"lead {sweep}")
    rising_part = sweeps["rising"]
    late = flip(errors[rising_part], states["late"][rising_part], "late")
    early = flip(-errors[rising_part], states["early"][rising_part], "early")

    # lead must be right for every error of 1 ps or more
    tested = errors[SETTLE:]
    lead = states["lead"][SETTLE:]
    wrong = (np.abs(tested) >= 1.0) & (lead != (tested > 0))

    figures["sign_offset_ps"] = 0.5 * (flips["lead", "rising"] + flips["lead", "falling"])
    figures["sign_hysteresis_ps"] = abs(flips["lead", "rising"] - flips["lead", "falling"])
    figures["sign_wrong"] = float(np.count_nonzero(wrong))
    figures["window_late_ps"] = late
    figures["window_early_ps"] = early
    return figures


if __name__ == "__main__":
    spice.main(measure)
