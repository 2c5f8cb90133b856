import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

# TUNING FIT OF BAND 4 AT TYPICAL
# From the lock bench's settling run of the typical corner (schematic vco bench).
VFIT = 0.473784
F0 = 8.0e9
F1 = 7.223556e8
F2 = 1.464924e7

VCTRL = 0.55
SPAN = 30e-6
EDGE_WINDOW = 1e-6
TOLERANCE = 1e-4       # 0.01 %


def expected_frequency():
    x = VCTRL - VFIT
    return F0 + F1 * x + F2 * x * x


def free_run(folder):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"missing tool: {tool}"
    osdi = folder / "oscillator.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model/oscillator.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and osdi.is_file(), done.stdout + done.stderr
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    deck = folder / "free_run.sp"
    deck.write_text(f"""* behavioural oscillator free-running at a fixed vctrl
.model oscillator canlock_oscillator fref=250e6 vfit={VFIT} f0={F0:.9e} f1={F1:.6e} f2={F2:.6e}
+ kinj=0 vhigh=1.2 sharp=24 rout=300
Vctrl vctrl 0 {VCTRL}
Vinj inj 0 0
Nosc vctrl inj phase fb fbq oscillator
.options reltol=1e-4 method=trap
.control
set num_threads=1
set wr_singlescale
tran 20p {SPAN:.6e} 0 20p
wrdata free_run.txt v(fb) v(phase)
echo "finished = 1"
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=600)
    assert done.returncode == 0 and "finished = 1" in done.stdout, done.stdout[-2000:] + done.stderr
    data = np.loadtxt(folder / "free_run.txt")
    return data[:, 0], data[:, 1], data[:, 2]


def fb_frequency(edges, start, stop):
    """Oscillator frequency from the fb edges between START and STOP."""
    inside = edges[(edges >= start) & (edges <= stop)]
    slope = np.polyfit(np.arange(inside.size), inside, 1)[0]
    return 32 / slope


def test_free_running_oscillator_holds_its_frequency_over_30_us(tmp_path):
    time, fb, phase = free_run(tmp_path)
    assert time[-1] >= SPAN * 0.999
    edges = measure.crossings(time, fb, 0.6, "rise")
    target = expected_frequency()
    assert edges.size > 0.99 * SPAN * target / 32

    whole = fb_frequency(edges, 0, SPAN)
    first = fb_frequency(edges, 0, EDGE_WINDOW)
    last = fb_frequency(edges, SPAN - EDGE_WINDOW, SPAN)
    for value in (whole, first, last):
        assert abs(value / target - 1) < TOLERANCE

    # excess phase against 8 GHz grows at the offset, and stays far below the total phase
    excess = phase[-1] - phase[0]
    assert excess == pytest.approx(2 * math.pi * (target - F0) * time[-1], rel=TOLERANCE)
