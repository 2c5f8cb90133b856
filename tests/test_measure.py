import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

F0 = 8e9


def sine(frequency, cycles=40, points=64, phase=0.0):
    time = np.arange(int(cycles * points)) / (frequency * points)
    return time, np.sin(2 * np.pi * frequency * time + phase)


# CROSSINGS

def test_rising_crossings_of_a_sine_fall_on_whole_periods():
    time, value = sine(F0)
    rises = measure.crossings(time, value, 0.0, "rise")
    assert np.allclose(rises[:5], np.arange(1, 6) / F0, atol=0.02e-12)


def test_falling_crossings_sit_half_a_period_later():
    time, value = sine(F0)
    falls = measure.crossings(time, value, 0.0, "fall")
    assert falls[0] == pytest.approx(0.5 / F0, abs=0.02e-12)


def test_both_edges_interleave():
    time, value = sine(F0, cycles=4)
    both = measure.crossings(time, value, 0.0, "both")
    assert np.allclose(np.diff(both), 0.5 / F0, atol=0.05e-12)


def test_unknown_edge_fails():
    time, value = sine(F0)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.0, "up")


# FREQUENCY

def test_frequency_of_an_8_ghz_sine():
    time, value = sine(F0)
    assert measure.frequency(time, value, 0.0) == pytest.approx(F0, rel=1e-5)


def test_frequency_tells_a_halved_clock():
    time, value = sine(F0 / 2)
    assert measure.frequency(time, value, 0.0) == pytest.approx(F0 / 2, rel=1e-5)


def test_frequency_needs_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.5)


# PULSES

def test_pulse_width_of_a_30_ps_pulse():
    time = np.linspace(0, 200e-12, 2001)
    value = ((time > 50e-12) & (time < 80e-12)).astype(float)
    (start, width), = measure.pulses(time, value, 0.5)
    assert width == pytest.approx(30e-12, abs=0.2e-12)
    assert start == pytest.approx(50e-12, abs=0.2e-12)


# OFFSETS

def test_offset_sign_follows_the_later_reference():
    offsets = measure.nearest_offsets([100e-12, 300e-12], [105e-12, 290e-12, 500e-12])
    assert offsets[0] == pytest.approx(5e-12)
    assert offsets[1] == pytest.approx(-10e-12)


# SIDEBANDS

def pm_signal(index, start=0.0):
    """4 GHz carrier phase-modulated at 250 MHz; each sideband is index/2 of the carrier."""
    fc, fm = 4e9, 250e6
    time = start + np.arange(200000) * 1e-12
    return time, np.cos(2 * np.pi * fc * time + index * np.sin(2 * np.pi * fm * time))


def test_sideband_of_a_known_modulation():
    time, value = pm_signal(0.02)
    spur = measure.sideband_dbc(time, value, 4e9, 250e6, start=20e-9, cycles=32)
    assert spur == pytest.approx(20 * np.log10(0.01), abs=0.1)


def test_sideband_tells_twice_the_modulation():
    time, value = pm_signal(0.04)
    spur = measure.sideband_dbc(time, value, 4e9, 250e6, start=20e-9, cycles=32)
    assert spur == pytest.approx(20 * np.log10(0.02), abs=0.1)


def test_sideband_window_must_fit():
    time, value = pm_signal(0.02)
    with pytest.raises(measure.MeasureError):
        measure.sideband_dbc(time, value, 4e9, 250e6, start=100e-9, cycles=32)


def test_sideband_needs_a_whole_ratio():
    time, value = pm_signal(0.02)
    with pytest.raises(measure.MeasureError):
        measure.sideband_dbc(time, value, 4.1e9, 250e6, start=20e-9, cycles=32)


# WORST

def test_worst_in_both_orders():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.0][::-1]) == -3.0
    assert measure.worst([-1.0, 3.0]) == 3.0
    assert measure.worst([3.0, -1.0]) == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# GARBLED INPUT

def test_nan_in_a_waveform_fails():
    time, value = sine(F0)
    value[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.0)


def test_time_running_backwards_fails():
    time, value = sine(F0)
    time[5], time[6] = time[6], time[5]
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0.0)


def test_unequal_arrays_fail():
    time, value = sine(F0)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value[:-1], 0.0)
