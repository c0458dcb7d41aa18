"""Each block against its equation (architecture sections 1, 2, 7)."""
import math

import pytest

import model
from model.blocks import POLARITY, Cell, comparator, dac, delay_cell


def cell(kind, gain_db=None, v_max=None, **kw):
    p = model.ideal_params()["cells"]["a1" if kind == "a" else "b1"]
    if gain_db is not None or v_max is not None:
        p["gain_curve"] = model.flat_curve(math.inf if gain_db is None else gain_db,
                                           math.inf if v_max is None else v_max)
    for k, v in kw.items():
        if k in p["ratios"]:
            p["ratios"][k] = v
        else:
            p[k] = v
    return Cell(p, POLARITY["a1" if kind == "a" else "b1"])


def test_ideal_cells_are_the_table():
    # A: 0.5 x - 0.5 d + y, own output cancelled by C3; B: -vA
    assert delay_cell({"x": 0.2, "dac": 0.5, "y": 0.1}, 0.3, cell("a")) == pytest.approx(0.1 - 0.25 + 0.1)
    assert delay_cell({"a": 0.37}, -0.2, cell("b")) == pytest.approx(-0.37)


def test_finite_gain_in_both_phases():
    c = cell("a", gain_db=60.0, beta_p1=0.9, beta_p2=0.24)
    a = 1000.0
    want = (0.5 * 0.2 - 0.5 * 0.5 + 0.1 + 0.3 / (a * 0.9)) / (1 + 1 / (a * 0.24))
    assert delay_cell({"x": 0.2, "dac": 0.5, "y": 0.1}, 0.3, c) == pytest.approx(want, rel=1e-12)


def test_c3_ratio_leaves_its_share_of_the_old_output():
    assert delay_cell({"a": 0.0}, 0.4, cell("b", c3=0.9)) == pytest.approx(0.04)
    assert delay_cell({"a": 0.0}, 0.4, cell("b", c3=1.1)) == pytest.approx(-0.04)


def test_sampling_and_transfer_errors():
    c = cell("b", e_p1=0.01)
    assert delay_cell({"a": 0.5}, 0.0, c) == pytest.approx(-0.495)
    c = cell("b", e_p2=0.02)
    # step from v(n-1) = 0.1 to -0.5: 2 % of the step -0.6 missing
    assert delay_cell({"a": 0.5}, 0.1, c) == pytest.approx(-0.5 + 0.02 * 0.6)


def test_clip_both_signs():
    c = cell("b", v_max=0.7)
    assert delay_cell({"a": -0.9}, 0.0, c) == 0.7
    assert delay_cell({"a": 0.9}, 0.0, c) == -0.7
    assert delay_cell({"a": 0.65}, 0.0, c) == pytest.approx(-0.65)
    assert delay_cell({"a": 0.0}, 0.0, c, extra=0.8) == 0.7       # noise and supply are clipped too


def test_comparator_and_dac():
    assert comparator(1e-3, 0.0) == 1 and comparator(-1e-3, 0.0) == 0
    # the trip point with its own sign (finding Y5): D = 1 only above it
    assert comparator(1e-3, 2e-3) == 0 and comparator(3e-3, 2e-3) == 1
    assert comparator(-1e-3, -2e-3) == 1 and comparator(-3e-3, -2e-3) == 0
    assert comparator(0.0, 0.0) == 0
    assert dac(1, 0.5) == 0.5 and dac(0, 0.5) == -0.5 and dac(1, 0.48) == 0.48


def test_delay_cell_takes_a_params_cell():
    p = model.ideal_params()["cells"]
    assert delay_cell({"x": 0.2, "dac": 0.5, "y": 0.1}, 0.3, p["a2"]) == pytest.approx(-0.05)
    assert delay_cell({"a": 0.37}, -0.2, p["b2"]) == pytest.approx(-0.37)


def test_each_cell_draws_its_own_noise_at_its_rms():
    import numpy as np
    from model.blocks import cell_extras
    p = model.ideal_params()["cells"]
    rms = {"a1": 1e-4, "b1": 2e-4, "a2": 3e-4, "b2": 4e-4}
    cells = []
    for name, v in rms.items():
        p[name]["noise_v"] = v
        cells.append(Cell(p[name], POLARITY[name]))
    e = cell_extras(cells, 65536, seed=7, supply=np.zeros(65536))
    for row, v in zip(e, rms.values()):
        assert np.std(row) == pytest.approx(v, rel=0.02) and abs(np.mean(row)) < 4 * v / 256
    c = np.corrcoef(np.array(e))
    assert np.max(np.abs(c - np.eye(4))) < 0.02         # independent draws
    assert np.array_equal(e[0], cell_extras(cells, 65536, seed=7, supply=np.zeros(65536))[0])
