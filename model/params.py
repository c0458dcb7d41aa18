"""Block parameters of one corner and one mismatch sample: the ideal set, and params.json as the
benches write it (the model's interface). Every key is required; a missing key, a non-number, a NaN
or infinity, a value outside its physical range, or an unknown key inside a block is an error."""
import json
import math

TOP_KEYS = ("corner", "sample", "cells", "comparator", "dac", "sources")
CELLS = ("a1", "b1", "a2", "b2")
# C_i/C2 magnitudes each cell takes; the signs are the polarity table's (model.blocks.POLARITY)
RATIO_KEYS = {"a1": ("x", "dac", "y", "c3"), "b1": ("a", "c3"),
              "a2": ("x", "dac", "y", "c3"), "b2": ("a", "c3")}

# Physical range of each number: (low, high, low included, high included). A gain and an output
# limit may be infinite only in ideal_params() (no finite gain, no limit); a file cannot say infinity.
CELL_RANGES = {
    "beta_p1": (0.0, 1.0, False, True),          # feedback factors: C2 over all the summing node sees
    "beta_p2": (0.0, 1.0, False, True),
    "e_p1": (0.0, 1.0, True, False),             # fractions missing: zero is ideal, one is no transfer
    "e_p2": (0.0, 1.0, True, False),
    "noise_v": (0.0, 0.5, True, False),          # rms per sample at the cell output
    "supply_gain": (0.0, 10.0, True, True),      # output volts per volt of VDDA at 5 MHz
}
# gain_curve: A(v), the OTA's own gain (finding R4) at output offsets v (architecture section 7):
# {"v": [...], "gain_db": [...]}, v ascending, 0 among them, at least one point on each side; the
# ends are the last levels the copy reaches (v_max on each side), where the model holds the output
CURVE_V_RANGE = (-3.78, 3.78, True, True)        # differential, at most twice the 1.89 V supply
CURVE_DB_RANGE = (0.0, 200.0, False, True)
RATIO_RANGE = (0.0, 10.0, False, True)
TRIP_RANGE = (-0.5, 0.5, False, False)           # comparator's trip point: y2 at which D turns to 1, V
VREF_RANGE = (0.0, 1.89, False, True)            # DAC, VREFP - VREFN as delivered, V


class ParamsError(ValueError):
    """A parameter set that the model must not run."""


def ideal_params():
    """The loop of architecture section 1 and nothing else: ratios as drawn, infinite gain, no
    settling error, no output limit, no noise, no supply coupling, trip point at zero, 0.5 V reference."""
    def cell(beta_p2, ratios):
        return {"gain_curve": {"v": [-math.inf, 0.0, math.inf], "gain_db": [math.inf] * 3},
                "beta_p1": 0.9, "beta_p2": beta_p2, "e_p1": 0.0, "e_p2": 0.0,
                "noise_v": 0.0, "supply_gain": 0.0, "ratios": ratios}
    a = {"x": 0.5, "dac": 0.5, "y": 1.0, "c3": 1.0}      # Cu, Cu, 2Cu, C3 = 2Cu over C2 = 2Cu
    b = {"a": 1.0, "c3": 1.0}                            # Cu, C3 = Cu over C2 = Cu
    params = {"corner": "ideal", "sample": 0,
              "cells": {"a1": cell(0.24, dict(a)), "b1": cell(0.31, dict(b)),
                        "a2": cell(0.24, dict(a)), "b2": cell(0.31, dict(b))},
              "comparator": {"trip_v": 0.0}, "dac": {"vref_v": 0.5},
              "sources": {"all": "ideal loop of architecture section 1 (no block figures)"}}
    return validate_params(params, ideal=True)


def flat_curve(gain_db, v_max):
    """A gain curve of one gain at every offset, held at +-v_max: the constant-gain model."""
    return {"v": [-v_max, 0.0, v_max], "gain_db": [gain_db] * 3}


def clip_level(curve, drop_db=6.02):
    """Where the gain curve has fallen drop_db under A(0), on each side (linear in dB between points), as
    (negative, positive) offsets; a side that never falls so far gives its end. The first cut's model
    clipped each cell there at a constant gain (finding R9), which finding Y1 replaced by A(v)."""
    v, g = curve["v"], curve["gain_db"]
    i0 = v.index(0.0)
    ends = []
    for idx in (range(i0, -1, -1), range(i0, len(v))):
        idx = list(idx)
        end = v[idx[-1]]
        for a, b in zip(idx, idx[1:]):
            if g[i0] - g[b] >= drop_db:
                t = (g[i0] - drop_db - g[a]) / (g[b] - g[a])
                end = v[a] + t * (v[b] - v[a])
                break
        ends.append(end)
    return ends[0], ends[1]


def clip_params(params, drop_db=6.02):
    """The same parameters with each cell's gain held at A(0) and its output clipped where its curve has
    fallen drop_db: the first cut's constant-gain model with its clip, for comparisons on one record."""
    import copy
    out = copy.deepcopy(params)
    for cell in out["cells"].values():
        lo, hi = clip_level(cell["gain_curve"], drop_db)
        a0 = gain_at_zero(cell)
        cell["gain_curve"] = {"v": [lo, 0.0, hi], "gain_db": [a0, a0, a0]}
    return out


def gain_at_zero(cell):
    """A(0) of a cell's gain curve, dB."""
    curve = cell["gain_curve"]
    return curve["gain_db"][curve["v"].index(0.0)]


def load_params(path):
    """params.json of one corner and sample, validated; raises ParamsError (or OSError)."""
    def no_constant(name):
        raise ParamsError(f"{path}: {name} is not a number")
    try:
        with open(path) as f:
            params = json.load(f, parse_constant=no_constant)
    except json.JSONDecodeError as e:
        raise ParamsError(f"{path}: not JSON ({e})") from None
    return validate_params(params, where=str(path))


def _keys(obj, want, where, extra_ok=False):
    if not isinstance(obj, dict):
        raise ParamsError(f"{where}: not an object")
    missing = [k for k in want if k not in obj]
    unknown = [] if extra_ok else [k for k in obj if k not in want]
    if missing:
        raise ParamsError(f"{where}: missing {', '.join(missing)}")
    if unknown:
        raise ParamsError(f"{where}: unknown {', '.join(unknown)}")


def _number(value, rng, where, ideal=False):
    lo, hi, lo_in, hi_in = rng
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{where}: {value!r} is not a number")
    if math.isnan(value):
        raise ParamsError(f"{where}: NaN")
    if math.isinf(value) and not (ideal and value > 0):
        raise ParamsError(f"{where}: {value} is not finite")
    if math.isfinite(value) and not ((lo < value or lo_in and value == lo) and
                                     (value < hi or hi_in and value == hi)):
        raise ParamsError(f"{where}: {value} outside {'[' if lo_in else '('}{lo}, {hi}{']' if hi_in else ')'}")
    return float(value)


def _curve(curve, where, ideal=False):
    """gain_curve: v ascending with 0 among them and a point on each side; every gain finite and
    positive in dB (infinite only in the ideal set, with infinite ends)."""
    _keys(curve, ("v", "gain_db"), where)
    v, g = curve["v"], curve["gain_db"]
    if not isinstance(v, list) or not isinstance(g, list) or len(v) != len(g) or len(v) < 3:
        raise ParamsError(f"{where}: v and gain_db must be lists of one length, at least 3 points")
    v = [x if ideal and isinstance(x, float) and math.isinf(x)
         else _number(x, CURVE_V_RANGE, f"{where}.v[{i}]") for i, x in enumerate(v)]
    g = [_number(x, CURVE_DB_RANGE, f"{where}.gain_db[{i}]", ideal) for i, x in enumerate(g)]
    if any(b <= a for a, b in zip(v, v[1:])):
        raise ParamsError(f"{where}.v: not strictly ascending")
    if 0.0 not in v or not v[0] < 0.0 < v[-1]:
        raise ParamsError(f"{where}.v: 0 and a point on each side of it are needed")
    curve["v"], curve["gain_db"] = v, g
    return curve


def validate_params(params, where="params", ideal=False):
    """Checks every key and range; returns the same dict with its numbers as floats. Keys beside the
    interface's are errors inside cells, comparator and dac (a misspelt figure); at the top level the
    benches may keep their own (run times), which the model does not read."""
    _keys(params, TOP_KEYS, where, extra_ok=True)
    if not isinstance(params["corner"], str) or not params["corner"]:
        raise ParamsError(f"{where}.corner: not a name")
    s = params["sample"]
    if isinstance(s, bool) or not isinstance(s, int) or s < 0:
        raise ParamsError(f"{where}.sample: {s!r} is not a sample number")
    _keys(params["cells"], CELLS, f"{where}.cells")
    for name in CELLS:
        cell, w = params["cells"][name], f"{where}.cells.{name}"
        _keys(cell, tuple(CELL_RANGES) + ("gain_curve", "ratios"), w)
        for key, rng in CELL_RANGES.items():
            cell[key] = _number(cell[key], rng, f"{w}.{key}")
        _curve(cell["gain_curve"], f"{w}.gain_curve", ideal)
        _keys(cell["ratios"], RATIO_KEYS[name], f"{w}.ratios")
        for key in RATIO_KEYS[name]:
            cell["ratios"][key] = _number(cell["ratios"][key], RATIO_RANGE, f"{w}.ratios.{key}")
    _keys(params["comparator"], ("trip_v",), f"{where}.comparator")
    params["comparator"]["trip_v"] = _number(params["comparator"]["trip_v"], TRIP_RANGE,
                                             f"{where}.comparator.trip_v")
    _keys(params["dac"], ("vref_v",), f"{where}.dac")
    params["dac"]["vref_v"] = _number(params["dac"]["vref_v"], VREF_RANGE, f"{where}.dac.vref_v")
    src = params["sources"]
    if not isinstance(src, dict) or not all(isinstance(v, str) for v in src.values()):
        raise ParamsError(f"{where}.sources: not an object of texts")
    return params
