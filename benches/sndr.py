#!/usr/bin/env python3
"""sndr: command bench of rows sndr, sndr_stretch: characterise this corner's and sample's blocks,
run the model 65536 points (odd bin nearest 5.05 MHz, -6 dBFS), print each parameter, sndr_db and
thermal_snr_db (the in-band SNR of the cells' noise alone at the same level)."""
import json
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import characterise as ch  # noqa: E402
import model  # noqa: E402

N_POINTS = 65536


def env(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        sys.exit(f"sndr: {name} is not set")
    return value


def print_params(p):
    """Every parameter as `name = number`: per cell A(0) and the ends of its gain curve (v_max on each
    side, where the output is held, and the gain there), then the curve itself as a line of text."""
    for c, cell in p["cells"].items():
        curve = cell["gain_curve"]
        print(f"{c}_gain_db = {model.gain_at_zero(cell):.6g}")
        print(f"{c}_vmax_pos_v = {curve['v'][-1]:.6g}")
        print(f"{c}_vmax_neg_v = {-curve['v'][0]:.6g}")
        print(f"{c}_gain_at_vmax_db = {min(curve['gain_db'][0], curve['gain_db'][-1]):.6g}")
        for k in ("beta_p1", "beta_p2", "e_p1", "e_p2", "supply_gain"):
            print(f"{c}_{k} = {cell[k]:.6g}")
        print(f"{c}_noise_uv = {cell['noise_v'] * 1e6:.4g}")
        for k, v in cell["ratios"].items():
            print(f"{c}_ratio_{k} = {v:.6f}")
    print(f"comparator_trip_mv = {p['comparator']['trip_v'] * 1e3:.4f}")
    print(f"dac_vref_v = {p['dac']['vref_v']:.6f}")
    for c, cell in p["cells"].items():
        pts = ", ".join(f"{v:+.3f} V {g:.2f} dB" for v, g in zip(cell["gain_curve"]["v"], cell["gain_curve"]["gain_db"]))
        print(f"sndr: {c} A(v): {pts}")


def main():
    t_all = time.time()
    header, netlist, work = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    corner = env("SIGNOFF_CORNER", "tt")
    vdd = float(env("SIGNOFF_VDD"))
    vddd = float(env("SIGNOFF_VDDD", str(vdd)))
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)     # empty: no mismatch (--samples 0), sample 0
    try:
        p = ch.characterise(header, netlist, work, vddd, log=lambda s: print(s, file=sys.stderr, flush=True))
    except ch.CharError as e:
        sys.exit(f"sndr: {e}")
    seconds, measured = p.pop("seconds"), p.pop("measured")
    params = {"corner": corner, "sample": sample, **p,
              "seconds": seconds, "measured": measured}
    path = os.path.join(work, "params.json")
    with open(path, "w") as f:
        json.dump(params, f, indent=1)

    try:
        params = model.load_params(path)
    except model.ParamsError as e:
        sys.exit(f"sndr: the model refuses the parameters: {e}")
    t0 = time.time()
    k = model.tone_bin(N_POINTS)
    d = model.modulator(model.tone(model.AMP, N_POINTS, k), params, params["sample"])[0]
    value, summary = model.sndr(d, model.FS, k, full_scale=model.FULL_SCALE)
    t_model = time.time() - t0
    snr_th = model.thermal_snr_db(params)
    if snr_th == float("inf"):
        sys.exit("sndr: every cell's noise reads zero: .noise measured nothing")

    print_params(params)
    for k_, v in measured.items():
        if k_.endswith("_measured"):
            print(f"{k_} = {v:.4g}")
    for name, sec in seconds.items():
        print(f"seconds_{name} = {sec:.1f}")
    print(f"seconds_model = {t_model:.1f}")
    print(f"seconds_run = {time.time() - t_all:.1f}")
    print(f"sndr_db = {value:.2f}")
    # the cells' thermal noise alone, in band, at the same -6 dBFS (architecture section 5)
    print(f"thermal_snr_db = {snr_th:.2f}")
    print(f"sndr: {corner} sample {sample}: {summary['text']}")
    print(f"sndr: parameters in {path}")


if __name__ == "__main__":
    main()
