#!/usr/bin/env python3
"""Datasheet curves from the runs of the last `signoff run signoff/khasm.toml`."""

import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from khasm import datasheet, measure, post  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "khasm" / "spec"
CORNERS = ["tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold"]


def response(axes):
    for corner in CORNERS:
        for load in (5, 100):
            path = RUNS / "ac" / f"{corner}_load_pct_{load}" / "ac.txt"
            freq, (out, vsh, *_) = measure.read_wrdata(path, 5)
            gain = 20 * np.log10(np.abs(out / vsh))
            axes.semilogx(freq, gain, label=f"{corner}, {load}%", linestyle="-" if load == 5 else "--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("OUT / shunt voltage (dB)")
    axes.set_ylim(0, 35)
    axes.set_xlim(1e4, 2e8)
    axes.axvline(4e6, color="grey", linewidth=0.8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)


def step(axes):
    for corner in CORNERS:
        time, (out, vsh) = measure.read_wrdata(RUNS / "step" / corner / "step.txt", 2)
        rise = time[post.pulse(time, vsh)[0]]
        axes.plot(time * 1e6, out, label=corner, linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("OUT (V)")
    axes.set_xlim((rise - 50e-9) * 1e6, (rise + 200e-9) * 1e6)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6)


def samples(row):
    """Values of one row from the run's values table, by corner."""
    values = datasheet.read_values(RUNS / "values.csv")
    if row not in values:
        raise SystemExit(f"plots: no values of {row} in {RUNS / 'values.csv'}")
    by_corner = defaultdict(list)
    for corner, _, value in values[row]:
        by_corner[corner].append(value)
    return by_corner


def trim(figure):
    panels = figure.subplots(1, 2)
    for axes, (name, unit, limit) in zip(panels, (("offset", "mV", 1.5), ("gain_error", "%", 1.0))):
        before, after = samples(f"{name}_pretrim"), samples(f"{name}_trimmed")
        for index, corner in enumerate(CORNERS):
            axes.scatter(np.full(len(before[corner]), index - 0.15), before[corner], s=6, color="tab:grey")
            axes.scatter(np.full(len(after[corner]), index + 0.15), after[corner], s=6, color="tab:blue")
        for level in (-limit, limit):
            axes.axhline(level, color="tab:red", linewidth=0.8)
        axes.set_xticks(range(len(CORNERS)), CORNERS, fontsize=7, rotation=30)
        axes.set_ylabel(f"{name.replace('_', ' ')} ({unit})")
        axes.grid(True, linewidth=0.3)
    panels[0].scatter([], [], s=6, color="tab:grey", label="before trim")
    panels[0].scatter([], [], s=6, color="tab:blue", label="after trim")
    panels[0].legend(fontsize=6)


def main():
    out = ROOT / "doc"
    for name, draw, title in (
        ("response", response, "Small-signal response, 5% and 100% of full scale"),
        ("step", step, "Load step from 10% to 90% of full scale"),
    ):
        figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
        draw(axes)
        axes.set_title(title, fontsize=9)
        figure.tight_layout()
        figure.savefig(out / f"{name}.png")
        plt.close(figure)

    figure = plt.figure(figsize=(7, 3.4), dpi=100)
    trim(figure)
    figure.suptitle("Offset and gain error before and after trim, 30 mismatch samples a corner", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "trim.png")
    plt.close(figure)


if __name__ == "__main__":
    main()
