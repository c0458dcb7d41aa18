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

# Physical range of each number: (low, high, low included, high included). A gain and a swing may
# be infinite only in ideal_params() (no finite gain, no clip); a file cannot say infinity.
CELL_RANGES = {
    "gain_db": (0.0, 200.0, False, True),        # OTA's own DC gain (finding R4)
    "beta_p1": (0.0, 1.0, False, True),          # feedback factors: C2 over all the summing node sees
    "beta_p2": (0.0, 1.0, False, True),
    "e_p1": (0.0, 1.0, True, False),             # fractions missing: zero is ideal, one is no transfer
    "e_p2": (0.0, 1.0, True, False),
    "swing_v": (0.0, 3.78, False, True),         # differential, at most twice the 1.89 V supply
    "noise_v": (0.0, 0.5, True, False),          # rms per sample at the cell output
    "supply_gain": (0.0, 10.0, True, True),      # output volts per volt of VDDA at 5 MHz
}
RATIO_RANGE = (0.0, 10.0, False, True)
OFFSET_RANGE = (-0.5, 0.5, False, False)         # comparator, input-referred, V
VREF_RANGE = (0.0, 1.89, False, True)            # DAC, VREFP - VREFN as delivered, V


class ParamsError(ValueError):
    """A parameter set that the model must not run."""


def ideal_params():
    """The loop of architecture section 1 and nothing else: ratios as drawn, infinite gain, no
    settling error, no clip, no noise, no supply coupling, no comparator offset, 0.5 V reference."""
    def cell(beta_p2, ratios):
        return {"gain_db": math.inf, "beta_p1": 0.9, "beta_p2": beta_p2, "e_p1": 0.0, "e_p2": 0.0,
                "swing_v": math.inf, "noise_v": 0.0, "supply_gain": 0.0, "ratios": ratios}
    a = {"x": 0.5, "dac": 0.5, "y": 1.0, "c3": 1.0}      # Cu, Cu, 2Cu, C3 = 2Cu over C2 = 2Cu
    b = {"a": 1.0, "c3": 1.0}                            # Cu, C3 = Cu over C2 = Cu
    params = {"corner": "ideal", "sample": 0,
              "cells": {"a1": cell(0.24, dict(a)), "b1": cell(0.31, dict(b)),
                        "a2": cell(0.24, dict(a)), "b2": cell(0.31, dict(b))},
              "comparator": {"offset_v": 0.0}, "dac": {"vref_v": 0.5},
              "sources": {"all": "ideal loop of architecture section 1 (no block figures)"}}
    return validate_params(params, ideal=True)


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
        _keys(cell, tuple(CELL_RANGES) + ("ratios",), w)
        for key, rng in CELL_RANGES.items():
            cell[key] = _number(cell[key], rng, f"{w}.{key}", ideal and key in ("gain_db", "swing_v"))
        _keys(cell["ratios"], RATIO_KEYS[name], f"{w}.ratios")
        for key in RATIO_KEYS[name]:
            cell["ratios"][key] = _number(cell["ratios"][key], RATIO_RANGE, f"{w}.ratios.{key}")
    _keys(params["comparator"], ("offset_v",), f"{where}.comparator")
    params["comparator"]["offset_v"] = _number(params["comparator"]["offset_v"], OFFSET_RANGE,
                                               f"{where}.comparator.offset_v")
    _keys(params["dac"], ("vref_v",), f"{where}.dac")
    params["dac"]["vref_v"] = _number(params["dac"]["vref_v"], VREF_RANGE, f"{where}.dac.vref_v")
    src = params["sources"]
    if not isinstance(src, dict) or not all(isinstance(v, str) for v in src.values()):
        raise ParamsError(f"{where}.sources: not an object of texts")
    return params
