#!/usr/bin/env python3
"""Plots the spectrum of a modulator bench's bitstream (the summary.txt that benches/modulator.py writes in
its run folder) as docs/spectrum_CORNER.png: Hann window, dBFS, the 200 kHz band around 5 MHz shaded.
The PNG is generated: rerun this script on a new run, don't edit the picture.

    python3 docs/plot_spectrum.py RUN_DIR CORNER "RUN NAME"
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FS = 20e6


def main():
    run, corner, name = sys.argv[1], sys.argv[2], sys.argv[3]
    with open(os.path.join(run, "summary.txt")) as f:
        bits = "".join(line.strip() for line in f if set(line.strip()) <= {"0", "1"} and line.strip())
    d = np.array([1.0 if b == "1" else -1.0 for b in bits])
    n = len(d)
    w = np.hanning(n)
    p = 20 * np.log10(np.abs(np.fft.rfft(d * w)) / (np.sum(w) / 2) + 1e-12)
    f = np.arange(len(p)) * FS / n / 1e6
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.axvspan(4.9, 5.1, color="0.85", label="200 kHz band")
    ax.plot(f, p, lw=0.8, color="k")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBFS (Hann)")
    ax.set_xlim(0, FS / 2e6)
    ax.set_ylim(-100, 5)
    ax.set_title("kagres bitstream, %d points, %s: %s" % (n, corner, name), fontsize=8)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "spectrum_%s.png" % corner)
    fig.savefig(out)
    print(out)


if __name__ == "__main__":
    main()
