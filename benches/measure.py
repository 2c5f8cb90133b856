"""Waveform measurements shared by the benches."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a NaN or an infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times where VALUE crosses LEVEL, by linear interpolation. EDGE is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    time, value = _checked(time, value)
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=None, stop=None):
    """Mean frequency from the rising crossings between START and STOP (a fit of edge times)."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges in the window")
    period = np.polyfit(np.arange(edges.size), edges, 1)[0]
    return 1.0 / period


def pulses(time, value, level):
    """(start, width) of every complete positive pulse above LEVEL."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    found = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            found.append((rise, after[0] - rise))
    return np.array(found).reshape(-1, 2)


def nearest_offsets(events, references):
    """Signed time from each event to the nearest reference (positive: reference later)."""
    events = np.asarray(events, dtype=float)
    references = np.sort(np.asarray(references, dtype=float))
    if events.size == 0 or references.size == 0:
        raise MeasureError("no events or no references to compare")
    slot = np.clip(np.searchsorted(references, events), 1, references.size - 1)
    before = references[slot - 1]
    after = references[slot]
    pick = np.where(np.abs(after - events) < np.abs(events - before), after, before)
    if references.size == 1:
        pick = np.full(events.shape, references[0])
    return pick - events


def sideband_dbc(time, value, carrier_hz, offset_hz, start, cycles, points_per_period=64):
    """Largest sideband at CARRIER +/- OFFSET relative to the carrier, in dBc.

    The waveform is resampled on a uniform grid over a whole number of offset periods from START,
    so both tones fall on exact bins and a rectangular window leaks nothing."""
    time, value = _checked(time, value)
    span = cycles / offset_hz
    if start < time[0] or start + span > time[-1] + 1e-15:
        raise MeasureError("the window does not fit inside the waveform")
    ratio = carrier_hz / offset_hz
    if abs(ratio - round(ratio)) > 1e-9:
        raise MeasureError("the carrier must be a whole multiple of the offset")
    count = int(round(span * carrier_hz)) * points_per_period
    grid = start + np.arange(count) * (span / count)
    samples = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    carrier_bin = int(round(carrier_hz * span))
    offset_bins = int(round(offset_hz * span))
    carrier = spectrum[carrier_bin]
    if carrier <= 0:
        raise MeasureError("no carrier in the window")
    side = max(spectrum[carrier_bin - offset_bins], spectrum[carrier_bin + offset_bins])
    return 20 * np.log10(max(side, 1e-300) / carrier)


def worst(values, key=abs):
    """The value with the largest KEY, first one on a tie."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=key)
