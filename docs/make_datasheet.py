#!/usr/bin/env python3
"""Writes docs/datasheet.md from a whole `signoff run signoff/kagres.toml` (its spec/table.md, spec/values.csv
and the run folders' printed figures) and the drawn core's run: what the macro is, its pins and operating
conditions, each row of the specification and of the project with min/typ/max over the corners and the
netlist or model behind it, the figures a user needs that no row binds, and the plots. The datasheet is
generated: edit this script, not it.

    python3 docs/make_datasheet.py [SPEC_DIR] [COMMIT] [CORE_SPEC_DIR]
        (defaults build/signoff/kagres/spec, HEAD, build/signoff/resonator1/spec: the drawn core's run)
"""
import csv
import glob
import json
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss", "ss_hot", "ff"]
CORNER_TEXT = {"tt": "tt, 1.80 V, 27 C", "ss": "ss, 1.71 V, -40 C", "ss_hot": "ss, 1.71 V, 85 C",
               "ff": "ff, 1.89 V, 85 C"}
# The netlist behind each bench's figures: resonator1 is drawn and extracted wherever a bench holds it
EXTRACTED = "transistors, resonator1 extracted, other blocks schematic"
SCHEMATIC = "transistors, schematic with estimated wire loads"
SOURCES = {   # row -> (how the figure is made, netlist or model)
    "sndr": ("sndr bench: the model, 65536 points, with this corner's and sample's block parameters",
             "model; parameters from resonator1 extracted and the other blocks' schematics"),
    "sndr_stretch": ("as sndr", "model"),
    "model_agreement": ("modulator bench's record replayed by the model", "transistors against model"),
    "modulator_tone": ("modulator bench: whole macro, 256 periods after VALID, bin 65", EXTRACTED),
    "active_power": ("modulator bench: VDDA and VDDD over the 256 periods", EXTRACTED),
    "powerdown_current": ("powerdown bench: PD high, CLK stopped, IREF sink on", EXTRACTED),
    "wake": ("wake bench: two wake-ups from drifted capacitors, CM sampled each p2", EXTRACTED),
    "wake_stretch": ("as wake", EXTRACTED),
    "settling": ("settle bench: resonator 1, step against a 200 ns p2", "transistors, resonator1 extracted"),
    "ota_gain": ("ota_loop bench: OTA in each cell's network, DC servo", SCHEMATIC),
    "ota_phase_margin": ("ota_loop bench", SCHEMATIC),
    "cm_phase_margin": ("ota_loop bench: common-mode loop", SCHEMATIC),
    "ota_psrr": ("ota_psrr bench, fixed-seed mismatch", SCHEMATIC),
    "sequencer_bench": ("Icarus bench of rtl/sequencer.sv against its reference model", "logic (RTL)"),
    "sequencer_reset": ("Icarus reset test", "logic (RTL)"),
    "flow_violations": ("stock OpenROAD flow, sky130hd", "logic (routed)"),
    "flow_slack_slow": ("stock OpenROAD flow, slow Liberty, 5 % derate", "logic (routed)"),
    "flow_slack_fast": ("stock OpenROAD flow, fast Liberty, 5 % derate", "logic (routed)"),
    "settling_p1": ("settle bench: charge sampled at P1E falling against a 200 ns p1",
                    "transistors, resonator1 extracted"),
    "wake_cm": ("wake bench", EXTRACTED),
    "powerup_valid": ("wake bench: supplies ramped with PD high", EXTRACTED),
    "ota_swing_gain": ("ota_swing bench: gain at +-0.75 V offset", SCHEMATIC),
    "switch_ron": ("switches bench (tgate cell)", SCHEMATIC),
    "topswitch_ron": ("switches bench (topsw cell, gate from clkgen)", SCHEMATIC),
    "comparator_decision": ("comparator bench", SCHEMATIC),
    "clock_nonoverlap": ("clkgen bench", SCHEMATIC),
    "clock_p2_width": ("clkgen bench", SCHEMATIC),
    "bias_startup": ("bias bench", SCHEMATIC),
    "dac_settle": ("dac bench: D from the comparator", SCHEMATIC),
    "settle_step": ("settle bench: each cell's step against 0.5 V", "transistors, resonator1 extracted"),
    "res_release": ("modulator bench: each cell's RESD falling after P2 falling and before P1E falling, the least", EXTRACTED),
}

ABOUT = """kagres is a hard macro for SKY130: a fourth-order switched-capacitor bandpass delta-sigma modulator for
the IF strip of a digital radio receiver. It samples a 5 MHz IF at 20 MHz and gives a one-bit stream (DOUT)
whose 200 kHz band around 5 MHz (OSR 50) holds the signal at 60 dB SNDR, for the receiver's DSP to
decimate. It powers down to under 1 uA on its analog supply and wakes in under 2 us, raising VALID when
the bitstream is good. The loop is the second-order lowpass prototype (both coefficients 0.5) under
z^-1 -> -z^-2: two resonators, each two switched-capacitor delay cells, one OTA each; a StrongARM
comparator; a one-bit DAC from the reference pins; a bias block from a sunk reference current; a clock
generator with boosted top-plate phases; a wake-up sequencer in logic."""

DIAGRAM = """```
 INP/N --Cu1--> [A1] --x--> [B1] --y1--+--Cu2--> [A2] --x--> [B2] --y2--> StrongARM + SR --> DOUT
          DAC1->  ^  (x = crossed)     |  DAC2->  ^                  |
                  +------- 2Cu1 -------+          +----- 2Cu2 -------+
 CLK -> clkgen -> P1, P1E, P2, P2E, STROBE, boosted top-plate phases      VREFP, VREFN, VCM: the user's
 IREF -> bias (PD) -> one tail line per OTA, cascode biases, VICM     PD -> sequencer -> RES, VALID
```
Cu1 = 1.5 pF (first resonator, drawn), Cu2 = 0.5 pF, cap_mim_m3_1; the first resonator is the drawn core."""

PINS = [
    ("VDDA, VDDD", "supply", "1.71 to 1.89 V, analog and digital"),
    ("VSS", "ground", "one ground; both grounds tap the substrate"),
    ("INP, INN", "in", "IF input around VCM; full scale 0.5 V differential peak (-6 dBFS = 0.25 V peak)"),
    ("VREFP, VREFN", "in", "DAC reference: VCM + 0.25 V and VCM - 0.25 V"),
    ("VCM", "in", "0.95 V: bottom-plate reference, input common mode, the OTAs' output common mode"),
    ("IREF", "in", "10 uA sunk by the user (a sink with real compliance); cut off and clamped to VSS in power-down"),
    ("CLK", "in", "20 MHz, 50 %; high = sampling phase"),
    ("PD", "in", "high = power-down. Hold PD high until VDDA and VDDD are valid: the sequencer has no other reset"),
    ("DOUT", "out", "the bitstream, 1 when the second resonator's output is positive; changes after CLK rises "
                    "(timing below): sample it on CLK falling"),
    ("VALID", "out", "high once the sequencer has reset the resonators and counted its wake-up periods after PD falls"),
]

CONDITIONS = [
    ("VDDA, VDDD", "1.71", "1.80", "1.89", "V", "the corners: ss 1.71 V, tt 1.80 V, ff 1.89 V"),
    ("temperature", "-40", "27", "85", "C", "ss at -40 and 85 C, ff at 85 C"),
    ("CLK", "", "20", "", "MHz", "50 % duty, 0.5 ns edges in the benches"),
    ("VCM", "", "0.95", "", "V", ""),
    ("VREFP - VREFN", "", "0.5", "", "V", "full scale"),
    ("IREF (sunk)", "", "10", "", "uA", ""),
    ("pin drive (INP, INN, VREFP, VREFN, VCM, CLK)", "", "50 ohm, 1.5 pF", "", "", "as the benches drive them"),
    ("VDDA ripple in 4.9 to 5.1 MHz", "", "", "1", "mV peak", "the model's supply tone (sndr row)"),
]


def _table(rows, head):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(r) + " |" for r in rows]
    return out


def _abouts():
    names = {}
    for path in ("signoff/kagres.limits.toml", "signoff/kagres.toml"):
        with open(os.path.join(ROOT, path), "rb") as f:
            for s in tomllib.load(f).get("spec", []):
                names[s.get("about", s["name"])] = s["name"]
    return names


def _printed(path):
    """name = number lines of a run's log."""
    vals = {}
    if os.path.exists(path):
        with open(path, errors="replace") as f:
            for line in f:
                m = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
                if m:
                    try:
                        vals[m.group(1)] = float(m.group(2))
                    except ValueError:
                        pass
    return vals


def _fmt(v):
    return "" if v is None else "%.4g" % v


def main():
    spec = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/signoff/kagres/spec")
    commit = sys.argv[2] if len(sys.argv) > 2 else subprocess.run(
        ["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    core = sys.argv[3] if len(sys.argv) > 3 else os.path.join(ROOT, "build/signoff/resonator1/spec")
    names = _abouts()
    rows = []     # table.md: about, limit, worst, unit, where, least, greatest, status
    with open(os.path.join(spec, "table.md")) as f:
        for line in f:
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if len(cells) >= 8 and cells[0] != "Row" and not cells[0].startswith("---"):
                rows.append(cells)
    values = {}   # values.csv: row -> corner -> values over samples and swept points
    with open(os.path.join(spec, "values.csv")) as f:
        for rec in csv.DictReader(f):
            corner = re.split(r"[\s/,]", rec["where"].strip())[0]
            try:
                values.setdefault(rec["row"], {}).setdefault(corner, []).append(float(rec["value"]))
            except ValueError:
                pass

    run = "`signoff run signoff/kagres.toml` on commit %s" % commit
    out = ["# kagres datasheet", "",
           "Generated by docs/make_datasheet.py from %s (the CI run named in the README) and "
           "`signoff run signoff/resonator1.toml` on the same commit; do not edit it by hand. Plots are "
           "drawn by the scripts named under each from that run's folders." % run, "",
           "## What it is", "", ABOUT, "", DIAGRAM, "",
           "## Pins", ""]
    out += _table(PINS, ["pin", "direction", "what"])
    out += ["", "## Operating conditions", ""]
    out += _table(CONDITIONS, ["condition", "min", "typ", "max", "unit", "note"])
    out += ["", "## Figures", "",
            "Corners: " + "; ".join(CORNER_TEXT[c] for c in CORNERS) + ". Passives follow the process. "
            "min and max are over every corner, mismatch sample and swept point the row is judged at; typ is "
            "tt (the worst over its samples and swept points where it has several). The status is signoff's "
            "in that run (which words every row of a configuration of kind models 'on the schematic'; the "
            "last column says what each bench simulates); what is unmet or not built is in signoff/pending "
            "with its reason.", ""]
    table = []
    for cells in rows:
        about, limit, unit, status = cells[0], cells[1], cells[3], cells[7]
        name = names.get(about)
        per = values.get(name, {})
        allv = [v for c in per for v in per[c]]
        worst_low = limit.startswith("at least")
        tt = per.get("tt")
        typ = None if not tt else (min(tt) if worst_low else max(tt))
        how, netlist = SOURCES.get(name or "", ("", ""))
        table.append(["%s (%s)" % (about, name or "?"), limit, unit,
                      _fmt(min(allv) if allv else None), _fmt(typ), _fmt(max(allv) if allv else None),
                      status.replace(" on the schematic", ""), how, netlist])
    out += _table(table, ["row", "limit", "unit", "min", "typ", "max", "status", "bench", "netlist or model"])

    # figures no row binds: from the same run's folders
    extra = []
    for c in CORNERS:
        pd = _printed(os.path.join(spec, "powerdown", c, "run.log"))
        if "iddd_ua" in pd:
            extra.append(["power-down current, VDDD (clock stopped)", CORNER_TEXT[c], _fmt(pd["iddd_ua"]), "uA",
                          "powerdown bench; the specification binds VDDA only (%s uA there)" % _fmt(pd.get("idda_ua"))])
    for c in CORNERS:
        m = _printed(os.path.join(spec, "modulator", c, "command.log"))
        if "dout_after_clk_min_ns" in m:
            extra.append(["DOUT edges after CLK rising (min to max)", CORNER_TEXT[c], "%s to %s" % (
                _fmt(m["dout_after_clk_min_ns"]), _fmt(m["dout_after_clk_max_ns"])), "ns",
                "modulator bench, 20 fF load; DOUT is stable from then to the next CLK rising"])
        if "inp_rms_ua" in m:
            extra.append(["INP input current, rms (switched 1.5 pF to VICM each p1)", CORNER_TEXT[c],
                          _fmt(m["inp_rms_ua"]), "uA", "modulator bench, -6 dBFS tone, 50 ohm drive"])
        if "vrefp_avg_ua" in m:
            extra.append(["VREFP, VREFN mean current (out of the user's source)", CORNER_TEXT[c], "%s, %s" % (
                _fmt(m["vrefp_avg_ua"]), _fmt(m["vrefn_avg_ua"])), "uA", "modulator bench, -6 dBFS tone"])
        if "power_mw" in m and c != "tt":
            extra.append(["active power, VDDA and VDDD", CORNER_TEXT[c], _fmt(m["power_mw"]), "mW",
                          "modulator bench (the row binds tt)"])
    out += ["", "## Figures no row binds", "",
            "From the same run's folders (each bench's run.log or command.log)."
            + ("" if extra else " None were found in this run."), ""]
    if extra:
        out += _table(extra, ["figure", "corner", "value", "unit", "bench and note"])

    # the model's SNDR in each sndr run (signoff's table has no figure for a row where a run gave none)
    runs = sorted(glob.glob(os.path.join(spec, "sndr", "*", "command.log")))
    if runs:
        grid, thermal = {}, {}
        for log in runs:
            where = os.path.basename(os.path.dirname(log))
            corner, _, sample = where.partition("_sample_")
            printed = _printed(log)
            v = printed.get("sndr_db")
            grid.setdefault(corner, {})[sample or "0"] = "no value" if v is None else "%.2f" % v
            v = printed.get("thermal_snr_db")
            thermal.setdefault(corner, {})[sample or "0"] = "no value" if v is None else "%.2f" % v
        samples = sorted({k for c in grid for k in grid[c]})
        out += ["", "## SNDR of the model in each run", "",
                "sndr_db printed by the sndr bench in each corner's mismatch samples of the same run (row sndr: "
                "at least 60 dB; 'no value': the run printed none, its command.log says why).", ""]
        out += _table([[c] + [grid[c].get(k, "") for k in samples] for c in CORNERS if c in grid],
                      ["corner"] + ["sample %s" % k for k in samples])
        out += ["", "thermal_snr_db printed by the same runs: the in-band SNR of the cells' thermal noise alone "
                "at -6 dBFS (architecture section 5 budgets at least 68 dB at 85 C).", ""]
        out += _table([[c] + [thermal[c].get(k, "") for k in samples] for c in CORNERS if c in thermal],
                      ["corner"] + ["sample %s" % k for k in samples])

    # the model's parameters at the worst sndr run
    worst, worst_v = None, None
    for log in glob.glob(os.path.join(spec, "sndr", "*", "command.log")):
        v = _printed(log)
        if "sndr_db" in v and (worst_v is None or v["sndr_db"] < worst_v["sndr_db"]):
            worst, worst_v = log, v
    if worst:
        where = os.path.basename(os.path.dirname(worst))
        out += ["", "## The model's parameters at the worst SNDR run (%s)" % where, "",
                "Printed by the sndr bench for that corner and mismatch sample (%s):" % os.path.relpath(
                    worst, os.path.dirname(spec)), ""]
        cells = ("a1", "b1", "a2", "b2")
        names = sorted({k[3:] for k in worst_v if k[:3] in ("a1_", "b1_", "a2_", "b2_")})
        out += _table([[n] + [("%.4g" % worst_v[c + "_" + n]) if c + "_" + n in worst_v else ""
                              for c in cells] for n in names], ["parameter", "A1", "B1", "A2", "B2"])
        rest = [k for k in sorted(worst_v) if k[:3] not in ("a1_", "b1_", "a2_", "b2_")]
        out += [""] + _table([[k, "%.6g" % worst_v[k]] for k in rest], ["figure", "value"])

    plots = [
        ("sndr_spectrum.png", "The model's output spectrum with the worst run's parameters (`python3 -m model "
                              "--params .../params.json --png`, as `make sndr` runs it)."),
        ("sndr_sweep.png", "SNDR against input level, -80 dBFS to overload, the model with the worst run's "
                           "parameters (`--sweep`, as `make sndr-sweep` runs it)."),
        ("sndr_sweep_tt.png", "The same sweep with tt's worst sample: the dynamic range at typical."),
        ("spectrum_tt.png", "The transistor bitstream at tt, 256 periods after VALID, bin 65 (docs/plot_spectrum.py)."),
        ("wake.png", "Wake-up at tt from capacitors drifted to the rails: PD, VALID and each OTA's output "
                     "common-mode error (docs/plot_wake.py)."),
        ("ota_loop.png", "Each OTA copy's loop gain and phase in its cell's network, p1 and p2, at tt, "
                         "vod 0 (docs/plot_ota_loop.py)."),
        ("resonator1.png", "The drawn first resonator (layout/resonator1.tcl; `make docs/resonator1.png`)."),
    ]
    have = [(p, t) for p, t in plots if os.path.exists(os.path.join(ROOT, "docs", p))]
    if have:
        out += ["", "## Plots", "", "Each plot's title names the run that made it.", ""]
        for p, t in have:
            out += ["![%s](%s)" % (t, p), "", t, ""]

    if os.path.exists(os.path.join(core, "table.md")):
        with open(os.path.join(core, "table.md")) as f:
            ctable = [line.rstrip("\n") for line in f if line.startswith("|")]
        report = os.path.join(os.path.dirname(core), "report.json")
        checks = {}
        if os.path.exists(report):
            with open(report) as f:
                rep = json.load(f)
            checks = {k: v.get("status", "?") for k, v in rep.get("checks", {}).items()}
            verdict = rep.get("verdict", "?")
        else:
            verdict = "no report found"
        out += ["", "## Drawn core", "",
                "`signoff run signoff/resonator1.toml` on commit %s (the first resonator's layout, "
                "layout/resonator1.tcl): verdict %s; DRC %s, LVS %s, extraction %s, planted layout fault %s. "
                "Its settling row on the extracted core:" % (
                    commit, verdict, checks.get("drc", "not run"), checks.get("lvs", "not run"),
                    checks.get("pex", "not run"), checks.get("faults", "not run")), ""] + ctable
    with open(os.path.join(ROOT, "docs/datasheet.md"), "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
