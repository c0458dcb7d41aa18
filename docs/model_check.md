# The model checked against the whole macro on transistors

An independent check of the behavioural model (model/, architecture section 7), run outside CI. The
whole macro ran on transistors for 1024 periods after VALID with a -6 dBFS tone on bin 259
(5.0586 MHz), with no noise sources (the transient has none), and the model ran the same length and tone
with its noise and supply ripple off, on the parameters that the sndr bench characterised for the same
circuit and corner. Both are judged by the same measure (the model's own: periodic Hann window, the tone
on bins 258 to 260, noise and distortion over the other bins of 4.9 to 5.1 MHz, about ten bins at
19.5 kHz each, so each figure spreads by a few dB from one record to another). The same transistor
record is also replayed through the model (the model_agreement row's figure, y1 rms error in % of full
scale), once with A(v) and once with the first cut's clip (A(0) everywhere, output clipped where A(v)
has fallen 6 dB).

## Circuit and runs

- Circuit: commit 846cde5 (the third cut as CI ran it; B1's capacitors one Cu1). At the commit this
  round started from (17c23e1, B1's capacitors 2Cu1) the drawn first resonator's layout does not yet
  match its schematic (signoff's LVS: XB1/XCIP area 1484 against 742), so no extracted netlist can be
  made there; the transistor runs therefore use 846cde5, with resonator1 drawn and extracted as every
  whole-macro bench simulates it.
- Transistors: `CYCLES=1024 BIN=259 signoff sim signoff/kagres.toml modulator --corner tt --out
  build/signoff/long1024_tt` (and `--corner ss_hot`) on a clean export of 846cde5, one core each:
  3217 CPU-s (54 min) at tt, 2958 CPU-s (50 min) at ss_hot. This is the run that `make corners
  CORNERS="tt ss_hot" CYCLES=1024` makes, one corner at a time.
- Parameters: `signoff sim signoff/kagres.toml sndr --corner C --samples 0` on the same export of 846cde5
  with this round's benches and model (commit dff2fac): A(v) from the OTA deck, ratios from the caps
  deck in antiphase, trip point.
- Comparison: `python3 docs/model_check.py RUN_DIR PARAMS_JSON` (this folder), which reads the
  modulator run's bitstream (summary.txt) and record (record.csv).

## Figures (sample 0, no mismatch)

| corner | transistors, in-band SNDR (model's measure) | transistors (modulator bench's own sndr_db, symmetric Hann) | model, A(v), noise off | model, clip, noise off | y1 replay, A(v) | y1 replay, clip | y1 replay by the first cut's model and parameters (the bench's y1_rms_pct) |
|---|---|---|---|---|---|---|---|
| tt | 69.82 dB | 67.25 dB | 65.85 dB | 64.03 dB | 8.472 % | 8.741 % | 4.309 % |
| ss_hot | 60.80 dB | 60.56 dB | 66.84 dB | 66.35 dB | 4.520 % | 4.751 % | 13.498 % |

The ideal loop on records of this length reads 62.7 to 64.0 dB (design review, third cut, Y1); the
band holds some ten bins, so a record-to-record spread of a few dB is expected on both sides.

## What it says

- The clip was the model's largest error at ss_hot: the first cut's model and parameters replayed the
  ss_hot record at 13.5 %; this round's, with A(v), at 4.5 % (4.8 % with the clip at the same A(v)'s
  6 dB point, which at ss_hot lies at 0.62 to 0.68 V, above the first cut's 0.36 to 0.50 V, where
  the incremental gain had fallen 6 dB).
- On the 65536-point figure the same parameters give 62.37 dB at tt and 62.16 dB at ss_hot (sndr
  bench, 846cde5, thermal noise included: thermal_snr_db 65.63 and 65.16); on the 1024 points with the
  noise off, 65.85 and 66.84 dB. The transistors at ss_hot read 6 dB under the model on this record;
  at tt 4 dB over it. Ten bins cannot separate that from the spread; a longer transistor record (4096
  periods, about four hours a corner on one core) would.
- At tt the replay is worse than the first cut's (8.5 % against 4.3 %): the difference is B1's ratios.
  The caps deck in antiphase (finding Y3) reads B1's Cin/C2 as 1.0020 and C3/C2 1.0021 at tt, against
  0.9956 and 0.9959 in phase; a hand sum of the extracted couplings gives the same (below). A search
  over B1's two ratios on the first 400 periods of the tt record puts the circuit in operation at
  Cin/C2 = 0.995 and C3/C2 = 1.001 (0.52 % rms), so C3 is as the antiphase deck reads it and B1's input
  transfer is some 0.7 % short of what its capacitors say. The frozen-clock capacitances do not hold
  that loss; its cause is not found in this round (kagres design failures, model and sndr bench).

## The caps deck against a hand sum of the extracted couplings (finding Y3)

`python3 docs/caps_handsum.py build/extracted/resonator1.merged.spice` (846cde5's extraction) adds,
for B1, every coupling capacitor (Cw lines) and MIM device (kit area capacitance, typical) between B1's
top plates or summing nodes and the nets that the caps deck drives in each run (with the nets that the
frozen p1 switches join to them), each with the drive's sign (P +1, N -1):

| figure | hand sum, antiphase | hand sum, in phase | caps deck, antiphase (sndr bench, tt) | caps deck, in phase (first cut, tt) |
|---|---|---|---|---|
| B1 Cin/C2 | 1.00226 | 0.99608 | 1.00195 | 0.99563 |
| B1 C3/C2 | 1.00236 | 0.99638 | 1.00205 | 0.99594 |

The P-to-N couplings that change the sign are on B1's summing nodes: YP to B1SN 7.83 fF and YN to B1SP
2.16 fF (C2 differential 1562.45 fF against 1572.5 fF in phase). The deck and the hand sum agree to
0.03 %; the rest is the devices' own capacitances, which the hand sum leaves out.

## Not run

ss and ff for 1024 periods; mismatch samples; a record longer than 1024 periods. The circuit of this
round (B1 2Cu1, and the OTA, bias and layout changes made beside it) was not run for 1024 periods: its
layout had no extraction when these runs started.

## model_agreement on the CI-length record (256 periods after VALID, tone on bin 65)

`signoff sim signoff/kagres.toml modulator --corner C` on the same export of 846cde5 with this round's
benches and model (commit dff2fac), sample 0, one run a corner; the bench characterises the corner beside
its transient and replays its own record (row model_agreement: at most 5 % of full scale).

| corner | y1_rms_pct (A(v)) | y1_rms_clip_pct (the clip at A(v)'s 6 dB point) | the CI run of a0b88c4 (first cut's model) |
|---|---|---|---|
| tt | 6.534 (missed) | 6.689 | 3.235 |
| ss | 2.164 | 2.161 | 7.953 |
| ss_hot | 3.816 | 4.142 | 8.776 |
| ff | 4.950 | 5.181 | 4.781 |

ss, whose detuning the first cut's caps deck (P and N in phase) could not place, is met with the deck in
antiphase; ss_hot is met with A(v). tt is lost for the cause found on the 1024-period record above: in
operation resonator 1's loop transfers some 0.6 % less than the frozen-clock capacitances read in
antiphase (kagres design failures, model and sndr bench).
