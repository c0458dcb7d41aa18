# kagres crossing runs

Each block's shortest bench once, outside CI, at the crossings that the specification's ranges allow
(architecture section 6): `make crossings` (corners in signoff/crossings/kagres.toml). Run:
`signoff sim signoff/crossings/kagres.toml switches comparator clkgen dac --corner
ss_cold_hv,ff_hot_lv,ff_cold,ff_rc_high,ss_hot_rc_low -j 3` at commit 4899fbb (the second cut's
switches, clock generator, comparator and DAC; these blocks are unchanged since).

| corner | process, supply, temperature, passives |
|---|---|
| ss_cold_hv | ss, 1.89 V, -40 C, high |
| ff_hot_lv | ff, 1.71 V, 85 C, low |
| ff_cold | ff, 1.89 V, -40 C, low |
| ff_rc_high | ff, 1.89 V, 85 C, high (passives against fast transistors) |
| ss_hot_rc_low | ss, 1.71 V, 85 C, low (passives against slow transistors) |

| figure (row, limit) | ss_cold_hv | ff_hot_lv | ff_cold | ff_rc_high | ss_hot_rc_low |
|---|---|---|---|---|---|
| tgate largest R_on, ohm (switch_ron, 600) | 330 | 254 | 192 | 210 | 392 |
| topsw largest R_on, ohm (topswitch_ron, 300) | 204 | 286 | 171 | 234 | **388** |
| boosted top-plate gate, V | 2.53 | 2.21 | 2.42 | 2.47 | 2.23 |
| comparator decision at 1 mV, ns (comparator_decision, 2) | 1.15 | 0.92 | 0.80 | 0.80 | 1.33 |
| clock non-overlap, ns (clock_nonoverlap, at least 1) | 1.42 | 1.49 | 1.12 | 1.27 | 1.89 |
| p2 width, ns (clock_p2_width, at least 22) | 23.21 | 23.16 | 23.59 | 23.42 | 22.69 |
| DAC settle, ns (dac_settle, 20) | 2.24 | 1.93 | 1.53 | 1.76 | 2.69 |

One case fails: the lvt top-plate switch at ss_hot with low passives, 388 ohm against 300 (and 363 ohm
at the ss_hot corner itself, switches bench at commit b8fbb65). The row topswitch_ron was judged at ss
only, where the standard-Vt switch of the first cut conducted least; it now holds ss and ss_hot, and
the miss was listed in signoff/pending. Mended later: topsw 7 um a unit with 70 x 70 um boosters reads
249 ohm at ss_hot_rc_low (switches bench at commit 4be7684; 162 at ss, 248 at ss_hot). The OTA, the bias block and the delay cells were run at the crossings later (next section).

## OTA, bias block and delay cells

Runs (`signoff sim signoff/crossings/kagres.toml`, the schematic with estimated wire loads and resonator1
extracted, as CI runs them): bias and settle at commit ffce306 (RP L 1.7, MPB x 2); ota_loop at commit
05d06f8 (the same circuit; the bench with itl1 1000 and gminsteps 20), except the two cases marked *,
whose operating point failed there and which come from the run of ffce306's bench (itl1 1000 alone);
ota_swing at ss_hot_rc_low and ff_rc_high from `make crossings-ota` at ffce306. ota_loop's gain and margins
are the lowest over the four copies in their cells' networks; at vod = +-0.5 V the lower of the two sides.
Row ota_gain_rc_cross in signoff/crossings/kagres.toml holds ota_gain at the two crossings of passives
against transistors (ff_rc_high, ss_hot_rc_low); `make crossings-ota` runs it with ota_swing (six ota_loop
runs and two ota_swing searches). It is not in CI: CI already takes 249 CPU-minutes against the 180 aimed at (README).

| figure (row, limit) | ss_cold_hv | ff_hot_lv | ff_cold | ff_rc_high | ss_hot_rc_low |
|---|---|---|---|---|---|
| OTA gain at vod 0, dB (ota_gain, 60) | 69.55 | 63.84* | 67.74 | 67.18 | 62.39 |
| OTA gain at vod +-0.5 V, dB (ota_gain, 60) | 68.68* | 62.42 | 67.07 | 64.92 | 61.19 |
| loop phase margin, deg (ota_phase_margin, 60) | 70.46 | 70.57 | 70.33 | 70.71 | 70.55 |
| CM loop margin, deg (cm_phase_margin, 45) | 69.32 | 75.48 | 75.31 | 71.53 | 73.64 |
| OTA gain at vod +-0.75 V, dB (ota_swing_gain, 54) | | | | 54.48 | 57.33 |
| bias start-up, us (bias_startup, 0.5) | 0.394 | 0.328 | 0.332 | 0.368 | 0.336 |
| bias power, mW | 0.82 | 0.79 | 0.87 | 0.86 | 0.76 |
| settling, ns (settling, 20; design target 18) | 13.37 | 15.15 | 10.84 | 15.72 | 16.99 |
| p1 error, % (settling_p1, 0.1) | 0.0107 | 0.0193 | 0.0115 | 0.0091 | 0.0285 |
| step error, % (settle_step, 1) | 0.41 | 0.85 | 0.49 | 0.40 | 0.56 |

Every row holds at every crossing. The gain is least with low passives at 85 C (ss_hot_rc_low 61.19 dB,
ff_hot_lv 62.42 dB): the bias block's level shifts are reference currents times res_high_po, 14 % low
there, and RP's length sits between that case and the PMOS cascode's edge at +-0.75 V with high passives
(ff_rc_high 54.48 dB here; ss_hot 55.36 dB, ota_swing at ffce306's circuit). ota_loop's operating point is
not robust at two crossings: at ss_cold_hv, vod -0.5 V and at ff_hot_lv, vod 0 it failed with the current
bench (at ff_hot_lv it fell to a transient operating point and printed a false 35.0 dB), while ffce306's
bench converged there and failed at ss_cold_hv, vod +0.5 V instead; the four locked corners converge with
both (kagres design failures, OTA gain at the crossing of slow transistors with low passives).

## Whole macro: the reset release (res_release)

Run: `make crossings-modulator`, that is `CYCLES=256 BIN=65 signoff sim signoff/crossings/kagres.toml
modulator --corner ss_cold_hv,ff_hot_lv,ff_cold,ff_rc_high,ss_hot_rc_low -j 2 --out
build/signoff/crossings.modulator` at commit eaa0001 (the modulator bench probing each cell's RESD,
design review Y4; resonator1 extracted, the other blocks schematic). Each cell's clearing switches open
on its RESD, which must fall inside the p1 in which RES falls: after P2 falls and before P1E falls. The
row's figure is the least of those gaps over the four cells; RES's own gap after P2, the row's figure
before, is printed beside it. The other figures of the same runs are printed, not judged here.

| figure (row, limit) | ss_cold_hv | ff_hot_lv | ff_cold | ff_rc_high | ss_hot_rc_low |
|---|---|---|---|---|---|
| least RESD gap, ns (res_release, at least 0) | 8.39 | 9.75 | 7.64 | 9.33 | 4.09 |
| of which: least RESD before P1E, ns (cell) | 8.39 (B1) | 9.77 (B1) | 13.20 (B1) | 11.17 (B1) | 4.09 (B1) |
| of which: least RESD after P2, ns (cell) | 10.93 (B2) | 9.75 (B2) | 7.64 (B2) | 9.33 (B2) | 13.08 (B2) |
| RES after P2, ns (the row's former figure) | 3.14 | 3.19 | 2.73 | 2.92 | 3.67 |
| tone error, dB (modulator_tone, 1) | 0.22 | 0.36 | 0.25 | 0.18 | 0.31 |
| power, mW (active_power, 8 at tt) | 7.35 | 6.83 | 7.49 | 7.69 | 6.62 |
| y1 rms difference, % FS (model_agreement, 5) | **7.56** | **6.95** | **6.55** | 4.64 | **5.12** |

res_release is met at every crossing, least 4.09 ns at ss_hot_rc_low (B1's RESD 4.09 ns before P1E);
at the locked corners it is least at ss_hot, 1.66 ns, and ss, 1.92 ns (kagres design failures, reset
release measured where it happens). The release delay is unchanged. model_agreement misses at four
crossings, as it does at tt (6.76 %) and ff (5.38 %) on the same commit: that row is pending and not
taken up here; signoff sim exits 1 for it.
