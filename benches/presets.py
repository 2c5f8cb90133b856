"""Codes, presets and the behavioural oscillator of the lock runs, from the block benches at the
same corner."""

import cmath
import math
import threading

import numpy as np

import spice

F_OSC = 8e9
FREF = 250e6
RATIO = 32
ICP_UNIT_UA = 50.0
KVCO_PLAN_MHZ_PER_V = 600.0
RESET_CODE = 32
CODES = 64
HALF_PERIOD = 0.5 / F_OSC
SOFTNESS = 0.025        # knee of the injection pair's conduction, V
LOCAL = 3               # codes swept on each side of the predicted sign change

# PUMP CODE BY BAND
# The logic's reset table, which bring-up writes again. A chip does not know its corner, so the
# table holds one code a band for every corner: icp_code of the vco bench's Kvco at 8.0 GHz at
# typical (469 MHz/V in band 3, 722 in band 4), and the end codes beyond. The lock and model
# benches both take the code from it.
ICP_TABLE = (3, 3, 3, 2, 1, 0, 0, 0)


def icp_code(kvco_mhz_per_v):
    """Pump code that holds Icp times Kvco at the plan's 100 uA times 600 MHz/V."""
    target = 100.0 * KVCO_PLAN_MHZ_PER_V / kvco_mhz_per_v
    return min(3, max(0, round(target / ICP_UNIT_UA) - 1))


def code_bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


def signed_bits(value):
    """Two's complement bits, LSB first, of an 8-bit balance code."""
    if not -128 <= value <= 127:
        raise ValueError(f"balance code {value} outside -128 to 127")
    return code_bits(value & 0xFF, 8)


# FILTER AND PUMP

def filter_values(corner):
    """(R, C1, C2) of the loop filter at this corner, from its admittance at 1 kHz and 1 GHz."""
    run = spice.run(corner, "filter_values", """
Xfilter vctrl 0 loop_filter
Itest 0 vctrl dc 0 ac 1
.control
set num_threads=1
ac lin 1 1k 1k
let yre = real(1/v(vctrl))
let yim = imag(1/v(vctrl))
echo "low_re = $&yre"
echo "low_im = $&yim"
ac lin 1 1g 1g
let yre = real(1/v(vctrl))
let yim = imag(1/v(vctrl))
echo "high_re = $&yre"
echo "high_im = $&yim"
.endc
""")
    low = complex(run.figure("low_re"), run.figure("low_im"))
    high = complex(run.figure("high_re"), run.figure("high_im"))
    total = low.imag / (2 * math.pi * 1e3)
    shunt = high.imag / (2 * math.pi * 1e9)
    return 1 / high.real, total - shunt, shunt


def pump_current(corner, icp):
    """Mean of the up and down currents of the pump at this code, vctrl held at 0.6 V."""
    vdd = corner.vdd
    bits = code_bits(icp, 2)
    lines = [
        f"Vdd vdd 0 {vdd}",
        "Xbias ib_vco ib_div8 ib_div4 ib_cp vmid vdd 0 bias",
        "Rvco ib_vco 0 5k", "Rdiv8 ib_div8 0 5k", "Rdiv4 ib_div4 0 5k",
        "Vup up 0 0", "Vupb up_b 0 0", "Vdn dn 0 0", "Vdnb dn_b 0 0",
        f"Ven cp_en 0 {vdd}", "Vpre preset 0 0",
        f"Vicp0 icp0 0 {vdd * bits[0]}", f"Vicp1 icp1 0 {vdd * bits[1]}",
        "Xpump up up_b dn dn_b cp_en preset icp0 icp1 0 0 0 0 0 0 0 0 vctrl vmid ib_cp vdd 0 charge_pump",
        "Vctrl vctrl 0 0.6",
        ".control", "set num_threads=1",
        f"alter Vup dc={vdd}", "alter Vupb dc=0", f"alter Vdn dc=0", f"alter Vdnb dc={vdd}",
        "op", "let iup = i(Vctrl)", 'echo "up_a = $&iup"',
        "alter Vup dc=0", f"alter Vupb dc={vdd}", f"alter Vdn dc={vdd}", "alter Vdnb dc=0",
        "op", "let idn = -i(Vctrl)", 'echo "dn_a = $&idn"',
        ".endc",
    ]
    run = spice.run(corner, "pump_current", "\n".join(lines))
    return 0.5 * (run.figure("up_a") + run.figure("dn_a"))


# BEHAVIOURAL OSCILLATOR

def conduction(level, threshold, softness=SOFTNESS):
    """Overdrive of the injection pair with a soft knee, as in the oscillator model."""
    over = (np.asarray(level) - threshold) / softness
    return softness * np.where(over > 30, over, np.log1p(np.exp(np.minimum(over, 30))))


def injection_fit(time, inj, middle, beta, landing, threshold, f_osc=F_OSC):
    """(kinj, gamma) of the model's pull from one pulse of the gate.

    The pull, kinj * conduction(inj) * sin(2 theta + gamma), removes a share BETA of a small
    phase error each pulse and locks the zero crossing LANDING after the pulse's half-swing
    MIDDLE, both as the pulse bench measured them on transistors."""
    if np.max(inj) <= threshold:
        raise spice.SimulationError("the injection pulse never reaches the pair's threshold")
    weight = conduction(inj, threshold)
    spectrum = np.trapezoid(weight * np.exp(4j * math.pi * f_osc * np.asarray(time)), time)
    if abs(spectrum) <= 0:
        raise spice.SimulationError("the injection pulse never reaches the pair's threshold")
    kinj = beta / (2 * abs(spectrum))
    gamma = (-cmath.phase(spectrum) + 4 * math.pi * f_osc * (middle + landing)) % (2 * math.pi)
    return kinj, gamma


def tuning_fit(volts, freqs, centre):
    """Quadratic of f against vctrl - CENTRE through the three grid points that the vco bench
    used to find CENTRE, so the fit passes through 8.0 GHz there."""
    volts, freqs = np.asarray(volts), np.asarray(freqs)
    interval = int(np.searchsorted(volts, centre)) - 1
    first = min(max(interval, 0), volts.size - 3)
    if first < 0:
        raise spice.SimulationError("too few tuning points for a fit")
    points = slice(first, first + 3)
    coefficients = np.polyfit(volts[points] - centre, freqs[points], 2)
    return [float(c) for c in coefficients[::-1]]


def frequency(fit, vctrl):
    x = vctrl - fit["vfit"]
    return fit["f0"] + fit["f1"] * x + fit["f2"] * x * x


def vctrl_for(fit, target):
    """Control voltage where the fitted tuning reaches TARGET, nearest the fit centre."""
    a, b, c = fit["f2"], fit["f1"], fit["f0"] - target
    if abs(a) < 1e-6 * abs(b):
        return fit["vfit"] - c / b
    roots = np.roots([a, b, c])
    roots = roots[np.abs(roots.imag) < 1e-12].real
    if roots.size == 0:
        raise spice.SimulationError(f"the tuning fit never reaches {target / 1e9:.4f} GHz")
    return fit["vfit"] + roots[np.argmin(np.abs(roots))]


def static_shift(beta, offset_hz):
    """Phase in rad, at the oscillator, by which a frequency offset moves the model off its
    lock point: the drift of one reference cycle equals the pull of one pulse."""
    share = 4 * math.pi * offset_hz / (FREF * beta)
    if abs(share) >= 1:
        raise spice.SimulationError(f"{offset_hz / 1e6:.2f} MHz is outside the model's lock range")
    return 0.5 * math.asin(share)


# DELAY CODE

def wrap(value, span):
    """VALUE moved by whole SPANs into (-SPAN/2, SPAN/2]."""
    return value - span * math.ceil(value / span - 0.5)


def trim_start(delays, landing, chain, sign_offset):
    """Code at which the trim finds lead changing, walking from the reset code, and the
    direction of that walk.

    DELAYS maps codes to the time from ref_out to the pulse middle. In injection lock with the
    oscillator at 8.0 GHz, fb follows that middle by LANDING plus the CHAIN delay, modulo half a
    period, and lead is high while fb is later than SIGN_OFFSET."""
    def error(code):
        return delays[code] + landing + chain - sign_offset

    start = wrap(error(RESET_CODE), HALF_PERIOD)
    direction = -1 if start > 0 else 1
    code = RESET_CODE
    while 0 <= code + direction < CODES:
        code += direction
        if (start + error(code) - error(RESET_CODE) > 0) != (start > 0):
            return code, direction
    raise spice.SimulationError("the trim reaches an end code before lead changes")


def gather(corner):
    """Run the block benches that the lock runs need, side by side where they are independent."""
    import delay
    import divider
    import pfd
    import pulse
    import vco

    found, errors = {}, []

    def task(name, function):
        def body():
            try:
                found[name] = function()
            except Exception as exc:  # reported below, never skipped
                errors.append(f"{name}: {exc}")
        return threading.Thread(target=body)

    # The pump's balance moves with vctrl, so it is trimmed where the band reaches 8.0 GHz.
    curves = {}
    first = [task("tuning", lambda: vco.tuning(corner, curves)),
             task("timing", lambda: divider.loop_timing(corner)),
             task("delays", lambda: delay.sweep(corner, codes=[0, 63, 0, 63], name="delay_ends")),
             task("filter", lambda: filter_values(corner))]
    for thread in first:
        thread.start()
    first[0].join()
    if errors:
        raise spice.SimulationError("; ".join(errors))
    found["curves"] = curves

    shape = {}
    band, vctrl, kvco = found["tuning"]
    code = ICP_TABLE[band]
    second = [task("pulse", lambda: pulse.measure(corner, found["tuning"], shape)),
              task("balance", lambda: pfd.balance(corner, vctrl=round(vctrl, 4), icp=code)),
              task("icp", lambda: pump_current(corner, code))]
    for thread in second:
        thread.start()
    for thread in first[1:] + second:
        thread.join()
    if errors:
        raise spice.SimulationError("; ".join(errors))
    found["shape"] = shape
    found["icp_code"] = code
    return found


def loop_presets(corner):
    """Everything the lock runs take from the block benches at this corner."""
    import delay

    found = gather(corner)
    band, vctrl_8g, kvco = found["tuning"]
    volts, freqs, _ = found["curves"][band]
    f0, f1, f2 = tuning_fit(volts, freqs, vctrl_8g)
    tuning = {"vfit": vctrl_8g, "f0": f0, "f1": f1, "f2": f2}

    figures = found["pulse"]
    shape = found["shape"]
    beta = figures["beta"]
    landing = figures["landing_ps"] * 1e-12
    threshold = figures["crossing_v"] + (figures["peak_v"] - figures["crossing_v"]
                                         - figures["overdrive_mv"] * 1e-3)
    kinj, gamma = injection_fit(shape["time"], shape["inj"], shape["middle"], beta, landing,
                                threshold)

    timing = found["timing"]
    balance = found["balance"]
    sign_offset = balance["sign_offset_ps"] * 1e-12

    # The ends give the mean step; a short sweep near the predicted sign change gives the
    # delays that the prediction uses.
    ends = found["delays"]
    line = ends["reference_s"] + ends["line_offset_ps"] * 1e-12
    low, high = ends["delay_ps"][0], ends["delay_ps"][1]
    rough = {code: (low + (high - low) * code / 63) * 1e-12 - line for code in range(CODES)}
    guess, _ = trim_start(rough, landing, timing["fb_s"], sign_offset)
    codes = list(range(max(0, guess - LOCAL), min(CODES, guess + LOCAL + 1)))
    local = delay.sweep(corner, codes=codes, name="delay_local")
    shift = np.mean([local["delay_ps"][k] * 1e-12 - local["line_offset_ps"] * 1e-12 - rough[code]
                     for k, code in enumerate(codes)])
    delays = {code: rough[code] + shift for code in range(CODES)}
    for k, code in enumerate(codes):
        delays[code] = (local["delay_ps"][k] - local["line_offset_ps"]) * 1e-12
    trim, direction = trim_start(delays, landing, timing["fb_s"], sign_offset)

    resistance, c1, c2 = found["filter"]
    return {
        "band": band, "vctrl_8g": vctrl_8g, "kvco_mhz_per_v": kvco / 1e6, "tuning": tuning,
        "beta": beta, "landing_s": landing, "threshold_v": threshold, "kinj": kinj,
        "gamma": gamma, "crossing_v": figures["crossing_v"],
        "chain_fb_s": timing["fb_s"], "chain_fbq_s": timing["fbq_s"],
        "fb_rise_s": timing["fb_rise_s"],
        "line_offset_s": line, "delays_s": delays, "step_s": (high - low) * 1e-12 / 63,
        "trim_code": trim, "trim_direction": direction,
        "balance": balance, "balance_code": int(balance["balance_code"]),
        "sign_offset_s": sign_offset,
        "icp_code": found["icp_code"], "icp_a": found["icp"],
        "filter_r": resistance, "filter_c1": c1, "filter_c2": c2,
    }
