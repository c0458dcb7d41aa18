"""The model's two plots: the bitstream's spectrum, and SNDR against input level (matplotlib, Agg)."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .loop import FS, FULL_SCALE  # noqa: E402
from .spectrum import BAND, bin_dbfs  # noqa: E402


def spectrum_png(path, d, summary, params, n_points, run=""):
    """Whole Nyquist range and the band, each bin in dBFS (Hann)."""
    p = bin_dbfs(d, FULL_SCALE)
    f = np.arange(len(p)) * FS / n_points / 1e6
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100)
    ax1.plot(f, p, lw=0.4)
    ax1.axvspan(BAND[0] / 1e6, BAND[1] / 1e6, color="0.85")
    ax1.set(xlim=(0, FS / 2e6), ylim=(-160, 0), xlabel="MHz", ylabel="dBFS (Hann)", title="0 to fs/2")
    band = (f >= BAND[0] / 1e6 - 0.1) & (f <= BAND[1] / 1e6 + 0.1)
    ax2.plot(f[band], p[band], lw=0.5)
    ax2.axvline(BAND[0] / 1e6, color="0.5", lw=0.6)
    ax2.axvline(BAND[1] / 1e6, color="0.5", lw=0.6)
    ax2.set(ylim=(-160, 0), xlabel="MHz", title="band 4.9 to 5.1 MHz")
    fig.suptitle("model, %s sample %d: %d points, tone %.2f dBFS at %.4f MHz, SNDR %.1f dB" % (
        params["corner"], params["sample"], n_points, summary["tone_dbfs"], summary["tone_hz"] / 1e6,
        summary["sndr_db"]) + ("\n" + run if run else ""), fontsize=9)
    for ax in (ax1, ax2):
        ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def sweep_png(path, levels, sndrs, params, run=""):
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    ax.plot(levels, sndrs, "o-", ms=3)
    ax.set(xlabel="input level, dBFS", ylabel="SNDR, dB (4.9 to 5.1 MHz)",
           title="model, %s sample %d" % (params["corner"], params["sample"]) + ("\n" + run if run else ""))
    ax.set_ylim(bottom=min(0.0, max(-20.0, min(sndrs))))
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
