#!/usr/bin/env python3
"""Plots a wake bench run's first wake-up (wake_a.dat, which benches/wake.sp writes in its run folder)
as docs/wake.png: PD, VALID and each OTA's output common-mode error against time from the release, as the
bench samples it (P2E falling through 75 % of VDDD, each period) over the continuous trace, with the 20 mV
window. The PNG is generated: rerun this script on a new run, don't edit the picture.

    python3 docs/plot_wake.py RUN_DIR "RUN NAME"
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

T_RELEASE = 1.5e-6      # wake A's PD release in benches/wake.sp
T_END = 4.0e-6          # PD rises again


def main():
    run, name = sys.argv[1], sys.argv[2]
    d = np.loadtxt(os.path.join(run, "wake_a.dat"))
    if d.ndim != 2 or d.shape[1] != 14:
        sys.exit("plot_wake: wake_a.dat does not hold time and seven signals")
    t = d[:, 0]
    sel = (t > T_RELEASE - 0.2e-6) & (t < T_END)
    us = (t[sel] - T_RELEASE) * 1e6
    pd, valid = d[sel, 1], d[sel, 3]
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True,
                                   gridspec_kw={"height_ratios": [1, 2]})
    ax1.plot(us, pd, color="0.5", lw=1, label="PD")
    ax1.plot(us, valid, color="k", lw=1, label="VALID")
    ax1.set_ylabel("V")
    ax1.legend(fontsize=7, loc="center right")
    p2e = d[:, 13]
    level = 0.75 * np.max(p2e)
    fall = np.nonzero((p2e[:-1] >= level) & (p2e[1:] < level))[0]
    fall = fall[(t[fall] > T_RELEASE) & (t[fall] < T_END)]
    ts = t[fall] + (level - p2e[fall]) * (t[fall + 1] - t[fall]) / (p2e[fall + 1] - p2e[fall])
    for k, cell in enumerate(("A1", "B1", "A2", "B2")):
        e = d[:, 5 + 2 * k]
        ax2.plot(us, 1e3 * e[sel], lw=0.3, color="C%d" % k, alpha=0.35)
        ax2.plot((ts - T_RELEASE) * 1e6, 1e3 * np.interp(ts, t, e), "o-", ms=2.5, lw=0.8, color="C%d" % k,
                 label=cell + " sampled")
    ax2.axhline(20, color="r", lw=0.8, ls="--", label="20 mV")
    ax2.set_ylim(0, 100)
    ax2.set_ylabel("|output CM - VCM| (mV)")
    ax2.set_xlabel("time from PD release (us)")
    ax2.legend(fontsize=6, ncol=5, loc="upper right")
    ax1.set_title("kagres wake-up (capacitors drifted to the rails first): %s" % name, fontsize=8)
    fig.tight_layout()
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "wake.png")
    fig.savefig(out)
    print(out)


if __name__ == "__main__":
    main()
