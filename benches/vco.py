"""Tuning of the LC oscillator on transistors: band coverage, overlap, Kvco and core power."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure as waves  # noqa: E402
import spice  # noqa: E402

BANDS = range(8)
WINDOW = (0.3, 0.9)
VCTRL = np.round(np.linspace(WINDOW[0], WINDOW[1], 9), 4)
TARGET = 8.0e9

# VCTRL SWEEP
# The varactor gate bias settles with a time constant near 3 ns, so a ramp reads the tuning
# curve shifted by the lag. Each band is ramped up and down again and the two readings are
# averaged, which cancels the lag to first order. The ramp overshoots the window so every grid
# point lies inside a ramp.
LOW, HIGH = 0.25, 0.95
SETTLE = 6e-9
RAMP = 10e-9
FIT = 0.5e-9  # half the span of edges fitted for each frequency reading


def ports(corner, cell):
    """Port list of CELL in the netlist that signoff hands over, or None."""
    text = corner.netlist.read_text()
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    return found.group(1).split() if found else None


def require(corner, cell, expected):
    have = ports(corner, cell)
    if have != expected:
        raise spice.SimulationError(f"{cell} in the netlist has ports {have}, not {expected}")


def fixture(corner, band=0, vctrl=0.6, inj="idle"):
    """Oscillator with its real loads. VCTRL is a level or a whole source line named Vc. INJ idle
    holds pulse_gate off, else it names the net that drives the pulse_gate input."""
    vdd = corner.vdd
    bits = [vdd if (band >> k) & 1 else 0.0 for k in range(3)]
    lines = [
        "* SUPPLIES",
        "Vcore vdd_core 0 {vdd}",
        "Vrest vdd 0 {vdd}",
        vctrl if isinstance(vctrl, str) else f"Vc vctrl 0 {vctrl}",
        f"Vb0 band0 0 {bits[0]}",
        f"Vb1 band1 0 {bits[1]}",
        f"Vb2 band2 0 {bits[2]}",
        "",
        "* OSCILLATOR",
        "Xcore tank_p tank_n coil_ct vctrl band0 band1 band2 inj ibias vdd_core 0 vco_core",
        "Xcoil tank_p tank_n coil_ct 0 coil",
        "Xbias ibias ib_div8 ib_div4 ib_cp vmid vdd 0 bias",
        "Rdiv4 ib_div4 0 5k",
        "Rcp ib_cp 0 5k",
    ]
    require(corner, "cml_divider", ["in_p", "in_n", "out_p", "out_n", "ibias", "vdd", "vss"])
    require(corner, "pulse_gate", ["in", "inj_en", "inj", "vdd", "vss"])
    lines += [
        "Xdiv tank_p tank_n div_p div_n ib_div8 vdd 0 cml_divider",
        f"Xpulse {'0' if inj == 'idle' else inj} vdd inj vdd 0 pulse_gate",
        ".ic v(tank_p)=0.65 v(tank_n)=0.45",
    ]
    return "\n".join(lines)


def sweep(corner, name, bands):
    """Tuning curve of each band on the VCTRL grid, and the mean core power over its sweep."""
    control = [".control", "set num_threads=1", "option method=trap"]
    for band in bands:
        for bit in range(3):
            control.append(f"alter Vb{bit} dc={corner.vdd if (band >> bit) & 1 else 0.0}")
        control += [f"tran 2.5p {SETTLE + 2 * RAMP:.4g} 0 2.5p",
                    "let diff = v(tank_p) - v(tank_n)",
                    "let core = -i(Vcore)",
                    f"wrdata band{band}.txt diff core",
                    "destroy all"]
    control.append(".endc")
    source = (f"Vc vctrl 0 pwl(0 {LOW} {SETTLE:.4g} {LOW} {SETTLE + RAMP:.4g} {HIGH} "
              f"{SETTLE + 2 * RAMP:.4g} {LOW})")
    body = fixture(corner, vctrl=source) + "\n" + "\n".join(control)
    run = spice.run(corner, name, body)

    found = {}
    for band in bands:
        table = run.table(f"band{band}.txt", ["diff", "core"])
        time, diff, core = table["time"], table["diff"], table["core"]
        edges = waves.crossings(time, diff, 0.0, "rise")
        late = time > SETTLE
        swing = np.ptp(diff[late]) / 2
        if edges.size < 100 or swing < 0.1:
            raise spice.SimulationError(f"band {band}: no steady oscillation (amplitude {swing:.3f} V)")
        freq = []
        for vctrl in VCTRL:
            share = (vctrl - LOW) / (HIGH - LOW)
            readings = []
            for centre in (SETTLE + share * RAMP, SETTLE + (2 - share) * RAMP):
                near = edges[np.abs(edges - centre) <= FIT]
                slope = np.polyfit(np.arange(near.size), near, 1)[0]
                readings.append(1 / slope)
            freq.append(np.mean(readings))
        power = corner.vdd * np.sum((core[1:] + core[:-1]) * np.diff(time)) / 2 / np.ptp(time)
        found[band] = (VCTRL.copy(), np.array(freq), power)
    return found


def crossing(vctrl, freq, target=TARGET):
    """(vctrl, slope) where FREQ crosses TARGET nearest the window centre, or None.

    A quadratic through three points around each crossing gives the slope."""
    centre = sum(WINDOW) / 2
    best = None
    for k in range(len(vctrl) - 1):
        low, high = freq[k] - target, freq[k + 1] - target
        if not (low == 0 or low * high < 0):
            continue
        first = min(k, len(vctrl) - 3)
        fit = np.polyfit(vctrl[first:first + 3], freq[first:first + 3] - target, 2)
        roots = [r.real for r in np.roots(fit)
                 if abs(r.imag) < 1e-9 and vctrl[k] - 1e-9 <= r.real <= vctrl[k + 1] + 1e-9]
        root = roots[0] if roots else vctrl[k] + (vctrl[k + 1] - vctrl[k]) * low / (low - high)
        slope = np.polyval(np.polyder(fit), root)
        if best is None or abs(root - centre) < abs(best[0] - centre):
            best = (root, slope)
    return best


def nearest_band(curves):
    """Band whose 8.0 GHz vctrl is nearest the window centre, with that vctrl and its Kvco."""
    centre = sum(WINDOW) / 2
    best = None
    for band, (volts, freq, _) in curves.items():
        hit = crossing(volts, freq)
        if hit and (best is None or abs(hit[0] - centre) < abs(best[1] - centre)):
            best = (band, hit[0], hit[1])
    if best is None:
        raise spice.SimulationError("no band reaches 8.0 GHz inside the control window")
    return best


def operating_point(corner):
    """(band_8g, vctrl_8g) at this corner, from the bands on either side of 8.0 GHz at mid-window."""
    band, vctrl, _ = tuning(corner)
    return band, vctrl


def tuning(corner, found=None):
    """(band_8g, vctrl_8g, Kvco in Hz/V there), simulating only the bands next to 8.0 GHz. A dict
    passed as FOUND receives the tuning curve of every band simulated."""
    middle = int(np.argmin(np.abs(VCTRL - sum(WINDOW) / 2)))
    curves = sweep(corner, "vco_band4", [4])
    step = -1 if curves[4][1][middle] > TARGET else 1
    band = 4
    while 0 <= band + step <= 7:
        band += step
        curves.update(sweep(corner, f"vco_band{band}", [band]))
        if (curves[band][1][middle] > TARGET) != (step < 0):
            break
    if found is not None:
        found.update(curves)
    return nearest_band(curves)


def measure(corner):
    curves = sweep(corner, "vco_tuning", list(BANDS))
    low = {band: freq.min() for band, (_, freq, _) in curves.items()}
    high = {band: freq.max() for band, (_, freq, _) in curves.items()}

    figures = {"fmin_ghz": low[0] / 1e9, "fmax_ghz": high[7] / 1e9}
    shares = []
    for band in list(BANDS)[:-1]:
        step = (low[band + 1] + high[band + 1] - low[band] - high[band]) / 2
        shares.append(100 * (high[band] - low[band + 1]) / step)
    figures["overlap_pct"] = min(shares)

    for band, (volts, freq, _) in curves.items():
        hit = crossing(volts, freq)
        if hit:
            figures[f"kvco_b{band}_mhz_per_v"] = hit[1] / 1e6
    band, vctrl, _ = nearest_band(curves)
    rows = ["band,vctrl_v,freq_ghz"] + [f"{b},{v:.4f},{f / 1e9:.5f}"
                                         for b, (volts, freq, _) in curves.items()
                                         for v, f in zip(volts, freq)]
    (corner.folder / "tuning.csv").write_text("\n".join(rows) + "\n")
    figures["band_8g"] = band
    figures["vctrl_8g_v"] = vctrl
    figures["power_mw"] = curves[band][2] * 1e3
    return figures


if __name__ == "__main__":
    spice.main(measure)
