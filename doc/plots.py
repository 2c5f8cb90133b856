"""Datasheet plots, drawn from the vco and lock bench runs left in build/ by signoff sim."""

import csv
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff"


def rows(path):
    if not path.is_file():
        sys.exit(f"missing {path}: run the bench first")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def tuning_curves():
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=True)
    for axis, corner in zip(axes, ("slow", "typical", "fast")):
        data = rows(RUNS / f"canlock.sim.vco/spec/vco/{corner}/tuning.csv")
        for band in sorted({int(r["band"]) for r in data}):
            points = [r for r in data if int(r["band"]) == band]
            axis.plot([float(r["vctrl_v"]) for r in points],
                      [float(r["freq_ghz"]) for r in points], marker=".", label=f"band {band}")
        axis.axhline(8.0, color="grey", linewidth=0.6)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("frequency (GHz)")
    axes[-1].legend(fontsize=6, loc="lower right")
    figure.suptitle("VCO tuning, vco bench, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/tuning_curves.png", dpi=90)


def lock_transient():
    # LOCK_RUN names the run folder of a lock bench run made with --out
    run = os.environ.get("LOCK_RUN", "canlock.sim.lock")
    data = rows(RUNS / run / "spec/lock/typical/lock_trace.csv")
    time = [float(r["time_ns"]) for r in data]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    upper.plot(time, [float(r["offset_ps"]) for r in data], marker=".", markersize=3)
    upper.set_ylabel("fb - ref (ps)")
    upper.set_ylim(-80, 80)
    lower.plot(time, [float(r["vctrl_v"]) * 1e3 for r in data], marker=".", markersize=3)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("time (ns)")
    figure.suptitle("Settling run at typical (behavioural oscillator and dividers, other blocks "
                    "transistors), lock bench, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/lock_transient.png", dpi=90)


if __name__ == "__main__":
    tuning_curves()
    lock_transient()
