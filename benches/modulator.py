#!/usr/bin/env python3
"""modulator: command bench, the whole macro on transistors digitising a -6 dBFS tone (rows
modulator_tone, active_power, model_agreement, res_release); record.csv and summary.txt in its run folder."""
import atexit
import os
import re
import subprocess
import sys
import time

import numpy as np

FS = 20e6
T = 1.0 / FS
VCM = 0.95
VREFP = 1.20
VREFN = 0.70
FULL_SCALE = VREFP - VREFN          # 0.5 V differential
AMP = 0.25                          # differential peak: -6.02 dBFS
T_PD = 100e-9                       # PD released here


def _seq_param(name):
    """A count parameter of the sequencer, read from its RTL (rtl/sequencer.sv)."""
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "rtl", "sequencer.sv")) as f:
        m = re.search(r"parameter\s+int\s+%s\s*=\s*(\d+)" % name, f.read())
    if not m:
        sys.exit(f"modulator: no parameter {name} in rtl/sequencer.sv")
    return int(m.group(1))


SEQ_CYCLES = 2 + _seq_param("N_RES") + _seq_param("N_RUN")   # synchroniser, N_RES, N_RUN
RSRC = 50.0                         # pin drivers: a reference buffer's or the IF driver's output, ohm
CPIN = 1.5e-12                      # pad, ESD and bond capacitance on each driven pin
TCLK = 0.5e-9                       # CLK source edges
# A1's Cx plates, through resonator1's probe ports as the top cell names them (design review X1)
PROBES = ("x1.a1bxp", "x1.a1tp", "x1.a1bxn", "x1.a1tn")
# each cell's delayed reset RESD, on which its clearing switches and its OTA's preset open (design
# review Y4): A2 and B2 through the SPICE levels; A1 and B1 inside resonator1, resolved from the netlist
RESD_CELLS = ("a1", "b1", "a2", "b2")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from characterise import subckts  # noqa: E402  (the netlist's subcircuits, through its .include lines)


def env(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        sys.exit(f"modulator: {name} is not set")
    return value


def resd_nodes(netlist):
    """Each cell's RESD as ngspice names it in this deck: through the SPICE levels x1.xr1.xa1.resd, but
    where the netlist holds resonator1 flat (drawn, extracted) the net of that cell (xa1_resd, or a1_resd
    as the layout labels it), found in the subcircuit's text (design review X1)."""
    nodes = {"a2": "x1.xr2.xa2.resd", "b2": "x1.xr2.xb2.resd"}
    body = subckt_text(netlist, "resonator1")
    for cell in ("a1", "b1"):
        flat = [n for n in ("x%s_resd" % cell, "%s_resd" % cell)
                if body is not None and re.search(r"(?<![\w.])%s(?![\w.])" % n, body, re.I)]
        if flat:
            nodes[cell] = "x1.xr1.%s" % flat[0]
        elif body is None or re.search(r"^x%s\s" % cell, body, re.I | re.M):
            nodes[cell] = "x1.xr1.x%s.resd" % cell          # the cell instantiated through delay_a, delay_b
        else:
            sys.exit(f"modulator: {cell.upper()}'s RESD is not a net of resonator1 in {netlist}")
    return [nodes[c] for c in RESD_CELLS]


def subckt_text(path, name):
    """The text of one subcircuit of a netlist, through its .include lines; None if not defined."""
    with open(path) as f:
        lines = f.readlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            end = next((j for j in range(i, len(lines)) if lines[j].lower().startswith(".ends")), len(lines))
            return "".join(lines[i:end])
        if len(words) > 1 and words[0].lower() == ".include":
            found = subckt_text(os.path.join(os.path.dirname(path), words[1].strip('"')), name)
            if found is not None:
                return found
    return None


def deck(header, netlist, vdd, vddd, cycles, tone_bin, stop, out, resd):
    f0 = tone_bin / cycles * FS
    # a level that signoff's netlist already holds (a drawn cell, extracted) is not included again
    given = subckts(netlist)
    levels = "\n".join(f".include {ROOT}/spice/{name}.spice"
                       for name in ("delay_a", "delay_b", "resonator1", "resonator2", "kagres")
                       if name not in given)
    marks = [stop * k / 10 for k in range(1, 10)]
    probes = " ".join("v(%s)" % n for n in PROBES)
    resds = " ".join("v(%s)" % n for n in resd)
    stops = "\n".join("stop when time = %.6e" % t for t in marks)
    resumes = "\n".join('echo "modulator: %3d %% of %.1f us simulated"\nresume' % (10 * k, stop * 1e6)
                         for k in range(1, 10))
    return f"""* kagres modulator bench: whole macro, -6 dBFS tone on bin {tone_bin} of {cycles}
.include {header}
.include {netlist}
{levels}
.model seq_cosim d_cosim simulation="ivlng" sim_args=["{ROOT}/build/sequencer.vvp"]

X1 vdda vddd 0 inp inn vrefp vrefn vcm iref clk pd dout valid kagres
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
* pins: a driver of {RSRC:g} ohm and {CPIN*1e12:g} pF of pad, ESD and bond capacitance on each (design review W3)
VCMS vcms 0 {VCM}
RCM vcms vcm {RSRC}
CPCM vcm 0 {CPIN}
VRP vrps 0 {VREFP}
RRP vrps vrefp {RSRC}
CPRP vrefp 0 {CPIN}
VRN vrns 0 {VREFN}
RRN vrns vrefn {RSRC}
CPRN vrefn 0 {CPIN}
* IREF: a bench mirror sinks 10 uA from the pin (real compliance: no current once the pin is at VSS)
IB vbr nbr 10u
VBR vbr 0 {vdd}
MB1 nbr nbr 0 0 nbench W=10u L=2u
MB2 iref nbr 0 0 nbench W=10u L=2u
.model nbench nmos level=1 vto=0.5 kp=100u
VCLK clks 0 pulse(0 {vddd} 0 {TCLK} {TCLK} {T/2 - TCLK} {T})
RCLK clks clk {RSRC}
CPCLK clk 0 {CPIN}
VPD pd 0 pwl(0 {vddd} {T_PD} {vddd} {T_PD + 0.2e-9} 0)
VIP inps 0 sin({VCM} {AMP/2} {f0})
RIP inps inp {RSRC}
CPIP inp 0 {CPIN}
VIN inns 0 sin({VCM} {-AMP/2} {f0})
RIN inns inn {RSRC}
CPIN inn 0 {CPIN}
* DSP input load on DOUT and VALID
CDOUT dout 0 20f
CVALID valid 0 20f

.save v(dout) v(valid) v(x1.p1e) v(x1.res) i(vdda) i(vddd) {probes}
+ v(x1.y1p) v(x1.y1n) v(x1.p2) i(vip) i(vrp) i(vrn) {resds}

.control
set num_threads=1
* trap with xtrtol=7: compared with gear on whole runs (kagres design failures, simulation settings)
option method=trap xtrtol=7
* KLU in place of Sparse 1.3: the first 2.5 us at tt in 343 against 440 CPU-s side by side; tone and power
* as before, y1 within 0.015 mV until the bitstreams parted, 10 periods after the release (kagres design
* failures, CI time: the landing's CI of 20ff1e8)
option klu
* progress: the transient halts at each tenth of the run, says so and resumes
{stops}
tran 0.1n {stop} 0 0.5n
{resumes}
wrdata {out} v(dout) v(valid) v(x1.p1e) v(x1.res) i(vdda) i(vddd) {probes} v(x1.y1p) v(x1.y1n) v(x1.p2)
+ i(vip) i(vrp) i(vrn) {resds}
quit
.endc
.end
"""


def run_ngspice(path, stop, probes):
    """Run ngspice with its output in files (unbuffered, so that the deck's progress lines reach the file
    as the transient halts at each tenth) and relay that progress on standard error."""
    log_out, log_err = path + ".log", path + ".err"
    with open(log_out, "w") as fo, open(log_err, "w") as fe:
        proc = subprocess.Popen(["stdbuf", "-o0", "ngspice", path], stdin=subprocess.DEVNULL, stdout=fo, stderr=fe,
                                cwd=os.path.dirname(path))
        last = 0
        while proc.poll() is None:
            time.sleep(2)
            with open(log_out, errors="replace") as f:
                f.seek(max(0, os.path.getsize(log_out) - 400))
                tail = f.read()
            found = re.findall(r"modulator: +([0-9]+) % of", tail)
            if found and int(found[-1]) > last:
                last = int(found[-1])
                print(f"modulator: {last:3d} % of {stop * 1e6:.1f} us simulated", file=sys.stderr, flush=True)
    with open(log_out, errors="replace") as f:
        text = f.read()
    if proc.returncode != 0 or re.search(r"^\s*Error", text, re.M):
        sys.exit(f"modulator: ngspice failed (exit {proc.returncode}); see {log_out}")
    with open(log_err, errors="replace") as f:
        err = f.read()
    missing = [n for n in probes if re.search(r"\b%s\b.*(not found|no such)|(not found|no such).*\b%s\b"
                                               % (re.escape(n), re.escape(n)), text + err, re.I)]
    if missing:
        sys.exit(f"modulator: probe(s) {', '.join(missing)} missing from the circuit; see {log_out}")


def crossings(t, v, level, rising):
    above = v > level
    idx = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    # linear interpolation of each crossing
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def tone_dbfs(bits_pm1, tone_bin):
    n = len(bits_pm1)
    w = np.hanning(n)
    spec = np.fft.rfft(bits_pm1 * w)
    amp = 2 * np.abs(spec[tone_bin]) / np.sum(w)       # +-1 stream: full scale 1
    return 20 * np.log10(amp), spec, w


def inband_sndr(spec, w, tone_bin, n):
    """SNDR over 4.9 to 5.1 MHz, tone = bins tone_bin-1..+1 (Hann main lobe)."""
    p = np.abs(spec) ** 2
    f = np.arange(len(p)) * FS / n
    band = (f >= 4.9e6) & (f <= 5.1e6)
    sig = np.zeros_like(band)
    sig[tone_bin - 1:tone_bin + 2] = True
    noise = p[band & ~sig].sum()
    return 10 * np.log10(p[sig].sum() / noise) if noise > 0 else float("nan")


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    work = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    vddd = float(env("SIGNOFF_VDDD", str(vdd)))
    # CYCLES periods after VALID (256 in CI), tone on bin BIN (65; 259 for 1024), coherent
    cycles = int(env("CYCLES", "256"))
    tone_bin = int(env("BIN", "65" if cycles == 256 else "259" if cycles == 1024 else "0"))
    if tone_bin <= 0 or tone_bin >= cycles // 2:
        sys.exit(f"modulator: give BIN for CYCLES={cycles}")
    os.makedirs(work, exist_ok=True)
    # the model's parameters for model_agreement, characterised beside the long transient
    char_dir = os.path.join(work, "char")
    os.makedirs(char_dir, exist_ok=True)
    char_json = os.path.join(char_dir, "params.json")
    char_log = open(os.path.join(char_dir, "characterise.log"), "w")
    char = subprocess.Popen([sys.executable, os.path.join(ROOT, "benches", "characterise.py"), char_json],
                            stdin=subprocess.DEVNULL, stdout=char_log, stderr=subprocess.STDOUT, cwd=ROOT)
    atexit.register(lambda: char.poll() is None and char.kill())     # the bench ended early
    stop = T_PD + (SEQ_CYCLES + 2 + cycles + 1) * T
    out = os.path.join(work, "modulator.dat")
    path = os.path.join(work, "modulator.cir")
    resd = resd_nodes(netlist)
    with open(path, "w") as f:
        f.write(deck(header, netlist, vdd, vddd, cycles, tone_bin, stop, out, resd))
    run_ngspice(path, stop, PROBES + tuple(resd))

    d = np.loadtxt(out)
    t = d[:, 0]
    dout, valid, p1e, res = d[:, 1], d[:, 3], d[:, 5], d[:, 7]
    idda, iddd = -d[:, 9], -d[:, 11]
    bxp, tp, bxn, tn, y1p, y1n, p2 = (d[:, k] for k in (13, 15, 17, 19, 21, 23, 25))
    i_inp, i_vrefp, i_vrefn = -d[:, 27], -d[:, 29], -d[:, 31]
    resd_v = [d[:, 33 + 2 * k] for k in range(len(resd))]
    half = vddd / 2
    # a probe on a node that is not in the circuit floats still: fail rather than record it
    for name, v in zip(PROBES, (bxp, tp, bxn, tn)):
        if np.ptp(v[t > T_PD + SEQ_CYCLES * T]) < 1e-3:
            sys.exit(f"modulator: probe {name} does not move: not a node of the circuit")
    for name, v in zip(resd, resd_v):
        if np.ptp(v[t > T_PD]) < vddd / 2:
            sys.exit(f"modulator: RESD probe {name} does not swing: not the cell's release net")

    t_valid = crossings(t, valid, half, True)
    if len(t_valid) == 0:
        sys.exit("modulator: VALID never rose")
    t_valid = t_valid[0]
    # periods start at CLK rising (k T); keep the first whole period after VALID
    k0 = int(np.ceil(t_valid / T - 1e-6))
    if (k0 + cycles) * T > t[-1] + 1e-12:
        sys.exit("modulator: the run is shorter than the record")
    ts = (k0 + np.arange(cycles)) * T + 0.4 * T        # middle of p1: D settled, held by the SR latch
    bits = np.interp(ts, t, dout) > half
    pm1 = np.where(bits, 1.0, -1.0)

    level, spec, w = tone_dbfs(pm1, tone_bin)
    want = 20 * np.log10(AMP / FULL_SCALE)
    tone_err = abs(level - want)
    sndr = inband_sndr(spec, w, tone_bin, cycles)

    # power over whole periods after VALID
    ta, tb = k0 * T, (k0 + cycles) * T
    sel = (t >= ta) & (t <= tb)
    p_w = (np.trapezoid(idda[sel], t[sel]) * vdd + np.trapezoid(iddd[sel], t[sel]) * vddd) / (tb - ta)

    # loads a user's drivers see, over the same periods: INP's rms current and each reference's mean
    i_inp_rms = np.sqrt(np.trapezoid(i_inp[sel] ** 2, t[sel]) / (tb - ta))
    i_vrefp_avg = np.trapezoid(i_vrefp[sel], t[sel]) / (tb - ta)
    i_vrefn_avg = np.trapezoid(i_vrefn[sel], t[sel]) / (tb - ta)
    # DOUT against CLK: each DOUT edge after VALID, from the CLK source's rising edge before it (k T,
    # 50 % at TCLK/2); the window a user's register must avoid
    edges = np.concatenate([crossings(t, dout, half, True), crossings(t, dout, half, False)])
    edges = edges[(edges > ta) & (edges < tb)]
    if len(edges) == 0:
        sys.exit("modulator: DOUT never changed after VALID")
    lag = edges - (np.floor(edges / T) * T + TCLK / 2)

    # record from RES release: x as sampled on A1's Cx at P1E falling, D, y1 held in p1
    t_rel = crossings(t, res, half, False)
    t_p1e = crossings(t, p1e, half, False)
    if len(t_rel) == 0 or len(t_p1e) == 0:
        sys.exit("modulator: RES or P1E never fell")
    # RES release against the nearest P2 falling edge: positive when RES falls after P2 (inside p1)
    t_p2f = crossings(t, p2, half, False)
    if len(t_p2f) == 0:
        sys.exit("modulator: P2 never fell")
    gaps = [tr - t_p2f[np.argmin(np.abs(t_p2f - tr))] for tr in t_rel]
    res_gap = min(gaps)
    # where the release happens (design review Y4): each cell's RESD falls 6 to 13 ns after RES, and its
    # clearing switches must open inside the p1 in which RES fell, after P2 falling and before P1E falling
    # (p1e ends the sampling). Each RES release is paired with each cell's next RESD fall; the p1 is the
    # one ending at the first P1E fall after RES falls, and begins at the last P2 fall before that.
    resd_after, resd_before = {}, {}
    for cell, name, v in zip(RESD_CELLS, resd, resd_v):
        falls = crossings(t, v, half, False)
        after, before = [], []
        for tr in t_rel:
            nxt = falls[falls > tr - 0.5 * T]
            ends = t_p1e[t_p1e > tr]
            if len(nxt) == 0 or len(ends) == 0:
                sys.exit(f"modulator: {name} (cell {cell.upper()}) never fell after RES released")
            starts = t_p2f[t_p2f < ends[0]]
            if len(starts) == 0:
                sys.exit("modulator: no P2 falling before the p1 of RES release")
            after.append(nxt[0] - starts[-1])
            before.append(ends[0] - nxt[0])
        resd_after[cell], resd_before[cell] = min(after), min(before)
    resd_gap = min(min(resd_after.values()), min(resd_before.values()))
    samp = t_p1e[t_p1e > t_rel[0]]
    x_s = np.interp(samp, t, bxp - tp) - np.interp(samp, t, bxn - tn)
    y1_s = np.interp(samp, t, y1p - y1n)
    d_s = np.interp(samp - 0.1 * T, t, dout) > half     # D that the DAC sampled in that p1
    with open(os.path.join(work, "record.csv"), "w") as f:
        f.write("# kagres modulator record from RES release (generated by benches/modulator.py)\n")
        f.write("# t_s,x_v,d,y1_v\n")
        for row in zip(samp, x_s, d_s.astype(int), y1_s):
            f.write("%.6e,%.6e,%d,%.6e\n" % row)
    # the bitstream and a spectrum summary for `make typ` and `make corners` (benches/run_modulator.sh)
    s = "".join("1" if b else "0" for b in bits)
    p = 20 * np.log10(np.abs(spec) / (np.sum(w) / 2) + 1e-12)
    top = np.argsort(p)[::-1][:5]
    with open(os.path.join(work, "summary.txt"), "w") as f:
        f.write("bitstream after VALID (%d bits, D = 1 when y2 > 0):\n" % cycles)
        for i in range(0, len(s), 64):
            f.write("  " + s[i:i + 64] + "\n")
        f.write("spectrum (Hann, dBFS): tone bin %d (%.3f MHz) %.2f; largest bins: %s\n" % (
            tone_bin, tone_bin * FS / cycles / 1e6, p[tone_bin],
            ", ".join("%d: %.1f" % (k, p[k]) for k in sorted(top))))
    # tone_err_db: |tone level - input level|; sndr_db: the 256-point record's own (not the sndr row);
    # res_after_p2_ns: RES falling less the nearest P2 falling (W4, X3), kept beside
    # resd_gap_ns, the row's figure: the least over the cells of RESD falling less P2 falling and of P1E
    # falling less RESD falling (Y4), each cell's two gaps also printed; dout_*: DOUT edges after CLK
    # rising at the source; inp_rms_ua, vref*_avg_ua: the pin loads (positive out of the user's source)
    print("tone_err_db = %.4f" % tone_err)
    print("tone_dbfs = %.4f" % level)
    if np.isfinite(sndr):
        print("sndr_db = %.2f" % sndr)
    print("power_mw = %.4f" % (p_w * 1e3))
    print("valid_us = %.4f" % ((t_valid - T_PD) * 1e6))
    print("res_after_p2_ns = %.4f" % (res_gap * 1e9))
    for cell in RESD_CELLS:
        print("resd_%s_after_p2_ns = %.4f" % (cell, resd_after[cell] * 1e9))
        print("resd_%s_before_p1e_ns = %.4f" % (cell, resd_before[cell] * 1e9))
    print("resd_gap_ns = %.4f" % (resd_gap * 1e9))
    print("dout_after_clk_min_ns = %.4f" % (lag.min() * 1e9))
    print("dout_after_clk_max_ns = %.4f" % (lag.max() * 1e9))
    print("inp_rms_ua = %.3f" % (i_inp_rms * 1e6))
    print("vrefp_avg_ua = %.3f" % (i_vrefp_avg * 1e6))
    print("vrefn_avg_ua = %.3f" % (i_vrefn_avg * 1e6))

    # model_agreement: the record replayed through the model with this corner's parameters
    rc = char.wait()
    char_log.close()
    if rc != 0:
        with open(char_log.name) as f:
            sys.exit("modulator: the characterisation failed (exit %d): %s" % (rc, f.read()[-600:]))
    sys.path.insert(0, ROOT)
    import model
    try:
        params = model.load_params(char_json)
        rec = model.load_record(os.path.join(work, "record.csv"))
        y1_rms = model.agreement(rec, params)
        # the same record replayed by the first cut's model: A(0) everywhere, clipped where A(v) has
        # fallen 6 dB (finding R9); printed beside the row's figure, not judged (finding Y1)
        y1_rms_clip = model.agreement(rec, model.clip_params(params))
    except (model.ParamsError, model.RecordError, OSError, ValueError) as e:
        sys.exit("modulator: model_agreement: %s" % e)
    print("y1_rms_pct = %.3f" % y1_rms)
    print("y1_rms_clip_pct = %.3f" % y1_rms_clip)


if __name__ == "__main__":
    main()
