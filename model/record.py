"""model_agreement (finding R3): the modulator bench's transistor record replayed through the model.

record.csv (benches/modulator.py), one row a period from RES release: t_s (P1E falling), x_v (x as
sampled on A1's Cx, P minus N), d (the D that the DAC sampled in that p1), y1_v (y1 held in p1)."""
import math

import numpy as np

from .loop import FULL_SCALE, replay

HEADER = "# t_s,x_v,d,y1_v"
PERIOD = 50e-9               # one row a clock period
MIN_ROWS = 16


class RecordError(ValueError):
    """A record the model must not judge: missing, garbled, a period left out."""


def load_record(path):
    """The record's columns as arrays {t, x, d, y1}; raises RecordError (or OSError)."""
    with open(path) as f:
        lines = [s.strip() for s in f if s.strip()]
    if HEADER not in lines:
        raise RecordError(f"{path}: no column line '{HEADER}'")
    rows = []
    for i, line in enumerate(lines):
        if line.startswith("#"):
            continue
        words = line.split(",")
        try:
            t, x, d, y1 = (float(w) for w in words)
        except ValueError:
            raise RecordError(f"{path}: row {i + 1} is not four numbers: {line!r}") from None
        if not all(math.isfinite(v) for v in (t, x, d, y1)):
            raise RecordError(f"{path}: row {i + 1} is not finite: {line!r}")
        if d not in (0.0, 1.0):
            raise RecordError(f"{path}: row {i + 1}: d is {words[2]}, not 0 or 1")
        rows.append((t, x, d, y1))
    if len(rows) < MIN_ROWS:
        raise RecordError(f"{path}: {len(rows)} rows, fewer than {MIN_ROWS}")
    t, x, d, y1 = (np.array(c) for c in zip(*rows))
    step = np.diff(t)
    bad = np.nonzero(np.abs(step - PERIOD) > 0.05 * PERIOD)[0]
    if len(bad):
        raise RecordError(f"{path}: row {bad[0] + 2} is {step[bad[0]] * 1e9:.2f} ns after the one before, "
                          f"not one period ({PERIOD * 1e9:.0f} ns)")
    if np.ptp(x) == 0.0:
        raise RecordError(f"{path}: x never moves")
    return {"t": t, "x": x, "d": d.astype(int), "y1": y1}


def agreement(record, params):
    """y1_rms_pct: rms over the record of the transistors' y1 minus the model's replay of the same x
    and D from zero state at RES release, in % of full scale (0.5 V). record: a path or load_record's
    dict."""
    rec = load_record(record) if not isinstance(record, dict) else record
    err = rec["y1"] - replay(rec["x"], rec["d"], params)
    return 100.0 * math.sqrt(float(np.mean(err * err))) / FULL_SCALE
