# kagres

kagres is a hard macro for SKY130: a fourth-order switched-capacitor bandpass delta-sigma modulator for the
IF strip of a digital radio receiver. It samples at 20 MHz and digitises a 5 MHz IF into a one-bit stream
for the receiver's DSP, aiming at 60 dB SNDR in the 200 kHz band around 5 MHz (OSR 50). It powers down to
under 1 uA on its analog supply (VDDA; its digital supply VDDD still draws 10.6 uA at ff, 1.89 V, 85 C
with the clock stopped, in the CI run of a1ecede) and wakes in under 2 us. The loop is the second-order lowpass
prototype (Boser and Wooley, both coefficients 0.5) under z^-1 -> -z^-2: two resonators, each two
unity-gain SC delay cells in negative feedback, after Bazarjani and Snelgrove, "A 4th order SC bandpass
sigma-delta modulator designed on a digital CMOS process".

This cut completes the specification's parts: every block is transistors on the kit with the first resonator
drawn (layout/resonator1.tcl: DRC clean, LVS matched, simulated extracted in every bench that holds it);
the behavioural model (model/) takes each corner's block parameters from the sndr bench and judges the
SNDR over 65536 points; the wake-up sequencer has its own Icarus bench and reset test and goes through
the stock OpenROAD flow; the datasheet is generated from the CI run. What the circuit does not meet yet is
listed, with its reason, in signoff/pending.

```
 INP/N --Cu1--> [A1] --x--> [B1] --y1--+--Cu2--> [A2] --x--> [B2] --y2--> StrongARM + SR --> D = DOUT
          DAC1->  ^  (x = crossed)     |  DAC2->  ^                  |
                  +------- 2Cu1 -------+          +----- 2Cu2 -------+
 CLK -> clkgen -> P1, P1B, P1E, P2, P2B, P2E, STROBE, boosted P1T/P2T (top-plate switches)
 IREF -> bias (PD) -> NTAIL1..4 (one per OTA), NCAS, PCAS, VICM, VICMB     PD -> sequencer -> RES, VALID
 VREFP, VREFN, VCM from the user
```

## Results

Figures from the CI run of commit a1ecede (`bash .ci/run` on a clean clone with an empty HOME, under
/usr/bin/time: `signoff run` on signoff/kagres.toml and signoff/resonator1.toml at tt, ss, ss_hot and ff,
then the model's pytest; exit 0). resonator1 is its drawn layout (each OTA copy a compact block beside its
switch row), extracted (Magic, parasitics c, parallel fingers as one instance); the other blocks are
schematics with estimated wire loads, pins driven through 50 ohm and 1.5 pF. Verdicts: resonator1 SIGNOFF
PASS; kagres SIGNOFF OPEN (spec: 28 of 29 items pass, model_agreement fails and is listed in
signoff/pending; faults: 3 of 3 caught, the circuit fault among them). pytest 469 passed. Every row with
min/typ/max and its source is in the kagres datasheet, generated from this run.

| row (specification) | limit | tt | ss | ss_hot | ff | |
|---|---|---|---|---|---|---|
| sndr: the model, 65536 points, -6 dBFS, four mismatch samples (worst) | >= 60 dB | 62.17 | 63.37 | 62.27 | 62.04 | met |
| model_agreement: y1, transistors minus model replay | <= 5 % FS | 6.732 | 2.735 | 4.303 | 5.799 | missed at tt, ff |
| modulator_tone: tone error, whole macro, -6 dBFS, 256 periods | <= 1 dB | 0.25 | 0.13 | 0.19 | 0.29 | met |
| active_power (VDDA + VDDD) | <= 8 mW at tt | 7.03 | | | | met |
| powerdown_current (VDDA, clock stopped, sink on) | <= 1 uA at ff | | | | 0.016 | met |
| wake: PD release to VALID, CM within 20 mV | <= 2 us | 0.805 | 0.806 | 0.806 | 0.804 | met (stretch 1 us met) |
| settling: 0.1 % of 0.5 V, extracted core | <= 20 ns | 14.12 | 15.05 | 18.31 | 14.91 | met |
| ota_gain at vod -0.5, 0, +0.5 V (lowest) | >= 60 dB | 65.97 | 68.53 | 64.49 | 62.84 | met |
| ota_phase_margin (lowest) | >= 60 deg | 70.43 | 70.48 | 70.61 | 70.52 | met |
| ota_psrr at 5 MHz, 10 mismatch samples (lowest) | >= 40 dB | 55.29 | 59.35 | 56.33 | 49.78 | met |

Project rows (same run): settling_p1 at most 0.032 % (0.1), wake_cm 8.9, 8.1, 6.9, 13.2 mV (20),
cm_phase_margin at least 70.2 deg (45), ota_swing_gain at least 55.62 dB (54), res_release (each cell's
RESD after P2 falling and before P1E falling, the least) 8.94, 2.19, 1.96, 8.03 ns (at least 0). The
sequencer releases RES 0.60 us and raises VALID 0.80 us after PD (N_RES 9, N_RUN 4: the bias start-up and
the worst corner's common mode, each plus 25 %).

## Set-up and use

The project needs this machine kind's tools on PATH: ngspice 45 (with d_cosim and Icarus' ivlng),
xschem, Icarus Verilog 13, the SKY130 kit under $PDK_ROOT, and **signoff**, the project's sign-off
command. signoff judges every bench against the specification; its last line is the verdict, and only a
last line of `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every failing item is listed in
signoff/pending).

Each command sets itself up (the project's Python venv with the packages it imports, the xschem
netlists, the compiled sequencer):

    make typ        # the whole modulator, every block as transistors, at typical: 256 periods after VALID
                    # (CYCLES=1024 for the long record, bin 259; BIN= for another tone), progress on the
                    # way, then the bitstream, its tone and y1_rms_pct (the model replaying the run); 30 to
                    # 35 minutes at tt (32 in the CI run of a1ecede, beside other runs), the blocks'
                    # characterisation beside the transient
    make test       # what CI runs: signoff run on each configuration in signoff/, then signoff/pending

Also: `make sndr CORNER=ss` (the sndr bench at one corner, sample 0: each block characterised through
signoff, then the model's 65536-point spectrum summary and SNDR, with build/sndr_ss.png; `make sndr-sweep`
for SNDR against level, -80 dBFS to overload), `make wake` (the sequencer's Icarus bench against its
reference model and reset test, then its stock OpenROAD flow at slow and fast corners, both through
signoff; about 1.5 minutes), `make model-test` (the model's pytest), `make corners` (the modulator at tt,
ss, ss_hot and ff), `make mismatch` (block benches over fixed-seed mismatch samples; kagres mismatch figures),
`make crossings` (each block's shortest bench at the crossing corners; kagres crossing runs), `make
crossings-ota` (ota_loop and ota_swing at the crossings of passives against transistors, with the row
ota_gain_rc_cross), `make core`
(the first resonator drawn by layout/resonator1.tcl in batch Magic), `make extracted` (signoff's
extraction of it, with parallel fingers written as one instance by layout/merge_fingers.py: the netlist
every bench simulates for resonator1) and `make pex` (its DRC, LVS, extraction and extracted settling
through signoff/resonator1.toml), and `signoff sim signoff/kagres.toml BENCH --corner tt` for one bench at
one corner. The layout needs Magic, Netgen and KLayout on PATH; the flow needs OpenROAD and Yosys, and the
stock flow in $FLOW_HOME.

CI (`.ci/run`) installs what it uses, netlists and draws from source and runs `make test`, which runs
signoff/resonator1.toml beside signoff/kagres.toml, then the model's pytest. The CI run of commit a1ecede
(clean clone, empty HOME, /usr/bin/time, nothing else on the machine): exit 0 in 66.9 minutes wall on 8
cores, 27,709 s user and 210 s system (465 CPU-minutes); kagres's spec group 3165 s, its faults group 750
s, resonator1's spec group 1658 s beside them. That misses the 30 minutes and 180 CPU-minutes aimed at, and
on a machine of 2 cores it would take far longer than the 120 minutes a landing may take. The largest
costs are the four modulator runs (256 periods of the whole macro with the extracted core; 1770 to 1918 s
of wall each in that run), the sndr row's 16 runs and the circuit fault's 16 again, the wake runs and the
extracted settle runs, which both configurations hold (kagres design failures, CI time: where it goes).
The modulator, wake, settle and sndr settle decks solve with KLU, 20 to 34 % less CPU than Sparse 1.3 side
by side with the figures within the tolerances set before; against the CI run of 7734f14 (70.6 minutes,
504 CPU-minutes) the modulator runs took 1770 to 1918 s of wall against 2272 to 2560 and the wake runs 805
to 897 s against 1298 to 1365, while the sndr runs, which start first, took 291 to 498 s against 296 to
409 (kagres design failures, CI time: the landing's CI of 20ff1e8). Each bench's time-out leaves room for
a slower machine (sndr 30 minutes, wake and settle 60, modulator 120): the landing's CI of 20ff1e8 failed
on the sndr row, whose time-out was then 10 minutes (the part of its output on record does not say how
the run failed). The earlier runs: 2a3db5b 95.7 minutes and 559
CPU-minutes (with other simulations beside it), 7caf6a7 41.7 minutes and 249 CPU-minutes (its circuit
fault's copy then gave an error at ss, sample 1, and no catch). The modulator and wake decks run with
trap integration and xtrtol=7, adopted after whole-run comparisons (kagres design failures, simulation
settings). Longer records are `make typ CYCLES=1024` and `make corners`.

## Pins

The pins, operating conditions, DOUT's timing against CLK and the loads on the inputs and references are
in the kagres datasheet. Hold PD high until VDDA and VDDD are valid: the sequencer has no other
reset.

## Cells

| cell | file | ports |
|---|---|---|
| ota | xschem/ota.sch | VDDA VSS INP INN OUTP OUTN VCM P1 P2 NTAIL NCAS PCAS PD RES; parameter k (width scale of the signal path and its replicas, its tail current over 1.0 mA: A1 1.2, B1 1, A2 0.4, B2 0.4) |
| tgate | xschem/tgate.sch | A B EN ENB VDDD VSS; parameter units (width in 0.5 pF unit switches) |
| topsw | xschem/topsw.sch | A B G VSS; parameter units (width in 0.5 pF units of top plate) |
| comparator | xschem/comparator.sch | VDDA VDDD VSS INP INN STROBE D DB |
| dac | xschem/dac.sch | VDDD VSS D P1 VREFP VREFN OUTP OUTN |
| bias | xschem/bias.sch | VDDA VSS IREF PD NTAIL1 NTAIL2 NTAIL3 NTAIL4 NCAS PCAS VICM VICMB |
| clkgen | xschem/clkgen.sch | VDDD VSS CLK VICM P1 P1B P1E P2 P2B P2E P1T P2T STROBE |
| delay_a, delay_b | spice/delay_a.spice, spice/delay_b.spice | signals, DAC plates, clocks, RES, biases, supplies; probe ports SP SN TP TN and the sampled bottom plates (BXP BXN BYP BYN; BIP BIN); parameters wu, sw, k (the OTA's), and nu in delay_b |
| resonator1, resonator2 | spice/resonator1.spice, spice/resonator2.spice | two cells each; resonator1 also brings out A1SP A1SN A1TP A1TN A1BXP A1BXN A1BYP A1BYN B1SP B1SN B1TP B1TN B1BIP B1BIN, the nets benches probe or drive |
| kagres | spice/kagres.spice | VDDA VDDD VSS INP INN VREFP VREFN VCM IREF CLK PD DOUT VALID |
| sequencer | rtl/sequencer.sv | clk (clkgen's P1 in the macro), pd, res, res_n, valid (d_cosim with Icarus in the transistor runs); its bench tests/sequencer/, its flow flow/ |
| model | model/ | the loop of architecture section 7, one function a block (blocks.py, loop.py), SNDR (spectrum.py), replay of a transistor record (record.py); pytest in model/tests |

The OTA has a RES port beyond the plan's list: RES presets its CMFB capacitors on every wake-up (second
review, case C1). The bias block has VICMB beyond the plan's list: a buffered copy of VICM that carries the
boosters' gate charge, so that VICM itself only holds the top plates.

## Documents

docs/datasheet.md (pins, conditions, figures and their sources, plots; generated by docs/make_datasheet.py
from the CI run), docs/design-review.md (each review finding, the test that
shows it and its status), docs/failures.md (each design failure met, with cause and fix).
