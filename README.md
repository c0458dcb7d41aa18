# kagres

kagres is a hard macro for SKY130: a fourth-order switched-capacitor bandpass delta-sigma modulator for the
IF strip of a digital radio receiver. It samples at 20 MHz and digitises a 5 MHz IF into a one-bit stream
for the receiver's DSP, aiming at 60 dB SNDR in the 200 kHz band around 5 MHz (OSR 50). It powers down to
under 1 uA and wakes in under 2 us. The loop is the second-order lowpass prototype (Boser and Wooley, both
coefficients 0.5) under z^-1 -> -z^-2: two resonators, each two unity-gain SC delay cells in negative
feedback, after Bazarjani and Snelgrove, "A 4th order SC bandpass sigma-delta modulator designed on a
digital CMOS process".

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

Figures from the CI run of commit a0b88c4 (`bash .ci/run` on a clean clone with an empty HOME: `signoff run`
on signoff/kagres.toml and signoff/resonator1.toml at tt, ss, ss_hot and ff, then the model's pytest).
resonator1 is its drawn layout, extracted (Magic, parasitics c, parallel fingers as one instance); the other
blocks are schematics with estimated wire loads, pins driven through 50 ohm and 1.5 pF. Verdicts: SIGNOFF
OPEN for the macro (every failing item is listed in signoff/pending), SIGNOFF PASS for the drawn core,
pytest 502 passed, exit 0. The CI run of commit da091b3 (two benches share one helper function since;
the circuits are the same) gave the same figures and verdicts, exit 0. The datasheet (docs/datasheet.md) lists every row with min/typ/max and its
source; signoff/pending holds each miss with its reason and attempts.

| row (specification) | limit | tt | ss | ss_hot | ff | |
|---|---|---|---|---|---|---|
| sndr: the model, 65536 points, -6 dBFS, four mismatch samples (worst) | >= 60 dB | 56.11 (one run timed out) | 56.04 | 37.20 | 54.38 | missed |
| model_agreement: y1, transistors minus model replay | <= 5 % FS | 3.24 | 7.95 | 8.78 | 4.78 | missed at ss, ss_hot |
| modulator_tone: tone error, whole macro, -6 dBFS on bin 65 of 256 | <= 1 dB | 0.11 | 0.00 | 0.09 | 0.11 | met |
| active_power (VDDA + VDDD) | <= 8 mW at tt | 5.65 | | | | met |
| powerdown_current (VDDA, clock stopped, sink on) | <= 1 uA at ff | | | | 0.015 | met |
| wake: PD release to VALID, CM within 20 mV | <= 2 us | 1.25 | 1.26 | 1.26 | not settled (2.5) | missed at ff |
| settling: 0.1 % of 0.5 V, from p2 start, extracted core (both configurations) | <= 20 ns | 15.45 | 16.31 | 19.86 | 15.29 | met |
| ota_gain at vod -0.5, 0, +0.5 V (lowest) | >= 60 dB | 66.1 | 67.7 | 60.9 | 64.2 | met |
| ota_phase_margin (lowest cell and phase) | >= 60 deg | 64.6 | 64.2 | 64.7 | 64.5 | met |
| ota_psrr at 5 MHz, 10 mismatch samples (lowest) | >= 40 dB | 60.7 | 60.1 | 60.3 | 60.0 | met |
| sequencer_bench, sequencer_reset (Icarus, 136,386 checks) | 0 | 0, 0 | | | | met |
| flow_violations; slack slow, fast (5 % derate) | 0; >= 0 ns | 0; 0.78, 0.10 | | | | met |

The sndr row: the model clips each delay cell at its OTA's 6 dB swing (architecture section 7, finding R9),
0.56 to 0.65 V at tt, ss and ff and 0.36 to 0.50 V at ss_hot, under the cells' peaks of about 0.64 V; the
best runs read 62.1 dB (tt), 61.4 (ss), 60.1 (ff). Bias levels that widen the swing (tt 62.1, ss 62.6, ff
61.6 dB at sample 0; ss_hot still 36 dB) came after this CI run and are on branch swing, not merged
(docs/failures.md, OTA output swing for the sndr row). The ideal loop gives 64.48 dB (pytest). The
circuit fault of the model (cell A's C3 one unit short) takes tt sample 0 from 59.85 to 46.25 dB, but the
faults check counts no catch while the clean row fails (listed).

Project rows: cm_phase_margin 78.4 to 86.4 deg (at least 45), settling_p1 0.026 to 0.043 % at tt, ss, ff
and 0.106 % at ss_hot (0.1 %: missed there, on the extracted core), settle_step 0.17 to 0.26 % (1 %),
res_release 2.9 to 3.6 ns (at least 0), bias_startup 0.36 to 0.43 us (0.5 us), powerup_valid 0,
switch_ron 575 ohm at ss (600), topswitch_ron 162 ohm at ss and 248 at ss_hot (300), comparator, clock and
DAC rows met at every corner. Missed: wake_cm 24.3 mV at ss and 23.7 at ff (20; tt 16.4, ss_hot 15.4),
ota_swing_gain 43.2 dB at ss_hot and 53.7 dB at ff (54). Stretch rows: wake_stretch (1 us) is missed, 1.25
us at best (the sequencer's count is kept at 20 periods of reset); sndr_stretch (66 dB) is missed, above
the ideal loop's 64.5 dB (finding R12). Beyond the rows: DOUT changes 2.9 to 4.9 ns after CLK rises, VDDD
draws 10.6 uA in power-down at ff (datasheet).

Mismatch sigmas of the model's block figures: docs/mismatch.md (`make mismatch`). Crossing corners:
docs/crossings.md (`make crossings`).

## Latest CI run (commit 4840ad1)

`bash .ci/run` on a clean clone with an empty HOME, under /usr/bin/time: 38 minutes wall on 8 cores,
13,683 s user and 127 s system (230 CPU-minutes), against the 30 minutes and 180 CPU-minutes aimed at:
missed (kagres design failures, CI time). Verdicts: resonator1 SIGNOFF PASS; kagres SIGNOFF FAIL, since
the sndr row (two of sixteen runs, ss samples 1 and 4, without an operating point) and the circuit fault
were not yet listed; they are listed in signoff/pending since commit 53bc6e9, which was not run through
CI again. pytest 467 passed. The figures of that run are in the datasheet (docs/datasheet.md); the
tables below are from earlier runs, as each names.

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
                    # way, then the bitstream, its tone and y1_rms_pct (the model replaying the run); about
                    # 12 minutes, the blocks' characterisation running beside the transient
    make test       # what CI runs: signoff run on each configuration in signoff/, then signoff/pending

Also: `make sndr CORNER=ss` (the sndr bench at one corner, sample 0: each block characterised through
signoff, then the model's 65536-point spectrum summary and SNDR, with build/sndr_ss.png; `make sndr-sweep`
for SNDR against level, -80 dBFS to overload), `make wake` (the sequencer's Icarus bench against its
reference model and reset test, then its stock OpenROAD flow at slow and fast corners, both through
signoff; about 1.5 minutes), `make model-test` (the model's pytest), `make corners` (the modulator at tt,
ss, ss_hot and ff), `make mismatch` (block benches over fixed-seed mismatch samples; docs/mismatch.md),
`make crossings` (each block's shortest bench at the crossing corners; docs/crossings.md), `make core`
(the first resonator drawn by layout/resonator1.tcl in batch Magic), `make extracted` (signoff's
extraction of it, with parallel fingers written as one instance by layout/merge_fingers.py: the netlist
every bench simulates for resonator1) and `make pex` (its DRC, LVS, extraction and extracted settling
through signoff/resonator1.toml), and `signoff sim signoff/kagres.toml BENCH --corner tt` for one bench at
one corner. The layout needs Magic, Netgen and KLayout on PATH; the flow needs OpenROAD and Yosys, and the
stock flow in $FLOW_HOME.

CI (`.ci/run`) installs what it uses, netlists and draws from source and runs `make test`, which runs
signoff/resonator1.toml beside signoff/kagres.toml, then the model's pytest. The CI run of commit a0b88c4
took 59 minutes on 8 cores, against the 30 aimed at: the macro's specification benches 38.5 minutes (the
sndr bench's 16 runs took 5 to 8 minutes each under that load), its faults 20 minutes (the circuit fault
reruns the sndr row), the drawn core's 25 minutes beside them (docs/failures.md, CI); the CI run of
commit da091b3 took 52; a clean clone of commit 846cde5 under extra load took 78 minutes and 367
CPU-minutes (user plus system time of `bash .ci/run` under /usr/bin/time). The aim is 30 minutes on 8 cores
and 180 CPU-minutes in all. Since then the settle bench powers up from an all-zero operating point (at
ss its DC operating point had fallen to ngspice's transient one, which had not finished in 30 minutes:
377 CPU-seconds now), ota_swing solves only the copies it reads (246 to 80 CPU-seconds at tt) and ota_loop
re-reads no circuit (199 to 171); the CPU-seconds of one run of each bench at one corner, and the whole
run's estimate from them, are in kagres design failures (CI time). That is an estimate, not a CI run: no CI run
has been timed since these changes. The modulator and wake decks run with trap
integration and xtrtol=7, adopted after whole-run comparisons (docs/failures.md, simulation settings).
Longer records are `make typ CYCLES=1024` and `make corners`.

## Pins

The pins, operating conditions, DOUT's timing against CLK and the loads on the inputs and references are
in the datasheet (docs/datasheet.md). Hold PD high until VDDA and VDDD are valid: the sequencer has no other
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
