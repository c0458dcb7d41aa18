"""The blocks of the loop, one function each, as architecture sections 1, 2 and 7 write them.

All voltages are differential, in volts. Index n is one clock period: a cell's v(n) settles in p2 of
period n-1 and is held through p1 of period n, where the next cells sample it."""
import math

import numpy as np

# Polarity (architecture section 1, finding R2): the sign each cell gives each capacitor's input. A
# capacitor wired straight adds +C_i/C2 v_i; a minus sign is a crossed differential pair. C3 samples
# the cell's own output, crossed, in every cell: the (1 - C3/C2) v(n-1) term.
POLARITY = {
    "a1": {"x": +1, "dac": -1, "y": +1},    # +0.5 x, -0.5 d (D = 1 samples VREFN on the P side), +y1
    "b1": {"a": -1},                        # -vA1, crossed
    "a2": {"x": +1, "dac": -1, "y": +1},    # as A1, with y1 in place of x and y2 in place of y1
    "b2": {"a": -1},
}

# Operating condition of the datasheet: a VDDA ripple of one tone, 1 mV peak at 4.98 MHz (in band),
# which each cell's output takes times its supply_gain (ota_psrr at 5 MHz).
VDDA_RIPPLE_V = 1e-3
VDDA_RIPPLE_HZ = 4.98e6


class Cell:
    """One delay cell's figures from params["cells"][name], with the polarity of its inputs."""
    __slots__ = ("k", "c3", "leak_p1", "leak_p2", "e_p1", "e_p2", "swing", "noise_v", "supply_gain")

    def __init__(self, cell, polarity):
        a = 10.0 ** (cell["gain_db"] / 20.0)                  # OTA's own DC gain (finding R4)
        self.k = {name: polarity[name] * cell["ratios"][name] for name in polarity}   # +-C_i/C2
        self.c3 = cell["ratios"]["c3"]                        # C3/C2, crossed
        self.leak_p1 = 1.0 / (a * cell["beta_p1"])            # summing node error held in p1
        self.leak_p2 = 1.0 / (a * cell["beta_p2"])            # and settled in p2
        self.e_p1 = cell["e_p1"]                              # sampled input missing at P1E falling
        self.e_p2 = cell["e_p2"]                              # output step missing at P2 falling
        self.swing = cell["swing_v"]                          # where the OTA's gain has fallen 6 dB
        self.noise_v = cell["noise_v"]
        self.supply_gain = cell["supply_gain"]


def delay_cell(inputs, v_prev, cell, extra=0.0):
    """One period of one delay cell (architecture section 7):

        v(n) = [ sum_i (C_i/C2) v_i(n-1) + (1 - C3/C2) v(n-1) + v(n-1)/(A beta_p1) ] / (1 + 1/(A beta_p2))
        v(n) <- v(n) - e_p2 (v(n) - v(n-1)),   clipped at +-swing

    inputs: {capacitor: v_i(n-1)}, each sampled with (1 - e_p1); v_prev: v(n-1); cell: a Cell, or
    a cell of the params (its ratios tell cell A from cell B); extra: thermal noise and supply
    coupling at the output in this period."""
    if isinstance(cell, dict):
        cell = Cell(cell, POLARITY["a1" if "x" in cell["ratios"] else "b1"])
    sampled = (1.0 - cell.e_p1) * sum(cell.k[name] * v for name, v in inputs.items())
    v = (sampled + (1.0 - cell.c3) * v_prev + v_prev * cell.leak_p1) / (1.0 + cell.leak_p2)
    v -= cell.e_p2 * (v - v_prev)
    v += extra
    return -cell.swing if v < -cell.swing else cell.swing if v > cell.swing else v


def comparator(y2, offset_v):
    """D = 1 when y2 plus the input-referred offset is above zero (INP on B2's OUTP)."""
    return 1 if y2 + offset_v > 0.0 else 0


def dac(d_bit, vref_v):
    """d = +vref when D = 1, -vref when D = 0 (VREFP - VREFN as the DAC delivers it)."""
    return vref_v if d_bit else -vref_v


def vdda_ripple(n_points, fs):
    """The datasheet's VDDA ripple at each period, V."""
    return VDDA_RIPPLE_V * np.sin(2.0 * math.pi * VDDA_RIPPLE_HZ / fs * np.arange(n_points))


def cell_extras(cells, n_points, seed, supply):
    """Per cell and period, what is added at the output: thermal noise, rms per sample as given by
    .noise over both phases (ngspice has no periodic noise analysis, so the sampled noise is taken as
    white at that rms), seeded, plus supply_gain times the VDDA ripple."""
    rng = np.random.Generator(np.random.PCG64(seed))
    white = rng.standard_normal((len(cells), n_points))
    return [c.noise_v * white[i] + c.supply_gain * supply for i, c in enumerate(cells)]
