"""The command line: `name = number` lines, a sweep to overload, and failures that exit non-zero."""
import json
import os
import re
import subprocess
import sys

import pytest

import model
from model.__main__ import sweep_summary
from conftest import ROOT

LINE = re.compile(r"^[a-z][a-z0-9_]* = -?[0-9.]+(e-?[0-9]+)?$")
TT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tests", "cases", "record_tt.csv")


def run(*args):
    return subprocess.run([sys.executable, "-m", "model", *args], cwd=ROOT, capture_output=True, text=True)


def figures(out):
    vals = {}
    for line in out.splitlines():
        if line.startswith("model: "):
            continue                         # the summary text
        assert LINE.match(line), line
        name, value = line.split(" = ")
        vals[name] = float(value)
    return vals


def test_cli_ideal_prints_figures(tmp_path):
    png = tmp_path / "s.png"
    r = run("--ideal", "--points", "8192", "--png", str(png), "--record", TT)
    assert r.returncode == 0, r.stderr
    v = figures(r.stdout)
    assert v["sndr_db"] > 55 and v["points"] == 8192 and v["clipped_samples"] == 0
    assert v["y1_rms_pct"] == pytest.approx(7.63, abs=0.01)
    assert png.stat().st_size > 10000


def test_cli_params_file_and_sweep(tmp_path):
    p = model.ideal_params()
    for c in p["cells"].values():
        c.update(gain_curve=model.flat_curve(66.0, 0.8))
    p["corner"] = "tt"
    f = tmp_path / "params.json"
    f.write_text(json.dumps(p))
    png = tmp_path / "sweep.png"
    r = run("--params", str(f), "--points", "4096", "--sweep", "--sweep-png", str(png))
    assert r.returncode == 0, r.stderr
    v = figures(r.stdout)
    assert "sweep_sndr_db_at_m80_dbfs" in v and "sweep_overload_dbfs" in v
    assert v["sweep_peak_sndr_db"] >= v["sweep_sndr_db_at_m6_dbfs"]
    assert png.stat().st_size > 5000


@pytest.mark.parametrize("text", ["{", '{"corner": "tt"}'])
def test_cli_bad_params_exit_nonzero(tmp_path, text):
    f = tmp_path / "params.json"
    f.write_text(text)
    r = run("--params", str(f), "--points", "1024")
    assert r.returncode != 0 and "sndr_db" not in r.stdout


def test_cli_missing_params_and_record_exit_nonzero(tmp_path):
    assert run("--params", str(tmp_path / "absent.json")).returncode != 0
    assert run("--ideal", "--points", "1024", "--record", str(tmp_path / "absent.csv")).returncode != 0


@pytest.mark.parametrize("levels, sndrs, want", [
    ([-20, -10, -6, -3, 0], [40.0, 50.0, 60.0, 62.0, 45.0], (62.0, -3, 0)),
    ([-20, -10, -6, -3, 0], [40.0, 50.0, 62.0, 60.0, 45.0], (62.0, -6, 0)),
    ([-20, -10, -6, -3, 0], [40.0, 62.0, 55.0, 50.0, 60.0], (62.0, -10, -3)),
    ([-20, -10, -6, -3, 0], [40.0, 50.0, 60.0, 62.0, 61.0], (62.0, -3, None)),
    ([-20, -10, -6, -3, 0], [40.0, 50.0, 60.0, 62.0, float("-inf")], (62.0, -3, 0)),
])
def test_sweep_peak_and_overload_either_order(levels, sndrs, want):
    assert sweep_summary(levels, sndrs) == want


def test_cli_seed_is_the_sample(tmp_path):
    out = {}
    for sample in (1, 2):
        p = model.ideal_params()
        for c in p["cells"].values():
            c.update(gain_curve=model.flat_curve(66.0, 0.8), noise_v=2e-3)
        p.update(corner="tt", sample=sample)
        f = tmp_path / f"p{sample}.json"
        f.write_text(json.dumps(p))
        runs = [figures(run("--params", str(f), "--points", "4096").stdout) for _ in range(2)]
        assert runs[0]["sndr_db"] == runs[1]["sndr_db"] and runs[0]["seed"] == sample
        out[sample] = runs[0]["sndr_db"]
    assert out[1] != out[2]
