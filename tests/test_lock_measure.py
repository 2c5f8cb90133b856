import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lock  # noqa: E402
import measure  # noqa: E402
import presets  # noqa: E402

F0 = 8e9
FREF = 250e6


def loop_waveforms(error_s, cycles=8, step=0.5e-12):
    """A locked tank and 30 ps injection pulses whose middles sit ERROR_S before a zero crossing."""
    time = np.arange(int(cycles / FREF / step)) * step
    tank = np.sin(2 * np.pi * F0 * time)
    middles = np.arange(cycles) / FREF + 1e-9 - error_s
    inj = np.zeros_like(time)
    for middle in middles:
        inj[np.abs(time - middle) < 15e-12] = 1.2
    return {"time": time, "tank_p": tank / 2, "tank_n": -tank / 2, "inj": inj}


# STATIC ERROR

def test_tank_offset_of_a_known_error():
    table = loop_waveforms(5e-12)
    middles = lock.pulse_middles(table, 0.6, 0, 8 / FREF)
    assert np.allclose(lock.tank_offsets(table, middles), 5e-12, atol=0.3e-12)


def test_tank_offset_keeps_its_sign():
    table = loop_waveforms(-10e-12)
    middles = lock.pulse_middles(table, 0.6, 0, 8 / FREF)
    assert np.allclose(lock.tank_offsets(table, middles), -10e-12, atol=0.3e-12)


def test_no_pulses_fail():
    table = loop_waveforms(5e-12)
    table["inj"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        lock.pulse_middles(table, 0.6, 0, 8 / FREF)


def test_model_offset_reads_the_phase_node():
    # phase 2*pi*F0*7 ps puts the crossing 7 ps before the middle, so the offset is -7 ps
    middles = np.array([1e-9, 5e-9])
    table = {"time": np.array([0.0, 10e-9]),
             "phase": np.full(2, 2 * math.pi * F0 * 7e-12)}
    assert np.allclose(lock.model_offsets(table, middles), -7e-12, atol=1e-15)


def test_model_offset_is_taken_modulo_half_a_period():
    middles = np.array([1e-9])
    table = {"time": np.array([0.0, 10e-9]),
             "phase": np.full(2, math.pi + 2 * math.pi * F0 * 3e-12)}
    assert lock.model_offsets(table, middles)[0] == pytest.approx(-3e-12, abs=1e-15)


def test_cycle_offsets_sign_when_fb_is_late():
    step = 1e-12
    time = np.arange(int(4 / FREF / step)) * step
    phase = (time * FREF) % 1.0
    table = {"time": time,
             "ref_out": np.where(phase < 0.5, 1.2, 0.0),
             "fb": np.where(((time - 7e-12) * FREF) % 1.0 < 0.5, 1.2, 0.0)}
    _, offsets = lock.cycle_offsets(table, 0.6, 1e-9, 4 / FREF)
    assert np.allclose(offsets, 7e-12, atol=0.2e-12)


def test_filter_charge_counts_both_capacitors():
    time = np.linspace(0, 12e-9, 1201)
    table = {"time": time, "zero": 0.5 + 0.01 * (time > 6e-9), "vctrl": 0.5 + 0.02 * (time > 6e-9)}
    charges = lock.filter_charge(table, np.array([4e-9, 8e-9]), 19e-12, 1.7e-12, wire=0)
    assert charges[1] - charges[0] == pytest.approx(19e-12 * 0.01 + 1.7e-12 * 0.02, rel=1e-9)


def test_filter_charge_needs_samples():
    table = {"time": np.array([0.0, 1e-9]), "zero": np.zeros(2), "vctrl": np.zeros(2)}
    with pytest.raises(measure.MeasureError):
        lock.filter_charge(table, np.array([20e-9]), 19e-12, 1.7e-12)


def test_fb_counts_find_a_missing_edge():
    time = np.arange(0, 16e-9, 1e-12)
    fb = np.where((time >= 0.4e-9) & ((time - 0.4e-9) % 4e-9 < 2e-9), 1.2, 0.0)
    fb[(time > 7.5e-9) & (time < 11e-9)] = 0.0
    refs = np.array([0.5e-9, 4.5e-9, 8.5e-9, 12.5e-9])
    counts = lock.fb_counts({"time": time, "fb": fb}, 0.6, refs)
    # the edge that is missing, at 8.4 ns, belongs to the window about the third reference edge
    assert list(counts) == [1, 1, 0]


def test_fb_counts_take_edges_on_either_side_of_the_reference():
    # In lock fb rises within picoseconds of the reference, on either side of it.
    refs = np.arange(1, 11) * 4e-9
    rises = refs + np.where(np.arange(10) % 3 == 0, -1e-12, 1e-12)
    time = np.arange(0, 44e-9, 0.25e-12)
    fb = np.zeros_like(time)
    for rise in rises:
        fb[(time >= rise) & (time < rise + 2e-9)] = 1.2
    counts = lock.fb_counts({"time": time, "fb": fb}, 0.6, refs)
    assert list(counts) == [1] * 9


# PRESETS

def test_icp_code_follows_kvco():
    assert presets.icp_code(600.0) == 1
    assert presets.icp_code(300.0) == 3
    assert presets.icp_code(1200.0) == 0


def test_signed_bits_are_twos_complement():
    assert presets.signed_bits(1) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert presets.signed_bits(-1) == [1] * 8
    assert presets.signed_bits(-128) == [0] * 7 + [1]
    with pytest.raises(ValueError):
        presets.signed_bits(128)


def test_wrap_keeps_values_within_half_a_span():
    assert presets.wrap(40e-12, 62.5e-12) == pytest.approx(-22.5e-12)
    assert presets.wrap(-40e-12, 62.5e-12) == pytest.approx(22.5e-12)
    assert presets.wrap(10e-12, 62.5e-12) == pytest.approx(10e-12)


def test_static_shift_is_the_small_signal_offset():
    # 1 MHz at beta 0.25 holds the oscillator 2 ps off, 2*pi*8 GHz*2 ps = 0.1005 rad
    angle = presets.static_shift(0.25, 1e6)
    assert angle == pytest.approx(2 * math.pi * F0 * 2e-12, rel=1e-2)
    assert presets.static_shift(0.25, -1e6) == pytest.approx(-angle)


def test_static_shift_outside_the_lock_range_fails():
    with pytest.raises(Exception):
        presets.static_shift(0.25, 6e6)


def test_tuning_fit_and_its_inverse():
    volts = np.linspace(0.3, 0.9, 9)
    freqs = 7.6e9 + 700e6 * (volts - 0.3) - 200e6 * (volts - 0.3) ** 2
    coefficients = presets.tuning_fit(volts, freqs, 0.6)
    fit = dict(zip(("f0", "f1", "f2"), coefficients), vfit=0.6)
    assert presets.frequency(fit, 0.75) == pytest.approx(7.6e9 + 700e6 * 0.45 - 200e6 * 0.45 ** 2)
    assert presets.vctrl_for(fit, presets.frequency(fit, 0.55)) == pytest.approx(0.55, abs=1e-9)


def test_injection_fit_of_a_symmetric_pulse():
    # a symmetric pulse locks the crossing LANDING after its middle, so gamma is 4*pi*f*landing
    # against the middle, and beta follows kinj
    time = np.linspace(0.9e-9, 1.1e-9, 20001)
    inj = 1.2 * np.exp(-((time - 1e-9) / 12e-12) ** 2)
    kinj, gamma = presets.injection_fit(time, inj, 1e-9, 0.25, 3e-12, 0.8)
    weight = presets.conduction(inj, 0.8)
    width = np.trapezoid(weight * np.cos(4 * math.pi * F0 * (time - 1e-9)), time)
    assert 2 * kinj * width == pytest.approx(0.25, rel=1e-6)
    expected = (4 * math.pi * F0 * (1e-9 + 3e-12) - 4 * math.pi * F0 * 1e-9) % (2 * math.pi)
    assert gamma == pytest.approx(expected, abs=1e-6)


def test_injection_fit_without_conduction_fails():
    time = np.linspace(0, 1e-10, 101)
    with pytest.raises(Exception):
        presets.injection_fit(time, np.zeros_like(time), 5e-11, 0.25, 0.0, 5.0)


def test_trim_start_walks_toward_the_sign_change():
    # 3 ps a code; at the reset code fb is 9.5 ps late of the flop, so lead changes 4 codes down
    delays = {code: 100e-12 + 3e-12 * code for code in range(64)}
    chain = 9.5e-12 - (delays[32] + 2e-12) + 5 * 62.5e-12
    code, direction = presets.trim_start(delays, 2e-12, chain, 0.0)
    assert direction == -1
    assert code == 28


def test_trim_start_walks_up_when_fb_is_early():
    delays = {code: 100e-12 + 3e-12 * code for code in range(64)}
    chain = -7e-12 - (delays[32] + 2e-12) + 5 * 62.5e-12
    code, direction = presets.trim_start(delays, 2e-12, chain, 0.0)
    assert direction == 1
    assert code == 35


# CORRECTION OF THE PHASE STEP (transistor run)

def test_correction_converging_step_with_right_pump_sign():
    # tank offsets of the typical transistor run: pulled in over three cycles, then moved by the pump
    offsets = np.array([-0.06, 2.86, 4.26, 4.42, 4.65, 4.21, 4.10, 3.45, 3.27, 2.61]) * 1e-12
    per_cycle = np.array([-0.076, 0.202, 0.513]) * 1e-15
    assert lock.correction_right(offsets, per_cycle, np.array([7.3, 9.8, 12.5]) * 1e-12)


def test_correction_fails_on_pump_sign():
    offsets = np.array([-0.06, 2.86, 4.26, 4.42, 4.65]) * 1e-12
    per_cycle = np.array([-0.3, -0.2, -0.1]) * 1e-15
    assert not lock.correction_right(offsets, per_cycle, np.array([7.3, 9.8, 12.5]) * 1e-12)


def test_correction_fails_when_the_step_grows():
    offsets = np.array([0.0, 1.0, 2.5, 4.5, 7.0]) * 1e-12
    per_cycle = np.array([0.2, 0.3, 0.4]) * 1e-15
    assert not lock.correction_right(offsets, per_cycle, np.array([1.0, 2.0, 3.0]) * 1e-12)


def test_correction_fails_with_no_visible_step():
    offsets = np.array([4.0, 4.2, 4.3, 4.35, 4.4]) * 1e-12
    per_cycle = np.array([0.2, 0.3, 0.4]) * 1e-15
    assert not lock.correction_right(offsets, per_cycle, np.array([1.0, 2.0, 3.0]) * 1e-12)


def test_correction_fails_on_too_few_cycles():
    with pytest.raises(measure.MeasureError):
        lock.correction_right(np.zeros(3), np.zeros(3), np.zeros(3))
