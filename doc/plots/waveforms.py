#!/usr/bin/env python3
"""Plots the wake-up and function waveforms that the wakeup and function benches write at tt."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def columns(path, names):
    data = np.loadtxt(path)
    time = data[:, 0] * 1e6
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def plot(path, names, title, out):
    time, v = columns(path, names)
    fig, (top, mid, low) = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    top.plot(time, v["vop"], label="vop")
    top.plot(time, v["von"], label="von")
    top.set_ylabel("output (V)")
    top.legend(loc="lower right", fontsize=8)
    mid.plot(time, v["o1p"], label="o1p (stage-2 nmos gate)")
    if "vbn" in v:
        mid.plot(time, v["vbn"], label="vbn (bias)")
    if "gp_p" in v:
        mid.plot(time, v["gp_p"], label="gp_p (stage-2 pmos gate)")
    mid.set_ylabel("internal (V)")
    mid.legend(loc="lower right", fontsize=8)
    for offset, name in enumerate(["pd", "bias_ok", "clamp", "ready"]):
        if name in v:
            low.plot(time, v[name] / 1.8 + 1.2 * offset, label=name)
    low.set_yticks([1.2 * k + 0.5 for k in range(4)], ["pd", "bias_ok", "clamp", "ready"])
    low.set_xlabel("time (us)")
    top.set_title(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    wakeup, function, folder = sys.argv[1], sys.argv[2], Path(sys.argv[3])
    plot(wakeup, ["vop", "von", "pd", "clamp", "ready", "bias_ok", "vbn", "o1p", "gp_p"],
         "wakeup bench at tt, extracted core: 0.375 V differential held at the source, pd falls at 1 us",
         folder / "wakeup_tt.png")
    plot(function, ["vop", "von", "pd", "clamp", "ready", "bias_ok", "o1p"],
         "function bench at tt, extracted core: 1 MHz, 1.5 Vpp differential output, pd falls at 0.5 us",
         folder / "function_tt.png")
