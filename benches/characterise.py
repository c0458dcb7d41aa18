#!/usr/bin/env python3
"""characterise: this corner's and sample's block parameters for the model (params.json, as
model/params.py reads it), from the short decks benches/sndr_*.sp through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; nothing cached."""
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
VICM = 0.80          # top plates and summing nodes, held at about VICM in the AC decks


class CharError(RuntimeError):
    pass


def subckts(path):
    """Names of the subcircuits that a netlist defines, through its .include lines."""
    names = set()
    with open(path) as f:
        for line in f:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                names.add(words[1].lower())
            elif len(words) > 1 and words[0].lower() == ".include":
                names |= subckts(os.path.join(os.path.dirname(path), words[1].strip('"')))
    return names


def levels(netlist):
    """The hand-written SPICE levels above the leaf cells, less those the netlist already holds (a drawn
    cell, extracted, is not included again)."""
    given = subckts(netlist)
    return "\n".join(f".include {ROOT}/spice/{name}.spice"
                     for name in ("delay_a", "delay_b", "resonator1", "resonator2") if name not in given)


def write_deck(name, workdir, subst):
    with open(os.path.join(BENCHES, name)) as f:
        text = f.read()
    for key, value in subst.items():
        text = text.replace("@%s@" % key, str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise CharError(f"{name}: placeholders left: {', '.join(sorted(set(left)))}")
    path = os.path.join(workdir, name.replace(".sp", ".cir"))
    with open(path, "w") as f:
        f.write(text)
    return path


def run_deck(path):
    """ngspice in batch on one thread; returns (log text, seconds). Fails on a non-zero exit, an error
    line, or an operating point that fell back to a transient one."""
    t0 = time.time()
    log = path + ".log"
    with open(log, "w") as fo:
        proc = subprocess.run(["ngspice", "-b", path], stdin=subprocess.DEVNULL, stdout=fo,
                              stderr=subprocess.STDOUT, cwd=os.path.dirname(path))
    sec = time.time() - t0
    with open(log, errors="replace") as f:
        text = f.read()
    name = os.path.basename(path)
    if proc.returncode != 0:
        raise CharError(f"{name}: ngspice exit {proc.returncode}; see {log}")
    bad = re.search(r"^\s*(Error|ERROR)\b.*$", text, re.M)
    if bad:
        raise CharError(f"{name}: {bad.group(0).strip()}; see {log}")
    if re.search(r"Transient op", text, re.I):
        raise CharError(f"{name}: an operating point fell back to a transient one; see {log}")
    return text, sec


def lines(text, tag):
    """'tag name value' lines as {name: float}; a non-finite value raises."""
    out = {}
    for m in re.finditer(r"^%s\s+(\S+)\s+(\S+)\s*$" % re.escape(tag), text, re.M):
        try:
            v = float(m.group(2))
        except ValueError:
            raise CharError(f"{tag} {m.group(1)}: '{m.group(2)}' is not a number")
        if not math.isfinite(v):
            raise CharError(f"{tag} {m.group(1)}: {v}")
        out[m.group(1)] = v
    return out


def need(d, keys, what):
    miss = [k for k in keys if k not in d]
    if miss:
        raise CharError(f"{what}: not measured: {', '.join(miss)}")


# ---- deck: settling errors (sndr_settle.sp), one resonator at a time ----
def settle_subst(res):
    """Instance line and probe nets of resonator `res` (1 or 2) in sndr_settle.sp. resonator1's probe
    pins are ports (labelled pins of the drawn core, design review X1); resonator2's are nets of its
    delay cells, reached through the hierarchy."""
    nt = "nt1 nt2" if res == 1 else "nt3 nt4"
    head = (f"X1 xp1 xn1 d1p d1n y1p y1n a1p a1n vcm1 vicm p1a p1ba p2a p2ba p1ta p2ta res resb\n"
            f"+ {nt} ncas pcas 0 vdda vddd 0")
    if res == 1:
        inst = head + ("\n+ asp asn atp atn axp axn ayp ayn\n+ bsp bsn btp btn bip bin resonator1")
        nets = dict(ATP="atp", ATN="atn", AYP="ayp", AYN="ayn", BTP="btp", BTN="btn", BIP="bip", BIN="bin")
    else:
        inst = head + " resonator2"
        nets = dict(ATP="x1.a2tp", ATN="x1.a2tn", AYP="x1.a2byp", AYN="x1.a2byn",
                    BTP="x1.b2tp", BTN="x1.b2tn", BIP="x1.b2bip", BIN="x1.b2bin")
    s = {"RES": f"resonator{res}", "INST1": inst}
    s.update({f"C1_{k}": v for k, v in nets.items()})
    return s


def settle_params(text):
    """e_p2 of cells A and B (at P2E falling), e_p1 of each (at P1E falling, the driver's output less the
    sampled charge, run 1 against run 2), the DAC's vref."""
    r1, r2 = lines(text, "settle1"), lines(text, "settle2")
    need(r1, ("va_old", "vb_old", "va_end", "vb_end", "qb", "qa", "va_p1", "vb_p1", "vref"), "sndr_settle run 1")
    need(r2, ("va_old", "vb_old", "va_fin", "vb_fin", "qb", "qa", "va_p1", "vb_p1"), "sndr_settle run 2")
    step_a = r2["va_fin"] - r2["va_old"]
    step_b = r2["vb_fin"] - r2["vb_old"]
    # finding R1: each cell lands on +0.5 and -0.5 V within 5 %. The step itself is new less old, and
    # C3 cancels the old value, so a held offset that mismatch leaves after reset (15 mV at ss,
    # sample 1) moves the step, not the landing
    fa, fb = r2["va_fin"], r2["vb_fin"]
    if abs(fa - 0.5) > 0.025 or abs(fb + 0.5) > 0.025:
        raise CharError(f"sndr_settle: cells landed on {fa:.4f} and {fb:.4f} V, not +0.5 and -0.5 V")
    return {"e_p2_a": 1 - (r1["va_end"] - r1["va_old"]) / step_a,
            "e_p2_b": 1 - (r1["vb_end"] - r1["vb_old"]) / step_b,
            "e_p1_b": ((r1["va_p1"] - r1["qb"]) - (r2["va_p1"] - r2["qb"])) / step_a,
            "e_p1_a": ((r1["vb_p1"] - r1["qa"]) - (r2["vb_p1"] - r2["qa"])) / step_b,
            "step_a": step_a, "step_b": step_b, "vref": abs(r1["vref"])}


# ---- deck: OTA copies (sndr_ota.sp) ----
SWING_VOD = (0.5, 0.6, 0.7, 0.8)


def swing(g0, points, cell):
    """6 dB swing of one copy: its gain at VOD = +-0.5 ... +-0.8 V against g0 (its gain at 0), in dB;
    on each side the |VOD| where the drop first reaches 6.02 dB, linear in dB between points (from 0 dB
    at VOD = 0 below the first point); the smaller side. A side that never falls 6 dB gives 0.8 V."""
    out = []
    for sign in (1, -1):
        vs, drops = [0.0], [0.0]
        for v in SWING_VOD:
            key = f"{cell}_{sign * v:g}"
            if key not in points:       # the deck stops a side once every copy has fallen 6 dB
                break
            vs.append(v)
            drops.append(20 * math.log10(g0 / points[key]))
        if len(vs) == 1:
            raise CharError(f"sndr_ota: no gain at vod {sign * SWING_VOD[0]:g} V for {cell}")
        side = SWING_VOD[-1]
        for i in range(1, len(vs)):
            if drops[i] >= 6.0206:
                side = vs[i - 1] + (vs[i] - vs[i - 1]) * (6.0206 - drops[i - 1]) / (drops[i] - drops[i - 1])
                break
        out.append(side)
    return min(out)


# ---- the whole characterisation ----
CELL_NAMES = ("a1", "b1", "a2", "b2")


def characterise(header, netlist, workdir, vddd, log=print):
    """Every parameter of the model's interface for this corner and sample (dict as params.json, less
    corner and sample), plus 'seconds' per deck and 'measured' (figures before they enter the
    interface). Raises CharError when a simulation or a measure fails."""
    os.makedirs(workdir, exist_ok=True)
    sub = {"HEADER": header, "NETLIST": netlist, "LEVELS": levels(netlist), "VDDD": vddd,
           "VBOOST": VICM + vddd}
    seconds, measured = {}, {}

    def deck(name, extra=None, tag=None):
        s = dict(sub)
        s.update(extra or {})
        path = write_deck(name, workdir, s)
        if tag:
            new = path.replace(".cir", f"_{tag}.cir")
            os.replace(path, new)
            path = new
        text, sec = run_deck(path)
        seconds[os.path.basename(path)[:-4]] = sec
        log(f"characterise: {os.path.basename(path)} {sec:.1f} s")
        return text

    # capacitor ratios and feedback factors
    caps = lines(deck("sndr_caps.sp"), "cap")
    need(caps, [f"{c}_{k}" for c in ("a1", "a2") for k in ("cx", "cd", "cy", "c3", "c2", "sp1", "sp2")] +
         [f"{c}_{k}" for c in ("b1", "b2") for k in ("cin", "c3", "c2", "sp1", "sp2")], "sndr_caps")
    measured.update({f"cap_{k}_pf": v for k, v in caps.items()})
    # settling, resonator 1 (the netlist's: extracted where drawn) and resonator 2
    st = {}
    for res in (1, 2):
        r = settle_params(deck("sndr_settle.sp", settle_subst(res), tag=f"r{res}"))
        a, b = f"a{res}", f"b{res}"
        st[a] = {"e_p1": r["e_p1_a"], "e_p2": r["e_p2_a"]}
        st[b] = {"e_p1": r["e_p1_b"], "e_p2": r["e_p2_b"]}
        measured[f"step_{a}_v"] = r["step_a"]
        measured[f"step_{b}_v"] = r["step_b"]
        measured[f"vref_r{res}_v"] = r["vref"]
    # OTA copies: gain, supply, noise, swing
    text = deck("sndr_ota.sp")
    ota, swing_pts = lines(text, "ota"), lines(text, "swing")
    need(ota, [f"{q}_{c}" for c in CELL_NAMES for q in ("gain", "supply", "noise_p1", "noise_p2")], "sndr_ota")
    # comparator offset
    text = deck("sndr_comparator.sp")
    c1, c2 = lines(text, "comparator1"), lines(text, "comparator2")
    need(c1, ("k", "vin"), "sndr_comparator run 1")
    need(c2, ("k", "v0"), "sndr_comparator run 2")
    if c2["k"] < 1:
        raise CharError("sndr_comparator: D turned at the fine ramp's first strobe: the offset is not inside it")
    offset = c2["v0"] + 0.25e-3 * (0.4 + c2["k"]) - 0.125e-3

    cells = {}
    for k, c in enumerate(CELL_NAMES):
        c2 = caps[f"{c}_c2"]
        if c[0] == "a":
            ratios = {"x": caps[f"{c}_cx"] / c2, "dac": caps[f"{c}_cd"] / c2,
                      "y": caps[f"{c}_cy"] / c2, "c3": caps[f"{c}_c3"] / c2}
        else:
            ratios = {"a": caps[f"{c}_cin"] / c2, "c3": caps[f"{c}_c3"] / c2}
        n1, n2 = ota[f"noise_p1_{c}"], ota[f"noise_p2_{c}"]
        measured[f"{c}_noise_p1_uv"] = n1 * 1e6
        measured[f"{c}_noise_p2_uv"] = n2 * 1e6
        measured[f"{c}_e_p1_measured"] = st[c]["e_p1"]
        measured[f"{c}_e_p2_measured"] = st[c]["e_p2"]
        cells[c] = {
            "gain_db": 20 * math.log10(ota[f"gain_{c}"]),
            "beta_p1": c2 / caps[f"{c}_sp1"],
            "beta_p2": c2 / caps[f"{c}_sp2"],
            # an overshoot at the simulation's resolution (a few 1e-5) reads as a small negative
            # fraction; the model's range starts at zero, so it enters as zero (printed as measured)
            "e_p1": max(0.0, st[c]["e_p1"]),
            "e_p2": max(0.0, st[c]["e_p2"]),
            "swing_v": swing(ota[f"gain_{c}"], swing_pts, c),
            "noise_v": math.hypot(n1, n2),
            "supply_gain": ota[f"supply_{c}"],
            "ratios": ratios,
        }
    vref = measured["vref_r1_v"]
    r1 = "resonator1 as the netlist holds it (extracted where drawn)"
    sources = {
        "ratios": f"sndr_caps.sp: AC currents into held plates, clocks frozen; {r1}, resonator2 schematic",
        "beta_p1, beta_p2": "sndr_caps.sp: C2 over all that the summing node sees in p1 (top plates open) and p2",
        "e_p1, e_p2": f"sndr_settle.sp: 0.5 V steps, 20 MHz against stretched phases in the same run; {r1}",
        "gain_db, swing_v, supply_gain": "sndr_ota.sp: each OTA copy in its p2 network, real bias block; "
                                         "gain at 100 Hz, 6 dB swing from the gain at +-0.5 to 0.8 V, VDDA at 5 MHz",
        "noise_v": "sndr_ota.sp: .noise of the p1 sampling network and the p2 feedback network, "
                   "integrated 10 kHz to 20 GHz, summed in power",
        "offset_v": "sndr_comparator.sp: two ramps, 4 mV then 0.25 mV a strobe",
        "vref_v": "sndr_settle.sp: resonator 1's DAC drive at P1E falling, D low",
    }
    return {"cells": cells, "comparator": {"offset_v": offset}, "dac": {"vref_v": vref},
            "sources": sources, "seconds": seconds, "measured": measured}


def main(argv=None):
    """python3 benches/characterise.py OUT.json: the parameters of $SIGNOFF_CORNER and $SIGNOFF_SEED
    (empty: no mismatch, sample 0) into OUT.json, the decks in OUT.json's folder; exits non-zero on any
    failure. The modulator bench starts it beside its long transient (model_agreement)."""
    import json
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: characterise.py OUT.json")
    out = os.path.abspath(argv[0])
    e = os.environ
    try:
        p = characterise(e["SIGNOFF_HEADER"], e["SIGNOFF_NETLIST"], os.path.dirname(out),
                         float(e.get("SIGNOFF_VDDD") or e["SIGNOFF_VDD"]))
    except KeyError as k:
        sys.exit(f"characterise: {k} is not set")
    except CharError as err:
        sys.exit(f"characterise: {err}")
    p = {"corner": e.get("SIGNOFF_CORNER", "tt"), "sample": int(e.get("SIGNOFF_SEED") or 0), **p}
    with open(out, "w") as f:
        json.dump(p, f, indent=1)
    print(f"characterise: {out}")


if __name__ == "__main__":
    main()
