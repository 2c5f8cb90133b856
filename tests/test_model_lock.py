import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
import spice  # noqa: E402

VDD = 1.2
LOOP = {"band_expected": 4, "icp_codes": [1] * 8, "icp_a": [50e-6, 100e-6, 150e-6, 200e-6],
        "offset_a": -0.2e-6, "unit_a": 20e-9}


def levels(value, count, points):
    return {bit: np.full(points, VDD * ((value >> bit) & 1)) for bit in range(count)}


def waveforms(lock_at, stop, band=4, trim=39, balance=9):
    time = np.arange(0, stop, 1e-9)
    table = {"time": time, "locked_a": np.where(time >= lock_at, VDD, 0.0),
             "vctrl": np.full(time.size, 0.55), "phase": 2 * np.pi * 1e6 * time}
    for prefix, value, count in (("band", band, 3), ("trim", trim, 6), ("bal", balance & 0xFF, 8)):
        for bit, level in levels(value, count, time.size).items():
            table[f"{prefix}{bit}_a"] = level
    return table


# SPI STIMULUS

def sampled_bytes(sources):
    """Bytes that a mode 0 slave reads from the PWL sources: MOSI at each rising SCLK while
    CS_N is low."""
    def points(line):
        numbers = [float(x) for x in line[line.index("pwl(") + 4:-1].split()]
        return np.array(numbers[0::2]), np.array(numbers[1::2])

    sclk, cs_n, mosi = (points(line) for line in sources)
    rises = sclk[0][1:][(sclk[1][1:] > VDD / 2) & (sclk[1][:-1] < VDD / 2)]
    bits = [int(np.interp(t, *mosi) > VDD / 2) for t in rises if np.interp(t, *cs_n) < VDD / 2]
    return [int("".join(map(str, bits[k:k + 8])), 2) for k in range(0, len(bits), 8)]


def test_spi_frames_carry_their_bytes_msb_first():
    sources, end = model.spi_frames([[0x02, 0x07], [0x06, 0x55, 0xA5]], VDD)
    assert sampled_bytes(sources) == [0x02, 0x07, 0x06, 0x55, 0xA5]
    # five bytes at 10 MHz with two frame gaps
    assert end == pytest.approx(model.SPI_START + 40 * model.SPI_BIT + 2 * (model.SPI_BIT + model.SPI_GAP))


def test_spi_time_points_rise():
    for line in model.spi_frames([[0x02, 0x07], [0x06, 0xFF]], VDD)[0]:
        times = [float(x) for x in line[line.index("pwl(") + 4:-1].split()][0::2]
        assert np.all(np.diff(times) > 0)


# LOCK FIGURES

def test_lock_time_and_codes_at_the_lock_flag():
    figures = model.lock_figures(waveforms(24.7e-6, 25e-6), LOOP, VDD)
    assert figures["locked"] == 1
    assert figures["lock_time_us"] == pytest.approx(24.7 - model.RELEASE * 1e6, abs=2e-3)
    assert figures["band_picked"] == 4
    assert figures["trim_code"] == 39
    assert figures["balance_code"] == 9
    assert figures["vctrl_lock_v"] == pytest.approx(0.55)
    # excess phase rising at 1 MHz above 8.0 GHz
    assert figures["frequency_lock_ghz"] == pytest.approx(8.001, abs=1e-6)


def test_negative_balance_code_and_its_residual():
    figures = model.lock_figures(waveforms(20e-6, 21e-6, balance=-7), dict(LOOP, offset_a=0.2e-6), VDD)
    assert figures["balance_code"] == -7
    # 0.2 uA less 7 units of 20 nA is 60 nA, over 4 ns is 0.24 fC, at 100 uA is 2.4 ps early
    assert figures["balance_residual_ps"] == pytest.approx(-2.4, abs=1e-6)


def test_no_lock_by_the_end_gives_no_lock_time():
    figures = model.lock_figures(waveforms(1.0, model.STOP + 1e-9), LOOP, VDD)
    assert figures["locked"] == 0
    assert "lock_time_us" not in figures


def test_run_that_stopped_early_without_lock_fails():
    with pytest.raises(spice.SimulationError):
        model.lock_figures(waveforms(1.0, 10e-6), LOOP, VDD)


def test_missing_code_column_fails():
    table = waveforms(20e-6, 21e-6)
    del table["trim3_a"]
    with pytest.raises(KeyError):
        model.lock_figures(table, LOOP, VDD)
