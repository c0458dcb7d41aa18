# kagres design review: findings, the test that shows each, status

Two reviews were held on the plan before any circuit existed: the first (R1 to R14, in the architecture's
design review) and a second reading of the plan and the specification (C1 to C3 here). This table says, for
each finding, which bench or run shows it in this project and what that run gave. Figures name their run;
"pending" means the part that shows it is not built yet, with the row of signoff/pending that holds it.

Figures below come from the CI run of commit a0b88c4, 40f34c4 or 769bd13 where a row names it, else from the CI run of commit
4f29645 (`bash .ci/run` on a clean clone, which runs
`signoff run signoff/kagres.toml` whole at tt, ss, ss_hot and ff), unless a row names another run.

## First review (R1 to R14)

| id | finding, in short | the fix in the circuit | shown by | status |
|---|---|---|---|---|
| R1 | C3 wired straight doubles the old output: a pole at z = 2 | C3 crossed in spice/delay_a.spice and spice/delay_b.spice (the P side samples OUTN) | settle bench: step_a1_v, step_b1_v within 1 % of +-0.5 V and held a period | held: each cell steps within 0.61 % of 0.5 V at every corner (settle_step, CI run of 769bd13) and holds a period |
| R2 | signs as drawn make the loop diverge | polarity table wired in the delay cells and in the model (model/blocks.py, POLARITY); comparator INP on B2's OUTP | modulator bench (modulator_tone) at every corner; model pytest (model/tests/test_loop.py) | held: the tone within 0.11 dB of its level at every corner (CI run of a0b88c4); the ideal loop with the table gives 64.48 dB, peaks 0.683 V on y1 and 0.521 V on y2, and each of nine wrong signs, R2's among them, stays under 40 dB (pytest, CI run of a0b88c4) |
| R3 | model agreement fails for a correct circuit unless the replay starts where the record starts | the modulator bench records x as sampled on A1's Cx at P1E falling, D and y1 from RES release (record.csv); the model replays from zero state with the corner's parameters, characterised beside the run | model_agreement at every corner | missed at ss and ss_hot: 3.24, 7.95, 8.78, 4.78 % at tt, ss, ss_hot, ff (CI run of a0b88c4); at ss_hot the model's clip (3.34 % without it), at ss a detuning the capacitor ratios do not hold, and x read 0.3 ns later moves the figure by points, as R3 foresaw. Pending (kagres:spec:model_agreement), three attempts in kagres design failures |
| R4 | ota_loop reported the loop gain as the OTA's gain | ota_loop prints gain_db (the OTA's own gain, output over summing-node voltage) and loopgain_db apart | ota_loop bench | held: gain_db 60.7 to 69.7 dB over corners and offsets, loop gain printed apart (52 to 54 dB at vod 0) |
| R5 | the settle step into x gave A1 only 0.25 V | x steps 0.5 V with D held low from RES release; each cell timed from its own p2 | settle bench prints each cell's step and time | held: the settle bench steps x with D held low from RES release and times each cell from its own p2 |
| R6 | mid-rail standard transmission gates do not conduct at ss cold | top plates: NMOS topsw with boosted phases from clkgen; bottom plates: LVT tgate | switches bench (switch_ron, topswitch_ron at ss); settle bench at ss | held at ss: tgate and topsw on-resistance from the switches bench (switch_ron, topswitch_ron at ss); settling at ss 15.2 ns |
| R7 | the wake bench passed with VALID before the common mode settled | wake bench: PD high with CLK stopped, common mode sampled at each p2's end, fails unless settled by VALID, prints cm_err_mv | wake bench (wake, wake_cm) | held: the wake bench as described, with the common mode sampled once a period by interpolation (kagres design failures, simulation settings); wake 1.25 us at tt, ss, ss_hot; at ff the common mode stays 36 mV off (CI run of 769bd13): pending |
| R8 | pulling the mirror gate high in PD with the sink still on feeds 10 uA from VDDA | bias: series cut-off at the IREF pin and a clamp to VSS; the benches' sink is a mirror with real compliance | powerdown bench at ff | held: 0.013 uA from VDDA in power-down at ff 85 C with the sink on (powerdown bench) |
| R9 | y1 peaks at 0.68 V against the stack's swing | ota_swing prints gain_075_db and swing_6db_v; the model clips each cell at its OTA's 6 dB swing, measured by the sndr bench | ota_swing bench; sndr row at every corner | the clip is in the model, and the swing is short: 6 dB swing 0.56 to 0.65 V at tt, ss, ff and 0.36 to 0.50 V at ss_hot against peaks of about 0.64 V, so the sndr row misses (worst 56.1, 56.0, 37.2, 54.4 dB at tt, ss, ss_hot, ff; CI run of a0b88c4); ota_swing_gain 55.0, 55.2, 43.2, 53.7 dB. Pending with attempts: three on the OTA, two for the sndr row (bias levels on branch swing: tt, ss, ff over 60 dB at sample 0, ss_hot not) |
| R10 | PD clamps the CMFB node, losing the CMFB charge | the OTA's CMFB capacitors are preset during RES (outputs to VCM, CMG to its replica bias); the OTA is cut off by series devices | wake bench with drifted capacitors (C1 below) | held: see C1 |
| R11 | thermal noise counted A1 only | Cu1 = 1.5 pF, Cu2 = 0.5 pF; four copies of one OTA with per-copy tails | the sndr bench's .noise figures (each cell, p1 and p2 summed in power), in the model | counted: A1 208, B1 257, A2 318, B2 358 uV rms per sample at tt (sndr bench, run of d128d30); noise takes about 2.7 dB of SNDR at tt, less than the swing's clip; the row itself is pending (kagres:spec:sndr) |
| R12 | quantization budgeted above the ideal loop | budget 64.5 dB; the stretch row stays printed unmet | the model pytest prints the ideal ceiling | held: ideal_sndr_db 64.48 at -6 dBFS on bin 16547 (pytest, CI run of a0b88c4); sndr_stretch (66 dB) printed and missed, as the finding expects |
| R13 | settling sized at typical | A1's gm sized at ss_hot; switches sized at ss cold | settle bench at ss_hot; switches bench at ss | held on the schematic: settling 17.5 ns at ss_hot (CI run of 769bd13); switches sized at ss cold (the lvt top-plate switch misses its 300 ohm at ss_hot: pending); the extracted core is not judged yet |
| R14 | a 1024-cycle run at four corners does not fit CI | CI runs 256 cycles after VALID (bin 65); `make typ` and `make corners` run 1024 | CI wall time in the README | 59 minutes for the CI run of a0b88c4 against 30 (README): the 256-period modulator runs fit, but the sndr bench's 16 runs and the circuit fault's rerun of them do not yet (kagres design failures, CI: open); 26 minutes for the CI run of ad17d70 before the model |

## Second review (cases C1 to C3)

| id | case, in short | what was done | shown by | status |
|---|---|---|---|---|
| C1 | the CMFB capacitors' kept charge drains in a long power-down; a short-PD wake bench passes | no kept charge: RES presets each OTA's CMFB capacitors (outputs to VCM, the CMFB node to its replica gate bias) on every wake-up, and RES clears every C2 | wake bench: two macro copies start with every C2 and CMFB node drifted to a rail, one each way (rows wake, wake_cm) | held at tt, ss and ss_hot (common mode 7.8, 8.2, 3.6 mV from VCM at VALID after drift to either rail, CI run of 769bd13); at ff 36 mV: pending, wake and wake_cm |
| C2 | settling in p1 is not budgeted, and a settle bench that stretches only p2 cancels it | the settle bench stretches p1 too and compares the charge sampled at P1E falling (project row settling_p1, 0.1 %); the model takes e_p1 from the sndr bench's own short settle deck | settle bench, p1_err_pct; sndr bench, e_p1 | settling_p1 0.106 % at ss_hot on the extracted core (missed, pending), at most 0.043 % elsewhere (CI run of a0b88c4); the sndr bench reads e_p1 under 1e-4 at tt and ss, and a negative B1 figure at ss_hot that is not explained (kagres design failures, open) |
| C3 | the sequencer has no defined state if the supplies rise with PD low | PD must be held high until VDDA and VDDD are valid: stated in the pin table (README) and in rtl/sequencer.sv; the wake bench ramps the supplies with PD high and checks that VALID stays low (project row powerup_valid) | wake bench, powerup_valid | held: the supplies ramp with PD high and VALID stays low until after the release at every corner (powerup_valid 0) |

## Review of the first cut on transistors (W1 to W9) and of the revised plan (X1 to X4)

Figures in this part come from the CI run of commit 769bd13 (`bash .ci/run` on a clean clone: `signoff
run signoff/kagres.toml` whole at tt, ss, ss_hot and ff, on the schematic with estimated wire loads)
unless a row names another run. The drawn core's own figures are not in that run (its configuration is
not in CI yet: signoff/pending, row resonator1_layout).

| id | finding, in short | the fix in the circuit | shown by | status |
|---|---|---|---|---|
| W1 | m= on our own switch subcircuits: silently dropped, one mismatch draw | tgate and topsw take a width parameter, units (W and nf scale with it, junction areas follow); no m= on an X line of our own cells in spice/ or benches/ | switches bench on units=1; the netlists | fixed: no m= on our own cells (grep of spice/ and benches/ at 769bd13) |
| W2 | no wire load in the schematic runs | capacitors named CW* on summing nodes, top plates, OTA outputs, phase lines, VICM, VCM, references, inputs, y1, y2, D and CLK, each with its length and 0.1 fF/um; the drawn core drops them (its LVS copy strips them, and every bench that holds resonator1 simulates it extracted) | settle, ota_loop and wake figures with the loads | fixed: resonator2 and the blocks carry them; resonator1 is extracted (CI run of 40f34c4) |
| W3 | ideal sources on INP/INN, CLK and the references | 50 ohm and 1.5 pF on each pin in the settle, wake, powerdown and modulator benches, CLK edges 0.5 ns | the benches | fixed |
| W4 | RES opened the clearing switches during a transfer | the sequencer is clocked by P1 (RES falls inside p1, after P2 has fallen); each cell then delays its own release 6 to 13 ns into p1 and clears its summing nodes to VICM, their working level (docs: kagres design failures, resonator reset) | settle_step row (1 %) and res_release row (at least 0) | fixed: steps within 0.28 to 0.61 % of 0.5 V; RES falls 2.7 to 3.5 ns after P2 (tt, ss, ss_hot, ff); settling 13.2, 14.3, 17.5, 12.8 ns |
| W5 | one NCAS for copies five times apart in density: B2 loses swing | tried: wider cascodes with new NCAS and PCAS levels (met the swing at every corner but cost settling: 22.5 ns at tt), and a replica bias inside each copy (no one ratio serves A1 and B2); kept: the first cut's sizes and shared lines | ota_swing_gain row | open: listed in signoff/pending with the attempts (kagres design failures, OTA and bias) |
| W6 | CMFB replica about 9 % off the load's half current | an input replica (MRIP, MRIN) under the replica cascode, so the replica sink sees the tail's Vds | ota_offset bench (static CM error), wake_cm row | static error under 1 mV at every corner (ota_offset, run of fa26d2c on the same CMFB); wake_cm with resonator1 extracted: 16.4, 24.3, 15.4, 23.7 mV at tt, ss, ss_hot, ff (CI run of 40f34c4): missed at ss and ff, from the switching (the CMFB samples the edges' kick), not the replica: listed |
| W7 | XSPICE makes ngspice cut trtol to 1 | trap with xtrtol=7 in the modulator and wake decks, adopted after whole-run comparisons within a stated tolerance | kagres design failures, simulation settings | fixed: 483 s against 1330 s for the 256-period tt run; tone, power, record and wake figures within tolerance |
| W8 | make typ defaulted to 1024 periods | default 256 periods (CYCLES=1024 takes bin 259); make typ and make test make their own venv and netlists | README | fixed: about 8 minutes at tt on one core (483 s in the comparison run); about 12 minutes since the model's characterisation runs beside the transient (12.1 min at tt, run of 9b90160) |
| W9 | thin margins before extraction | design targets: gain and margin at least 62, settling at most 18 ns on the schematic | ota_loop and settle at every corner | partly: on the schematic settling at most 17.4 ns (ss_hot) and phase margin at least 64.2 deg; ota_gain at vod -0.5 V at ss_hot is 60.9 dB, under the 62 dB target. Extracted (CI run of 40f34c4): settling 15.45, 16.31, 19.86, 15.29 ns at tt, ss, ss_hot, ff (row 20: met, margin 0.14 ns at ss_hot) and settling_p1 0.106 % at ss_hot (row 0.1: missed, listed) |
| X1 | probes into the drawn core would hang on new nodes | resonator1 brings out every net that a bench probes or drives as a port (14 probe ports, labelled as pins in the layout); the OTA copies' CMFB plates inside the drawn core are drifted by their flat extracted names (x1.xr1.xa1_xota_cmg), resolved from the netlist; the wake bench prints each drifted node and fails unless it reached its rail and moved; the modulator exits on a missing or motionless probe | wake (drift_fail 0), modulator | fixed: drift_fail 0 at every corner with resonator1 extracted (CI run of 40f34c4) |
| X2 | topsw judged at a drive it never gets | the switches bench takes the gate from clkgen with the bias block and the macro's load at each corner and sweeps the channel from VICM to VICM + 0.25 V; topsw is lvt, 7 um a unit, and clkgen's boosters are 70 x 70 um MIMs (P1T, P2T 2.36 V at ss_hot) | topswitch_ron row (ss and ss_hot) | met: 162 ohm at ss, 248 at ss_hot, 249 at the crossing ss_hot_rc_low (switches bench, commit 4be7684; the 5 um unit on 50 um boosters read 369 and 388 ohm) |
| X3 | the settle bench released its RES before P2 fell | the settle bench releases RES inside p1, a set delay after its own P2 falls, as the macro | settle_step row | as W4 |
| X4 | speed figures from a start-up window; configurations run one after the other | whole 256-period runs compared (W7); the drawn core's configuration runs beside the macro's in make test (its four extracted settle runs fill the cores the modulator's last quarter leaves); the extracted core's parallel fingers are one instance each (1,906 devices as 229), so an extracted settle run takes about 5 minutes | CI wall time in the README | the CI run of ad17d70 took 26 minutes on 8 cores with the drawn core's configuration (SIGNOFF PASS) beside the macro's (SIGNOFF OPEN); with the sndr bench the CI run of a0b88c4 took 59 (see R14) |

## Review of the third cut (Y1 to Y7)

Figures in this part come from the CI run of commit 7caf6a7 (`bash .ci/run` on a clean clone with an empty
HOME: `signoff run signoff/kagres.toml` whole at tt, ss, ss_hot and ff, and `signoff run
signoff/resonator1.toml` beside it), with resonator1 drawn and simulated extracted, unless a row names
another run.

| id | finding, in short | the fix in the circuit | shown by | status |
|---|---|---|---|---|
| Y1 | the model clipped each cell at its OTA's 6 dB point, turning a gradual loss of gain into overload (ss_hot sample 0: 40.4 dB in the model, 63.8 dB on transistors) | the model takes A(v), each copy's gain at each output offset up to v_max (architecture section 7); the OTA deck measures to v_max | sndr at every corner and sample; model_agreement at ss_hot | held: sndr at every corner and sample, 62.04 to 63.96 dB over the 16 runs (62.27 to 63.53 at ss_hot); model_agreement at ss_hot 4.303 % (5) (CI run of a1ecede) |
| Y2 | too little margin for a faithful model: swing, noise (64.7 dB thermal SNR at ss_hot) and settling | resonator 1 re-budgeted: width scale k per copy (A1 1.2, B1 1, A2 and B2 0.4), wider devices, B1's units 2Cu1 | ota_swing_gain at every corner; thermal SNR printed by the sndr bench; settling and power rows | held: ota_swing_gain at least 57.74 dB (ss_hot; 54); settling at most 18.21 ns (ss_hot; 20); active_power 7.02 mW at tt (8); sndr at least 62.17 dB, below the 62.5 dB budget at ff sample 1 and tt sample 1 (62.47), above the row's 60 |
| Y3 | the caps deck drove P and N in phase, so every P-to-N coupling entered with the wrong sign; the drawn core was lopsided (YP to B1SN 7.8 fF, YN to B1SP 2.2 fF) | caps deck in antiphase (differential current); the drawn core redrawn: each OTA copy a compact block of six rows beside its switch row (input pair and cascodes common-centroid, the input pair between dummies, the CMFB cluster beside the outputs), P and N halves mirrored about one axis | model_agreement at ss; the extraction's couplings, each against its mirror | partly: the redrawn core (signoff/resonator1.toml: SIGNOFF PASS, DRC clean, LVS matched, planted via3 caught) has YP-B1SN 1.15 fF against YN-B1SP 0.85 fF (was 7.8 and 2.2); one array pair stays unmirrored, A1TN-B1SP 4.98 fF (kagres design failures, drawn first resonator redrawn); settling_p1 at most 0.034 % (ss_hot); model_agreement 2.72 % at ss, but 6.62 % at tt and 5.70 % at ff (pending); the layout script is 1,056 lines, not well under 1,000 |
| Y4 | row res_release could not fail: it timed RES, clocked off P1; the clearing switches open on each cell's RESD, 6 to 13 ns later, unguarded against P1E ending p1 | the modulator bench probes each cell's RESD (A1, B1 in the extracted core, A2, B2 in the schematic) and the row reads the least of its gap after P2 falling and its gap before P1E falling | res_release at every corner; the crossing corners (`make crossings`) | held: res_release (the least RESD gap) 8.94, 2.25, 1.96, 8.05 ns at tt, ss, ss_hot, ff (at least 0); at the crossing corners at least 4.09 ns (ss_hot_rc_low; docs/crossings.md, run of eaa0001 on the previous core) |
| Y5 | the comparator's offset entered the model with its sign reversed | the model decides on the trip point itself (d = 1 when y2 > v_trip) | a pytest with a known trip point | held: model/tests (pytest 467 passed in the CI run) |
| Y6 | CI took 52 to 78 minutes and up to 367 CPU-minutes; the circuit fault reruns the sndr row; an sndr run found no operating point | CI within 30 min on 8 cores and 180 CPU-minutes; every sndr run finds its operating point (each settle deck now starts from the DC point of an `op` of its own netlist); the fault stays on the sndr row | CI's wall and CPU time (README); the faults check on the circuit fault | partly: the circuit fault is caught since the sndr bench reruns a failed deck with rshunt 1e12 (the landing's CI of commit 71e814e: nothing failed under its pending row, which is removed); CI time missed: the CI run of a1ecede took 66.9 minutes and 465 CPU-minutes (exit 0; README), 7734f14 70.6 and 504; the sndr bench runs its decks two at a time when a core is spare (126 s a run against 210 s, the same figures; kagres design failures, CI time: where it goes); the modulator, wake, settle and sndr settle decks solve with KLU, and each bench's time-out leaves room for a slower machine after the landing's CI of 20ff1e8 failed on the sndr row (kagres design failures, CI time: the landing's CI of 20ff1e8) |
| Y7 | the wake bench at ff: the output common mode walked to 36 to 38 mV after RES release, a steady error of the switched-capacitor CMFB in operation | cause found: the CMFB's p1 switches opened inside the cells' own p1 kick (-22 mV, then +20 to +34 mV within 3 ns), so Cs left with the kicked level; fix: the CMFB senses in p2 (Cs across Cc in p2, refreshed to VCM - VBP in p1), Cc 200 fF and Cs 100 fF so that the outputs' load in p2 keeps settling; the sequencer's count from the worst corner plus 25 % (N_RES 9, N_RUN 4: RES 0.60 us, VALID 0.80 us after PD) | wake and wake_cm at every corner; the wake bench prints every period's common mode per copy and cm_run_max_mv, the worst from VALID to the end | held at 20 mV: wake 0.8049, 0.8056, 0.8057, 0.8044 us and wake_cm 8.4, 8.0, 7.1, 14.6 mV at tt, ss, ss_hot, ff (cm_run_max_mv the same but tt 8.7); wake_stretch (1 us) met; the 10 mV aim is missed at ff (A1 near -10 to -15 mV through the window) |
| Y8 | ota_gain 59.42 dB at ss, 1.71 V, 85 C with low passives: resistor-set OTA margins shrink 14 % | RP L 1.7, between the passive corners; MPB 12 uA | row ota_gain_rc_cross, `make crossings-ota` | held: 61.19 dB (commit ffce306) |
