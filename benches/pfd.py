"""Phase detector driving the charge pump, sign flop and lock window samplers on transistors."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure as waves  # noqa: E402
import spice  # noqa: E402

PERIOD = 4e-9          # the reference cycle, so that a cycle's net pump charge is the loop's
EDGE = 30e-12          # source edge, 0 to 100 %
SETTLE = 4             # cycles at zero phase error, for the reset overlap
LEAD_IN = 1            # cycles at the first staircase step, left out of the charge
MARGIN = 16            # 1 ps steps this far beyond the expected sign flip and balance point, ps
REACH = 96             # staircase ends, from the middle of the 1 ps steps, ps
COARSE = 16            # steps outside the 1 ps steps, ps
FINE = 1.5             # quarter-picosecond steps within this of the sign flip, both ways, ps
GAIN = 0.1e-15         # net charge a cycle per ps at 100 uA, for the expected balance point
FLAT = 5e-18           # a fall of the net charge smaller than this counts as flat, C
SKEW_TO_FLIP = 1.2     # lead flips near this times the path skew at zero error
STEP_LIMIT = 100e-12   # no tank in this bench, and the idle part of a cycle needs no short steps
REF_WIRE = 8e-15       # ref_out and fb wires of the top level
FB_WIRE = 4e-15
WIRE = 3e-15           # wire on up and dn, as in the top level
SENSE_WIRE = 4e-15     # up_s and dn_s to the flop and both arbiters
LOGIC = 2e-15          # logic input and wire on lead, early and late
VCTRL = 0.6            # held control voltage
ICP_CODE = 1           # nominal pump current, 100 uA
BITS = 8               # balance trim, two's complement
HOLD = 10e-9           # time at each trim code
AVERAGE = 3e-9         # end of each hold that is averaged, settled to about 2 nA
TRIM_STEP_LIMIT = 0.5e-9
SLOPE_SPAN = 30.0      # charge slope figures over this each side of the balance point, ps

SIGNALS = ["up", "up_b", "dn", "dn_b", "lead", "early", "late", "ivctrl"]
CODES = np.arange(-2 ** (BITS - 1), 2 ** (BITS - 1))


# STIMULUS

def staircase(low, high):
    """Phase errors in ps (fb edge minus ref edge), rising, in 1 ps steps from LOW to HIGH and
    coarse steps beyond."""
    middle = 0.5 * (low + high)
    below = np.arange(low - COARSE / 2, middle - REACH - 0.5, -COARSE)
    above = np.arange(high + COARSE / 2, middle + REACH + 0.5, COARSE)
    return np.unique(np.round(np.concatenate([below, np.arange(low, high + 0.5, 1.0), above]), 3))


def fine_staircase(centre, width):
    """Quarter-picosecond steps within WIDTH of CENTRE, rising and then falling."""
    rising = np.round(centre + np.arange(-width, width + 0.125, 0.25), 3)
    return rising, rising[::-1]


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


def bits(code):
    return [(int(code) & (2 ** BITS - 1)) >> bit & 1 for bit in range(BITS)]


def pump_lines(vdd, balance=None, vctrl=VCTRL, icp=ICP_CODE):
    """Bias and pump into the held control voltage, loaded as in the cp bench. BALANCE gives
    one source line a trim bit, or holds the trim at code 0."""
    lines = [
        "Xbias ib_vco ib_div8 ib_div4 ib_cp vmid vdd vss bias",
        "Vvco vdd ib_vco 0.6",
        "Vdiv8 ib_div8 vss 0.5",
        "Vdiv4 ib_div4 vss 0.5",
        f"Ven cp_en vss {vdd}",
        "Vpreset preset vss 0",
        f"Vicp0 icp0 vss {vdd * (icp & 1)}",
        f"Vicp1 icp1 vss {vdd * (icp >> 1)}",
    ]
    if balance is None:
        lines += [f"Vbal{bit} bal{bit} vss 0" for bit in range(BITS)]
    else:
        lines += balance
    trim = " ".join(f"bal{bit}" for bit in range(BITS))
    lines += [f"Xpump up up_b dn dn_b cp_en preset icp0 icp1 {trim} vctrl vmid ib_cp vdd vss charge_pump",
              f"Vctrl vctrl vss {vctrl}"]
    return lines


def pump_current(corner, vctrl=VCTRL, icp=ICP_CODE):
    """Mean of the pump's up and down currents into the held vctrl, in amperes."""
    vdd = corner.vdd
    lines = [f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "Vup up vss 0", f"Vupb up_b vss {vdd}", "Vdn dn vss 0", f"Vdnb dn_b vss {vdd}"]
    lines += pump_lines(vdd, vctrl=vctrl, icp=icp)
    lines += [".control", "set num_threads=1",
              f"alter Vup dc={vdd}", "alter Vupb dc=0",
              "op", "let iup = i(Vctrl)", 'echo "up_a = $&iup"',
              "alter Vup dc=0", f"alter Vupb dc={vdd}", f"alter Vdn dc={vdd}", "alter Vdnb dc=0",
              "op", "let idn = -i(Vctrl)", 'echo "dn_a = $&idn"', ".endc"]
    run = spice.run(corner, "pfd_pump_current", "\n".join(lines))
    up, down = run.figure("up_a"), run.figure("dn_a")
    if up <= 0 or down <= 0:
        raise spice.SimulationError(f"pfd: pump currents {up:.3g} A up and {down:.3g} A down")
    return 0.5 * (up + down)


def deck(corner, errors, vctrl=VCTRL, icp=ICP_CODE):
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
        f"Cwire_ref ref_in vss {REF_WIRE}",
        f"Cwire_fb fb_in vss {FB_WIRE}",
        "Xpfd ref_in fb_in up up_b dn dn_b up_s dn_s vdd vss pfd",
        "Xsign up_s dn_s lead vdd vss sign_flop",
        "Xwindow up_s dn_s early late vdd vss lock_window",
    ]
    lines += pump_lines(corner.vdd, vctrl=vctrl, icp=icp)
    lines += [f"Cwire_{net} {net} vss {WIRE}" for net in ("up", "dn", "up_b", "dn_b")]
    lines += [f"Cwire_{net} {net} vss {SENSE_WIRE}" for net in ("up_s", "dn_s")]
    lines += [f"Cload_{net} {net} vss {LOGIC}" for net in ("lead", "early", "late")]

    # trtol=1 keeps the long steps out of the edges: at the default, a 50 ps limit moved the net
    # charge of a cycle by up to 0.07 fC against a 10 ps limit, and at 1 the error is 0.01 fC.
    lines += [
        ".options method=trap trtol=1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 1p {stop:.6e} 0 {STEP_LIMIT:.3e}",
        "wrdata pfd.dat " + " ".join(f"v({net})" for net in SIGNALS[:-1]) + " i(vctrl)",
        'echo "finished = 1"',
        ".endc",
    ]
    return "\n".join(lines)


def trim_deck(corner, vctrl=VCTRL, icp=ICP_CODE):
    """The pump idle with cp_en high, every trim code in turn from -128 up."""
    sources = []
    for bit in range(BITS):
        levels = [bits(code)[bit] for code in CODES]
        points = [f"0 {levels[0] * corner.vdd:.4g}"]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                start = index * HOLD
                points += [f"{start * 1e9:.4f}n {levels[index - 1] * corner.vdd:.4g}",
                           f"{(start + EDGE) * 1e9:.4f}n {levels[index] * corner.vdd:.4g}"]
        sources.append(f"Vbal{bit} bal{bit} vss PWL({' '.join(points)})")
    lines = [f"Vdd vdd 0 {corner.vdd}", "Vss vss 0 0",
             "Vup up vss 0", f"Vupb up_b vss {corner.vdd}",
             "Vdn dn vss 0", f"Vdnb dn_b vss {corner.vdd}"]
    lines += pump_lines(corner.vdd, balance=sources, vctrl=vctrl, icp=icp)
    # A unit is 20 nA, and at the common reltol the current read at vctrl wandered by about 4 nA.
    lines += [
        ".options method=trap reltol=1e-6 vntol=1e-8",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 10p {len(CODES) * HOLD:.6e} 0 {TRIM_STEP_LIMIT:.3e}",
        "wrdata trim.dat i(vctrl)",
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
            worst = np.argmin(np.abs(value - corner.vdd / 2))
            raise spice.SimulationError(f"pfd: {net} not at a logic level at the end of a cycle "
                                        f"({value[worst]:.3f} V at {errors[worst]:g} ps)")
        states[net] = value > corner.vdd / 2
    return states


def threshold(errors, hits, key):
    """Phase error that splits HITS best into False below and True above: the midpoint between
    two steps with the fewest hits out of order, and the mean of such midpoints on a tie. Near
    its decision point the sign flop can give single steps out of order, which the logic's
    averaging of 16 samples of lead also meets."""
    order = np.argsort(errors)
    errors, hits = errors[order], hits[order].astype(int)
    middles = 0.5 * (errors[1:] + errors[:-1])
    wrong = np.array([np.sum(hits[:k + 1]) + np.sum(1 - hits[k + 1:]) for k in range(middles.size)])
    if hits.min() == hits.max() or wrong.min() >= min(np.sum(hits), np.sum(1 - hits)):
        raise spice.SimulationError(f"{key} does not change over {errors[0]:g} to {errors[-1]:g} ps: "
                                    + "".join(str(hit) for hit in hits))
    return float(np.mean(middles[wrong == wrong.min()])), int(wrong.min())


def window_edges(late, early, flip):
    """Phase errors at which late and early fire, less the one at which lead flips. A window
    that works gives late positive and early negative; the figures are signed as found."""
    values = np.array([late, early, flip], dtype=float)
    if not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"pfd: window edges {late}, {early} about a flip at {flip}")
    return float(late - flip), float(early - flip)


def slope_figures(errors, charge, point, span=SLOPE_SPAN):
    """Least and largest local slope of the net charge a cycle over SPAN each side of POINT,
    each against the mean slope there, and the local slope (C/ps) of the step that holds POINT.
    The ends of the span are interpolated."""
    order = np.argsort(errors)
    errors = np.asarray(errors, dtype=float)[order]
    charge = np.asarray(charge, dtype=float)[order]
    low, high = point - span, point + span
    if errors.size < 3 or np.any(np.diff(errors) <= 0):
        raise spice.SimulationError("pfd: the charge staircase needs three distinct steps")
    if not (errors[0] <= low and high <= errors[-1]):
        raise spice.SimulationError(f"pfd: {low:.1f} to {high:.1f} ps lies off the staircase")
    inside = (errors > low) & (errors < high)
    x = np.concatenate([[low], errors[inside], [high]])
    y = np.concatenate([[np.interp(low, errors, charge)], charge[inside], [np.interp(high, errors, charge)]])
    local = np.diff(y) / np.diff(x)
    mean = (y[-1] - y[0]) / (x[-1] - x[0])
    if mean <= 0:
        raise spice.SimulationError("pfd: the net charge does not rise about the balance point")
    step = min(int(np.searchsorted(x, point, side="right")) - 1, local.size - 1)
    return float(local.min() / mean), float(local.max() / mean), float(local[step])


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


def integral(time, value, start, stop):
    """Trapezoidal integral of VALUE from START to STOP, the ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def cycle_charge(table, count):
    """Net charge into vctrl in each reference cycle, in coulombs."""
    return np.array([integral(table["time"], table["ivctrl"], cycle * PERIOD, (cycle + 1) * PERIOD)
                     for cycle in range(count)])


def crossing(errors, charge, key):
    """Phase error in ps where CHARGE, rising with ERRORS, passes zero, by linear interpolation
    between the two steps around the only sign change. None when it lies off the staircase."""
    order = np.argsort(errors)
    errors, charge = errors[order], charge[order]
    positive = charge > 0
    if not positive[-1] or positive[0]:
        return None
    changes = np.nonzero(positive[1:] != positive[:-1])[0]
    if changes.size != 1:
        raise spice.SimulationError(f"{key}: net charge changes sign {changes.size} times")
    k = changes[0]
    return float(errors[k] - charge[k] * (errors[k + 1] - errors[k]) / (charge[k + 1] - charge[k]))


def probe_run(corner, vctrl=VCTRL, icp=ICP_CODE):
    """Cycles at zero phase error: the reset overlap, the path skew, near which lead flips, and
    the net charge, which places the balance point."""
    errors = np.zeros(SETTLE)
    run = spice.run(corner, "pfd_overlap", deck(corner, errors, vctrl, icp))
    run.figure("finished")
    table = run.table("pfd.dat", SIGNALS)
    figures = overlap(corner, table)
    charge = cycle_charge(table, SETTLE)[-1]
    return figures, charge


def staircase_run(corner, probe, vctrl=VCTRL, icp=ICP_CODE):
    """The staircase transient: waveforms, phase errors and the rising sweep. The 1 ps steps
    cover the expected lead flip and the balance point that the net charge at zero phase error
    gives at 100 uA."""
    figures, charge = probe
    # The up edge moves with the dn edge by about 0.2 ps a ps, so the skew closes late. On the
    # nominal corners and ten mismatch samples at typical, lead flipped within 14 ps of this.
    flip_guess = SKEW_TO_FLIP * figures["path_skew_ps"]
    balance_guess = float(np.clip(-charge / GAIN, flip_guess - 4 * MARGIN, flip_guess + 4 * MARGIN))
    low = np.floor(min(flip_guess, balance_guess)) - MARGIN
    high = np.ceil(max(flip_guess, balance_guess)) + MARGIN
    rising = staircase(low, high)
    errors = np.concatenate([np.full(LEAD_IN, rising[0]), rising])
    run = spice.run(corner, "pfd_staircase", deck(corner, errors, vctrl, icp))
    run.figure("finished")
    table = run.table("pfd.dat", SIGNALS)
    return {"table": table, "errors": errors, "sweep": slice(LEAD_IN, None), "fine": (low, high)}


def fine_run(corner, centre, width, vctrl=VCTRL, icp=ICP_CODE):
    """Rising and falling quarter-picosecond steps over the sign flip, after settling there."""
    rising, falling = fine_staircase(centre, width)
    errors = np.concatenate([np.full(LEAD_IN, rising[0]), rising, falling])
    run = spice.run(corner, "pfd_sign", deck(corner, errors, vctrl, icp))
    run.figure("finished")
    table = run.table("pfd.dat", SIGNALS)
    first = LEAD_IN
    return {"table": table, "errors": errors,
            "sweeps": {"rising": slice(first, first + rising.size), "falling": slice(first + rising.size, None)}}


def trim_currents(corner, vctrl=VCTRL, icp=ICP_CODE):
    """Steady current of the trim into vctrl at every code, pump idle and cp_en high, in amperes.
    Each hold is averaged over its last AVERAGE, after the code change has settled."""
    run = spice.run(corner, "pfd_trim", trim_deck(corner, vctrl, icp))
    run.figure("finished")
    table = run.table("trim.dat", ["ivctrl"])
    if table["time"][-1] < len(CODES) * HOLD * 0.999:
        raise spice.SimulationError("pfd_trim: transient ended early")
    return np.array([integral(table["time"], table["ivctrl"], (k + 1) * HOLD - AVERAGE, (k + 1) * HOLD)
                     / AVERAGE for k in range(len(CODES))])


def sign_flip(corner, coarse, vctrl=VCTRL, icp=ICP_CODE):
    """The phase error at which lead flips: found to 1 ps on the staircase, then to a quarter
    picosecond, rising and falling, by a second run over that step."""
    states = levels(corner, coarse["table"], coarse["errors"])
    part = coarse["sweep"]
    errors = coarse["errors"][part]
    rough, _ = threshold(errors, states["lead"][part], "lead")
    gap = np.min(errors[errors > rough]) - np.max(errors[errors < rough])
    fine = fine_run(corner, rough, max(FINE, gap / 2 + 0.5), vctrl, icp)
    fine_states = levels(corner, fine["table"], fine["errors"])
    flips = {sweep: threshold(fine["errors"][part], fine_states["lead"][part], f"lead {sweep}")
             for sweep, part in fine["sweeps"].items()}
    return {"offset": 0.5 * (flips["rising"][0] + flips["falling"][0]),
            "hysteresis": abs(flips["rising"][0] - flips["falling"][0]),
            "disorder": flips["rising"][1] + flips["falling"][1],
            "states": states, "fine": fine, "fine_states": fine_states}


def search(lead):
    """The logic's binary search on the balance code, eight steps from the MSB down. Each step
    sets the next bit and keeps it when LEAD(code) is high."""
    offset = 2 ** (BITS - 1)
    word = 0
    for bit in reversed(range(BITS)):
        trial = word | (1 << bit)
        if lead(trial - offset):
            word = trial
    return word - offset


def balance(corner, coarse=None, sign=None, vctrl=VCTRL, icp=ICP_CODE):
    """Balance trim figures at CORNER as a dict: the untrimmed balance, the code that the
    logic's search finds, the residual at that code, and the trim's steps and range.

    The loop is taken as settled at the pump's balance point for each code, where the net
    charge a cycle is zero. That comes from the staircase's net charge a cycle against the
    phase error, plus the trim's steady current at the code over one reference cycle. Lead
    high means fb is late of the sign flop's decision point. A higher code adds current into
    vctrl and moves the balance point earlier, so the search keeps a bit when lead is high.
    VCTRL and ICP are the held control voltage and the pump code; the lock bench holds them
    where the loop runs, because the pump's balance moves with both. cpu_s counts every child process that ends during the call."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    if coarse is None:
        coarse = staircase_run(corner, probe_run(corner, vctrl, icp), vctrl, icp)
    sign = sign or sign_flip(corner, coarse, vctrl, icp)
    flip_ps = sign["offset"]
    currents = trim_currents(corner, vctrl, icp)

    part = coarse["sweep"]
    order = np.argsort(coarse["errors"][part])
    errors = coarse["errors"][part][order]
    charge = cycle_charge(coarse["table"], len(coarse["errors"]))[part][order]
    # Some mismatch samples hold the net charge flat within 1e-5 fC over several picoseconds,
    # so falls below FLAT are read as flat and the charge is taken as its running maximum.
    reversal = float(np.max(-np.diff(charge)))
    if reversal >= FLAT:
        worst = int(np.argmax(-np.diff(charge)))
        raise spice.SimulationError(f"net charge a cycle falls from {errors[worst]:g} to "
                                    f"{errors[worst + 1]:g} ps, so lead does not give the side "
                                    "of the balance point")
    charge = np.maximum.accumulate(charge)
    zero = 2 ** (BITS - 1)
    extra = (currents - currents[zero]) * PERIOD

    def point(code):
        return crossing(errors, charge + extra[code + zero], f"code {code}")

    # Net charge rises with the phase error, so the balance point of a code lies late of the
    # flop's decision point exactly when its net charge there is negative.
    at_flip = np.interp(flip_ps, errors, charge)
    code = search(lambda trial: at_flip + extra[trial + zero] < 0)

    untrimmed, trimmed = point(0), point(code)
    low, high = coarse["fine"]
    for name, value in (("untrimmed balance point", untrimmed), ("trimmed balance point", trimmed),
                        ("lead flip", flip_ps)):
        if value is None or not low <= value <= high:
            raise spice.SimulationError(f"the {name} lies outside the 1 ps steps of the staircase "
                                        f"({low:g} to {high:g} ps)")
    points = np.array([np.nan if point(c) is None else point(c) for c in CODES])
    steps = points[:-1] - points[1:]
    steps = steps[np.isfinite(steps)]

    slope_low, slope_high, gain_local = slope_figures(errors, charge + extra[code + zero], trimmed)
    icp_a = pump_current(corner, vctrl, icp)

    found = min(code + zero, len(CODES) - 2)
    outer = (errors < low) | (errors > high)
    gain = np.polyfit(errors[outer], charge[outer], 1)[0]
    unit = float(np.mean(np.diff(currents)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {
        "sign_offset_ps": flip_ps,
        "sign_hysteresis_ps": sign["hysteresis"],
        "sign_disorder": float(sign["disorder"]),
        "balance_ps": untrimmed - flip_ps,
        "balance_code": float(code),
        "balance_residual_ps": trimmed - flip_ps,
        "balance_step_ps": float(np.max(steps)),
        "balance_step_min_ps": float(np.min(steps)),
        "balance_step_codes": float(steps.size),
        "balance_step_found_ps": float(points[found] - points[found + 1]),
        "balance_unit_na": unit * 1e9,
        "balance_unit_ps": unit * PERIOD / gain,
        "balance_range_low_ps": (currents[0] - currents[zero]) * PERIOD / gain,
        "balance_range_high_ps": (currents[-1] - currents[zero]) * PERIOD / gain,
        "balance_code0_na": currents[zero] * 1e9,
        "charge_gain_fc_per_ps": gain * 1e15,
        "charge_gain_min_fc_per_ps": float(np.min(np.diff(charge) / np.diff(errors))) * 1e15,
        "charge_slope_low": slope_low,
        "charge_slope_high": slope_high,
        "charge_gain_ratio": gain_local / (icp_a * 1e-12),
        "charge_gain_local_fc_per_ps": gain_local * 1e15,
        "icp_ua": icp_a * 1e6,
        "cpu_s": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
    }


def measure(corner):
    start = resource.getrusage(resource.RUSAGE_SELF)
    probe = probe_run(corner)
    figures = dict(probe[0])
    coarse = staircase_run(corner, probe)
    sign = sign_flip(corner, coarse)

    part = coarse["sweep"]
    errors, states = coarse["errors"][part], {net: hits[part] for net, hits in sign["states"].items()}
    # late fires above its edge and early below its own
    late, late_disorder = threshold(errors, states["late"], "late")
    early, early_disorder = threshold(errors, ~states["early"], "early")

    # lead must be right for every error of 1 ps or more
    tested = np.concatenate([errors, sign["fine"]["errors"][LEAD_IN:]])
    lead = np.concatenate([states["lead"], sign["fine_states"]["lead"][LEAD_IN:]])
    wrong = (np.abs(tested) >= 1.0) & (lead != (tested > 0))

    trim = balance(corner, coarse, sign)
    trim.pop("cpu_s")
    figures["sign_offset_ps"] = trim.pop("sign_offset_ps")
    figures["sign_hysteresis_ps"] = trim.pop("sign_hysteresis_ps")
    figures["sign_disorder"] = trim.pop("sign_disorder")
    figures["sign_wrong"] = float(np.count_nonzero(wrong))
    figures["window_late_ps"], figures["window_early_ps"] = window_edges(late, early, figures["sign_offset_ps"])
    figures["window_disorder"] = float(late_disorder + early_disorder)
    figures.update(trim)
    end = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
                        + children.ru_utime + children.ru_stime)
    return figures


if __name__ == "__main__":
    spice.main(measure)
