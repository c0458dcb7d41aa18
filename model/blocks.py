"""The blocks of the loop, one function each, as architecture sections 1, 2 and 7 write them.

All voltages are differential, in volts. Index n is one clock period: a cell's v(n) settles in p2 of
period n-1 and is held through p1 of period n, where the next cells sample it."""
import bisect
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


class Gain:
    """A(v), the OTA's own gain at output offset v (architecture section 7): the static transfer's
    secant, measured at the offsets gain_curve["v"] (volts, differential, ascending, 0 among them) and
    interpolated in dB between them; held at its end values beyond the curve. The curve's ends are
    the last levels the copy reaches (v_max on each side): the output is held there."""
    __slots__ = ("v", "db", "ideal", "lo", "hi")

    def __init__(self, curve):
        self.v = [float(x) for x in curve["v"]]
        self.db = [float(x) for x in curve["gain_db"]]
        self.ideal = all(math.isinf(g) for g in self.db)      # ideal_params(): no finite gain
        self.lo, self.hi = self.v[0], self.v[-1]

    def db_at(self, v):
        vs, db = self.v, self.db
        if v <= vs[0]:
            return db[0]
        if v >= vs[-1]:
            return db[-1]
        i = bisect.bisect_right(vs, v) - 1
        if db[i + 1] == db[i]:                                # flat (also with an infinite end)
            return db[i]
        return db[i] + (v - vs[i]) * (db[i + 1] - db[i]) / (vs[i + 1] - vs[i])

    def slope(self, v):
        """d(gain in dB)/dv on the segment that holds v (0 beyond the ends)."""
        vs, db = self.v, self.db
        if v <= vs[0] or v >= vs[-1]:
            return 0.0
        i = bisect.bisect_right(vs, v) - 1
        return (db[i + 1] - db[i]) / (vs[i + 1] - vs[i])

    def __call__(self, v):
        return 10.0 ** (self.db_at(v) / 20.0)


LN10_20 = math.log(10.0) / 20.0


class Cell:
    """One delay cell's figures from params["cells"][name], with the polarity of its inputs."""
    __slots__ = ("k", "c3", "gain", "beta_p1", "beta_p2", "e_p1", "e_p2", "lo", "hi", "noise_v",
                 "supply_gain")

    def __init__(self, cell, polarity):
        self.k = {name: polarity[name] * cell["ratios"][name] for name in polarity}   # +-C_i/C2
        self.c3 = cell["ratios"]["c3"]                        # C3/C2, crossed
        self.gain = Gain(cell["gain_curve"])                  # OTA's own gain A(v) (findings R4, Y1)
        self.beta_p1 = cell["beta_p1"]                        # summing node error held in p1
        self.beta_p2 = cell["beta_p2"]                        # and settled in p2
        self.e_p1 = cell["e_p1"]                              # sampled input missing at P1E falling
        self.e_p2 = cell["e_p2"]                              # output step missing at P2 falling
        self.lo, self.hi = self.gain.lo, self.gain.hi         # v_max on each side: output held there
        self.noise_v = cell["noise_v"]
        self.supply_gain = cell["supply_gain"]

    def leak(self, v, beta):
        """1/(A(v) beta): the share of v that the summing node holds."""
        return 0.0 if self.gain.ideal else 1.0 / (self.gain(v) * beta)

    def settle_p2(self, num, v_start):
        """v with v (1 + 1/(A(v) beta_p2)) = num: Newton on that monotone function, kept inside the
        bracket [0, num] (the leak is positive, so v lies between 0 and num), bisection where a step
        leaves it."""
        if self.gain.ideal or num == 0.0:
            return num
        g, b = self.gain, self.beta_p2
        lo, hi = (0.0, num) if num > 0.0 else (num, 0.0)
        v = min(max(v_start, lo), hi)
        for _ in range(60):
            leak = 1.0 / (g(v) * b)
            h = v * (1.0 + leak) - num
            if abs(h) < 1e-12:
                return v
            if h > 0.0:                                       # h rises with v on both sides
                hi = v
            else:
                lo = v
            dh = 1.0 + leak - v * leak * LN10_20 * g.slope(v)
            step = v - h / dh if dh > 0.0 else 0.5 * (lo + hi)
            if not lo < step < hi:
                step = 0.5 * (lo + hi)
            if abs(step - v) < 1e-13:
                return step
            v = step
        return v


def delay_cell(inputs, v_prev, cell, extra=0.0):
    """One period of one delay cell (architecture section 7):

        v(n) = [ sum_i (C_i/C2) v_i(n-1) + (1 - C3/C2) v(n-1) + v(n-1)/(A(v(n-1)) beta_p1) ]
               / (1 + 1/(A(v(n)) beta_p2))
        v(n) <- v(n) - e_p2 (v(n) - v(n-1)),   held at v_max on each side (the curve's ends)

    inputs: {capacitor: v_i(n-1)}, each sampled with (1 - e_p1); v_prev: v(n-1); cell: a Cell, or
    a cell of the params (its ratios tell cell A from cell B); extra: thermal noise and supply
    coupling at the output in this period."""
    if isinstance(cell, dict):
        cell = Cell(cell, POLARITY["a1" if "x" in cell["ratios"] else "b1"])
    sampled = (1.0 - cell.e_p1) * sum(cell.k[name] * v for name, v in inputs.items())
    num = sampled + (1.0 - cell.c3) * v_prev + v_prev * cell.leak(v_prev, cell.beta_p1)
    v = cell.settle_p2(num, num / (1.0 + cell.leak(v_prev, cell.beta_p2)))
    v -= cell.e_p2 * (v - v_prev)
    v += extra
    return cell.lo if v < cell.lo else cell.hi if v > cell.hi else v


def comparator(y2, trip_v):
    """D = 1 when y2 is above the comparator's trip point, the input at which D turns to 1 (finding
    Y5: the trip point with its own sign; INP on B2's OUTP)."""
    return 1 if y2 > trip_v else 0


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
