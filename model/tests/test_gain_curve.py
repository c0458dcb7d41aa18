"""Known-answer cases for A(v), the output limit and the trip point (architecture section 7; findings
Y1, Y5). Inputs the project writes itself: tests/cases/params_falling_gain.json."""
import math
import os

import numpy as np
import pytest

import model
from model.blocks import POLARITY, Cell, comparator, delay_cell

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tests", "cases")


def constant_gain_cell(inputs, v_prev, ratios, polarity, a, beta_p1, beta_p2):
    """The constant-gain cell, written out: architecture section 7 with A(v) = a everywhere."""
    s = sum(polarity[k] * ratios[k] * v for k, v in inputs.items())
    return (s + (1.0 - ratios["c3"]) * v_prev + v_prev / (a * beta_p1)) / (1.0 + 1.0 / (a * beta_p2))


def test_flat_curve_is_the_constant_gain_model():
    params = model.ideal_params()
    gains = {"a1": 62.0, "b1": 58.0, "a2": 55.0, "b2": 50.0}
    for name, c in params["cells"].items():
        c["gain_curve"] = model.flat_curve(gains[name], 1.5)      # wider than any peak: never held
    params["cells"]["a1"]["ratios"]["c3"] = 0.995
    n = 4096
    x = model.tone(model.AMP, n)
    d, y1, y2, st = model.modulator(x, params, 0, supply=0.0, states=True)
    # the same loop, cell by cell, from the written-out equation and the model's own D
    cp = params["cells"]
    a = {k: 10.0 ** (g / 20.0) for k, g in gains.items()}
    va1 = vb1 = va2 = vb2 = 0.0
    for k in range(n):
        assert st["a1"][k] == pytest.approx(va1, abs=1e-12) and st["b2"][k] == pytest.approx(vb2, abs=1e-12)
        dk = 0.5 if st["D"][k] else -0.5
        va1, vb1, va2, vb2 = (
            constant_gain_cell({"x": x[k], "dac": dk, "y": vb1}, va1, cp["a1"]["ratios"], POLARITY["a1"],
                               a["a1"], 0.9, 0.24),
            constant_gain_cell({"a": va1}, vb1, cp["b1"]["ratios"], POLARITY["b1"], a["b1"], 0.9, 0.31),
            constant_gain_cell({"x": vb1, "dac": dk, "y": vb2}, va2, cp["a2"]["ratios"], POLARITY["a2"],
                               a["a2"], 0.9, 0.24),
            constant_gain_cell({"a": va2}, vb2, cp["b2"]["ratios"], POLARITY["b2"], a["b2"], 0.9, 0.31))
    assert np.array_equal(st["D"], (y2 > 0.0).astype(int))


def test_curve_falling_to_one_over_beta_holds_the_output_at_v_max():
    params = model.load_params(os.path.join(CASES, "params_falling_gain.json"))
    cell = params["cells"]["b1"]
    v, g = cell["gain_curve"]["v"], cell["gain_curve"]["gain_db"]
    # the case file: A falls to 1/beta_p2 at both ends, +0.72 and -0.70 V
    assert g[0] == pytest.approx(-20 * math.log10(cell["beta_p2"]), abs=1e-3) and v[0] == -0.70
    assert g[-1] == pytest.approx(-20 * math.log10(cell["beta_p2"]), abs=1e-3) and v[-1] == 0.72
    c = Cell(cell, POLARITY["b1"])
    # asked for 1.2 V: at 1/beta the summing node holds half of it, so v (1 + 1) = 1.2 gives 0.6 at
    # most from the leak alone; further out it is held at the curve's end
    assert delay_cell({"a": -3.0}, 0.0, c) == 0.72
    assert delay_cell({"a": 3.0}, 0.0, c) == -0.70
    # inside the curve the cell solves v (1 + 1/(A(v) beta_p2)) = the charge it is given
    for want in (0.2, 0.55, 0.65, -0.6):
        got = delay_cell({"a": -want}, 0.0, c)
        assert got * (1.0 + 1.0 / (c.gain(got) * c.beta_p2)) == pytest.approx(want, rel=1e-9)
        assert abs(got) < abs(want)
    # and the whole loop, overloaded at +2 dBFS, never leaves [-0.70, 0.72] in any cell
    x = model.tone(0.5 * 10 ** (2 / 20), 4096)
    st = model.modulator(x, params, 0, supply=0.0, states=True)[3]
    for name in ("a1", "b1", "a2", "b2"):
        lo, hi = params["cells"][name]["gain_curve"]["v"][0], params["cells"][name]["gain_curve"]["v"][-1]
        assert st[name].min() >= lo and st[name].max() <= hi
    assert max(st["a1"].max(), -st["a1"].min()) > 0.6               # well into the falling gain


def test_gain_is_interpolated_in_db():
    c = Cell({"gain_curve": {"v": [-0.5, 0.0, 0.3, 0.5], "gain_db": [40.0, 60.0, 60.0, 40.0]},
              "beta_p1": 0.9, "beta_p2": 0.3, "e_p1": 0.0, "e_p2": 0.0, "noise_v": 0.0,
              "supply_gain": 0.0, "ratios": {"a": 1.0, "c3": 1.0}}, POLARITY["b1"])
    assert c.gain(0.4) == pytest.approx(10 ** (50 / 20))  # 50 dB half-way between 60 and 40 dB
    assert c.gain(-0.25) == pytest.approx(10 ** (50 / 20))
    assert c.gain(0.1) == pytest.approx(1000.0)
    assert c.gain(0.9) == pytest.approx(100.0) and c.gain(-2.0) == pytest.approx(100.0)   # the ends' 40 dB
    assert c.lo == -0.5 and c.hi == 0.5


@pytest.mark.parametrize("trip", [0.02, -0.02])
def test_known_trip_point_gives_the_expected_d(trip):
    params = model.ideal_params()
    params["comparator"]["trip_v"] = trip
    n = 2048
    d, y1, y2, st = model.modulator(model.tone(model.AMP, n), params, 0, supply=0.0, states=True)
    assert np.array_equal(st["D"], (y2 > trip).astype(int))
    # samples between 0 and the trip point decide as the trip point says, not as its mirror image
    between = (y2 > min(0.0, trip)) & (y2 < max(0.0, trip))
    assert between.any()
    assert np.all(st["D"][between] == (0 if trip > 0 else 1))
    assert comparator(0.01, 0.02) == 0 and comparator(-0.01, -0.02) == 1


def test_clip_level_is_where_the_curve_falls_6_db():
    curve = {"v": [-0.8, -0.5, 0.0, 0.5, 0.7, 0.9], "gain_db": [60.0, 66.0, 68.0, 66.0, 62.0, 50.0]}
    lo, hi = model.clip_level(curve)
    assert hi == pytest.approx(0.7 + 0.2 * (68.0 - 6.02 - 62.0) / (50.0 - 62.0))
    assert lo == pytest.approx(-0.5 - 0.3 * (68.0 - 6.02 - 66.0) / (60.0 - 66.0))
    assert model.clip_level({"v": [-0.3, 0.0, 0.3], "gain_db": [67.0, 68.0, 67.5]}) == (-0.3, 0.3)
    p = model.load_params(os.path.join(CASES, "params_falling_gain.json"))
    c = model.clip_params(p)["cells"]["a1"]["gain_curve"]
    assert c["gain_db"] == [66.0] * 3 and c["v"][-1] == pytest.approx(0.3 + 0.2 * 4.02 / 6) == -c["v"][0]
    assert p["cells"]["a1"]["gain_curve"]["v"][-1] == 0.72              # the original is kept
