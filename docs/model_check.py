#!/usr/bin/env python3
"""The model checked against a whole-macro transistor run, outside CI (docs/model_check.md).

    python3 docs/model_check.py MODULATOR_RUN_DIR PARAMS_JSON

MODULATOR_RUN_DIR: a modulator bench's run folder (summary.txt with the bitstream after VALID, record.csv);
PARAMS_JSON: the sndr bench's parameters of the same corner and circuit. Prints, for the record's length
and tone bin: the transistors' in-band SNDR over the band's bins, the model's on the same number of
points with its noise and supply ripple off (A(v), then the first cut's clip), and the y1 replay of the
record (model_agreement) with A(v) and with the clip."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import model  # noqa: E402


def bitstream(summary):
    text = open(summary).read()
    m = re.search(r"bitstream after VALID \((\d+) bits", text)
    if not m:
        sys.exit(f"{summary}: no bitstream")
    bits = "".join(re.findall(r"^  ([01]+)$", text, re.M))
    if len(bits) != int(m.group(1)):
        sys.exit(f"{summary}: {len(bits)} bits, not {m.group(1)}")
    tone = re.search(r"tone bin (\d+)", text)
    return np.array([1.0 if b == "1" else -1.0 for b in bits]), int(tone.group(1))


def quiet(params):
    p = dict(params)
    p["cells"] = {c: dict(v, noise_v=0.0, supply_gain=0.0) for c, v in params["cells"].items()}
    return p


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.splitlines()[2].strip())
    run, path = sys.argv[1:]
    params = model.load_params(path)
    pm1, k = bitstream(os.path.join(run, "summary.txt"))
    n = len(pm1)
    fs = model.FS
    t_sndr = model.sndr(pm1 * 0.5, fs, k)[0]
    print(f"points = {n}")
    print(f"tone_bin = {k}")
    print(f"transistors_sndr_db = {t_sndr:.2f}")
    x = model.tone(model.AMP, n, k)
    for name, p in (("a_of_v", quiet(params)), ("clip", quiet(model.clip_params(params)))):
        d = model.modulator(x, p, params["sample"], supply=0.0)[0]
        print(f"model_{name}_sndr_db = {model.sndr(d, fs, k)[0]:.2f}")
    rec = model.load_record(os.path.join(run, "record.csv"))
    print(f"y1_rms_pct = {model.agreement(rec, params):.3f}")
    print(f"y1_rms_clip_pct = {model.agreement(rec, model.clip_params(params)):.3f}")
    print(f"model_check: {run} against {path} ({params['corner']}, sample {params['sample']}); "
          f"band {model.BAND[0] / 1e6:g} to {model.BAND[1] / 1e6:g} MHz, Hann, tone bins {k - 1} to {k + 1}")


if __name__ == "__main__":
    main()
