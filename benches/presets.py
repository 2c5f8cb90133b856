"""Presets of the whole-loop run, taken from the block benches at the same corner."""

import math

import spice

F_OSC = 8e9
FREF = 250e6
ICP_UNIT_UA = 50.0
KVCO_PLAN_MHZ_PER_V = 600.0
KICK_S = 10e-9
BETA_PLAN = 0.2


def icp_code(kvco_mhz_per_v):
    """Pump code that holds Icp times Kvco at the plan's 100 uA times 600 MHz/V."""
    target = 100.0 * KVCO_PLAN_MHZ_PER_V / kvco_mhz_per_v
    return min(3, max(0, round(target / ICP_UNIT_UA) - 1))


def filter_capacitance(corner):
    """Total capacitance of the loop filter at this corner, from its impedance at 1 kHz."""
    run = spice.run(corner, "filter_c", """
Xfilter vctrl 0 loop_filter
Itest 0 vctrl dc 0 ac 1
.control
set num_threads=1
ac lin 1 1k 1k
let impedance = mag(v(vctrl))
echo "impedance_ohm = $&impedance"
.endc
""")
    return 1 / (2 * math.pi * 1e3 * run.figure("impedance_ohm"))


def kick_gain(capacitance, beta, kvco_hz_per_v):
    """Preset current per second of fb-to-ref offset.

    With injection on, an offset r settles where the free-running frequency is off by
    F_OSC*r*beta*FREF, so vctrl must move by that over Kvco, delivered in KICK_S."""
    return capacitance * F_OSC * beta * FREF / (kvco_hz_per_v * KICK_S)


def loop_presets(corner):
    import delay
    import pulse
    import vco

    band, vctrl, kvco = vco.tuning(corner)
    # the pulse bench cannot always fit beta; the preset charge then uses the plan's value
    try:
        beta = pulse.measure(corner)["beta"]
    except spice.SimulationError:
        beta = float("nan")
    beta_from_bench = math.isfinite(beta) and 0.05 < beta < 1
    if not beta_from_bench:
        beta = BETA_PLAN
    capacitance = filter_capacitance(corner)
    return {"band": band, "vctrl": vctrl, "kvco_mhz_per_v": kvco / 1e6,
            "icp_code": icp_code(kvco / 1e6), "step": delay.mean_step_ps(corner), "beta": beta,
            "beta_from_bench": float(beta_from_bench), "filter_pf": capacitance * 1e12, "kick_gain": kick_gain(capacitance, beta, kvco),
            "kick_high": 0.75, "kick_low": 0.35}
