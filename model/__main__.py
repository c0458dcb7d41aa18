"""python3 -m model --params P.json [--points 65536] [--level-dbfs -6] [--sweep] [--png F] [--sweep-png F]

Runs the modulator on a coherent tone on the odd bin nearest 5.05 MHz (default 0.25 V peak, -6.02
dBFS) with one corner's parameters and prints `name = number` lines, then a summary. --sweep adds SNDR
from -80 dBFS to overload. --ideal runs ideal_params() instead of a file. --record R (repeatable)
replays a modulator bench's record and prints y1_rms_pct (and y1_rms_clip_pct: the same replay with
A(0) everywhere and a clip where A(v) has fallen 6 dB, the first cut's model). Exits non-zero on a bad parameter file
or record."""
import argparse
import math
import os
import sys
import time

from . import loop
from .params import TOP_KEYS, ParamsError, clip_params, ideal_params, load_params
from .record import RecordError, agreement
from .noise import thermal_snr_db
from .spectrum import sndr

# sweep levels, dBFS: 5 dB steps up to -10, then 1 dB steps to overload
SWEEP_LEVELS = tuple(range(-80, -10, 5)) + tuple(range(-10, 3))
OVERLOAD_DROP_DB = 10.0      # overload: the first level above the peak whose SNDR is this far below it


def run_level(params, n_points, level_dbfs, seed, states=False):
    amp = loop.FULL_SCALE * 10.0 ** (level_dbfs / 20.0)
    k = loop.tone_bin(n_points)
    out = loop.modulator(loop.tone(amp, n_points, k), params, seed, states=states)
    value, summary = sndr(out[0], loop.FS, k, full_scale=loop.FULL_SCALE)
    return value, summary, out


def sweep_summary(levels, sndrs):
    """Peak SNDR and its level, and the overload level: the first level above the peak's whose SNDR
    is OVERLOAD_DROP_DB below the peak (None if the sweep never reaches it)."""
    i_peak = max(range(len(sndrs)), key=lambda i: sndrs[i])
    over = next((levels[i] for i in range(i_peak + 1, len(levels))
                 if not sndrs[i] > sndrs[i_peak] - OVERLOAD_DROP_DB), None)
    return sndrs[i_peak], levels[i_peak], over


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model", description=__doc__.splitlines()[0])
    src = ap.add_mutually_exclusive_group(required=True)
    src.add_argument("--params", help="params.json of one corner and sample")
    src.add_argument("--ideal", action="store_true", help="the ideal loop (architecture section 1)")
    ap.add_argument("--points", type=int, default=loop.N_POINTS)
    ap.add_argument("--level-dbfs", type=float, default=None, help="tone level (default 0.25 V peak)")
    ap.add_argument("--sweep", action="store_true", help="SNDR from -80 dBFS to overload")
    ap.add_argument("--png", help="spectrum plot (PNG)")
    ap.add_argument("--sweep-png", help="SNDR against level (PNG), with --sweep")
    ap.add_argument("--run", default="", help="the run that made the parameters, for the plots' titles")
    ap.add_argument("--record", action="append", default=[], help="a modulator record to replay")
    args = ap.parse_args(argv)
    if args.points < 256 or args.points & (args.points - 1):
        ap.error("--points: a power of two, at least 256")
    if args.sweep_png and not args.sweep:
        ap.error("--sweep-png needs --sweep")

    try:
        params = ideal_params() if args.ideal else load_params(args.params)
    except (ParamsError, OSError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 2
    seed = params["sample"]                 # fixed: one noise draw per mismatch sample
    level = 20.0 * math.log10(loop.AMP / loop.FULL_SCALE) if args.level_dbfs is None else args.level_dbfs

    t0 = time.perf_counter()
    value, summary, (d, y1, y2, st) = run_level(params, args.points, level, seed, states=True)
    amp = loop.FULL_SCALE * 10.0 ** (level / 20.0)
    run_s = time.perf_counter() - t0
    # samples held at an end of the cell's gain curve (v_max, architecture section 7)
    clipped = sum(int(((st[c] <= params["cells"][c]["gain_curve"]["v"][0]) |
                       (st[c] >= params["cells"][c]["gain_curve"]["v"][-1])).sum()) for c in ("a1", "b1", "a2", "b2"))
    print(f"sndr_db = {value:.2f}")
    print(f"tone_dbfs = {summary['tone_dbfs']:.3f}")
    print(f"level_dbfs = {level:.3f}")
    print(f"tone_bin = {summary['tone_bin']}")
    print(f"tone_mhz = {summary['tone_hz'] / 1e6:.5f}")
    print(f"points = {args.points}")
    print(f"seed = {seed}")
    for c in ("a1", "b1", "a2", "b2"):
        print(f"peak_{c}_v = {loop.peak(st[c]):.4f}")
    print(f"clipped_samples = {clipped}")
    snr_th = thermal_snr_db(params, amp)
    if math.isfinite(snr_th):
        print(f"thermal_snr_db = {snr_th:.2f}")
    print(f"run_s = {run_s:.2f}")

    rc = 0
    for path in args.record:
        name = os.path.basename(os.path.dirname(os.path.abspath(path))) or "record"
        try:
            print(f"y1_rms_pct = {agreement(path, params):.3f}")
            print(f"y1_rms_clip_pct = {agreement(path, clip_params(params)):.3f}")
            print(f"model: record {path} ({name}) replayed from RES release, zero state")
        except (RecordError, OSError, ValueError) as e:
            print(f"model: {e}", file=sys.stderr)
            rc = 2

    if args.sweep:
        t0 = time.perf_counter()
        levels, values = [], []
        for lv in SWEEP_LEVELS:
            v = run_level(params, args.points, lv, seed)[0]
            levels.append(lv)
            values.append(v)
            print(f"sweep_sndr_db_at_{'m' if lv < 0 else 'p'}{abs(lv)}_dbfs = {v:.2f}")
            if sweep_summary(levels, values)[2] is not None:
                break
        best, at, over = sweep_summary(levels, values)
        print(f"sweep_peak_sndr_db = {best:.2f}")
        print(f"sweep_peak_level_dbfs = {at:.1f}")
        if over is not None:
            print(f"sweep_overload_dbfs = {over:.1f}")
        print(f"sweep_s = {time.perf_counter() - t0:.2f}")
        if args.sweep_png:
            from .plots import sweep_png
            sweep_png(args.sweep_png, levels, values, params, args.run)
    if args.png:
        from .plots import spectrum_png
        spectrum_png(args.png, d, summary, params, args.points, args.run)

    print(f"model: corner {params['corner']}, sample {seed}, {args.points} points at {loop.FS / 1e6:g} MHz, "
          f"tone {level:.2f} dBFS on bin {summary['tone_bin']}")
    print("model: " + summary["text"])
    if args.sweep and over is None:
        print(f"model: the sweep reached {levels[-1]} dBFS without overload")
    print("model: thermal noise is each cell's rms per sample from .noise over both phases, drawn white "
          "(ngspice has no periodic noise analysis); supply: each cell's supply_gain times a VDDA ripple of "
          "1 mV peak at 4.98 MHz")
    extra = [k for k in params if k not in TOP_KEYS]
    if extra:
        print(f"model: keys beside the interface's, not read: {', '.join(extra)}")
    for key, text in params["sources"].items():
        print(f"model: source of {key}: {text}")
    return rc


if __name__ == "__main__":
    sys.exit(main())
