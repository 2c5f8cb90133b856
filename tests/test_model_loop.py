import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402

FREQ = np.logspace(4, 9, 1001)


def second_order(unity, pole):
    """K / (s (1 + s/p)) scaled so that its magnitude is 1 at UNITY."""
    s = 2j * math.pi * FREQ
    w, p = 2 * math.pi * unity, 2 * math.pi * pole
    gain = w * math.sqrt(1 + (w / p) ** 2)
    return gain / (s * (1 + s / p))


def pump_loop(resistance, c1, c2, icp, kvco):
    s = 2j * math.pi * FREQ
    impedance = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))
    return model.open_loop(FREQ, impedance, icp, kvco)


# KNOWN LOOPS

def test_second_order_loop_with_its_pole_at_crossover():
    unity, margin = model.crossover(FREQ, second_order(3e6, 3e6))
    assert unity == pytest.approx(3e6, rel=2e-3)
    assert margin == pytest.approx(45.0, abs=0.1)


def test_second_order_loop_with_a_distant_pole():
    unity, margin = model.crossover(FREQ, second_order(2e6, 20e6))
    assert unity == pytest.approx(2e6, rel=2e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.1)), abs=0.1)


def test_sign_of_the_phase_is_kept():
    # the conjugate loop leads by 90 + atan(3) degrees, which wraps to a negative margin
    _, margin = model.crossover(FREQ, np.conj(second_order(3e6, 1e6)))
    assert margin == pytest.approx(270 + math.degrees(math.atan(3.0)) - 360, abs=0.1)


def test_pump_loop_of_the_loop_budget():
    # 100 uA, 600 MHz/V, 10 kohm, 19 pF and 1.7 pF give about 2.8 MHz and 57 degrees
    unity, margin = model.crossover(FREQ, pump_loop(10e3, 19e-12, 1.7e-12, 100e-6, 600e6))
    assert unity == pytest.approx(2.76e6, rel=0.01)
    assert margin == pytest.approx(58.0, abs=0.5)


def test_pump_current_doubles_the_crossover_roughly():
    low, _ = model.crossover(FREQ, pump_loop(10e3, 19e-12, 1.7e-12, 100e-6, 600e6))
    high, _ = model.crossover(FREQ, pump_loop(10e3, 19e-12, 1.7e-12, 200e-6, 600e6))
    assert 1.6 < high / low < 2.2


# GARBLED INPUT

def test_gain_that_never_reaches_unity_fails():
    with pytest.raises(model.LoopError):
        model.crossover(FREQ, 1e-3 * second_order(3e6, 3e6))


def test_gain_with_a_nan_fails():
    gain = second_order(3e6, 3e6)
    gain[500] = np.nan
    with pytest.raises(model.LoopError):
        model.crossover(FREQ, gain)


def test_frequencies_out_of_order_fail():
    with pytest.raises(model.LoopError):
        model.crossover(FREQ[::-1], second_order(3e6, 3e6)[::-1])


def test_mismatched_lengths_fail():
    with pytest.raises(model.LoopError):
        model.crossover(FREQ[:-1], second_order(3e6, 3e6))


def test_gain_crossing_unity_twice_fails():
    gain = second_order(3e6, 3e6)
    gain[900:] = 2.0
    with pytest.raises(model.LoopError):
        model.crossover(FREQ, gain)
