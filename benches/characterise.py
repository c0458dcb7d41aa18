#!/usr/bin/env python3
"""characterise: this corner's and this sample's block parameters for the behavioural model.

characterise(header, netlist, workdir, vdd, vddd, seed) runs the short ngspice decks benches/sndr_*.sp
through the corner's models and mismatch ($SIGNOFF_HEADER) and the cells' netlists ($SIGNOFF_NETLIST:
resonator1 extracted where drawn), one after the other on one thread, and returns the parameter dict of
the model's interface (model.load_params reads it from params.json):

    sndr_caps.sp        capacitor ratios C_i/C2 and feedback factors beta_p1, beta_p2 of each cell
    sndr_settle.sp      p1 and p2 settling errors e_p1, e_p2 of each cell, and the DAC's reference,
                        from resonator1 (extracted) and resonator2 with real clocks, a few periods
    sndr_ota.sp         the OTA's own DC gain, its supply coupling at 5 MHz and its 6 dB swing in each
                        cell's transfer-phase network; thermal noise per sample of each cell (.noise)
    sndr_comparator.sp  the comparator's input offset from a slow ramp

Each deck prints what it measured on lines of its own ("cap ...", "settle ...", ...); a deck that
fails, a line that is missing, or a number that is not finite raises CharError. Nothing is cached:
each call simulates everything again. Seconds per deck are kept in the result's "seconds".
"""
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
    if abs(abs(step_a) - 0.5) > 0.025 or abs(abs(step_b) - 0.5) > 0.025:
        raise CharError(f"sndr_settle: steps {step_a:.4f} and {step_b:.4f} V, not +0.5 and -0.5 V")
    return {"e_p2_a": 1 - (r1["va_end"] - r1["va_old"]) / step_a,
            "e_p2_b": 1 - (r1["vb_end"] - r1["vb_old"]) / step_b,
            "e_p1_b": ((r1["va_p1"] - r1["qb"]) - (r2["va_p1"] - r2["qb"])) / step_a,
            "e_p1_a": ((r1["vb_p1"] - r1["qa"]) - (r2["vb_p1"] - r2["qa"])) / step_b,
            "step_a": step_a, "step_b": step_b, "vref": abs(r1["vref"])}
