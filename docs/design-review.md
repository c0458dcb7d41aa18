# kagres design review: findings, the test that shows each, status

Two reviews were held on the plan before any circuit existed: the first (R1 to R14, in the architecture's
design review) and a second reading of the plan and the specification (C1 to C3 here). This table says, for
each finding, which bench or run shows it in this project and what that run gave. Figures name their run;
"pending" means the part that shows it is not built yet, with the row of signoff/pending that holds it.

Runs named below: `signoff sim signoff/kagres.toml BENCH --corner C` on the commit that carries this
table (the first-cut transistor circuit), and the CI run of that commit (`bash .ci/run`, which runs
`signoff run signoff/kagres.toml` whole).

## First review (R1 to R14)

| id | finding, in short | the fix in the circuit | shown by | status |
|---|---|---|---|---|
| R1 | C3 wired straight doubles the old output: a pole at z = 2 | C3 crossed in spice/delay_a.spice and spice/delay_b.spice (the P side samples OUTN) | settle bench: step_a1_v, step_b1_v within 1 % of +-0.5 V and held a period | STATUS_R1 |
| R2 | signs as drawn make the loop diverge | polarity table wired in the delay cells; comparator INP on B2's OUTP | modulator bench (modulator_tone) at every corner; the model pytest comes with the model | STATUS_R2 |
| R3 | model agreement fails for a correct circuit unless the replay starts where the record starts | the modulator bench records x as sampled on A1's Cx at P1E falling, D and y1 from RES release (record.csv) | model_agreement, with the model | pending: kagres:spec:model_agreement |
| R4 | ota_loop reported the loop gain as the OTA's gain | ota_loop prints gain_db (the OTA's own gain, output over summing-node voltage) and loopgain_db apart | ota_loop bench | STATUS_R4 |
| R5 | the settle step into x gave A1 only 0.25 V | x steps 0.5 V with D held low from RES release; each cell timed from its own p2 | settle bench prints each cell's step and time | STATUS_R5 |
| R6 | mid-rail standard transmission gates do not conduct at ss cold | top plates: NMOS topsw with boosted phases from clkgen; bottom plates: LVT tgate | tgate bench (switch_ron, topswitch_ron at ss); settle bench at ss | STATUS_R6 |
| R7 | the wake bench passed with VALID before the common mode settled | wake bench: PD high with CLK stopped, common mode sampled at each p2's end, fails unless settled by VALID, prints cm_err_mv | wake bench (wake, wake_cm) | STATUS_R7 |
| R8 | pulling the mirror gate high in PD with the sink still on feeds 10 uA from VDDA | bias: series cut-off at the IREF pin and a clamp to VSS; the benches' sink is a mirror with real compliance | powerdown bench at ff | STATUS_R8 |
| R9 | y1 peaks at 0.68 V against the stack's swing | ota_loop prints gain_075_db and swing_6db_v; the model's clip comes with the model | ota_loop bench | STATUS_R9 |
| R10 | PD clamps the CMFB node, losing the CMFB charge | the OTA's CMFB capacitors are preset during RES (outputs to VCM, CMG to its replica bias); the OTA is cut off by series devices | wake bench with drifted capacitors (C1 below) | STATUS_R10 |
| R11 | thermal noise counted A1 only | Cu1 = 1.5 pF, Cu2 = 0.5 pF; four copies of one OTA with per-copy tails | the sndr bench's .noise figures, with the model | pending: kagres:spec:sndr |
| R12 | quantization budgeted above the ideal loop | budget 64.5 dB; the stretch row stays printed unmet | the model pytest prints the ideal ceiling, with the model | pending: kagres:spec:sndr |
| R13 | settling sized at typical | A1's gm sized at ss_hot; switches sized at ss cold | settle bench at ss_hot; tgate bench at ss | STATUS_R13 |
| R14 | a 1024-cycle run at four corners does not fit CI | CI runs 256 cycles after VALID (bin 65); `make typ` and `make corners` run 1024 | CI wall time in the README | STATUS_R14 |

## Second review (cases C1 to C3)

| id | case, in short | what was done | shown by | status |
|---|---|---|---|---|
| C1 | the CMFB capacitors' kept charge drains in a long power-down; a short-PD wake bench passes | no kept charge: RES presets each OTA's CMFB capacitors (outputs to VCM, the CMFB node to its replica gate bias) on every wake-up, and RES clears every C2 | wake bench: two macro copies start with every C2 and CMFB node drifted to a rail, one each way (rows wake, wake_cm) | STATUS_C1 |
| C2 | settling in p1 is not budgeted, and a settle bench that stretches only p2 cancels it | the settle bench stretches p1 too and compares the charge sampled at P1E falling (project row settling_p1, 0.1 %); the model takes it with the model | settle bench, p1_err_pct | STATUS_C2 |
| C3 | the sequencer has no defined state if the supplies rise with PD low | PD must be held high until VDDA and VDDD are valid: stated in the pin table (README) and in rtl/sequencer.sv; the wake bench ramps the supplies with PD high and checks that VALID stays low (project row powerup_valid) | wake bench, powerup_valid | STATUS_C3 |
