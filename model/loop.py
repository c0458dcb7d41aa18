"""The loop of architecture section 1 from the blocks: two resonators of cell A then cell B,

    vA(n) = 0.5 u(n-1) + vB(n-1),   vB(n) = -vA(n-1)   =>   vB = 0.5 R u,   R = -z^-2 / (1 + z^-2)
    y1 = 0.5 R (x - d),   y2 = 0.5 R (y1 - d),   d = +-vref by D = [y2 > v_trip]

In period n every cell samples in p1 what is held then (x(n), d(n), y1(n), y2(n), its own v(n)) and
all four transfer together in p2: their v(n+1) is held in p1 of period n+1. The comparator decides on
y2(n) after p2 of period n-1, and the DAC samples that D in p1 of period n: no extra loop delay."""
import math

import numpy as np

from .blocks import POLARITY, Cell, cell_extras, comparator, dac, delay_cell, vdda_ripple
from .params import CELLS

FS = 20e6                    # sampling clock, Hz
N_POINTS = 65536
F_TONE = 5.05e6              # the tone sits on the odd bin nearest this
FULL_SCALE = 0.5             # V differential: VREFP - VREFN
AMP = 0.25                   # V differential peak: -6.02 dBFS


def tone_bin(n_points=N_POINTS, fs=FS, f=F_TONE):
    """The odd bin nearest f: odd and n_points a power of two make the tone coherent and its
    samples all of distinct phase."""
    k = f / fs * n_points
    lo = 2 * math.floor((k - 1) / 2) + 1
    return lo if k - lo <= lo + 2 - k else lo + 2


def tone(amplitude, n_points=N_POINTS, k=None):
    """x(n), a coherent sine of the given peak on bin k (default: the odd bin nearest 5.05 MHz)."""
    k = tone_bin(n_points) if k is None else k
    return amplitude * np.sin(2.0 * math.pi * k / n_points * np.arange(n_points))


def _loop(x, params, extras, d_bits=None, polarity=POLARITY):
    """Runs the four cells from zero state. d_bits None: the comparator decides D; else the given D
    (replay). Returns d (V), D, y1, y2, vA1, vA2 per period, as lists."""
    a1, b1, a2, b2 = (Cell(params["cells"][c], polarity[c]) for c in CELLS)
    trip = params["comparator"]["trip_v"]
    vref = params["dac"]["vref_v"]
    e1, e2, e3, e4 = (e.tolist() for e in extras)
    xs = np.asarray(x, dtype=float).tolist()
    n = len(xs)
    bits = [0] * n if d_bits is None else list(d_bits)
    d, y1, y2, va1, va2 = ([0.0] * n for _ in range(5))
    vA1 = vB1 = vA2 = vB2 = 0.0                      # zero state at RES release
    for k in range(n):
        y1[k], y2[k], va1[k], va2[k] = vB1, vB2, vA1, vA2
        if d_bits is None:
            bits[k] = comparator(vB2, trip)
        dk = d[k] = dac(bits[k], vref)
        vA1, vB1, vA2, vB2 = (delay_cell({"x": xs[k], "dac": dk, "y": vB1}, vA1, a1, e1[k]),
                              delay_cell({"a": vA1}, vB1, b1, e2[k]),
                              delay_cell({"x": vB1, "dac": dk, "y": vB2}, vA2, a2, e3[k]),
                              delay_cell({"a": vA2}, vB2, b2, e4[k]))
    return d, bits, y1, y2, va1, va2


def modulator(x, params, seed, supply=None, polarity=POLARITY, states=False):
    """The modulator on input x (V differential, one value a period), with this corner's params.
    seed: the noise generator's (numpy PCG64); supply: VDDA deviation per period, V (default the
    datasheet's ripple, 0 for none). Returns (d, y1, y2) as arrays, d = +-vref; states=True adds a
    dict of every cell's output (a1, b1, a2, b2) and D."""
    n = len(x)
    cells = [Cell(params["cells"][c], polarity[c]) for c in CELLS]
    supply = vdda_ripple(n, FS) if supply is None else np.broadcast_to(np.asarray(supply, float), (n,))
    d, bits, y1, y2, va1, va2 = _loop(x, params, cell_extras(cells, n, seed, supply), polarity=polarity)
    d, y1, y2 = np.array(d), np.array(y1), np.array(y2)
    if not states:
        return d, y1, y2
    return d, y1, y2, {"a1": np.array(va1), "b1": y1, "a2": np.array(va2), "b2": y2,
                       "D": np.array(bits)}


def replay(x, d, params):
    """y1 that the model gives for a transistor record (finding R3): zero state at RES release, the
    record's x as sampled and its D (0 or 1, the comparator's decision that the DAC sampled in that
    p1), no noise and no supply ripple (the bench's supplies are clean). Returns y1 held in p1 of each
    period, as the record's y1 column."""
    x = np.asarray(x, dtype=float)
    bits = np.asarray(d)
    if x.ndim != 1 or bits.shape != x.shape:
        raise ValueError("replay: x and d must be one-dimensional and of one length")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("replay: d must be the comparator's D, 0 or 1")
    zero = [np.zeros(len(x))] * len(CELLS)
    return np.array(_loop(x, params, zero, d_bits=bits.astype(int).tolist())[2])


def peak(v):
    """Largest magnitude, whichever sign it has."""
    v = np.asarray(v)
    return float(max(v.max(), -v.min()))
