#!/usr/bin/env python3
"""Behavioural loop model of canlock at the corner: the pump loop's gain, and the lock sequence
from reset with the control logic, both from the block benches at the same corner."""

import copy
import math
import resource
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import presets  # noqa: E402
import pulse  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

RATIO = 32
FREF = 250e6
CYCLE = 1 / FREF
F_OSC = 8e9
OSCILLATOR = "model/loop_oscillator.va"
WRAPPER = "model/control_cosim.v"
RTL = "rtl"

# AC SWEEP OF THE FILTER
SWEEP_START = 1e4
SWEEP_STOP = 1e9
POINTS_PER_DECADE = 200


class LoopError(ValueError):
    pass


# LOOP GAIN

def filter_impedance(corner):
    """(frequency, Z) of the kit's loop_filter subcircuit from an ngspice .ac run."""
    run = spice.run(corner, "model_filter", f"""
Xfilter vctrl 0 loop_filter
Itest 0 vctrl dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
ac dec {POINTS_PER_DECADE} {SWEEP_START:g} {SWEEP_STOP:g}
let zre = real(v(vctrl))
let zim = imag(v(vctrl))
wrdata filter_z.txt zre zim
echo "finished = 1"
.endc
""")
    run.figure("finished")
    table = run.table("filter_z.txt", ["zre", "zim"])
    return table["time"], table["zre"] + 1j * table["zim"]


def open_loop(freq, impedance, gain, kvco, ratio=RATIO):
    """Open-loop gain of the pump loop with injection off. The PFD and pump give GAIN/2pi
    amperes a radian, GAIN being the net charge a cycle per second of phase error over the
    reference period (Icp for an ideal detector), and the oscillator 2pi Kvco rad/s a volt."""
    s = 2j * math.pi * np.asarray(freq)
    return gain / (2 * math.pi) * np.asarray(impedance) * 2 * math.pi * kvco / (s * ratio)


def crossover(freq, gain):
    """(unity-gain frequency, phase margin in degrees) of an open-loop gain sampled at FREQ.

    The magnitude is interpolated in log-log between the two points around its only fall
    through 1, and the phase linearly in log frequency there."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise LoopError("frequency and gain must be equal 1-D arrays of three or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise LoopError("loop gain holds a NaN or an infinity")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise LoopError("frequency must be positive and rise strictly")
    magnitude = np.abs(gain)
    if np.any(magnitude <= 0):
        raise LoopError("loop gain is zero at some frequency")

    level = np.log(magnitude)
    above = level > 0
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if falls.size != 1 or rises.size:
        raise LoopError(f"loop gain crosses unity {falls.size + rises.size} times, not once falling")
    k = falls[0]
    x = np.log(freq)
    share = level[k] / (level[k] - level[k + 1])
    unity = math.exp(x[k] + share * (x[k + 1] - x[k]))
    phase = np.unwrap(np.angle(gain))
    at = phase[k] + share * (phase[k + 1] - phase[k])
    margin = 180.0 + math.degrees(at)
    # unwrap starts from the first point, so bring the margin into (-180, 180]
    margin = (margin + 180.0) % 360.0 - 180.0
    return unity, margin


# LOCK RUN SCHEDULE
RELEASE = 100e-9        # reset released
SPI_START = 150e-9      # first frame after the release
SPI_BIT = 100e-9        # 10 MHz SCLK
SPI_GAP = 200e-9        # chip select high between frames
STOP = 40e-6
STEP_LIMIT = 10e-12
SAMPLE = 1e-9           # output grid of the saved waveforms
PRESET_RESISTANCE = 1e3
COMPLIANCE = 0.15       # pump source headroom scale, V
CONTROL_DELAY = 100e-12  # clock to output of the logic

# register map of the control logic
CONTROL = 0x02
ICP_LOW = 0x06
ENABLE_WORD = 0x07      # enable, auto relock, retrim enable

LOCK_SAVED = ["vctrl", "phase", "locked_a", "cp_en_a", "preset_a", "inj_en_a"] + \
    [f"band{bit}_a" for bit in range(3)] + [f"trim{bit}_a" for bit in range(6)] + \
    [f"bal{bit}_a" for bit in range(8)]


def build_control(folder):
    """Shared library of the control logic for d_cosim, built by Verilator in FOLDER."""
    sources = sorted((spice.ROOT / RTL).glob("*.sv"))
    if not (spice.ROOT / RTL / "canlock_control.sv").is_file():
        raise spice.SimulationError("missing rtl/canlock_control.sv")
    for tool in ("verilator", "ngspice"):
        if not shutil.which(tool):
            raise spice.SimulationError(f"missing tool: {tool}")
    folder.mkdir(parents=True, exist_ok=True)
    command = ["ngspice", "vlnggen", "--", "-Wno-fatal", "--top-module", "control_cosim",
               str(spice.ROOT / WRAPPER)] + [str(path) for path in sources]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(done.stdout + done.stderr)
    library = folder / "control_cosim.so"
    if done.returncode != 0 or not library.is_file():
        raise spice.SimulationError(f"the control logic did not build; see {folder / 'build.log'}")
    return library


def spi_frames(frames, vdd, start=SPI_START):
    """PWL sources for SCLK, CS_N and MOSI that write FRAMES, lists of bytes, in mode 0, MSB
    first. Returns the source lines and the time the last frame ends."""
    sclk, cs_n, mosi = [(0, 0)], [(0, 1)], [(0, 0)]
    now = start
    for frame in frames:
        cs_n += [(now, 1), (now + 50e-12, 0)]
        now += SPI_BIT / 2
        for byte in frame:
            for bit in reversed(range(8)):
                level = (byte >> bit) & 1
                mosi += [(now, mosi[-1][1]), (now + 50e-12, level)]
                sclk += [(now + SPI_BIT / 2, 0), (now + SPI_BIT / 2 + 50e-12, 1),
                         (now + SPI_BIT, 1), (now + SPI_BIT + 50e-12, 0)]
                now += SPI_BIT
        now += SPI_BIT / 2
        cs_n += [(now, 0), (now + 50e-12, 1)]
        now += SPI_GAP

    def source(name, points):
        text = " ".join(f"{time:.6e} {level * vdd:g}" for time, level in points)
        return f"V{name} {name}_a 0 pwl({text})"

    return [source("sclk", sclk), source("cs_n", cs_n), source("mosi", mosi)], now


def oscillator_card(loop, vdd):
    bands = " ".join(f"b{band}f{power}={value:.9e}" for band in range(8)
                     for power, value in enumerate(loop["bands"][band]))
    return (f".model oscillator canlock_loop_oscillator fref={FREF:.6g} vlogic={vdd} "
            f"vmid={loop['vmid']:.6f} vlowest={vco.WINDOW[0]} vhighest={vco.WINDOW[1]} {bands} "
            f"line={loop['line_s']:.6e} step={loop['step_s']:.6e} "
            f"sharpness={loop['sharpness']:g} vlow={loop['vlow']:g} vpeak={loop['vpeak']:g} "
            f"kinj={loop['kinj']:.6e} vt={loop['vt']:g} vs={presets.SOFTNESS} "
            f"gamma={loop['gamma']:.6f} delay_fb={loop['delay_fb']:.6e} "
            f"delay_fbq={loop['delay_fbq']:.6e} slot_fb={loop['slot']:.6f} "
            f"slot_fbq={loop['slot'] / 4:.6f} sharp=80 rout=300")


def pulse_shape(loop, points=8001):
    """(time, level) of the model's injection pulse at code 0 over one reference cycle."""
    time = loop["line_s"] + np.linspace(-0.5, 0.5, points) * CYCLE
    bump = np.exp(loop["sharpness"] * (np.cos(2 * math.pi * FREF * (time - loop["line_s"])) - 1))
    return time, loop["vlow"] + (loop["vpeak"] - loop["vlow"]) * bump


def lock_deck(loop, vdd, library):
    """The whole behavioural loop from reset: reference, logic clock, control logic through
    d_cosim, PFD, sign flop, window samplers, pump, the kit's filter and the oscillator."""
    half = vdd / 2
    frames = [[CONTROL, ENABLE_WORD], [ICP_LOW] + loop["icp_table"]]
    spi, _ = spi_frames(frames, vdd)
    levels = [f"v({net}_a)/{vdd}" for net in ("icp0", "icp1")]
    currents = loop["icp_a"]
    icp = " + ".join(f"{currents[code]:.6e}*({levels[0] if code & 1 else '1 - ' + levels[0]})"
                     f"*({levels[1] if code & 2 else '1 - ' + levels[1]})" for code in range(4))
    bal = " + ".join(f"{2 ** bit}*v(bal{bit}_a)/{vdd}" for bit in range(7)) + f" - 128*v(bal7_a)/{vdd}"
    code_nets = [f"band{bit}" for bit in (2, 1, 0)] + [f"trim{bit}" for bit in range(5, -1, -1)]
    retime = "\n".join(f"aretime_{net} {net}_l ref_b null null {net} {net}_n sampler"
                       for net in code_nets)
    levels_out = code_nets + ["inj_en", "cp_en", "preset", "icp1", "icp0", "up", "dn", "locked"] + \
        [f"bal{bit}" for bit in range(7, -1, -1)]
    outputs = ["miso"] + [f"{net}_l" for net in code_nets] + \
        [f"bal{bit}" for bit in range(7, -1, -1)] + ["icp1", "icp0", "cp_en", "preset", "inj_en", "locked"]
    period = 1 / FREF
    return f"""
* REFERENCE, RESET AND SPI
Vref ref_a 0 pulse(0 {vdd} 0 1p 1p {period / 2 - 1e-12:.6e} {period:.6e})
Vrst rst_n_a 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 50e-12:.6e} {vdd})
{chr(10).join(spi)}
ain [ref_a rst_n_a sclk_a cs_n_a mosi_a fb_a fbq_a] [ref rst_n sclk cs_n mosi fb fbq] bridge_in
.model bridge_in adc_bridge(in_low={half} in_high={half} rise_delay=1e-12 fall_delay=1e-12)

* LOGIC CLOCK, THE REFERENCE OVER 2
atie one high
.model high d_pullup(load=1e-15)
aclock clk_b ref null null clk clk_b toggle
.model toggle d_dff(clk_delay=60e-12 set_delay=60e-12 reset_delay=60e-12 ic=0 rise_delay=20e-12 fall_delay=20e-12)

* CONTROL LOGIC
* d_cosim takes the bus nets most significant bit first.
acontrol [clk rst_n fbq lead early late sclk cs_n mosi] [{' '.join(outputs)}] control
.model control d_cosim simulation="{library}" delay={CONTROL_DELAY:.3e}

* CODES RETIMED ON THE FALLING REFERENCE EDGE
aref_b ref ref_b inverter
.model inverter d_inverter(rise_delay=10e-12 fall_delay=10e-12 input_load=1e-15)
{retime}

* PHASE DETECTOR, SIGN FLOP AND WINDOW SAMPLERS
aup one ref null reset up up_b pfd_flop
adn one fb null reset dn dn_b pfd_flop
areset [up dn] reset reset_gate
.model pfd_flop d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0 rise_delay=10e-12 fall_delay=10e-12)
.model reset_gate d_and(rise_delay=50e-12 fall_delay=50e-12 input_load=1e-15)
asign up dn null null lead lead_n sampler
aup_late up up_late window
adn_late dn dn_late window
alate dn up_late null null late_n late sampler
aearly up dn_late null null early_n early sampler
.model window d_buffer(rise_delay=15e-12 fall_delay=15e-12 input_load=1e-15)
.model sampler d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0 rise_delay=10e-12 fall_delay=10e-12)

* LEVELS FOR THE ANALOG PARTS
aout [{' '.join(levels_out)}] [{' '.join(net + '_a' for net in levels_out)}] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={half} input_load=1e-15 t_rise=10e-12 t_fall=10e-12)

* PUMP, PRESET AND FILTER
* Each source fades out within about {COMPLIANCE * 1e3:.0f} mV of its rail, as the pump's transistors leave saturation.
Bpump 0 vctrl I = v(cp_en_a)/{vdd} * (({icp}) * (v(up_a)*tanh(max({vdd} - v(vctrl), 0)/{COMPLIANCE}) - v(dn_a)*tanh(max(v(vctrl), 0)/{COMPLIANCE}))/{vdd} + {loop['offset_a']:.6e} + ({bal}) * {loop['unit_a']:.6e})
Bpreset 0 vctrl I = v(preset_a)/{vdd} * ({loop['vmid']:.6f} - v(vctrl)) / {PRESET_RESISTANCE:g}
Xfilter vctrl 0 loop_filter

* OSCILLATOR AND DIVIDERS
{oscillator_card(loop, vdd)}
Nosc vctrl band2_a band1_a band0_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a inj_en_a phase inj fb_a fbq_a oscillator

.ic v(vctrl)={loop['vmid']:.6f} v(xfilter.zero)={loop['vmid']:.6f}
.options method=trap interp
.control
set num_threads=1
set wr_singlescale
save {' '.join(f'v({net})' for net in LOCK_SAVED)}
stop when v(locked_a) > {half}
tran {SAMPLE:.3e} {STOP:.6e} 0 {STEP_LIMIT:.3e}
wrdata lock.txt {' '.join(f'v({net})' for net in LOCK_SAVED)}
echo "finished = 1"
.endc
"""


def word(table, prefix, count, index, vdd, signed=False):
    value = sum((table[f"{prefix}{bit}_a"][index] > vdd / 2) << bit for bit in range(count))
    if signed and value >= 2 ** (count - 1):
        value -= 2 ** count
    return int(value)


def lock_figures(table, loop, vdd):
    """Lock time and the codes the logic holds at lock, from the lock run's waveforms."""
    time = table["time"]
    high = table["locked_a"] > vdd / 2
    if not np.any(high) and time[-1] < STOP * 0.999:
        raise spice.SimulationError(f"model_lock stopped at {time[-1] * 1e6:.2f} us")
    figures = {}
    if not np.any(high):
        figures["locked"] = 0.0
        index = len(time) - 1
    else:
        index = int(np.argmax(high))
        figures["locked"] = 1.0
        figures["lock_time_us"] = (time[index] - RELEASE) * 1e6
    band = word(table, "band", 3, index, vdd)
    code = word(table, "bal", 8, index, vdd, signed=True)
    figures["vctrl_lock_v"] = float(table["vctrl"][index])
    # oscillator frequency over the last microsecond before lock, from its excess phase
    span = (time > time[index] - 1e-6) & (time <= time[index])
    if np.count_nonzero(span) < 2:
        raise spice.SimulationError("model_lock: no samples before the lock flag")
    slope = np.polyfit(time[span], table["phase"][span], 1)[0]
    figures["frequency_lock_ghz"] = (F_OSC + slope / (2 * math.pi)) / 1e9
    figures["band_picked"] = float(band)
    figures["band_expected"] = float(loop["band_expected"])
    figures["trim_code"] = float(word(table, "trim", 6, index, vdd))
    figures["balance_code"] = float(code)
    figures["icp_code_lock"] = float(loop["icp_codes"][band])
    # pump balance point at the code found, against the sign flop's decision at zero
    icp = loop["icp_a"][loop["icp_codes"][band]]
    figures["balance_residual_ps"] = -(loop["offset_a"] + code * loop["unit_a"]) * CYCLE / icp * 1e12
    return figures


# BLOCK MEASUREMENTS

class Stage:
    """Block bench runs side by side, at most WORKERS ngspice processes at once."""

    WORKERS = 4

    def __init__(self):
        self.found, self.errors, self.threads = {}, [], []
        self.slots = threading.Semaphore(self.WORKERS)

    def add(self, name, function):
        def body():
            with self.slots:
                try:
                    self.found[name] = function()
                except Exception as exc:  # reported by wait, never skipped
                    self.errors.append(f"{name}: {exc}")
        thread = threading.Thread(target=body)
        self.threads.append(thread)
        thread.start()

    def wait(self):
        for thread in self.threads:
            thread.join()
        self.threads = []
        if self.errors:
            raise spice.SimulationError("; ".join(self.errors))
        return self.found


def pump_currents(corner):
    return [presets.pump_current(corner, code) for code in range(4)]


def detector(corner, vctrl, code):
    """The PFD and pump's net charge slope at the balance code (C/s), and their net charge a
    cycle at zero phase error with the balance trim's unit current, from one pass of the pfd
    bench's search with vctrl and the pump code held where the band reaches 8.0 GHz."""
    import pfd
    vctrl = round(vctrl, 4)
    probe = pfd.probe_run(corner, vctrl, code)
    found = pfd.balance(corner, coarse=pfd.staircase_run(corner, probe, vctrl, code),
                        vctrl=vctrl, icp=code)
    gain = found["charge_gain_local_fc_per_ps"] * 1e-15 / 1e-12
    return gain, {"charge_c": float(probe[1]), "unit_a": found["balance_unit_na"] * 1e-9}


def neighbour_detector(corner, band, hit):
    """detector() in another band at its own 8.0 GHz point, in a folder of its own so that its
    pfd decks do not meet the main band's. A failure is returned, to be raised only if the
    logic keeps that band."""
    aside = copy.copy(corner)
    aside.folder = corner.folder / f"band{band}"
    aside.folder.mkdir(parents=True, exist_ok=True)
    try:
        return detector(aside, hit[0], presets.ICP_TABLE[band])
    except Exception as exc:  # raised by measure if the logic keeps this band
        return exc


def band_fits(curves, vmid):
    """Cubic of f against vctrl - VMID through every tuning point of each band, lowest power
    first, and the largest misfit over all bands in Hz."""
    fits, misfit = {}, 0.0
    for band in range(8):
        volts, freqs, _ = curves[band]
        coefficients = np.polyfit(volts - vmid, freqs, 3)
        misfit = max(misfit, float(np.max(np.abs(np.polyval(coefficients, volts - vmid) - freqs))))
        fits[band] = [float(c) for c in coefficients[::-1]]
    return fits, misfit


def measure(corner, lock=True):
    start = resource.getrusage(resource.RUSAGE_SELF)
    curves = {}
    stage = Stage()
    stage.add("tuning", lambda: vco.tuning(corner, curves))
    stage.add("filter", lambda: filter_impedance(corner))
    stage.add("icp", lambda: pump_currents(corner))
    if lock:
        import delay
        import divider
        stage.add("control", lambda: build_control(corner.folder / "control"))
        stage.add("delays", lambda: delay.sweep(corner, codes=[0, 63], name="model_delay"))
        stage.add("timing", lambda: divider.loop_timing(corner))
    found = stage.wait()

    # the loop's gain comes from the detector's own slope, not from Icp
    band, vctrl, kvco = found["tuning"]
    code = presets.ICP_TABLE[band]
    icp = found["icp"][code]
    stage.add("detector", lambda: detector(corner, vctrl, code))
    if lock:
        # The logic's band search may keep a neighbour of that band, so the neighbours that
        # vco.tuning swept get their detector now rather than after the lock run.
        for other in sorted(curves):
            hit = vco.crossing(*curves[other][:2])
            if other != band and hit:
                stage.add(f"detector {other}",
                          lambda other=other, hit=hit: neighbour_detector(corner, other, hit))
        missing = [b for b in range(8) if b not in curves]
        for part in (missing[0::2], missing[1::2]):
            if part:
                stage.add(f"bands {part}", lambda part=part: curves.update(
                    vco.sweep(corner, "model_bands_" + "".join(map(str, part)), part)))
        stage.add("pulse", lambda: pulse.measure(corner, found["tuning"]))
    found.update(stage.wait())
    found["detector"], found["balance"] = found["detector"]

    freq, impedance = found["filter"]
    try:
        unity, margin = crossover(freq, open_loop(freq, impedance, found["detector"], kvco))
        unity_ideal, margin_ideal = crossover(freq, open_loop(freq, impedance, icp, kvco))
    except LoopError as exc:
        raise spice.SimulationError(f"loop gain: {exc}") from exc
    figures = {
        "bandwidth_mhz": unity / 1e6,
        "phase_margin_deg": margin,
        "bandwidth_ideal_mhz": unity_ideal / 1e6,
        "phase_margin_ideal_deg": margin_ideal,
        "band": float(band),
        "vctrl_v": vctrl,
        "kvco_mhz_per_v": kvco / 1e6,
        "icp_code": float(code),
        "icp_ua": icp * 1e6,
        "detector_gain_fc_per_ps": found["detector"] * 1e3,
        "detector_gain_ratio": found["detector"] / icp,
    }

    if lock:
        loop = loop_parameters(corner, found, curves)
        figures.update(lock_run(corner, loop, found["control"]))

        # the pump loop in the band the logic picked, at that band's own 8.0 GHz point
        picked = int(figures["band_picked"])
        hit = vco.crossing(*curves[picked][:2])
        if hit:
            picked_code = loop["icp_codes"][picked]
            gain = found["detector"]
            if (picked_code, picked) != (code, band):
                early = found.get(f"detector {picked}")
                if isinstance(early, Exception):
                    raise spice.SimulationError(f"detector in band {picked}: {early}")
                gain = (early or detector(corner, hit[0], picked_code))[0]
            try:
                unity, margin = crossover(freq, open_loop(freq, impedance, gain, hit[1]))
            except LoopError as exc:
                raise spice.SimulationError(f"loop gain in band {picked}: {exc}") from exc
            figures["kvco_picked_mhz_per_v"] = hit[1] / 1e6
            figures["detector_gain_picked_fc_per_ps"] = gain * 1e3
            figures["bandwidth_picked_mhz"] = unity / 1e6
            figures["phase_margin_picked_deg"] = margin

    end = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
                        + children.ru_utime + children.ru_stime)
    return figures


def loop_parameters(corner, found, curves):
    """Everything the lock run takes from the block benches at this corner."""
    vdd = corner.vdd
    vmid = vdd / 2
    bands, misfit = band_fits(curves, vmid)
    table = list(presets.ICP_TABLE)
    delays = found["delays"]
    width = float(delays["width_ps"][0]) * 1e-12
    balance = found["balance"]
    # the model's pump is an ideal detector of its current a cycle, so each code's current is
    # scaled by the measured slope over Icp at the table's code for the band that reaches 8.0 GHz
    gain = found["detector"] / found["icp"][presets.ICP_TABLE[found["tuning"][0]]]
    icp = [current * gain for current in found["icp"]]
    expected = min(bands, key=lambda b: abs(bands[b][0] - F_OSC))
    loop = {
        "vmid": vmid, "bands": bands, "misfit_hz": misfit,
        "line_s": float(delays["delay_ps"][0]) * 1e-12,
        "step_s": float(delays["delay_ps"][1] - delays["delay_ps"][0]) * 1e-12 / 63,
        "sharpness": math.log(2) / (1 - math.cos(math.pi * FREF * width)),
        # the threshold only shapes the pull, whose size injection_fit sets from beta
        "vlow": 0.0, "vpeak": float(delays["peak_v"][0]), "vt": 0.75 * float(delays["peak_v"][0]),
        "delay_fb": found["timing"]["fb_s"], "delay_fbq": found["timing"]["fbq_s"], "slot": 0.0,
        "icp_a": icp, "icp_codes": table,
        "icp_table": [sum(table[4 * half + slot] << (2 * slot) for slot in range(4)) for half in (0, 1)],
        # the pump's net charge a cycle at zero phase error, as a steady current
        "offset_a": balance["charge_c"] / CYCLE, "unit_a": balance["unit_a"],
        "band_expected": expected,
    }
    time, level = pulse_shape(loop)
    loop["beta"] = found["pulse"]["beta"]
    loop["landing_s"] = found["pulse"]["landing_ps"] * 1e-12
    loop["kinj"], loop["gamma"] = presets.injection_fit(time, level, loop["line_s"], loop["beta"],
                                                        loop["landing_s"], loop["vt"])
    return loop


def lock_run(corner, loop, library):
    run = spice.run(corner, "model_lock", lock_deck(loop, corner.vdd, library), timeout=3600,
                    paused=True, models=[OSCILLATOR])
    run.figure("finished")
    table = run.table("lock.txt", LOCK_SAVED)
    figures = lock_figures(table, loop, corner.vdd)
    for band, fit in loop["bands"].items():
        figures[f"count_b{band}"] = fit[0] * 1024 * CYCLE / (4 * RATIO)
    figures["tuning_misfit_mhz"] = loop["misfit_hz"] / 1e6
    figures["beta_used"] = loop["beta"]
    figures["landing_used_ps"] = loop["landing_s"] * 1e12
    figures["chain_fb_ps"] = loop["delay_fb"] * 1e12
    figures["chain_fbq_ps"] = loop["delay_fbq"] * 1e12
    figures["balance_unit_na"] = loop["unit_a"] * 1e9
    figures["balance_offset_na"] = loop["offset_a"] * 1e9
    figures["trim_step_ps"] = loop["step_s"] * 1e12
    return figures


if __name__ == "__main__":
    spice.main(measure)
