import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lock  # noqa: E402
import measure  # noqa: E402

F0 = 8e9
FREF = 250e6


def loop_waveforms(error_s, cycles=8, step=0.5e-12):
    """A locked tank and 30 ps injection pulses whose centres sit ERROR_S before a zero crossing."""
    time = np.arange(int(cycles / FREF / step)) * step
    tank = np.sin(2 * np.pi * F0 * time)
    centres = np.arange(cycles) / FREF + 1e-9 - error_s
    inj = np.zeros_like(time)
    for centre in centres:
        inj[np.abs(time - centre) < 15e-12] = 1.2
    return {"time": time, "tank_p": tank / 2, "tank_n": -tank / 2, "inj": inj}


def test_static_error_of_a_known_offset():
    table = loop_waveforms(5e-12)
    _, errors = lock.static_errors(table, 0, 8 / FREF)
    assert np.allclose(errors, 5e-12, atol=0.3e-12)


def test_static_error_keeps_its_sign():
    table = loop_waveforms(-10e-12)
    _, errors = lock.static_errors(table, 0, 8 / FREF)
    assert np.allclose(errors, -10e-12, atol=0.3e-12)


def test_static_error_without_pulses_fails():
    table = loop_waveforms(5e-12)
    table["inj"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        lock.static_errors(table, 0, 8 / FREF)


def test_settle_time_finds_the_last_excursion():
    times = np.arange(10.0)
    values = np.array([5, 3, 2, 0.5, 1.5, 0.2, 0.1, 0.0, 0.0, 0.0])
    assert lock.settle_time(times, values, 0.0, 1.0) == 5.0
    assert lock.settle_time(times, values[::-1], 0.0, 1.0) != 5.0


def test_settle_time_of_a_run_that_never_settles_is_nan():
    times = np.arange(4.0)
    assert np.isnan(lock.settle_time(times, np.array([0, 0, 0, 3.0]), 0.0, 1.0))


def test_per_cycle_offsets_sign_when_fb_is_late():
    step = 1e-12
    time = np.arange(int(4 / FREF / step)) * step
    phase = (time * FREF) % 1.0
    table = {"time": time,
             "ref_out": np.where(phase < 0.5, 1.2, 0.0),
             "fb": np.where(((time - 7e-12) * FREF) % 1.0 < 0.5, 1.2, 0.0)}
    _, offsets = lock.per_cycle_offsets(table, 0.6, 1e-9, 4 / FREF)
    assert np.allclose(offsets, 7e-12, atol=0.2e-12)


# PRESETS

import presets  # noqa: E402


def test_kick_moves_vctrl_by_the_settled_offset():
    # 5 ps at beta 0.2 needs 2 MHz of free-running offset, 3.33 mV at 600 MHz/V
    gain = presets.kick_gain(20e-12, 0.2, 600e6)
    charge = gain * 5e-12 * presets.KICK_S
    assert charge / 20e-12 == pytest.approx(2e6 / 600e6, rel=1e-6)


def test_icp_code_follows_kvco():
    assert presets.icp_code(600.0) == 1
    assert presets.icp_code(300.0) == 3
    assert presets.icp_code(1200.0) == 0
