#!/usr/bin/env python3
"""Plot the whole-circuit demo run: enable, start-up and the first search decision."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SIGNALS = ["outp", "outn", "clk_out", "div_clk", "code4", "code3", "done", "en", "ref_clk"]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_demo.py WAVEFORM.txt OUT.png")
    data = np.loadtxt(sys.argv[1])
    if data.ndim != 2 or data.shape[1] != 2 * len(SIGNALS):
        sys.exit(f"plot_demo: expected {2 * len(SIGNALS)} columns in {sys.argv[1]}")
    time_ns = data[:, 0] * 1e9
    wave = {name: data[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}

    figure, axes = plt.subplots(4, 1, figsize=(9, 7), sharex=True)
    axes[0].plot(time_ns, wave["en"], label="en")
    axes[0].plot(time_ns, wave["ref_clk"], label="ref_clk", linewidth=0.6)
    axes[1].plot(time_ns, wave["outp"], label="core outp", linewidth=0.5)
    axes[1].plot(time_ns, wave["outn"], label="core outn", linewidth=0.5)
    axes[2].plot(time_ns, wave["div_clk"], label="div_clk", linewidth=0.5)
    axes[3].plot(time_ns, wave["code4"], label="code4")
    axes[3].plot(time_ns, wave["code3"], label="code3")
    axes[3].plot(time_ns, wave["done"], label="done")
    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(loc="upper right", fontsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("Porvex whole circuit at tt: enable, start-up and the first decision (core and DAC extracted)")
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
