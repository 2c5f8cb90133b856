import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pfd  # noqa: E402
import spice  # noqa: E402


def test_search_ends_on_the_last_code_with_lead_high():
    points = {code: 10.0 - 0.8 * code for code in pfd.CODES}
    code = pfd.search(lambda trial: points[trial] > 2.0)
    assert code == 9
    assert points[code] > 2.0 >= points[code + 1]


def test_search_reaches_both_end_codes():
    assert pfd.search(lambda trial: True) == pfd.CODES[-1]
    assert pfd.search(lambda trial: False) == pfd.CODES[0]


def test_search_handles_negative_codes():
    points = {code: -30.0 - 0.75 * code for code in pfd.CODES}
    code = pfd.search(lambda trial: points[trial] > 0.0)
    assert code == -41


def test_crossing_interpolates_the_only_sign_change():
    errors = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    assert pfd.crossing(errors, 0.5 * errors - 0.25, "test") == pytest.approx(0.5)
    assert pfd.crossing(errors, errors + 10.0, "test") is None


def test_crossing_with_two_sign_changes_fails():
    errors = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    with pytest.raises(spice.SimulationError):
        pfd.crossing(errors, np.array([-1.0, 1.0, -1.0, 1.0, 2.0]), "test")


def test_threshold_splits_clean_and_disordered_steps():
    errors = np.arange(0.0, 3.01, 0.25)
    clean = errors > 1.1
    assert pfd.threshold(errors, clean, "lead") == (pytest.approx(1.125), 0)
    disordered = clean.copy()
    disordered[6] = False
    value, wrong = pfd.threshold(errors, disordered, "lead")
    assert wrong == 1
    assert 1.1 <= value <= 1.7


def test_threshold_without_a_change_fails():
    with pytest.raises(spice.SimulationError):
        pfd.threshold(np.arange(5.0), np.zeros(5, dtype=bool), "lead")


def test_cycle_charge_integrates_each_period():
    time = np.linspace(0.0, 2 * pfd.PERIOD, 2001)
    table = {"time": time, "ivctrl": np.where(time < pfd.PERIOD, 1e-6, -2e-6)}
    charge = pfd.cycle_charge(table, 2)
    assert charge[0] == pytest.approx(1e-6 * pfd.PERIOD, rel=1e-3)
    assert charge[1] == pytest.approx(-2e-6 * pfd.PERIOD, rel=1e-3)


# WINDOW

def test_window_edges_are_signed_from_the_flip():
    late, early = pfd.window_edges(late=20.0, early=-10.0, flip=5.0)
    assert late == pytest.approx(15.0)
    assert early == pytest.approx(-15.0)


def test_window_edges_of_a_window_without_width_are_printed_as_found():
    late, early = pfd.window_edges(late=29.5, early=29.5, flip=28.0)
    assert late == pytest.approx(1.5)
    assert early == pytest.approx(1.5)


def test_window_edges_with_a_missing_edge_fail():
    with pytest.raises(spice.SimulationError):
        pfd.window_edges(late=np.nan, early=-10.0, flip=5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_window_edges_from_staircases_in_both_orders(order):
    # late fires above flip + 14 ps and early below flip - 16 ps
    flip = -30.0
    errors = np.arange(-70.0, 10.1, 1.0)[::order]
    late, _ = pfd.threshold(errors, errors > flip + 14.0, "late")
    early, _ = pfd.threshold(errors, ~(errors < flip - 16.0), "early")
    window_late, window_early = pfd.window_edges(late, early, flip)
    assert window_late == pytest.approx(14.0, abs=0.5)
    assert window_early == pytest.approx(-16.0, abs=0.5)


# CHARGE SLOPE

def test_slope_figures_of_a_straight_charge():
    errors = np.arange(-60.0, 60.1, 4.0)
    low, high, local = pfd.slope_figures(errors, 0.1 * errors - 0.3, 3.0)
    assert low == pytest.approx(1.0)
    assert high == pytest.approx(1.0)
    assert local == pytest.approx(0.1)


def test_slope_figures_find_a_peak_at_the_point():
    errors = np.arange(-60.0, 60.1, 4.0)
    charge = 0.1 * errors + 0.2 * np.clip(errors, -2.0, 2.0)
    low, high, local = pfd.slope_figures(errors[::-1], charge[::-1], 1.0)
    mean = (np.interp(31.0, errors, charge) - np.interp(-29.0, errors, charge)) / 60.0
    assert low == pytest.approx(0.1 / mean)
    assert high == pytest.approx(0.2 / mean)
    assert local == pytest.approx(0.2)


def test_slope_figures_off_the_staircase_fail():
    errors = np.arange(-30.0, 30.1, 5.0)
    with pytest.raises(spice.SimulationError):
        pfd.slope_figures(errors, 0.1 * errors, 10.0)
    with pytest.raises(spice.SimulationError):
        pfd.slope_figures(np.arange(-60.0, 60.1, 5.0), -0.1 * np.arange(-60.0, 60.1, 5.0), 0.0)
