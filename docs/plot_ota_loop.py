#!/usr/bin/env python3
"""Plots an ota_loop bench run's loop gain and phase (loop_CELL.dat, which benches/ota_loop.sp writes in
its run folder: each OTA copy in its cell's network, p1 and p2) as docs/ota_loop.png. The PNG is
generated: rerun this script on a new run, don't edit the picture.

    python3 docs/plot_ota_loop.py RUN_DIR "RUN NAME"
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CELLS = ("xa1p2", "xa1p1", "xb1p2", "xb1p1", "xa2p2", "xa2p1", "xb2p2", "xb2p1")


def main():
    run, name = sys.argv[1], sys.argv[2]
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    for k, c in enumerate(CELLS):
        color = "C%d" % (k // 2)
        d = np.loadtxt(os.path.join(run, "loop_%s.dat" % c))
        if d.ndim != 2 or d.shape[1] != 4:
            sys.exit("plot_ota_loop: loop_%s.dat does not hold frequency, gain and phase" % c)
        f, mag, ph = d[:, 0], d[:, 1], d[:, 3]
        label = "%s %s" % (c[1:3].upper(), c[3:])
        ls = "-" if c.endswith("p2") else ":"
        ax1.semilogx(f, 20 * np.log10(mag), ls=ls, lw=0.8, color=color, label=label)
        ax2.semilogx(f, ph, ls=ls, lw=0.8, color=color)
    ax1.axhline(0, color="k", lw=0.5)
    ax1.set_ylabel("loop gain (dB)")
    ax1.legend(fontsize=6, ncol=4)
    ax2.axhline(-120, color="r", lw=0.8, ls="--", label="60 deg margin")
    ax2.set_ylabel("loop phase (deg)")
    ax2.set_xlabel("frequency (Hz)")
    ax2.legend(fontsize=7)
    ax1.set_title("kagres OTA loops in the delay cells' networks: %s" % name, fontsize=8)
    fig.tight_layout()
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "ota_loop.png")
    fig.savefig(out)
    print(out)


if __name__ == "__main__":
    main()
