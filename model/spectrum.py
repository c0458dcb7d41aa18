"""In-band SNDR of a coherent record: Hann-windowed FFT over the band 4.9 to 5.1 MHz."""
import math

import numpy as np

BAND = (4.9e6, 5.1e6)


def hann(n):
    """Periodic Hann window: a tone on an integer bin leaks into exactly its two neighbours, at a
    quarter of the centre's amplitude each, and nowhere else."""
    return 0.5 - 0.5 * np.cos(2.0 * math.pi * np.arange(n) / n)


def bin_dbfs(d, full_scale=0.5):
    """Each bin as the peak of a sine that would give it alone, in dB of full scale (Hann)."""
    w = hann(len(d))
    spec = np.fft.rfft(np.asarray(d, float) * w)
    return 20.0 * np.log10(2.0 * np.abs(spec) / w.sum() / full_scale + 1e-300)


def sndr(d, fs, tone_bin, band=BAND, full_scale=0.5):
    """SNDR of record d (a coherent tone on tone_bin), dB, and a summary dict.

    Bins: the band is every bin k with band[0] <= k fs/N <= band[1]. The tone is bins tone_bin-1 to
    tone_bin+1: the Hann window spreads a coherent tone over exactly those three, whose powers add up
    to 1.5 times the tone's, as a white noise's summed bin powers are 1.5 times its own (Hann's noise
    bandwidth), so the ratio needs no correction. Noise and distortion are all other bins in the band;
    the two beside the tone lose their noise, 2 of about 650 bins (0.01 dB)."""
    d = np.asarray(d, dtype=float)
    n = len(d)
    if d.ndim != 1 or n < 16:
        raise ValueError("sndr: a record of at least 16 points")
    w = hann(n)
    p = np.abs(np.fft.rfft(d * w)) ** 2
    k = np.arange(len(p))
    in_band = (k * fs / n >= band[0]) & (k * fs / n <= band[1])
    if not (1 <= tone_bin - 1 and tone_bin + 1 < len(p)):
        raise ValueError(f"sndr: tone bin {tone_bin} outside the spectrum")
    is_tone = np.abs(k - tone_bin) <= 1
    if not in_band[tone_bin]:
        raise ValueError(f"sndr: tone bin {tone_bin} ({tone_bin * fs / n / 1e6:.4f} MHz) is not inside the band")
    p_tone = p[is_tone].sum()
    nd = in_band & ~is_tone
    if not nd.any():
        raise ValueError("sndr: the band holds no bin beside the tone's")
    p_nd = p[nd].sum()
    if p_tone == 0.0:
        value = -math.inf
    else:
        value = 10.0 * math.log10(p_tone / p_nd) if p_nd > 0.0 else math.inf
    # the tone's peak from its three bins: sum |X|^2 = (A/2)^2 (N^2/4 + 2 N^2/16) for a coherent sine of peak A
    amp = 2.0 * math.sqrt(p_tone / (3.0 * n * n / 8.0))
    tone_dbfs = 20.0 * math.log10(amp / full_scale + 1e-300)
    others = np.nonzero(nd)[0]
    worst = int(others[np.argmax(p[others])])
    summary = {
        "sndr_db": value,
        "tone_bin": int(tone_bin), "tone_hz": tone_bin * fs / n, "tone_dbfs": tone_dbfs,
        "band_bins": (int(np.nonzero(in_band)[0][0]), int(np.nonzero(in_band)[0][-1])),
        "noise_bins": int(nd.sum()),
        "noise_dbfs": tone_dbfs - value,                     # all of it, as a sine of that power
        "worst_bin": worst, "worst_hz": worst * fs / n,
        "worst_dbfs": 20.0 * math.log10(2.0 * math.sqrt(p[worst]) / w.sum() / full_scale + 1e-300),
    }
    summary["text"] = ("spectrum: Hann, %d points; band %.3f to %.3f MHz, bins %d to %d; tone bins %d to %d "
                       "(%.5f MHz) at %.2f dBFS; noise and distortion over the other %d bins, %.2f dBFS in all; "
                       "largest other in-band bin %d (%.5f MHz) at %.1f dBFS" % (
                           n, band[0] / 1e6, band[1] / 1e6, summary["band_bins"][0], summary["band_bins"][1],
                           tone_bin - 1, tone_bin + 1, summary["tone_hz"] / 1e6, summary["tone_dbfs"],
                           summary["noise_bins"], summary["noise_dbfs"], worst, summary["worst_hz"] / 1e6,
                           summary["worst_dbfs"]))
    return value, summary
