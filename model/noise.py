"""thermal_snr_db: the in-band SNR of the cells' thermal noise alone, at a tone of the given level
(architecture section 5, thermal noise budget; finding Y2).

Each cell's noise is white at its rms per sample (noise_v, from .noise) and enters at the cell's output.
Referred to the input x, in band (where the loop gain is large and the signal transfer is one):

    A1:  e / (Cx/C2 of A1)                          vA1 = (Cx/C2) x + ... + e
    B1:  e (Cy/C2 of A1) / (Cx/C2 of A1)            through A1's y input
    A2:  e / (Cx/C2 of A2) / g1(f)                  as y1 at A2, then y1 back to x
    B2:  e (Cy/C2 of A2) / (Cx/C2 of A2) / g1(f)
    g1(f) = (Cx/C2 of A1)(Cin/C2 of B1) |R(f)|,  R(z) = -z^-2 / (1 + z^-2): resonator 1's gain from x to y1

A white noise of variance s^2 puts 2 s^2 |H(f)|^2 / fs df into the band's two halves of the spectrum."""
import math

import numpy as np

from .loop import AMP, FS
from .params import CELLS
from .spectrum import BAND


def inband_input_noise_v2(params, fs=FS, band=BAND, n_grid=2001):
    """Each cell's in-band noise power referred to the input, V^2, as {cell: power}."""
    c = params["cells"]
    f = np.linspace(band[0], band[1], n_grid)
    r = np.abs(1.0 / (1.0 + np.exp(-2j * 2.0 * math.pi * f / fs)))          # |R| = 1/|1 + z^-2|
    g1 = c["a1"]["ratios"]["x"] * c["b1"]["ratios"]["a"] * r
    h = {"a1": 1.0 / c["a1"]["ratios"]["x"] + 0.0 * f,
         "b1": c["a1"]["ratios"]["y"] / c["a1"]["ratios"]["x"] + 0.0 * f,
         "a2": 1.0 / c["a2"]["ratios"]["x"] / g1,
         "b2": c["a2"]["ratios"]["y"] / c["a2"]["ratios"]["x"] / g1}
    return {name: 2.0 * c[name]["noise_v"] ** 2 / fs * float(np.trapezoid(h[name] ** 2, f)) for name in CELLS}


def thermal_snr_db(params, amplitude=AMP):
    """In-band SNR of the cells' noise alone for a tone of the given peak (default -6 dBFS), dB; infinite
    when no cell has noise."""
    total = sum(inband_input_noise_v2(params).values())
    return math.inf if total == 0.0 else 10.0 * math.log10(amplitude ** 2 / 2.0 / total)
