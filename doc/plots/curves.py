#!/usr/bin/env python3
"""Plots the datasheet's small-signal and step curves from the data files that the benches write at tt."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SOURCE = "extracted core, bias and fbnet schematic"


def load(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2:
        raise SystemExit(f"{path}: no data")
    return data


def closed_loop(folder, out):
    fig, axis = plt.subplots(figsize=(6, 3.4))
    for suffix, label in (("", "6 dB"), ("_x4", "12 dB")):
        data = load(folder / "closedloop" / "tt" / f"closedloop{suffix}.dat")
        line, = axis.semilogx(data[:, 0], data[:, 1], label=label)
        axis.axhline(data[0, 1] - 3, color=line.get_color(), linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.set_ylim(-20, 16)
    axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(f"closed-loop response\nclosedloop bench at tt, {SOURCE}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def loop_gains(folder, out):
    fig, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    for name, label in (("dm", "differential"), ("cm1", "first-stage CM"), ("cm2", "output CM")):
        data = load(folder / "loopgain" / "tt" / f"loopgain_{name}.dat")
        magnitude.semilogx(data[:, 0], data[:, 1], label=label)
        phase.semilogx(data[:, 0], data[:, 3], label=label)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-40, 90)
    magnitude.legend(fontsize=8)
    phase.axhline(-180, color="grey", linewidth=0.5)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    magnitude.set_title(f"the three loop gains, Tian probes\nloopgain bench at tt, {SOURCE}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def noise(folder, out):
    fig, axis = plt.subplots(figsize=(6, 3.4))
    for suffix, label in (("", "6 dB"), ("_x4", "12 dB")):
        data = load(folder / "noise" / "tt" / f"noise{suffix}.dat")
        axis.loglog(data[:, 0], data[:, 1] * 1e9, label=label)
    axis.legend(fontsize=7)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(f"input-referred noise density, source resistance excluded\nnoise bench at tt, {SOURCE}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def step(folder, out):
    fig, axis = plt.subplots(figsize=(6, 3.4))
    for suffix, label in (("", "6 dB"), ("_x4", "12 dB")):
        data = load(folder / "slew" / "tt" / f"slew{suffix}.dat")
        axis.plot(data[:, 0] * 1e9, data[:, 1], label=label)
    axis.legend(fontsize=7)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential output (V)")
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"1.5 V differential output step\nslew bench at tt, {SOURCE}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    runs, plots = Path(sys.argv[1]), Path(sys.argv[2])
    closed_loop(runs, plots / "closed_loop_tt.png")
    loop_gains(runs, plots / "loop_gain_tt.png")
    noise(runs, plots / "noise_tt.png")
    step(runs, plots / "step_tt.png")
