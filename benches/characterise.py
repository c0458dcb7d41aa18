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
from concurrent.futures import ThreadPoolExecutor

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


def start_from_op(path):
    """For a deck that includes its start (.include of <deck>.ic before .control): an `op` of the same
    netlist, whose node voltages wrnodev writes as .ic lines to that file. Returns the op run's seconds;
    fails as run_deck does (an op that fell back to a transient one is refused)."""
    with open(path) as f:
        text = f.read()
    ic = path[:-4] + ".ic"
    inc = f".include {ic}\n"
    if text.count(inc) != 1 or ".control" not in text:
        raise CharError(f"{os.path.basename(path)}: no '.include {os.path.basename(ic)}' line before .control")
    net = text.split(".control")[0].replace(inc, "")
    op = path[:-4] + "_op.cir"
    with open(op, "w") as f:
        f.write(net + ".control\nset num_threads=1\noption method=gear\nop\n"
                f"wrnodev {ic}\n.endc\n.end\n")
    if os.path.exists(ic):
        os.remove(ic)
    _, sec = run_deck(op)
    if not os.path.exists(ic):
        raise CharError(f"{os.path.basename(op)}: wrnodev wrote no {os.path.basename(ic)}")
    drop_source_nodes(ic, net)
    return sec


def drop_source_nodes(ic, net):
    """Removes from the .ic file the nodes that a voltage source (V, or B with V =) holds against ground:
    the source sets them anyway, and KLU, which the settle decks use, has no matrix entry on which to
    hold such a node (with them in the file ngspice warned, and every measure of the settle deck failed)."""
    held = {m.group(2).lower() for m in re.finditer(r"^(V\S*|B\S*(?=\s+\S+\s+0\s+V\s*=))\s+(\S+)\s+0\s",
                                                       net, re.M | re.I)}
    with open(ic) as f:
        rows = f.read().splitlines()
    keep = [r for r in rows
            if not (m := re.match(r"\.ic\s+v\(([^)]+)\)", r, re.I)) or m.group(1).lower() not in held]
    with open(ic, "w") as f:
        f.write("\n".join(keep) + "\n")


def run_deck(path):
    """ngspice in batch on one thread; returns (log text, seconds). A run that fails (a non-zero exit, an
    error line, or an operating point that fell back to a transient one) is run once more as
    <deck>_rshunt.cir, the same deck with 1e12 ohm from every node to ground, a second start for the
    operating point (the CMFB plates reach DC only through off switches); its log is kept beside the
    first. Fails when that run fails too."""
    try:
        return run_once(path)
    except CharError as first:
        with open(path) as f:
            text = f.read()
        if ".option rshunt" in text or "\n.control" not in text:
            raise
        retry = path[:-4] + "_rshunt.cir"
        with open(retry, "w") as f:
            f.write(text.replace("\n.control", "\n.option rshunt=1e12\n.control", 1))
        try:
            return run_once(retry)
        except CharError as second:
            raise CharError(f"{first}; with rshunt: {second}")


def run_once(path):
    """One batch run of ngspice on one thread; returns (log text, seconds); raises CharError on a
    non-zero exit, an error line, or an operating point that fell back to a transient one."""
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
    if re.search(r"KLU mode cannot create a new element", text):
        raise CharError(f"{name}: KLU could not hold an .ic node; see {log}")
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


# ---- deck: OTA copies (sndr_ota.sp), one deck a copy ----
CURVE_VT = (0.3, 0.5, 0.6, 0.7, 0.8, 0.9)        # the servo's targets on each side, V (and 0)


def curve_points(text):
    """'curve VT PLOT VO VS' lines as {VT: (VO, VS)}; 'curve VT none' (no operating point) as {VT: None}."""
    pts = {}
    for m in re.finditer(r"^curve\s+(\S+)\s+(\S+)(?:\s+(\S+)\s+(\S+))?\s*$", text, re.M):
        vt = round(float(m.group(1)), 3)
        if m.group(2) == "none":
            pts[vt] = None
            continue
        if m.group(3) is None:
            raise CharError(f"sndr_ota: curve point {vt:g} V printed no values")
        try:
            vo, vs = float(m.group(3)), float(m.group(4))
        except ValueError:
            raise CharError(f"sndr_ota: curve point {vt:g} V: '{m.group(3)} {m.group(4)}' are not numbers")
        if not (math.isfinite(vo) and math.isfinite(vs)):
            raise CharError(f"sndr_ota: curve point {vt:g} V: {vo} {vs}")
        pts[vt] = (vo, vs)
    return pts


def gain_curve(a0, beta_p2, pts, cell):
    """A(v) of one copy (architecture section 7): the secant (VO - VO(0)) / (VS - VS(0)) at each target,
    A(0) the incremental gain a0, from 0 out to v_max on each side: the last point that has an operating
    point and a gain above 1/beta_p2. Returns ({"v": [...], "gain_db": [...]}, notes)."""
    if pts.get(0.0) is None:
        raise CharError(f"sndr_ota {cell}: no operating point at zero offset")
    vo0, vs0 = pts[0.0]
    v, g, notes = [0.0], [20 * math.log10(a0)], []
    for sign in (1, -1):
        side_v, side_g = [], []
        for t in CURVE_VT:
            p = pts.get(round(sign * t, 3), "absent")
            if p == "absent":
                notes.append(f"{sign * t:+g} V not run (the side had ended)")
                break
            if p is None:
                notes.append(f"{sign * t:+g} V: no operating point")
                break
            dv, dvs = p[0] - vo0, p[1] - vs0
            a = dv / dvs if dvs != 0.0 else math.inf
            if not (dv * sign > 0 and 1.0 / beta_p2 < a < math.inf):
                notes.append(f"{sign * t:+g} V: gain {a:.4g}, not above 1/beta_p2 = {1 / beta_p2:.4g}")
                break
            side_v.append(dv)
            side_g.append(20 * math.log10(a))
        if not side_v:
            raise CharError(f"sndr_ota {cell}: no point on the {'+' if sign > 0 else '-'} side "
                            f"({'; '.join(notes)})")
        if sign > 0:
            v, g = v + side_v, g + side_g
        else:
            v, g = side_v[::-1] + v, side_g[::-1] + g
    return {"v": v, "gain_db": g}, notes


# ---- the OTA copy's width scale k, as the SPICE levels give it ----
def ota_scale(cell):
    """k of copy `cell` (a1, b1, a2, b2): the delay cell's instance in spice/resonatorN.spice passes it to
    its OTA (every copy at one current density); without it on the instance, the delay cell's default.
    The extracted resonator1 holds the same copies (LVS), so the SPICE levels are read in either case."""
    res, kind = cell[1], "delay_a" if cell[0] == "a" else "delay_b"
    with open(os.path.join(ROOT, "spice", f"resonator{res}.spice")) as f:
        text = f.read()
    inst = re.search(r"^X%s\b.*?(?=^[^+])" % cell.upper(), text + "\n.", re.M | re.S | re.I)
    with open(os.path.join(ROOT, "spice", f"{kind}.spice")) as f:
        head = re.search(r"^\.subckt %s\b.*?(?=^[^+])" % kind, f.read(), re.M | re.S | re.I)
    if not inst or not head:
        raise CharError(f"ota_scale: no instance X{cell.upper()} in resonator{res}.spice or no .subckt {kind}")
    for block in (inst.group(0), head.group(0)):
        m = re.search(r"\bk\s*=\s*([0-9.eE+-]+)", block)
        if m:
            return float(m.group(1))
    raise CharError(f"ota_scale: no k for {cell} on its instance or in {kind}'s defaults")


# ---- the whole characterisation ----
CELL_NAMES = ("a1", "b1", "a2", "b2")


def lanes():
    """How many decks run at once: two when the machine has a core to spare beyond its 1-minute load (a sndr
    run alone, or signoff's faults check, which in CI ran the faulted copy's sndr runs two at a time), else
    one. The load lags: in the CI run of 7734f14 the spec group's first eight sndr runs (tt, ss) took two
    lanes on a machine whose cores were all about to be busy, the next eight one. The decks are independent
    single-thread ngspice runs, each in its own files, so their figures do not depend on this; only the
    run's wall time does."""
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)
    return 2 if os.getloadavg()[0] + 1.5 < cores else 1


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
        base = name.replace(".sp", "") + (f"_{tag}" if tag else "")
        s["START_IC"] = os.path.join(workdir, base + ".ic")     # used by decks that start from an op
        path = write_deck(name, workdir, s)
        if tag:
            new = os.path.join(workdir, base + ".cir")
            os.replace(path, new)
            path = new
        with open(path) as f:
            starts = f".include {s['START_IC']}\n" in f.read()
        sec0 = start_from_op(path) if starts else 0.0
        text, sec = run_deck(path)
        sec += sec0
        seconds[os.path.basename(path)[:-4]] = sec
        log(f"characterise: {os.path.basename(path)} {sec:.1f} s")
        return text

    pool = ThreadPoolExecutor(lanes())
    try:
        return _characterise(deck, pool, seconds, measured, log)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)     # after a failure, decks not yet started are dropped


def _characterise(deck, pool, seconds, measured, log):
    """characterise's measures, its decks started on the pool in the order that keeps two lanes even: the
    capacitor deck and resonator 1's settling first, the OTA decks once the capacitors are read."""
    caps_run = pool.submit(deck, "sndr_caps.sp")
    settle_runs = {res: pool.submit(deck, "sndr_settle.sp", settle_subst(res), f"r{res}") for res in (1, 2)}
    comparator_run = pool.submit(deck, "sndr_comparator.sp")
    # capacitor ratios and feedback factors (P and N in antiphase: finding Y3)
    caps = lines(caps_run.result(), "cap")
    cap_keys = ([f"{c}_{k}" for c in ("a1", "a2") for k in ("cx", "cd", "cy", "c3", "c2", "sp1", "sp2")] +
                [f"{c}_{k}" for c in ("b1", "b2") for k in ("cin", "c3", "c2", "sp1", "sp2")])
    need(caps, cap_keys + ["vicm_v"], "sndr_caps")
    wrong = [k for k in cap_keys if not caps[k] > 0.0]
    if wrong:
        raise CharError("sndr_caps: negative or zero (a capacitor of the wrong polarity, or none): " +
                        ", ".join(f"{k} {caps[k]:.4g} pF" for k in wrong))
    measured.update({f"cap_{k}_pf": caps[k] for k in cap_keys})
    measured["vicm_v"] = caps["vicm_v"]
    # OTA copies, one deck each: A(0), the gain curve, supply, noise; each copy's network holds its cell's
    # capacitors as measured above (C2; the input side, every capacitor on the top plate) and switch
    # units in proportion to them (2 per pF, as the delay cells size them)
    ota, curves, ota_runs, betas = {}, {}, {}, {}
    for k, c in enumerate(CELL_NAMES):
        c2 = caps[f"{c}_c2"]
        cin = (caps[f"{c}_cx"] + caps[f"{c}_cd"] + caps[f"{c}_cy"] + caps[f"{c}_c3"] if c[0] == "a"
               else caps[f"{c}_cin"] + caps[f"{c}_c3"])
        betas[c] = beta_p2 = c2 / caps[f"{c}_sp2"]
        ota_runs[c] = pool.submit(deck, "sndr_ota.sp",
                                  {"CELL": c.upper(), "BIAS": f"biasl{k + 1}", "C2": f"{c2:.6g}p",
                                   "CIN": f"{cin:.6g}p", "U": max(1, round(2 * cin)), "K": ota_scale(c),
                                   "VICM": f"{caps['vicm_v']:.6g}", "VMORE": f"{1 / beta_p2:.6g}"}, c)
    # settling, resonator 1 (the netlist's: extracted where drawn) and resonator 2
    st = {}
    for res in (1, 2):
        r = settle_params(settle_runs[res].result())
        a, b = f"a{res}", f"b{res}"
        st[a] = {"e_p1": r["e_p1_a"], "e_p2": r["e_p2_a"]}
        st[b] = {"e_p1": r["e_p1_b"], "e_p2": r["e_p2_b"]}
        measured[f"step_{a}_v"] = r["step_a"]
        measured[f"step_{b}_v"] = r["step_b"]
        measured[f"vref_r{res}_v"] = r["vref"]
    for c in CELL_NAMES:
        text = ota_runs[c].result()
        o = lines(text, "ota")
        need(o, ("gain", "supply", "noise_p1", "noise_p2"), f"sndr_ota {c}")
        ota[c] = o
        curves[c], notes = gain_curve(o["gain"], betas[c], curve_points(text), c)
        for n in notes:
            log(f"characterise: {c} gain curve: {n}")
    # comparator trip point: the input at which D turns to 1 (finding Y5)
    text = comparator_run.result()
    c1, c2 = lines(text, "comparator1"), lines(text, "comparator2")
    need(c1, ("k", "vin"), "sndr_comparator run 1")
    need(c2, ("k", "v0"), "sndr_comparator run 2")
    if c2["k"] < 1:
        raise CharError("sndr_comparator: D turned at the fine ramp's first strobe: the trip point is not inside it")
    trip = c2["v0"] + 0.25e-3 * (0.4 + c2["k"]) - 0.125e-3

    cells = {}
    for c in CELL_NAMES:
        c2 = caps[f"{c}_c2"]
        if c[0] == "a":
            ratios = {"x": caps[f"{c}_cx"] / c2, "dac": caps[f"{c}_cd"] / c2,
                      "y": caps[f"{c}_cy"] / c2, "c3": caps[f"{c}_c3"] / c2}
        else:
            ratios = {"a": caps[f"{c}_cin"] / c2, "c3": caps[f"{c}_c3"] / c2}
        n1, n2 = ota[c]["noise_p1"], ota[c]["noise_p2"]
        measured[f"{c}_noise_p1_uv"] = n1 * 1e6
        measured[f"{c}_noise_p2_uv"] = n2 * 1e6
        measured[f"{c}_e_p1_measured"] = st[c]["e_p1"]
        measured[f"{c}_e_p2_measured"] = st[c]["e_p2"]
        cells[c] = {
            "gain_curve": curves[c],
            "beta_p1": c2 / caps[f"{c}_sp1"],
            "beta_p2": c2 / caps[f"{c}_sp2"],
            # an overshoot at the simulation's resolution (a few 1e-5) reads as a small negative
            # fraction; the model's range starts at zero, so it enters as zero (printed as measured)
            "e_p1": max(0.0, st[c]["e_p1"]),
            "e_p2": max(0.0, st[c]["e_p2"]),
            "noise_v": math.hypot(n1, n2),
            "supply_gain": ota[c]["supply"],
            "ratios": ratios,
        }
    vref = measured["vref_r1_v"]
    r1 = "resonator1 as the netlist holds it (extracted where drawn)"
    sources = {
        "ratios": f"sndr_caps.sp: AC currents into held plates, P and N in antiphase, clocks frozen; {r1}, "
                  "resonator2 schematic",
        "beta_p1, beta_p2": "sndr_caps.sp: C2 over all that the summing node sees differentially in p1 (top "
                            "plates open) and p2",
        "e_p1, e_p2": f"sndr_settle.sp: 0.5 V steps, 20 MHz against stretched phases in the same run; {r1}",
        "gain_curve": "sndr_ota.sp: each OTA copy in its p2 network (the cell's capacitors as sndr_caps.sp "
                      "read them), real bias block; A(0) at 100 Hz, A(v) the secant at offsets +-0.3 to "
                      "+-0.9 V (DC operating points) out to the last with a gain above 1/beta_p2",
        "supply_gain": "sndr_ota.sp: differential output per volt of VDDA at 5 MHz",
        "noise_v": "sndr_ota.sp: .noise of the p1 sampling network and the p2 feedback network, "
                   "integrated 10 kHz to 20 GHz, summed in power",
        "trip_v": "sndr_comparator.sp: two ramps, 4 mV then 0.25 mV a strobe; the input at which D turns to 1",
        "vref_v": "sndr_settle.sp: resonator 1's DAC drive at P1E falling, D low",
    }
    return {"cells": cells, "comparator": {"trip_v": trip}, "dac": {"vref_v": vref},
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
