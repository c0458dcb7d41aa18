"""Parameter files: a good one loads; every missing or garbled key, NaN or value out of range fails."""
import copy
import json
import math

import pytest

import model
from model.params import ParamsError, validate_params


def good():
    p = model.ideal_params()
    for c in p["cells"].values():
        c.update(gain_curve=model.flat_curve(66.0, 0.8), e_p1=3e-4, e_p2=1e-4, noise_v=1.2e-4, supply_gain=1e-3)
    p.update(corner="tt", sample=2)
    p["comparator"]["trip_v"] = 0.003
    p["sources"] = {"gain_db": "ota_loop at tt"}
    return p


def leaves(obj, path=()):
    """Every key path in the file, inner and outer."""
    for k, v in obj.items():
        yield path + (k,)
        if isinstance(v, dict) and k != "sources":
            yield from leaves(v, path + (k,))


def at(p, path):
    for k in path[:-1]:
        p = p[k]
    return p


def write(tmp_path, p, text=None):
    f = tmp_path / "params.json"
    f.write_text(text if text is not None else json.dumps(p))
    return f


def test_good_file_loads(tmp_path):
    p = model.load_params(write(tmp_path, good()))
    assert model.gain_at_zero(p["cells"]["a1"]) == 66.0 and p["sample"] == 2 and p["corner"] == "tt"
    assert p["cells"]["a1"]["gain_curve"]["v"] == [-0.8, 0.0, 0.8]


def test_ideal_params_validate():
    p = model.ideal_params()
    assert math.isinf(model.gain_at_zero(p["cells"]["a1"])) and p["dac"]["vref_v"] == 0.5


@pytest.mark.parametrize("path", list(leaves(good())), ids=lambda p: ".".join(p))
def test_missing_key_fails(tmp_path, path):
    p = good()
    del at(p, path)[path[-1]]
    with pytest.raises(ParamsError):
        model.load_params(write(tmp_path, p))


NUMBERS = [p for p in leaves(good()) if isinstance(at(good(), p)[p[-1]], float)]


@pytest.mark.parametrize("path", NUMBERS, ids=lambda p: ".".join(p))
@pytest.mark.parametrize("bad", ["text", None, True, [1.0]])
def test_non_number_fails(tmp_path, path, bad):
    p = good()
    at(p, path)[path[-1]] = bad
    with pytest.raises(ParamsError):
        model.load_params(write(tmp_path, p))


@pytest.mark.parametrize("path", NUMBERS, ids=lambda p: ".".join(p))
@pytest.mark.parametrize("token", ["NaN", "Infinity", "-Infinity"])
def test_nan_and_infinity_fail(tmp_path, path, token):
    p = good()
    at(p, path)[path[-1]] = "@@"
    with pytest.raises(ParamsError):
        model.load_params(write(tmp_path, p, json.dumps(p).replace('"@@"', token)))


@pytest.mark.parametrize("key, value", [
    ("beta_p1", 0.0), ("beta_p2", 1.2),
    ("e_p1", -1e-4), ("e_p1", 1.0), ("e_p2", 1.5),
    ("noise_v", -1e-5), ("noise_v", 0.6), ("supply_gain", -1e-3), ("supply_gain", 20.0)])
def test_cell_value_out_of_range_fails(tmp_path, key, value):
    for name in ("a1", "b2"):
        p = good()
        p["cells"][name][key] = value
        with pytest.raises(ParamsError):
            model.load_params(write(tmp_path, p))


@pytest.mark.parametrize("curve", [
    {"v": [-0.8, 0.0, 0.8], "gain_db": [0.0, 66.0, 60.0]},          # a gain of 0 dB or less
    {"v": [-0.8, 0.0, 0.8], "gain_db": [60.0, 250.0, 60.0]},        # above the range
    {"v": [-0.8, 0.0, 0.8], "gain_db": [60.0, 66.0]},               # lengths differ
    {"v": [0.0, 0.5], "gain_db": [66.0, 60.0]},                     # too few points, one side only
    {"v": [-0.8, -0.3, 0.3, 0.8], "gain_db": [60.0, 65.0, 65.0, 60.0]},     # no point at 0
    {"v": [0.0, 0.3, 0.8], "gain_db": [66.0, 65.0, 60.0]},          # nothing below 0
    {"v": [-0.8, 0.3, 0.0, 0.8], "gain_db": [60.0, 65.0, 66.0, 60.0]},      # not ascending
    {"v": [-0.8, 0.0, 5.0], "gain_db": [60.0, 66.0, 60.0]},         # past twice the supply
    {"v": [-0.8, 0.0, "0.8"], "gain_db": [60.0, 66.0, 60.0]},       # not a number
    {"v": [-0.8, 0.0, 0.8], "gain_db": 66.0},                       # not a list
    {"v": [-0.8, 0.0, 0.8]},                                         # no gains
    {"v": [-0.8, 0.0, 0.8], "gain_db": [60.0, 66.0, 60.0], "swing_v": 0.6},   # unknown key
])
def test_bad_gain_curve_fails(tmp_path, curve):
    p = good()
    p["cells"]["b2"]["gain_curve"] = curve
    with pytest.raises(ParamsError):
        model.load_params(write(tmp_path, p))


@pytest.mark.parametrize("token", ["NaN", "Infinity", "-Infinity"])
def test_gain_curve_nan_and_infinity_fail(tmp_path, token):
    for key in ("v", "gain_db"):
        p = good()
        p["cells"]["a1"]["gain_curve"][key][2] = "@@"
        with pytest.raises(ParamsError):
            model.load_params(write(tmp_path, p, json.dumps(p).replace('"@@"', token)))


def test_old_interface_keys_fail(tmp_path):
    # swing_v (the 6 dB clip) and offset_v (the comparator's sign reversed) are gone (findings Y1, Y5)
    p = good()
    p["cells"]["a1"]["swing_v"] = 0.6
    with pytest.raises(ParamsError):
        model.load_params(write(tmp_path, p))
    p = good()
    p["comparator"] = {"offset_v": 0.003}
    with pytest.raises(ParamsError):
        model.load_params(write(tmp_path, p))


@pytest.mark.parametrize("where, value", [
    (("cells", "a1", "ratios", "x"), 0.0), (("cells", "b1", "ratios", "a"), -1.0),
    (("cells", "a2", "ratios", "c3"), 11.0), (("comparator", "trip_v"), 0.6),
    (("comparator", "trip_v"), -0.6), (("dac", "vref_v"), 0.0), (("dac", "vref_v"), 2.0),
    (("sample",), -1), (("sample",), 1.5), (("corner",), ""), (("corner",), 3)])
def test_other_value_out_of_range_fails(tmp_path, where, value):
    p = good()
    at(p, where)[where[-1]] = value
    with pytest.raises(ParamsError):
        model.load_params(write(tmp_path, p))


@pytest.mark.parametrize("where", [("cells",), ("cells", "a1"), ("cells", "b1", "ratios"),
                                   ("comparator",), ("dac",)])
def test_unknown_key_in_a_block_fails(tmp_path, where):
    p = good()
    at(p, where + ("x",))["gain_dB"] = 1.0
    with pytest.raises(ParamsError):
        model.load_params(write(tmp_path, p))


def test_benches_own_top_level_keys_are_kept_unread(tmp_path):
    p = good()
    p["seconds"] = {"sndr_caps": 12.0}
    assert model.load_params(write(tmp_path, p))["seconds"] == {"sndr_caps": 12.0}


def test_crossed_ratio_sets_fail(tmp_path):
    p = good()
    p["cells"]["b1"]["ratios"] = dict(p["cells"]["a1"]["ratios"])
    with pytest.raises(ParamsError):
        model.load_params(write(tmp_path, p))


@pytest.mark.parametrize("text", ["", "{", "[]", '{"corner": "tt"}', "null"])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(ParamsError):
        model.load_params(write(tmp_path, None, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.load_params(tmp_path / "absent.json")


def test_sources_must_be_text(tmp_path):
    p = good()
    p["sources"] = {"gain_db": 66.0}
    with pytest.raises(ParamsError):
        model.load_params(write(tmp_path, p))


def test_validation_does_not_accept_infinity_outside_ideal():
    p = copy.deepcopy(model.ideal_params())
    with pytest.raises(ParamsError):
        validate_params(p)
