"""The ideal loop with the polarity table of architecture section 1 (findings R2, R12)."""
import copy
import math
import time

import numpy as np
import pytest

import model
from model import loop
from conftest import FIGURES


@pytest.fixture(scope="module")
def ideal_run():
    params = model.ideal_params()
    x = model.tone(model.AMP)
    t0 = time.perf_counter()
    d, y1, y2, st = model.modulator(x, params, seed=0, states=True)
    run_s = time.perf_counter() - t0
    value, summary = model.sndr(d, model.FS, model.tone_bin())
    FIGURES.update({"ideal_sndr_db": round(value, 2), "ideal_peak_y1_v": round(model.peak(y1), 4),
                    "ideal_peak_y2_v": round(model.peak(y2), 4), "ideal_run_s": round(run_s, 2)})
    return value, summary, d, y1, y2, st, run_s


def test_stimulus_is_the_odd_bin_nearest_5p05_mhz():
    k = model.tone_bin()
    assert k == 16547 and k % 2 == 1
    assert abs(k * model.FS / model.N_POINTS - 5.05e6) < model.FS / model.N_POINTS
    # nearest odd bin on either side of a fraction: both orders
    assert loop.tone_bin(64, 64.0, 10.2) == 11 and loop.tone_bin(64, 64.0, 9.8) == 9
    x = model.tone(model.AMP)
    assert len(x) == 65536 and abs(x.max() - 0.25) < 1e-6 and abs(x.min() + 0.25) < 1e-6


def test_ideal_loop_reaches_64_db(ideal_run):
    value, summary = ideal_run[:2]
    assert value >= 64.0, f"ideal loop {value:.2f} dB"
    assert value < 67.0                    # the architecture's 64.5 to 65.5 dB, not a broken measure
    assert abs(summary["tone_dbfs"] - 20 * math.log10(0.5)) < 0.05     # STF of one in band


def test_ideal_peaks_as_the_architecture_says(ideal_run):
    _, _, d, y1, y2, st, _ = ideal_run
    assert abs(model.peak(y1) - 0.68) < 0.03 and abs(model.peak(y2) - 0.53) < 0.03
    assert set(np.unique(d)) == {-0.5, 0.5}
    # the cells as the equations: vB(n) = -vA(n-1)
    assert np.array_equal(st["b1"][1:], -st["a1"][:-1]) and np.array_equal(st["b2"][1:], -st["a2"][:-1])


def test_ideal_loop_is_fast(ideal_run):
    assert ideal_run[-1] < 10.0            # a few seconds for 65536 points in pure Python


def _flipped(*flips):
    pol = copy.deepcopy(model.POLARITY)
    for cell, cap in flips:
        pol[cell][cap] = -pol[cell][cap]
    return pol


@pytest.mark.parametrize("flips, what", [
    ((("a1", "x"), ("a1", "dac")), "R2: y1 = -0.5 R (x - d)"),
    ((("a2", "x"), ("a2", "dac")), "y2 = -0.5 R (y1 - d)"),
    ((("a1", "dac"),), "first DAC straight"),
    ((("a2", "dac"),), "second DAC straight"),
    ((("a1", "dac"), ("a2", "dac")), "comparator on B2's OUTN"),
    ((("b1", "a"),), "B1 straight"),
    ((("b2", "a"),), "B2 straight"),
    ((("a1", "y"),), "A1's y1 crossed"),
    ((("a2", "y"),), "A2's y2 crossed"),
])
def test_wrong_sign_fails(flips, what):
    params = model.ideal_params()
    n = 8192
    k = loop.tone_bin(n)
    d, y1, y2 = model.modulator(model.tone(model.AMP, n, k), params, 0, polarity=_flipped(*flips))
    value = model.sndr(d, model.FS, k)[0]
    assert value < 40.0, f"{what}: {value:.1f} dB"
    if what.startswith("R2"):
        assert model.peak(y1) > 100.0          # diverges: no clip in the ideal loop


def test_inverted_input_is_no_fault():
    # x crossed alone only inverts the tone: the loop is the same
    params = model.ideal_params()
    n = 8192
    k = loop.tone_bin(n)
    a = model.sndr(model.modulator(model.tone(model.AMP, n, k), params, 0)[0], model.FS, k)[0]
    b = model.sndr(model.modulator(model.tone(model.AMP, n, k), params, 0, polarity=_flipped(("a1", "x")))[0],
                   model.FS, k)[0]
    assert abs(a - b) < 0.05               # only the tie at zero state differs


def test_replay_gives_the_loops_own_y1():
    params = model.ideal_params()
    params["cells"]["a1"]["gain_curve"] = model.flat_curve(55.0, 0.9)
    params["cells"]["b1"]["e_p2"] = 2e-3
    params["cells"]["a1"]["e_p1"] = 1e-3
    n = 4096
    x = model.tone(model.AMP, n)
    d, y1, _ = model.modulator(x, params, 0, supply=0.0)
    assert np.array_equal(model.replay(x, (d > 0).astype(int), params), y1)


def test_noise_is_seeded():
    params = model.ideal_params()
    for c in params["cells"].values():
        c["noise_v"] = 1e-3
    x = model.tone(model.AMP, 4096)
    a = model.modulator(x, params, 3)[0]
    assert np.array_equal(a, model.modulator(x, params, 3)[0])
    assert not np.array_equal(a, model.modulator(x, params, 4)[0])


def test_supply_ripple_enters_each_cell_by_its_gain():
    params = model.ideal_params()
    x = model.tone(model.AMP, 4096)
    ideal = model.modulator(x, params, 0, states=True)[3]["a1"]
    params["cells"]["a1"]["supply_gain"] = 0.5
    # a constant VDDA step of 2 mV: A1's first output is 0.5 x(0) - 0.5 d(0) + 0.5 * 2 mV
    got = model.modulator(x, params, 0, supply=2e-3, states=True)[3]["a1"]
    assert got[1] - ideal[1] == pytest.approx(1e-3, abs=1e-12)
    assert np.array_equal(model.modulator(x, params, 0, supply=0.0, states=True)[3]["a1"], ideal)
    # the datasheet's ripple by default: 1 mV peak at 4.98 MHz
    rip = model.blocks.vdda_ripple(4096, model.FS)
    assert abs(rip.max() - 1e-3) < 2e-6 and abs(model.blocks.VDDA_RIPPLE_HZ - 4.98e6) < 1.0


def test_clip_holds_the_swing():
    params = model.ideal_params()
    for c in params["cells"].values():
        c["gain_curve"] = {"v": [-0.6, 0.0, 0.6], "gain_db": [math.inf] * 3}
    x = model.tone(model.AMP, 8192)
    d, y1, y2, st = model.modulator(x, params, 0, states=True)
    assert model.peak(y1) == pytest.approx(0.6) and model.peak(st["a1"]) <= 0.6
