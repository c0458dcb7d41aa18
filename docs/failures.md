# kagres design failures

Each design failure met, with its cause and its fix (or, where it is still open, what stands). Newest last.

## Blocks (first cut)
### bias: standard-Vt pfet mirror does not fit 1.71 V
Cause: pfet_01v8 at L >= 0.5 needs Vsg of about 1.2 V at 2 uA/um (1.35 V at ss cold); a cascoded diode and a series cut left the IREF pin near 0.1 V, under the sink's compliance. Fix: pfet_01v8_lvt mirror (Vsg 0.75 V at tt, 0.92 V at ss) fed from VDDS, a node that one standard pfet (MSW) cuts from VDDA in PD, so no VDDA path is held off by LVT devices alone.

### bias: VICM replica at 10 uA/um sits at 0.93-0.96 V, not 0.70 V
Cause: nfet_01v8_lvt, L = 0.5, at 10 uA/um needs Vgs of about 0.74 V (tt); with the 0.2 V drop VICM is 0.95 V at tt (0.90 ff, 0.96 ss). Fix: none in the bias block (the replica follows the brief); the OTA designer must take VICM about 0.95 V or choose a lower density (wider D1R/D1 at the same current).

### bias: NMOS follower for VICM had no headroom with its body at VSS
Cause: with the source near 1.0 V the lvt follower needed Vgs of 0.70 V at ss, so its gate (NCAS) would sit at 1.70 V with VDDA at 1.71 V. Fix: follower and its replica diode (MB, MBR) with body to source in a deep n-well; Vgs 0.46 V.

### bias: VICM wake 0.83 us, then 0.54 us, against 0.5 us
Cause: (1) the reference and the output stacks shared one 0.2 V resistor, so the loaded output pulled the reference and the follower gate with it; (2) the follower at 4.2 uA had too little gm for 20 pF; (3) NCAS (0.5 pF) was charged by 4.2 uA only. Fix: separate resistors RTR and RT, follower and reference stack at 8.4 uA each; wake 0.30-0.37 us over the four corners. Cost: VDDA current 128 uA at tt (0.230 mW, budget 0.2 mW, missed).

### bias: res_high_po with mult=2 did not halve the resistance
Cause: the symbol writes both mult and m; the two do not combine as a parallel pair, and the follower ran at 3 uA instead of 8.4 uA. Fix: resistors set by L only, no mult.

### bias bench: nfet-mirror IREF sink 3.4 % low at ss cold
Cause: channel-length modulation of the sink mirror (diode at 0.8 V, output at 0.5 V). Fix: the sink is 10 uA in series with a diode-connected nfet, as the brief gives; NTAIL lines within 0.2 % at ss, 2.4 % high at ff.

### topsw: 363 ohm at ss against 300
Cause: first sized with the kit's sky130.lib.spice; signoff runs the combined continuous models, about 25 % weaker for this device at ss cold. Fix: W 2.6 -> 3.3 um, 285 ohm at ss.

### comparator: hysteresis from the SR latch load
NAND SR latch wired straight to the StrongARM outputs: the NAND input capacitance depends on the held state, so the
outputs were loaded unequally by the last decision; +-1 mV never toggled D and the ramp showed 8.5 mV of hysteresis
with no mismatch. Fix: one identical inverter on each output (both in the same state at every decision start,
threshold set low so the common-mode dip does not fire both), then a NOR SR latch. Offset with no mismatch -0.25 mV
(half the ramp step).

### comparator: offset sigma near the limit
Input pair 4/0.3 with minimum-L cross pairs: sigma 9.0 mV over 6 samples, limit 10 mV. Fix: pair 8/0.5, cross pairs
L = 0.25: sigma 3.3 mV over 12 samples at tt, 4.2 mV over 6 at ss; decision 1.48 ns at ss.

### dac: on-resistance at VREFP
Symmetric gates (NMOS 12/0.15, PMOS 24/0.35 LVT): 318 ohm at VREFP at tt (tau 0.48 ns > 0.4 ns); at 1.20 V only the PMOS
conducts (NMOS Vgs about 0.5 V with body effect). Fix: each gate sized for the level it carries: VREFP switches PMOS
56/0.35 with a 6 um NMOS helper, VREFN switches NMOS 16/0.15 with a 12 um PMOS helper: 172 ohm worst (ss_hot),
tau 0.26 ns.

### clkgen: edges, non-overlap and boosted level
P1/P2 drivers with PMOS = 2x NMOS rose in 0.74 to 0.78 ns at ss_hot (limit 0.5): PMOS 3x (12/36). The stronger drivers
shortened the feedback path and cut the non-overlap to 0.97 ns at ff: feedback delay stages at L = 0.65 (1.27 ns at
ff, p2 22.69 ns at ss_hot). P1T rose in 0.55 ns at ss cold: pass PMOS 20 -> 32 um (0.37 ns). Booster 40 x 40 um gave
P1T high 2.08 V at tt by charge sharing with the 0.6 pF load: 50 x 50 um gives 2.21 V (2.16 V at ss); the full
VICM + VDDD would need several times the load.

### ota: LVT PMOS loads and cascodes gave 43 dB
Cause: pfet_01v8_lvt has gm/gds of about 9 (L 0.35) to 15 (L 0.5); the PMOS side of the telescopic stage reached only 20 kOhm. Fix: standard pfet_01v8, W 300 / L 0.5 for loads and cascodes (gm/gds about 55, Vdsat 0.16 V at 1.7 uA/um): 69.7 dB at tt. Cost: the CMFB node sits near VDDA - 1.15 V and PCAS must be about VDDA - 1.5 V, not VDDA - 0.8 V.

### ota: input pair at 10 uA/um left the tail in triode
Cause: nfet_01v8_lvt, L 0.5, at 10 uA/um needs Vgs about 0.69 V; with VICM 0.70 V the tail had under 0.1 V, and gm was 5.9 mS at tt (6 mS needed at ss_hot). Fix: W 150 per side (3.3 uA/um, gm/Id 15): gm 6.6 mS at tt, VICM 0.80 V; tail W 300 (Vdsat 0.1 V).

### ota: gain fell 6 dB at +-0.4 V differential
Cause: NCAS 1.25 V put the input drains at 0.57 V, so the NMOS cascode on the low output was out of saturation from 0.75 V down. Fix: NCAS 1.10 V, VICM 0.80 V, NMOS cascode W 200 / L 1, PMOS widened to W 300: 6 dB swing +-0.625 V at tt. Gain at +-0.75 V stays below 54 dB at tt (51.8 dB, copy B2), ss_hot and ff (44 dB).

### ota: power-down current 0.40 uA at ff
Cause: the VDDA-powered phase and PD inverters used L 0.15 devices, whose off-state leakage at 85 C dominated. Fix: L 0.5 for every logic device: 0.18 nA at ff 85 C.

### ota_loop: operating point failed, then converged to a non-physical point
Cause: a leftover voltage loop on PCAS, then unclamped high-gain servos (VBP at -1.1 V, CMG at -19.7 V). Fix: PCAS from one B source; servo outputs clamped (+-0.3 V differential, +-0.6 V on the CMFB node).

### ota_loop: gm read 4.0 mS against 6.6 mS in the device
Cause: the DC servo's B source also acts in AC and fed the 1 Ohm sense voltage back into the inputs, so the inputs saw 0.6 V, not 1 V. Fix: gm = short-circuit differential current over the input voltage actually present.

### ota: gain with the fixed stand-in PCAS misses the +-0.5 V row at ss_hot
Cause: PCAS = VDDA - 1.50 V does not follow the PMOS threshold; at 85 C the PMOS cascode on the high output leaves saturation (53.1 dB at vod = -0.5). A sweep shows PCAS = VDDA - 1.40 V gives 61.2 dB there. Fix (open): PCAS from a pfet_01v8 replica of the load (VDDA - Vsg at 1.7 uA/um, less about 0.3 V) in the bias block.

## Loop, benches and logic
### sequencer in d_cosim: every clock edge counted twice
Cause: an adc_bridge with in_low below in_high passes through the unknown state on each edge, and Verilog counts both 0 to X and X to 1 as posedges: the sequencer dropped RES after 13 periods instead of 22. Fix: in_low = in_high = VDDD/2 in the macro's bridges.

### settle bench: a cell that never moved read as settled
Cause: with no sample outside the 0.5 mV band the last-exit time is zero, so a dead cell gave -1328 ns, a pass. Fix: a cell whose step is not within 5 % of 0.5 V counts the whole p2 as its settling time, with a line saying why.

### settle bench: D held low moved the resonator before the step
Cause: the DAC with D low adds 0.25 V to A1 every period, so by the step A1 and B1 were no longer at zero. Fix: RES is released at the same clock edge as x steps.

### settle bench: the reference copy ran on the wrong bias and its final value held the switch's charge injection
Cause: copy 2 took NTAIL3 and NTAIL4 (0.4 and 0.2 mA tails) for A1 and B1, and its final value was read after P2E fell, when the top-plate switch's channel charge had already moved the output by about 2 mV: settling read 23.3 ns against the 14.6 ns of the circuit. Fix: a bias block for each copy; the transfer ends, and both the final value and the window are read, where P2E falls through 80 % of VDDD.

### wake bench: two macro copies cannot share the sequencer's d_cosim
Cause: the second d_cosim instance of the same compiled sequencer got no ports ('mismatched XSPICE/co-simulator input counts: 2/0'). Fix: one macro wakes twice in one run, the capacitors pulled to one rail before the first wake and to the other before the second.

### wake bench: the common mode read 60 mV off from the top-plate switch's glitch
Cause: the sample window (P2 high, P2E low) held the moment P2T falls, when the top-plate switches' channel charge kicks the outputs; the held common mode was 8 mV off. Fix: sample while P2E falls from 90 % to 60 % of VDDD, before the switches open.

### bias: VICMB follower on VDDS rippled the NTAIL lines
Cause: the booster follower drew its 0.43 mA pulses through MSW, so VDDS under the NTAIL mirror moved with every pulse; NTAIL1 stayed outside 1 % for the whole run (start-up read 3.98 us). Fix: the follower has its own series cut (MSWB, standard pfet 20/0.15) and supply node VDDB; NTAIL1 settles in 0.06 us.

### bias: VICMB follower on NG moved VICM by 16 mV
Cause: MBB's Cgs coupled each VICMB dip into NG (+-75 mV), and the one-sided follower MB rectified it: VICM sat 16 mV above its DC level. An RC (50 k, 2 pF) between NG and MBB cured the kick but made NG lag: VICM and VICMB took 0.7 to 0.9 us to start. Fix: MBB has its own gate stack (MPGB, MBRB, D1RB, RTRB), 8.4 uA more.

### bias: VICMB 75 to 100 mV above VICM between pulses
Cause: a 300 um follower at the replica's 0.21 uA/um had about 1 pF of Cgs against a diode of 4 k: its gate followed the source through each pulse (1.15 to 1.32 V) and the recovery overshot. Fix: follower and replica at 1 uA/um (MBB 8/0.5 x 8, MBRB 8/0.5) and 1 pF of MIM (CB) on NGB.

### bias: VICMB mean and pre-pulse level 80 mV apart
Cause: with 8.4 uA standing in the follower the 54 uA pulses move its Vgs by n Vt ln(62/8.4); no one width puts both the mean and the level recovered before the next pulse within 30 mV. Fix: standing load D1 x 4 (34 uA); mean -3 to -23 mV over the corners and both benches, pre-pulse level +17 to +35 mV (ff above 30 mV, open).

### bias: PCAS 1.47 V below VDDA at ss_hot (window 1.30 to 1.40 V)
Cause: the offset under the pfet replica is 6 uA (MPB has no cascode) times RP, and res_high_po rises with temperature, so the offset was 0.38 V at ss cold and 0.44 V at ss_hot. Fix: RP L 66 -> 52.8: VDDA - PCAS = 1.44 (tt), 1.54 (ss), 1.39 (ss_hot), 1.34 (ff) V.

### ota: A1's gm 5.88 mS at ss_hot (closed)
Cause: the tail MT sat at about 0.16-0.2 V Vds while its NTAIL diode MD sat at its own Vgs (0.75 V), so the tail ran about 9 % under 20 x NTAIL. Fix: MD's drain moved off NTAIL onto NDR, the source of an input replica pair (MDRP on INP, MDRN on INN, nfet_01v8_lvt 7.5/0.5 each, 1/20 of MIP at its density) whose drains are NTAIL: NDR follows SRC within 8 mV, MD and MT see the same Vds. gm 6.37 mS at ss_hot, 7.19 mS at tt. Ports, the 1:20 ratio, NTAIL level (one Vgs), input common mode and cascode levels unchanged; cost: 5 % more gate capacitance on each summing node.

### ota_loop: gain-against-offset sweep fails on the real bias block
Cause: with the bias block in the bench the DC sweep at reltol 1e-6 / vntol 1e-10 found no operating point (gmin, source stepping and transient op all failed, from vod = -1.2 V and from 0); the aborted sweep then printed the 1000 sentinel as gain_075_db, and the ngspice errors voided the run's other figures. Fix: the gain is read from 100 Hz AC points (servo open there) at vod moved with alter, at default tolerances; the 6 dB swing by bisection on each side (19 mV); values kept across analyses in shell variables (a let vector does not survive into the next analysis's plot).

### wake bench: an unsettled wake read exactly the 2 us limit
Cause: a wake not settled by VALID reports the length of its active interval, which was 2.0 us: at ss and ff (common mode 22.6 and 33.9 mV from VCM at VALID) the wake row read 2.0 us and passed its limit of at most 2 us. Fix: each active interval lasts 2.5 us, so an unsettled wake fails the row.

### resonator reset: RES leaves 10 to 25 mV on each cell (open)
Cause, as far as the settle bench shows: the sequencer drops RES at CLK rising, about 1 ns before P2 falls, so the clearing switches open while the last transfer of the reset is still connected, and their charge goes onto C2 with it. A1 starts its step 8 to 17 mV and B1 -16 to -23 mV from zero; at ff the step reads 0.475 V, outside the bench's 5 % guard (settle bench, CI run of commit a30d620). Fix still open (corners step): release the clearing switches inside p1, after P2 has fallen.

## Switches, wire loads and reset timing
### topsw: 492 ohm at the drive clkgen really gives (design review X2)
Cause: the switches bench drove topsw's gate at channel + VDDD with the channel at 0.7 V. With clkgen and the bias block in the bench (macro load on P1T and P2T), the gate reaches 2.38 V at ss while VICM sits at 0.84 V; over the channel range VICM to VICM + 0.25 V the standard-Vt 3.3 um unit read 332 to 492 ohm (limit 300). Fix: nfet_01v8_lvt, 5 um a unit: 190 to 254 ohm at ss, gate 2.34 V (switches bench, ss). Off leakage stays harmless: the gate sits at VSS, Vgs = -VICM.

### tgate, topsw: xschem writes no parameters on the top .subckt line
Cause: with top_is_subckt, xschem writes the ports only (from the schematic or its .sym), never a template's parameters, so `units=` on an instance was an unknown parameter. Fix: each cell keeps its parameter defaults in its schematic's template (K block), and the Makefile copies them onto the .subckt line and checks that they are there.

### tgate, topsw: a width parameter named w took the device's W
Cause: ngspice names are case-insensitive, so a subcircuit parameter w and the device parameter W on the same line are one name: the kit's bin selection failed ("could not find a valid modelname", w = 16 with the wrong nf). Fix: the parameter is named units.

### settle bench: the step's starting value was read after the transfer had begun
Cause: the starting value of each step was read at P2's half-way rise, but P2E and P2T lead P2, so the transfer was already under way: with RES released inside p1, A1 read +18 mV there and -0.3 mV 1 ns earlier (debug run at tt), and the step 0.479 V. Part of the 8 to 23 mV "reset residue" of the first cut came from this reading; how much was not separated. Fix: each cell's starting value is its held output at P1 falling, the end of the p1 before its transfer (A1 -2.7 mV, B1 +1.6 mV at tt, steps 0.4995 and -0.4976 V).

### resonator reset: clearing switches opened during a transfer (design review W4, X3), closed
Cause: the sequencer dropped RES on CLK rising, about 1 ns before P2 fell. Fix: the sequencer is clocked by clkgen's P1, so RES falls just after P1 rises, a non-overlap gap after P2 (modulator bench at tt: 2.97 ns); the settle bench releases its own RES 2 ns after its P2 falls (2.0 ns read at every corner). Held outputs before the steps: -2.7 and +1.6 mV at tt, +1.3 and -2.0 mV at ff.

### wake bench: drift switches fought RES
Cause: before wake A each C2's output plate was pulled to VDDA and its summing-node plate to VSS through 1 kohm, but RES holds every C2 shorted in power-down, so neither plate reached its rail. Fix: both plates of a C2 go to the same rail; the switches are 10 ohm so that a node held in power-down (CMG by its pull-up, the Cs plates by the p2 switches) is still set; the bench prints each node at the end of its drift window and fails unless it reached its rail and moved in the active interval.

### resonator reset: the summing nodes leave reset at VCM (open)
Cause: RES shorts each C2 (SP to OUTP) while the CMFB holds the outputs at VCM, so the summing nodes leave reset at about VCM, 0.17 V above their working level (0.94 V against VICM 0.77 V at ff, settle bench), and converge only over several periods. At ff the first steps come out 3.3 % short in the 20 MHz copy and the 200 ns copy alike (settle_step 3.5 %, settling 22.8 ns). Tried: RES ties SP to VICM while the OTA's preset holds the outputs at VCM (C2 left at its working charge). At ff settling fell to 12.5 ns and the p1 error to 0.008 %, but two periods after the release the outputs' common mode sat 36 mV off VCM at tt (settle bench), wake A at tt failed with 32.5 mV at VALID, and a release 1 ns into p1 left -8.8 mV on A1 at ff (-2.3 mV when released in the gap before p1, -2.2 mV when released 10 ns into p1). Not kept. Open: a clearing that leaves the summing nodes at VICM without upsetting the output common mode (the preset and the CMFB are the OTA block's), and a release away from p1's first nanoseconds.


## Simulation settings (design review W7, X4)
### XSPICE sequencer doubles the modulator's run time
Cause: the d_cosim sequencer makes ngspice cut trtol to 1 for the whole transient. Trial: whole runs of
the first-cut macro at commit 1241077 with gear (as run) and with `option method=trap xtrtol=7`, each
`signoff sim signoff/kagres.toml BENCH --corner C` on one core. Tolerance set before adopting: tone
error within 0.05 dB, power within 0.5 %, the recorded x within 0.1 mV rms and y1 within 0.1 mV until
the first bit that differs, wake_us within 0.01 us, cm_err_mv within 0.5 mV, the common mode's settle
time within one period.
| bench, corner | gear | trap, xtrtol=7 |
|---|---|---|
| modulator tt (256 periods) | 1330 s; tone error 0.069 dB, 4.7203 mW | 483 s; 0.058 dB, 4.7246 mW |
| modulator ss_hot | 1291 s; 0.108 dB, 4.456 mW | 447 s; 0.097 dB, 4.462 mW |
| record x (261 periods) | | 0.034 mV rms (tt), 0.025 mV rms (ss_hot) from gear |
| wake tt | 483 s; wake 1.2512 us, cm_err 5.911 mV, settled 0.750 us | 191 s; 1.2512 us, 5.937 mV, 0.750 us |
The bitstreams part at the first decision after RES release in both corners: the resonators start
from zero, so that decision is made on y2 = 0 and falls to numerical noise; y1 agrees within 0.006 mV
until then, and the two streams are alike only in their figures after it. Fix: the modulator and
wake decks run with trap and xtrtol=7; the settle bench has no XSPICE device and keeps gear.

### wake bench: the common-mode window held no time point and read 0 mV
Cause: the wake bench took the largest common-mode error over the time points inside a window of P2E's
fall (90 % to 60 % of VDDD); with trap and xtrtol=7 the solver stepped over that window, no point lay in
it and cm_err_mv read 0 mV, a pass (5.9 mV with gear). Fix: one sample a period, interpolated where P2E
falls through 75 % of VDDD (the first measured, the rest k T later on the bench's clock); a missing
sample before VALID fails the figure. The bench also prints cm_settle_us, the last sample outside
20 mV after the release, for the sequencer's count.

## OTA and bias (second cut: findings W5, W6, W9)
### ota: CMFB replica carried 9 % more than a load's half current (W6)
Cause: the replica sink MRS (= MD, 1/20 of the tail) had its drain on the cascode replica's source RN, about 0.25 V above the tail's drain SRC, so at L 0.5 it sank more than MT's share: VBP sat 11 mV off the gate the loads need at ss_hot, and the output common mode 23 mV (ss) and 34 mV (ff) off VCM in the wake bench. Fix: an input replica MRIP/MRIN (nfet_01v8_lvt 7.5/0.5 on INP and INN, as MDRP/MDRN) between RN and MRS's drain RS, so that RS follows SRC; the static error (CMG the loads need minus VBP, ota_offset bench) is under 1 mV at every corner in the schematic.

### ota: gain at +-0.75 V no better than 46 dB at ss_hot for any NCAS and PCAS (W5)
Cause: A1 runs 0.5 mA a side through 300/0.5 PMOS loads and cascodes (Vdsat 0.17 V at ss_hot) and 200/1 NMOS cascodes (0.16 V); at 1.71 V the stack (tail 0.16 V, input 0.27 V, load 0.29 V) left about 0.1 V for each cascode at OUTP = 1.325 V and OUTN = 0.575 V. A sweep of ideal NCAS and PCAS on A1 at ss_hot gave at most 46.5 dB at +-0.75 V. Fix: loads and PMOS cascodes 600/0.5 and NMOS cascodes 300/1 (Vdsat 0.13 to 0.14 V at ss_hot); NCAS 0.21 V over VICM (was 0.30) and the load held 0.22 V from VDDA (was 0.33), the PCAS replica pfet at the new load density (7.2/0.5 at 6 uA).

### ota: one Sooch-style cascode bias inside each copy does not serve A1 and B2 (W5, open)
Cause: a replica stack in each copy (diode cascode over a triode device sharing its gate, fed from the copy's own NTAIL) sets each Vds to a multiple of the cascode's overdrive; A1 is in moderate inversion and B2 (a fifth of the current, same widths) in weak inversion, where the overdrive goes to zero while Vdsat stays near 0.1 V. One ratio gave A1 61.7/46.3 dB (centre/+-0.75 V) and B2 55.2/53.0 dB at ss_hot; the ratio that suits B2 (64.8/61.1 dB) left A1 at 40.9 dB. Not adopted: the copies keep the shared NCAS and PCAS of the bias block, now placed for A1; per-copy lines from the bias block (a port change) remain the way to give B2 its own levels.

### ota, bias: the wider cascodes starved NCAS and PCAS at wake (wake bench at ss, 922 mV)
Cause: doubling the cascode widths put about 12 pF of gate (1.44 pF per cascode device, with their Cgd to the outputs) on each of NCAS and PCAS, driven by 8.4 uA into 120 kohm and by a 6 uA sink behind 230 kohm. 0.5 us after the release NCAS was 0.58 V and PCAS 1.28 V (targets 1.06 and 0.29 V); the CMFB replicas starved, VBP fell to 0.2 V and then near 0 V, the RES preset copied it onto CMG, and the outputs' swing to the rails dragged NCAS down to 0.7 V through the cascodes' Cgd: every output sat near VSS at VALID. The bias bench had 0.5 pF on NCAS and PCAS and did not show it. Fix: the NCAS stack at 34 uA (MPN x 4, D1N x 4, RN L 4, RTN L 4) and the PCAS stack at 48 uA (MNS x 8, MPR 57.6/0.5, RP L 4.2), 0.12 mW more; the bias bench loads NCAS and PCAS with 12 pF each.

### ota_swing: no operating point at ss, and a failed analysis printed the last good gain
Cause: with all nine copies' servos moved to +-0.75 V together, gmin stepping, source stepping and the transient operating point all failed at ss (each copy alone converged); the failed AC left the previous plot current, so gain_m075_db read the vod = 0 gains (68.7 dB). Powering the other copies down instead made the vod = 0 point fail. Fix: each copy has its own servo target and only the measured copy's moves; each reading starts from no plots and a sentinel, a failed reading is named and the deck then prints no figure.

### ota: a 300 um input pair doubled the sampling-phase error (open)
Cause: the pair was widened from 150 to 300 um for gm (6.5 to 8.1 mS at ss_hot); its gate capacitance on the summing node lowered the feedback factor, and the p1 error at ss_hot read 0.95 % against 0.53 % with 150 um (settle bench), while the p2 settling figure stayed at the length of the window (21.85 ns) in both. Fix: back to 150 um. Still open: the p1 error is 0.53 % at ss_hot against 0.26 % before the cascodes were widened and the biases moved, and the settle bench's A1 error decays with about 2.9 ns to 1.0 mV at the end of p2 (B1 stays near 1.4 mV), so neither settling row is met at ss_hot.

### bias: start-up 0.73 us once NCAS and PCAS carry the OTAs' gates (open)
Cause: with 12 pF on each line (bias bench, now the four OTAs' cascode and replica gates instead of 0.5 pF) NCAS settles through RN (about 21 kohm) in 0.73 us and PCAS through RP in 0.62 us at tt, against 0.5 us. Not fixed in this cut: a lower RN or RP at the same level costs current, a precharge in power-down must not open a VDDA path.

### wake bench: common mode 31 mV from VCM at ff (open)
Cause not found. With the replica matched, the static error (load gate needed minus VBP) is under 1 mV at ff in the schematic, and the wake at ss reads 8.6 mV (it read 23 mV); at ff it reads 31.3 mV against 33.9 mV before, so the ff error comes from the switching (CMFB switch charge or leakage at 85 C on CMG, or the sampling window), not from the replica.

### ota_loop: no operating point at ss, vod = +0.5 V (open)
Cause: as in ota_swing, the nine copies' servos all at +0.5 V leave gmin stepping, source stepping and the transient operating point without a solution at ss (-40 C, 1.71 V) with the wider cascodes and the new NCAS and PCAS; vod = -0.5 and 0 converge. The row then has no figure at ss, which fails it. Fix still open: ota_loop reads all copies from one operating point, so the one-copy-at-a-time cure of ota_swing costs eight times the AC runs; a nodeset from the vod = 0 solution is the other way to try.

### ota: the swing redesign broke settling at tt (22.5 ns against 14.9)
Cause: with 600 um PMOS loads and cascodes, 300 um NMOS cascodes and the bias lines moved for swing, the settle bench at tt read 22.5 ns (B1; A1 19.3 ns) and p1 0.29 % (commit fa26d2c), where the first cut read 14.9 ns; the extra capacitance on the outputs and cascode nodes and the bias lines' kicks were not separated in the time there was. Fix for this cut: the OTA and bias go back to the first cut's sizes and levels, with only the CMFB replica's input devices (W6) kept; the swing redesign stays in commit fa26d2c (ota_swing_gain 55.3 dB at ss_hot there) for the next round, which must carry it without the settling loss.

## Drawn first resonator

### array: bottom-plate jumpers 1.3 um from the next column's MIM (capm.11)
Cause: the met3 jumper from each unit's plate to its met4 line ran to 1.3 um from the next column's capm; a MIM needs 1.34 um to unrelated metal3. Fix: the lines start 1.0 um into the 8 um channel, so the farthest jumper ends 1.5 um from the next MIM.

### array: via4 dropped on the MIM's top plate
Cause: via4 painted over the unit's top plate partly overlapped the generator's MIM contact array, which Magic refuses between cells. Fix: a met4 tab takes each top plate out into the 3 um gap over its unit, and via4 sits on the tab.

### switches: half the fingers of each lvt nfet floating in LVS
Cause: at L 0.15 the kit's generator alternates gate contacts above and below the fingers; the line to the gate rail started at the lower bar's edge (the last bar read), so the upper bar's fingers had no gate net and LVS counted 42 nfets for 26. Fix: the gate line starts at the highest bar edge and passes both bars.

### layout script: generated devices came out of Magic as empty instances
Cause: each device definition was saved to build/layout/ to read its contacts back, and getcell then looked for the .mag in the working folder and placed nothing; the saved contacts were read with the wrong unit (the file carries no magscale until the grid is halved). Fix: addpath on build/layout, and the unit taken from the file's magscale line.

### array: the two inner dummies floated; the extracted settle bench found no operating point
Cause: the inner dummies (top plate joined to bottom plate, dropped by LVS) touched neither the dummy ring nor any device, so the extracted netlist held two nets of capacitors alone; ngspice's operating point failed on a singular matrix, fell back to a transient one, and the run had not finished after 30 minutes. Fix: a met3 bridge joins each inner dummy to the ring column beside it (VSS).

### extracted settle bench: 49 minutes at tt against 3.5 to 5.5 on the schematic (closed)
Cause: Magic's extraction (signoff's pex, parasitics "c") writes each finger of a generated transistor as a device of its own: 1,826 MOS instances in resonator1 against 190 in the schematic, and the settle bench holds two copies. The bench's 0.1 ns step limit sets the time points (835 in the first 60 ns with either netlist), so the run time follows the device count: the first 60 ns took 147 s with signoff's netlist and 21.7 s with the same netlist, every one of its 1,957 capacitors kept, and the parallel fingers written as one instance with m= (device evaluation is 63 % of even the merged run's time). Not the capacitors or the solver: KLU took 140 s against 147 s (SPARSE). Tried: breakpoints 0.1 ns apart only over the measured phases, 0.5 ns steps elsewhere: half the time points on the schematic, but settle_ns moved from 15.03 to 14.61 ns and settle_b1_ns from 13.25 to 12.43 ns (the coarser preset moves the held and final values by 15 to 30 uV), so it was dropped. Open: signoff's pex offers no merging of fingers; an own netlist with them merged (signoff's `extracted` key, which must match the schematic and hold at least half of Magic's capacitance) ran the whole bench at tt in 9.8 minutes on a loaded machine and gave the same figures as signoff's netlist to 0.02 ns and 0.1 mV (signoff's, under the 0.1 ns grid: settle_ns 22.25, cm_a1 0.8343 V, step_b1_v -0.48375 V, in 45 minutes with half the time points), and was adopted (below).
Fix: both configurations simulate the project's extracted netlist (signoff's `extracted` key): `make
extracted` runs signoff's extraction and layout/merge_fingers.py writes it again with the parallel
fingers of each device as one instance (m and the kit's mult = their count, drain and source areas
averaged so the junction totals stay, every capacitor kept): 1,882 devices as 215 instances on the
layout of a6bfd24. The settle bench at tt on it took 6.8 minutes (18:48 to 18:55, four other ngspice runs
on the machine) and read the same figures as signoff's own netlist (settle_ns 22.236, cm_a1 0.8343 V,
step_b1_v -0.48375 V).

### extracted core: output common mode 128 mV under VCM, settling 22.2 ns at tt (open)
Cause: every OTA net runs on a met3 rail the length of its copy's row (some 700 um at 1.6 um pitch), so the CMFB's small nodes carry more wiring than their own capacitors: CSPB 137 fF and CSPT 149 fF against the 7 x 7 um sampling capacitor's 0.1 pF, CMG 282 fF against the 0.2 pF CC, much of it coupling to neighbouring rails (CSPB to CSNB 35 fF, CMG to YP 44 fF). The switched-capacitor CMFB then balances at cm_a1 0.834 V and cm_b1 0.822 V (schematic 0.951, 0.947), and both cells settle in the whole p2 (settle_ns 22.24, step_a1_v 0.4935, step_b1_v -0.4838, p1_err_pct 0.293; settle bench at tt, extracted core of commit a6bfd24 with parallel fingers merged, outside signoff). With the wiring capacitance of the CMFB's nodes alone taken out of that netlist (a test, not a fix) the common mode comes back to 0.934 and 0.940 V (cm_err_mv 16), but B1 still takes the whole p2 (step -0.4868 V, settle_a1_ns 18.68): the rest of the wiring counts too (each A1 summing node 0.17 pF to its output, top plates 0.13 pF to their own Cy and C3 bottom-plate buses, 4 % more on those capacitors). Fix to come: the CMFB network (CS, CC, its switches) and the other inner nodes wired locally beside their devices, with rails kept for the ports only.

Fix not made in this cut: for the p2 part, a correction on CMG in p2 as well (a second Cs pair on opposite phases, inside the OTA's CMFB switches) or a smaller input-CM step between the phases (the top-plate switches' charge); the p1 part needs its cause first.

## Reset level and wake common mode
### resonator reset: the summing nodes leave reset at VCM (closed at tt, ff, ss_hot)
Cause: as in the open note "resonator reset: the summing nodes leave reset at VCM": RES shorted each C2 (SP to OUTP) while the OTA's preset held the outputs at VCM, so the summing nodes left reset 0.17 V above their working level. Fix: the clearing switch ties the summing node to VICM (C2 left at its working charge, VICM - VCM, no difference). Alone, with the release where RES falls (about 1 ns into p1), this left the p1 edges' kick on C2: settle bench at ff (commit fdd2d6c with the switch moved) settling 12.7 ns and p1 0.0105 %, but A1 held -9.0 mV and B1 +8.4 mV before the steps, settle_step 2.85 %. A debug run showed the kick: when P1 rises the top plates (x and the DAC on Cx, Cd) kick the outputs through C3 by a few mV against the preset, and the summing nodes by 5 mV, while VICM jumps 60 mV; the clearing switch then stores whatever the outputs hold at its release. Clearing SP to OUTP had been immune to this (C2's charge is zero whatever the outputs hold), which is why the old clearing showed 1 to 2 mV. So each delay cell now delays its own release: RESD and RESDB follow RES up at once and down 5.8 ns (ff) to 13.2 ns (ss_hot) later (weak 0.42/1 pfet on 72 fF, then two inverters; tt 8.4 ns, delay bench outside signoff), and drive both the clearing switches and the OTA's RES input, so the preset and the clearing open together inside p1, after the kick. The sequencer is unchanged (clocked by P1, RES falls inside p1). Figures, settle bench, commit db892fd:
| corner | settle_ns | p1_err_pct | settle_step | held A1, B1 before the steps |
|---|---|---|---|---|
| tt | 13.12 | 0.0049 | 0.26 % | -2.7, +1.6 mV |
| ff | 12.65 (was 22.8) | 0.0057 (was 0.43) | 0.45 % (was 3.5) | -2.1, +1.5 mV |
| ss | 14.41 | 0.0090 | 0.60 % | +0.1, -1.2 mV |
| ss_hot | 17.48 | 0.134 (row 0.1: missed) | 0.47 % | -1.6, +0.5 mV |
Wake bench (commit db892fd): tt wake 1.2546 us, cm_err 7.55 mV, cm_settle 0.80 us; ss 1.2552 us, 9.57 mV, 0.95 us; ss_hot 1.2554 us, 4.32 mV, 0.85 us; drift checks pass (the bench's 10 ohm switches still set the summing-node plates: through the clearing switch they override the bias block's VICM clamp). The p1 miss at ss_hot is the OTA's speed there (A1's Cy sampling B1's step: 0.496 against 0.497 V), the OTA's own (its note "a 300 um input pair doubled the sampling-phase error" gives 0.53 % with the old clearing).

### wake bench: common mode 36 mV from VCM at ff (open, half the cause found)
The clearing above does not change it: wake bench at ff, commit db892fd: cm_err 35.8 mV (33.0 mV with the clearing to VICM released at RES, 31.3 mV at 4899fbb), cm_settle_us 2.45, so the wake row reads the interval's length (2.5 us). A debug copy of the settle bench at ff (db892fd, the CMFB capacitors' voltages probed) shows two parts, each near 15 mV, in A1 four periods after the release:
- In p1 the CMFB stops short: at the end of p1 the voltage on Cs and Cc (output CM minus CMG) is 59.7 mV against VCM - VBP = 74.7 mV, while CMG sits on VBP within 0.5 mV (0.8758 against 0.8753 V). Two suspects were tried in the same debug copy and cleared: the CMFB switches' charge (the CMG- and VBP-side nfets doubled to balance the 1/0.35 pfets: 57.9 mV, no better) and the leakage of the power-down pull-up on CMG at 85 C (MPU removed: no change in four digits). Whether this part is still converging four periods after the release was not separated; the wake bench at ff never comes within 20 mV in 49 periods.
- In p2 the output CM falls a further 17 mV (0.9356 to 0.9183 V) while CMG stays put: the summing nodes' CM is 25 mV higher in p2 than in p1 (0.776 against 0.751 V, the top-plate switches' gate charge), and with only Cc on CMG (0.2 pF against some 2.5 pF of load gates) the output CM follows the input CM with a gain near -0.7. The bench samples at the end of p2, so it reads both.
Fix not made in this cut (no time to verify it at four corners): balance the CMG- and VBP-side switches' charge (wider nfets or half-size dummies on CMG), and give CMG a correction in p2 as well (a second Cs pair on opposite phases), both inside the OTA's CMFB switches; the input-CM step comes from the top-plate switches.

## Settling speed and bias start-up (third cut)
### settle bench: B1's p1 drive of A1's Cy, 0.25 % at ss_hot (open at 0.107 %)
Cause: with A1 at 1.0 mA and B1 at 0.4 mA the sampling-phase error at ss_hot was 0.245 % (qa: y1 sampled on A1's Cy, 1.2 mV off the 200 ns reference; qb 0.05 %), settle 19.77 ns (A1; B1 19.60), settle bench at ss_hot, commit fdd2d6c. B1 drives A1's Cy in p1 with too little gm. Fix: NTAIL2 m = 3 (30 uA, B1 0.6 mA): p1 error 0.107 % (qa 0.53 mV), settle 19.79 ns (A1; B1 19.38), step error 0.64 %; at tt 15.13 ns (A1; B1 10.85) and 0.064 % (first cut 15.0 ns, 0.077 %). Still 0.007 % over the row at ss_hot. B1 at 0.8 mA read worse (B1 21.79 ns, p1 0.112 %), and both figures follow A1's current more than B1's (A1 at 1.2 mA with B1 at 0.6 mA: B1 15.98 ns, p1 0.094 %), so the rest waits on A1 (next note).
### settle bench: A1's settling at ss_hot bought with current costs its gain at +-0.5 V (open)
Cause: A1's error decays with its loop's gm over about 5 pF; A1 at 1.0, 1.2 and 1.4 mA read 19.77, 18.46 and 17.78 ns at ss_hot (settle bench, commits fdd2d6c, bb75804, 34af2bb; B1 at 0.4, 0.6, 0.6 mA), but its gain at vod = -0.5 V fell from 60.7 to 58.9 and 56.6 dB (ota_loop at ss_hot, limit 60; 63.2 dB at vod = 0 with 1.4 mA): at the larger current the cascodes on the low output leave saturation, and settle_step rose from 0.59 to 0.79 and 0.99 % (limit 1). 2/1 x 13 devices for 65 uA gave 68 to 70 uA (narrow devices off the 4/1 unit's ratio). Fix for this cut: A1 stays at 1.0 mA (NTAIL1 m = 5), inside the locked 20 ns but not the 18 ns design target; meeting both needs gm without current or capacitance on A1 (the cascode headroom at +-0.5 V, then the input pair's density), not done here.
### bias: start-up 2.8 us with NCAS and PCAS carrying the OTAs' cascode gates
Cause: NCAS (8 pF) settled through RN (36 k) plus the diode stack, tau about 0.3 us, charged by 8.4 uA; PCAS (6 pF) was pulled down from VDDA by a 6 uA sink and then settled through RP (60 k); bias bench 2.81 us at tt (NCAS 2.23, PCAS 2.81), commit fdd2d6c. Fix: both stacks scaled in current at the same levels: NCAS stack x 6 (MPN m = 12, 50 uA; D1N m = 6; RN L 4.59, RTN L 1.78, node R about 10 k, tau 80 ns), PCAS stack x 12 (MNS m = 12, 72 uA; MPR 36/0.5; RP L 3.24, tau about 50 ns). A first x 4 / x 8 step read 0.62 us at tt; its resistors scaled by L alone missed the levels by 50 mV (the contact resistance does not scale: R is about 1.1 k/um plus 1.2 k). No new VDDA path in power-down: the added devices sit in branches that are already cut (VDDS, NB) or clamped. Cost: 108 uA more (0.19 mW); bias block 0.70 mW at tt with the NTAIL currents, over the architecture's 0.2 mW line for the bias (which was already 0.44 mW).

## Top-plate switch drive (topsw, clkgen)
### topsw: 369 ohm at ss_hot against 300 (crossing ss_hot_rc_low 388)
Cause: the lvt switch conducts least hot, and the 50 x 50 um booster lifted P1T only to 2.30 V there (VICM 0.82 V): the 5 um unit read 275 to 369 ohm over the channel range (switches bench, ss_hot, commit 371d46a). Either cure alone fell short. A wider unit loads the booster: 7 um with the 50 um booster lowered the gate 52 mV and read 293 ohm. A bigger booster alone saturates: its 2 um precharge device left the 9.8 pF booster 27 mV under VICMB, and 80 um added only 13 mV to 70 um (6 um with an 80 um booster: 279 ohm). Fix: 7 um a unit, boosters 70 x 70 um, precharge devices 4 um: 248 ohm at ss_hot, 162 at ss, 249 at ss_hot_rc_low (gate 2.36, 2.40, 2.31 V; switches bench, commit 4be7684). Costs: VICM pin current 45 to 57 uA at ss, and VICMB's mean 32 mV under VICM at ss (was 22) and 19 mV at ff (was 8); switch Vgs at most 1.73 V (ss_cold_hv crossing). Summing nodes at ff (debug copy of the settle bench, A1, four periods, end of p1 to end of p2): the common-mode step went from -6 to -23 mV (mean -14) to -3 to +15 mV (mean +6); the peak at P2T rising went from 180-199 mV to 234-251 mV; settle cm_err 33.2 to 31.2 mV; wake cm_err at ff 33.7 mV (still open, the CMFB's part).

## Drawn first resonator, third cut (reset change and local OTA wiring)
### layout: the release delay's 0.42 um pfet, drain pad 0.035 um from its gate bar (met1.2)
Cause: the release-delay cluster took the OTA rows' straps, one above and one below the contacts' centre; the 0.42/1 pfet's contacts are 0.3 um tall and its gate contacts sit just above them, so the drain's met1 pad came 0.035 um from the gate bar (Magic 12, KLayout 3 met1.2 errors, one device in each cell). Fix: for contacts under 0.5 um tall the vias sit at the contacts' centres, the drain leaves by a met2 stub of its own and the source reaches a strap 0.5 um beside the device.

### extracted core: CMFB and inner nodes on row-long rails (closed at tt: settle 16.2 ns, CM within 18.1 mV)
Cause: as in the note "extracted core: output common mode 128 mV under VCM, settling 22.2 ns at tt": a net with a drain and a gate, source or plate on one OTA copy ran on two rails, near and far, joined past the row's far end, so CMG, the CS plates and X1P/X1N ran most of the copy's 700 um. Fix: the row reordered (the input pair with its replica inputs beside the ports' links; cascodes and loads; the CMFB cluster beside the loads' gates, each CS between its switches, its phase inverters; then the replica, tail and logic), the two rails of a net joined in the gap after the first device that reaches it, MPU and MSRC drawn with drain and source swapped so that CMG has far rails only, and the high-impedance nets on the tracks next to the row. Wiring capacitance, total to every other net, in fF (A1's OTA / B1's; signoff's extraction, commits a39817c with the old wiring, 400d960):

| net | old wiring | local wiring |
|---|---|---|
| CMG | 291 / 297 | 135 / 133 |
| CSPT, CSNT | 158, 150 / 170, 162 | 39, 38 / 39, 38 |
| CSPB, CSNB | 146, 139 / 157, 158 | 36, 35 / 36, 35 |
| VBP | 200 / 206 | 132 / 130 |
| X1P, X1N | 267, 252 / 272, 258 | 68, 69 / 68, 69 |
| summing nodes SP, SN | 430, 423 / 286, 260 | 381, 375 / 238, 207 |

What stays on the summing nodes is the array's: 67 fF a unit from each C2 unit's top-plate wiring to its own bottom plate (the same 4.4 % on every unit, so the ratios keep) and the top-plate buses. Settle bench at tt, extracted core with the fingers merged (layout/merge_fingers.py), commit 400d960: settle_ns 16.22 (A1; B1 12.01), cm_a1 0.9497 V, cm_b1 0.9641 V against the schematic's 0.9504 and 0.9460 (-0.7 and +18.1 mV; settle bench at tt on the schematic: 13.23 ns, B1 8.53), p1_err_pct 0.051 (schematic 0.00076), step error 0.28 % (0.28), 5.2 minutes a run (old wiring, commit a6bfd24: 22.24 ns, cm_a1 0.834 V).

### extracted core: phase lines beside the CMFB plates moved B1's common mode 23 mV
Cause: the first local wiring (commit 43992df) counted the CMFB's phase lines (P1A, P1B, P2A, P2B) with the nets kept next to the row, so they ran beside the CS plates: B1's CSPB 4.7 fF to P1B and 3.0 fF to P1A. Settle bench at tt: cm_b1 0.9689 V, 22.9 mV over the schematic's (cm_a1 11.6 mV over), settle_ns 16.63. Fix: the phase lines on farther tracks (CSPB to P1B 0.8 fF): cm_b1 16.5 mV over, cm_a1 2.0 mV under (commit f608c8a).

### extracted core at ss_hot: settling 20.8 ns against the row's 20, sampling error 0.14 % against 0.1 (open)
Settle bench at ss_hot, extracted core with the fingers merged, commit f608c8a: settle_ns 21.19 (A1 21.18, B1 21.19), p1_err_pct 0.157, cm_err_mv 13.5, step error 0.23 %; the schematic reads 17.53 ns (B1 11.99), 0.022 % and 2.7 mV. Cause: the wiring left on the outputs and top plates: AP 674 fF and AN 635 fF in all (VSS 199, the C2 units 134, C3 bottom plates 47), A1's top plates 650 fF (each Cy and C3 unit's own 67 fF, A1TP to A1TN 72 fF), and B1TP to A1TN 61 fF (most likely where B1's met5 top-plate tracks run over A1's units; not traced). Tried: the outputs' halves apart (a quiet rail between them, none beside a phase line): AP to AN 114 to 40 fF, YP to YN 100 to 27 fF (commit 400d960): settle_ns 20.79 (A1; B1 18.33), p1_err_pct 0.143, cm_err_mv 15.3, step error 0.26 %, cm_a1 0.9592 and cm_b1 0.9653 V (schematic 0.9508, 0.9473). Still to do: the top-plate buses and met5 tracks of the array (A1TP to A1TN, B1 over A1), which this cut did not redraw.

## OTA common-mode loop (wake common mode at ff)
### wake bench: the CMFB sampled the outputs' kick at the phase edges (closed)
Cause: the open note "wake bench: common mode 36 mV from VCM at ff" measured four periods after the release, with RES still high in the wake bench until 2 periods before VALID: the good figures before that were the preset's. After RES falls (wake bench at ff, commit 371d46a, debug copy with the CMFB nodes saved) the output CM settles in about 6 periods to 20 to 45 mV under VCM in every OTA (A1 -42.6, B1 -46.5, A2 -27.9, B2 -29.8 mV at the end of p2 at 3.8 us) and stays there; CMG sits on VBP within 0.6 mV. No leak: the currents into CMG through the power-down pull-up and the RES preset integrate to under 1e-18 C a period, and the MIM model is a bare capacitor. At 1 ns resolution the cause shows at the phase edges: the delay cell's switches kick the OTA's output CM by -60 mV at the end of p2 and by +30 to +130 mV at the end of p1, within 1 to 2 ns of the early phases, and the OTA's CMFB switches, two slow inverters behind P1 and P2, open inside that kick. The charge that Cs carries out of the CMG node is then set by the kicked output CM, not the settled one, so the loop holds the settled CM off by the kick it samples. A correction on CMG in p2 (a second Cs pair on opposite phases, 100 fF) only halved it (-23 mV worst at ff), two 200 fF pairs gave -18 mV, and a 20 k / 1 pF low-pass on the VCM the Cs sample, with a 1 pF decoupling on VBP, made the single pair worse (-56 mV): the reference was not the part that moved. Fix: Cs senses the output CM through a low-pass: poly resistors (res_high_po_0p35) in series with the p1 CMFB switches on the Cs side, L 8 (about 10 k) on the output side and L 80 (about 90 k) on the CMG side, and a p1 switch (MS1EN/MS1EP) joining the two Cs bottom plates, so the CM path has 100 k against Cs (a 10 ns low-pass, which a 1 to 2 ns kick reaches attenuated) while the differential charge that Cs takes from the outputs at the start of p1 passes only the 10 k resistors and settles in about 1 ns. Wake bench at ff: cm_err 2.41 mV, cm_settle 0.20 us, wake 1.254 us (commit f2857e9); settle bench at ss_hot: 17.48 ns, p1 0.027 %, step 0.486 % (commit f2857e9; 17.53 ns, 0.022 %, 0.492 % at 371d46a).

### ota: the CMFB's sense resistors on both sides doubled the p1 sampling error (closed)
Cause: the first cut of the fix above put L 45 (about 50 k) on all four sides (commit c828672): wake cm_err 2.64 mV at ff, 4.35 tt, 5.30 ss, 6.41 ss_hot, but the settle bench at ss_hot read p1_err 0.145 % (row 0.1; 0.022 % at 371d46a), and 0.095 % with L 20. At the start of p1 each Cs, refreshed to the same VCM - VBP, takes the outputs' differential voltage, and that charge flowed through all four resistors (2R Cs, 10 ns), so A1 was still being pulled when B1 sampled it. Fix: the split above, with the bottom plates joined in p1, which takes the differential charge out of the large resistors.

### ota_loop: no operating point at ff, vod = +0.5 V, with the bottom-plate switch MS1E (open)
Cause not found: with MS1EN/MS1EP (the p1 switch joining the Cs bottom plates) the ota_loop bench at ff, vod = +0.5 V, falls back to a transient operating point and had not finished after 12 minutes (commit f2857e9); the same deck with the 371d46a OTA, or with f2857e9's OTA without MS1E, converges in under 3 minutes (gain 64.2 dB, pm 64.68 deg at 371d46a, 64.09 deg without MS1E; cm_pm 86.4 deg in all three). vod = -0.5 and 0 converge with MS1E (ff: A1 gain 66.6 dB, pm 64.6 deg at vod 0). Without MS1E the differential charge passes the 90 k resistors and p1 sampling reads 0.145 % at ss_hot (note above). Being tried: all four resistors at L 8 (about 10 k) without MS1E.
Fix for this cut: MS1E removed and all four sense resistors at L 8 (about 10 k; a 2 ns CM low-pass): wake cm_err 8.85 mV at ff, settle bench at ss_hot 17.48 ns, p1 0.041 %, step 0.487 %, ota_loop at ff vod +0.5 converges (gain 64.2 dB, pm 64.62 deg, cm_pm 86.4 deg) (commit after 975ffef). The MS1E split (2.4 mV at ff, p1 0.027 %) waits on the operating point.

### wake bench: common mode 20 to 25 mV off at ff after VALID, with the 7 um top-plate switch (open)
Cause: the two fixes were made apart: the CMFB's sense resistors against the 5 um top-plate switch (wake
at ff 1.254 us, cm_err 8.85 mV), the 7 um switch with 70 um boosters against the old CMFB. Together
(commit 3649fc0, schematic, wake bench at ff): cm_err_mv 8.84 (the last p2 before VALID, two periods
after the release) but the free-running common mode then drifts to 20 to 25 mV from VCM in the periods
after VALID (samples 27 to 48 of 49), so cm_settle_us reads 2.40 and wake_us the interval's length
(2.5 us). The larger switch's gate charge kicks the outputs harder at the phase edges than the 2 ns
sense low-pass removes. Settle bench at ss_hot on the same netlist: 17.37 ns, p1 0.032 %, step 0.56 %.
Fix not made in this cut: the sense resistors' split with the bottom plates joined in p1 (2.4 mV at ff
with the 5 um switch) waits on its ota_loop operating point (note above).

## OTA network benches (ota_loop, ota_swing): run time and the ff_cold operating point
### ota_loop and ota_swing: most of their time went on operating points that failed first
Cause: each AC run solved the whole network's operating point from scratch (ngspice always does), and at vod = +-0.5 V Newton, dynamic and true gmin stepping all failed before source stepping found it: 23 s of a 25 s point at tt, against 9 s for source stepping alone. Newton failed even from the solution's own node voltages given as .nodeset (written by wrnodev), so a better start did not help. ota_loop re-parsed the deck for each of its four runs (alterparam, reset) and solved a fifth point for the bias lines; ota_swing solved 44 points, one copy moved at a time. Fix: ota_loop alters the injections' AC magnitudes (no re-parse) and reads the bias lines from run 1's operating point (keepopinfo): four points. ota_swing reads the four transfer-phase copies in one point, each at its own target (their operating points are independent; a failed joint point falls back to one copy at a time): 11 points. The servos use tanh in place of min/max (same slope and limits). Going straight to source stepping (noopiter, gminsteps=0) cut a point at vod = +0.5 V from 23 to 9 s, but at tt, vod = -0.5 V source stepping alone failed (singular matrix at xbxa1p2.n4, transient op): the decks keep ngspice's whole chain, so each point still pays for the failed Newton and gmin stepping. Result (benches at commit 8324968, CPU seconds, one run at a time): ota_loop over tt and ss_hot at vod -0.5, 0, +0.5, 449 s before and 350 s after; ota_swing 225 to 143 s at tt and 242 to 126 s at ss_hot; figures as before within 0.11 dB and 0.1 degree (the row figures gain_db and pm_deg within 0.005 dB and 0.0002 degree). Source stepping alone also moved ota_swing's readings: at tt three copies read their 6 dB swing 37.5 mV short on the negative side (the full chain and each copy alone agree on the old figure).
### ota_loop at ff_cold, vod = +-0.5 V: still no operating point (open)
Cause, as far as seen: at ff, -40 C the CMFB capacitor plates (CSPT, CSPB, CSNT, CSNB) reach DC only through their switches, whose off-state conductance at -40 C is nearly nothing; while the supplies are stepped or ramped those switches are off and the plates float. Newton, both gmin steppings and source stepping fail, and the transient op reports a singular matrix at xgm.xo.csnt and xgm.xo.cspb, then at xb1p1.xo.p1a and xb1p1.xo.cspb (crossing configuration, ff_cold, vod = +0.5 V, commit 8324968, with the tanh servo; run stopped during the transient op). Not fixed in this cut; the bench's own start (nodesets on these plates at the levels their switches give, VCM, VBP, CMG or the outputs, or a transient op with the plates held) is the next thing to try.
### ota_loop: a silent vod in hand runs
Cause: the network sets .param vod=0 and signoff's own vod comes once in the header and again after the deck; a hand run of signoff's deck without that trailer runs at vod = 0 while its header reads 0.5. Fix: none needed in signoff's runs (the trailer wins); hand runs must keep the trailer.
Taken back at the merge with the CMFB's sense resistors (commit a3123be): with them, the faster ota_loop
found no operating point at ss_hot, vod -0.5 V (transient operating point failed), and ota_swing none at
ss_hot, while the former bench on the same OTA converged at every vod (gain_db 60.8816 at +-0.5 V,
66.6859 at 0). The benches are the former ones again; the time saving waits on an operating point that
holds with the resistors.


## Drawn first resonator, second pass (array tracks, output rails)
### array: top-plate tracks over other units coupled A1_TP to A1_TN 72 fF and A1_TN to B1_TP 61 fF (closed)
Cause: each unit's top plate reached its bus by a met5 track over its own column, so a track from an upper row ran over the met4 top plates of the units below it (A1's tracks run down, B1's up): eight crossings of A1_TP over A1_TN, eight of B1_TP over A1_TN, four of B1_TN over A1_TP, about 8 fF each. Fix: the channel between columns 21 um wide (was 8), the unit's met4 tab left into it and its met5 track there, beside the met4 bottom-plate lines and over no unit (row 0 nearest the unit, so that A1's tracks pass no other row's tab); the dummy bridges across the channels 4 um tall; the top-plate buses in the order TP, SP, then 8 um, SN, TN (side by side TP and TN coupled 28 fF). Extracted (signoff's extraction, commit 98966a6 against f6bb5cd), fF: A1_TP to A1_TN 72.1 to 19.3, A1_TN to B1_TP 60.5 to 10.2, A1_TP to B1_TN 33.3 to 8.2, A1_TP to VSS 97.6 to 67.6, A1_TP in all 660 to 561, A1_SP to A1_SN 38.9 to 16.3. Settle bench at ss_hot (extracted, fingers merged): settle_ns 20.35 to 20.15 (B1 17.25 to 15.85), p1_err_pct 0.133 to 0.106. The top plates were not what held A1 back (next note).

### extracted core at ss_hot: the outputs' wiring sets A1's settling (open: 19.86 ns against the 19 aimed at, p1 0.106 % against 0.1)
Settle bench at ss_hot with the extracted core of commit 3db1991 and every wiring capacitor on AP and AN removed except the C2 units' own (a diagnostic netlist, not a design): settle_ns 17.85 against 20.15 with them, p1_err_pct 0.078 against 0.106; the schematic reads 17.53. Cause: AP and AN run about 1.6 mm each (the OTA row's output rails to the last CMFB sense switch, the switch rows' rails, the line up the array's left side to B1's row, the bus under the array), about 0.09 fF/um to the substrate alone: 600 fF a side in all, 156 of it to VSS. Tried, each DRC clean and LVS matched: (1) the switches on the outputs moved up the rows, the OTA's output reset beside Cc and the CMFB's sense switches ahead of the CS plates (commit 98966a6): AP 674 to 603 fF, settle_ns 20.79 to 20.35, p1_err_pct 0.143 to 0.133, but the phase lines came beside CSPT (CSPT to P1A 0.4 to 3.2 fF) and the common mode rose 7 mV (cm_err_mv 15.3 to 22.3); (2) the CMFB cluster back in its old order, the reset kept beside Cc (commit 3db1991, with the array's channels of the note above): AP 611 fF, settle_ns 20.15, cm_err_mv 16.9; (3) the output switches at the head of both rows and the AP and AN buses apart (AP to AN 37 to 18 fF; commit a7da205): AP 560 fF, settle_ns 19.86 (B1 15.35), p1_err_pct 0.108; (4) the bottom-plate buses in P and N groups by their p1 nets (A1_BYP to A1_BYN 23 to 4 fF, YP to YN 20 to 15; commit fc9750b): settle_ns 19.86 (B1 15.25), p1_err_pct 0.106 (A1's Cy sampling B1's output), cm_err_mv 16.8, step error 0.26 %; at tt 15.45 ns (B1 10.92), p1_err_pct 0.031, cm_a1 0.9500 and cm_b1 0.9665 V (schematic 0.9504 and 0.9460: B1 20.5 mV over, was 18.1 at commit 400d960), step error 0.17 %. What would close it: a floorplan with each OTA copy beside the array's edge and the output switches between them, so the outputs do not go round the switch rows' rails (not tried here).

### extracted core with the CMFB's sense resistors: p1 error 0.185 % at ss_hot, common mode 27 to 29 mV over VCM (open)
The four res_high_po_0p35 (L 8) drawn in the CMFB cluster (commit 3b20aca; DRC clean, LVS matched). Settle bench, extracted core with the fingers merged: at tt settle_ns 15.45 (B1 11.01), p1_err_pct 0.052, cm_a1 0.9717 and cm_b1 0.9794 V (cm_err_mv 29.4), step error 0.16 %; at ss_hot settle_ns 19.86 (B1 16.35), p1_err_pct 0.185, cm_err_mv 26.9, step error 0.25 % (without them, commit fc9750b: 0.031 and 0.106 %, cm_err_mv 16.5 and 16.8). Cause not found in the time: the resistors' own wiring is small (CSPTR 11.6 fF, CSPBR 10.2 fF in all), CSPT to CSNT rose 5.5 to 10.0 fF; the schematic's figures with the resistors are needed to tell the layout's share from the OTA change's.

## The CMFB's sense resistors on the drawn core (taken back)
### wake bench: the sense resistors made the extracted core's common mode worse
Cause not separated: on the schematic the four 10 k sense resistors took the wake common mode at ff from
36.1 to 8.8 mV, but on the drawn core (extracted, fingers merged) they made it worse. Wake bench, same
benches and layout but for the resistors: with them (commit 8555d15) tt cm_err 28.3 mV, ff 24.2 mV,
both wakes 2.5 us; without them (layout commit fc9750b, OTA of 9e81deb) tt 16.4 mV and wake 1.2548 us,
ff 23.7 mV and 2.5 us. The settle bench at ss_hot read p1_err 0.185 % with them against 0.106 %
without. Fix for this cut: the OTA without the sense resistors (xschem/ota.sch as at 9e81deb) and the
layout without them (layout/resonator1.tcl as at fc9750b); wake at ff stays open (signoff/pending).

### extracted settle bench at ss: operating point only by the transient fallback (open)
In the CI run of commit 40f34c4 the settle bench at ss (both configurations, resonator1 extracted) found
its operating point only through ngspice's transient fallback (two 'Transient op' lines in each run.log;
none at tt, ss_hot or ff); signoff notes it. Its figures (settling 16.31 ns, p1 0.026 %, step 0.24 %) sit
between tt's and ss_hot's. Not traced in this cut: which extracted node floats at -40 C (the CMFB plates
reach DC only through their switches, as in the ota_loop note at ff_cold).

## Behavioural model (model/)
### model_agreement, attempt 1: ideal parameters, 7.6 % of full scale at tt against 5 (taken on by attempt 2)
The modulator records of the CI run of commit ad17d70 (256 periods after VALID, tone on bin 65), replayed
from zero state at RES release with ideal_params(): y1_rms_pct 7.63 at tt, 3.45 at ss, 6.77 at ss_hot,
7.17 at ff. The error is a tone that beats between the input's 5.078 MHz and the resonator's 5 MHz:
zero at RES release, largest near period 130, small again at 256 (the lossless resonator rings for
every input-path error, finding R3). Cause, as fitted (least squares over the record, not a design
figure): at tt, ss_hot and ff a loss of about 0.35 % of each sampled input in A1 and in B1 (e_p1 0.0038,
0.0034, 0.0035) leaves 0.26, 0.64 and 0.69 %; the settle bench reads 0.03 to 0.1 % at p1 on the
extracted core, so the bench misses part of it. At ss the error is in quadrature with the tone (a
phase, not a loss): no single e_p1, e_p2 or gain fits it (2.95 % at best); A1's and B1's C3 ratios 4 %
apart fit it to 0.19 %. Fix: the row is judged with each corner's characterised parameters (sndr
command bench); if it stays above 5 %, the p1 sampling of the macro is what to measure next.

## Wake-up sequencer logic (Icarus bench, stock flow)
### bench: first cut read 16 mismatches at count values 23 and 25 (closed; the sequencer was right)
Cause: the bench's driver made P1's falling edge only in its period-end and go-to steps, so when the
0.1 ns check after a PD edge crossed the half period, P1 stayed high and the next rising edge was no
edge; the reference model counted it, the sequencer did not. Fix: the falling edge is made inside the
one wait step that every part of the driver goes through. No fault of the sequencer has been found:
its RTL is unchanged.

## Block characterisation for the model (sndr bench, benches/characterise.py)
### settling errors: a second copy of the resonator is another mismatch sample (closed)
Cause: the settle bench's method (a 20 MHz copy beside a copy with stretched phases) read A1's held
output 5 to 10 mV apart between the copies in sample 1 at tt, before any step: each copy draws its own
mismatch, so the pair compares two circuits (e_p2 read -0.4 %). Fix: one copy, two transients in one
run (the clock chosen by a source that `alter` sets between them), which keep the same draw.
### p2 error read at P2E falling overstates what the next cell samples (closed)
Cause: after the top-plate switch opens the OTA goes on settling as a hold (beta_p1 about 0.85), so A1's
output at the end of the next p1 is nearer the final value than at P2E falling; subtracting the p2 error
from the p1 figure then gave e_p1 of -9e-5. Fix: e_p2 stays the interface's (at P2E falling); e_p1 is the
driver's output less the sampled charge at P1E falling, the fast run against the stretched one, so it
holds no p2 error. Fractions at the simulation's resolution (a few 1e-5) can read negative; the model's
range starts at zero, so they enter as zero and are printed as measured (a1_e_p1_measured ...).
### OTA networks under signoff's settings: operating points and DC sweeps (closed)
Cause: run as a plain ngspice deck the OTA deck took 15 s; under signoff's start-up file (ngbehavior=hsa) its operating
points without mismatch (sample 0) each fell to gmin stepping, and a DC sweep of the servos' target from 0
to +-0.9 V (20 mV steps, for the 6 dB swing) fell to gmin or source stepping at every point: over 5
minutes a side, where as a plain deck 300 Newton iterations a point (itl2) made it 11 s. An open-loop input sweep
and a slow transient ramp (servos frozen) did no better (the ramp's summing nodes sat 0.1 V apart). Fix:
itl1 = 500 for the operating points, and the swing from the 100 Hz gain with the target at +-0.5, 0.6,
0.7 and 0.8 V (each an operating point, all four copies together), linear in dB between points: 8 points.
The same network reads A1's gain 68.3 dB under signoff's settings against 66.4 dB as a plain deck (tt, sample 0).
### OTA networks at ss, -40 C: no operating point at VOD = +-0.8 V (closed)
Cause: with all four copies' servos at +-0.8 V, Newton, gmin and source stepping and the transient
operating point all failed (singular matrix on the sampling networks' switch nodes), ngspice exited 1,
and the failed point's gain repeated the last one's. Fix: each side of the swing search stops at the
first point where every copy has fallen 6 dB (at ss the crossing lies between 0.6 and 0.7 V), and any
failed analysis still ends the bench (an error line or a non-zero exit fails the deck). Then -0.7 V
failed the same way at ss; with the differential servo's gain 5 in place of ota_loop's 50 (loop gain
still over 1e4) +-0.7 and +-0.8 V converged with no stepping failure, A1's gain at 0.7 V 1047.18 against
1046.95.
### settling check: a held offset moved the step (closed)
Cause: at ss, sample 1, A1 held 15 mV after reset, so its step read 0.4722 V and the bench stopped on
its check that each step is 0.5 V within 5 %; C3 cancels the old value, so the cell lands on 0.4875 V
and the step is new less old. Fix: the check is on the landing (+0.5 and -0.5 V within 5 %); e_p2 stays
the missing part of the step, as the model applies it.
### model_agreement, attempt 2: each corner's characterised parameters, met at tt and ff only (open)
The modulator bench's own records (one run at each corner: tt on the char branch at commit 9b90160, ss,
ss_hot and ff at commit 9ca328b; `signoff sim signoff/kagres.toml modulator --corner C`), each replayed
with the parameters that the same run characterised (benches/characterise.py beside the transient):
y1_rms_pct 3.235 at tt, 7.953 at ss, 8.776 at ss_hot, 4.781 at ff against 5. Taking one kind of
parameter back to ideal at a time (the same records; replays outside the bench with model.record.agreement):
- ss_hot: without the clip at the 6 dB swing 3.34 % (swings 0.36 to 0.50 V there, and the transistors'
  y1 runs past them: the OTA's gain falls, it does not clip); with only the measured ratios 2.47 %.
- ss: the measured ratios make it worse (ideal ratios 5.13 %, measured 7.95 %; at tt the same ratios take
  7.63 to 3.20 %), though B1's ratios differ by 0.05 % between tt and ss: at ss the transistors' resonator
  is detuned by something the capacitor ratios do not hold (the fit of attempt 1: a phase, as if C3 of A1 and B1
  were 4 % apart).
- The record's sampling instant: x read 0.3 ns after P1E falling moves the figures by 1 to 3 points
  either way (tt 3.23 -> 5.95, ss 7.95 -> 8.31, ss_hot 8.78 -> 11.47, ff 4.78 -> 4.70); the top plate's
  charge-injection kick (30 mV common mode, 1 to 2 mV differential on x) lies in that window. Finding
  R3's sensitivity (0.5 ns of skew, 10.8 %) is what the row measures.
Fix not found yet: the record's x as the charge that the top plate freezes (at the top-plate switch's
turn-off, not P1E's half-swing) and the cause of the detuning at ss are the next steps.

### model_agreement, attempt 3: the measured gain against output in place of the clip (not adopted)
The sndr bench's OTA deck reads each copy's gain at 0, +-0.5, 0.6, 0.7 and 0.8 V (until it has fallen 6
dB). Evaluated outside the bench on the same four records: each cell's finite-gain term taken from that curve at
its output level (linear in dB between points, extrapolated past the last), no clip: 3.34 % at tt, 7.11
at ss, 4.35 at ss_hot, 5.07 at ff. It mends ss_hot but not ss, and ff moves past 5; the model keeps the
plan's clip at the 6 dB swing (finding R9), and the row stays open at ss and ss_hot.

### sndr row: 56.4 to 59.7 dB at tt and ss against 60 (open)
Cause: the model clips each cell at its OTA's 6 dB swing (architecture section 7, finding R9): 0.61 to
0.65 V for A1 and B1 at tt and ss, 0.56 V for B2 at ss sample 2, against A1's and B1's peaks of about
0.64 V at -6 dBFS (the ideal loop's 0.68 V). At ss sample 0 the parameters give 59.72 dB with the clip
and 62.75 dB without it; at tt sample 0 noise takes 2.7 dB (64.6 dB without noise or clip). Samples
(sndr bench, commit d128d30): tt 59.85, 62.14, 58.87 dB; ss 59.72, 61.44, 56.42 dB; sample 0 at ss_hot
40.44 dB (swings 0.36 to 0.50 V) and ff 57.76 dB. Near the clip the figure is chaotic: tt sample 0 read
60.61 dB at commit 9b90160 with parameters equal to 1e-6. Not mended here: the swing is the OTA's
(row ota_swing_gain, three attempts recorded under OTA and bias).
### CI: 59 minutes against the 30 aimed at, and one sndr run out of time (open)
Cause: the CI run of commit a0b88c4 (`bash .ci/run` on a clean clone, 8 cores) spent 2307 s in the
macro's specification benches and 1190 s in its faults. The sndr bench took 290 to 472 s a run there
(about 140 to 210 s alone on one core): its 16 runs shared the cores with the four modulator runs, their
characterisations and the drawn core's configuration (TEST_J 3). tt sample 3 ran out of its 10 minutes
with its OTA deck still in source stepping for an operating point, so that run gave no figure (the row
is open anyway); in the CI run of da091b3 the same sample's deck ended on gmin and source stepping
failed and a transient operating point stopped on 'timestep too small': that sample's OTA networks have
no operating point under signoff's settings, whatever the load. The circuit fault reruns the sndr row at every corner and sample, and the faults check
ran it although the row fails without the fault. Next: the OTA deck's operating points (each one pays
for the failed Newton and gmin stepping first, as the ota_loop note above found), a longer limit for the
sndr bench once its time under load is measured, and the drawn core's configuration started after the
macro's modulator runs rather than beside them.

### e_p1 at ss_hot: B1's reads -6.0e-4, more than the resolution (open)
Cause not found: at ss_hot, sample 0, the charge sampled on B1's input capacitor at P1E falling leads
A1's output by 6.0e-4 of the step more in the 20 MHz run than in the stretched one (B2 -1.5e-4), while A1
is still settling from a p2 error of 5.0e-4 (at P2E falling). The model's range starts at zero, so it
enters as zero; A1's own p2 error (5.0e-4) and the settle bench's p1 figure (0.106 %, which holds A1's
p2 error) say the sampled value is short, not long. Next: read the sampled charge against the stretched
run's final value only (e_p1 + e_p2 of the driver together) and compare with the settle bench at ss_hot.

## OTA output swing for the sndr row (finding R9)
### sndr: OTA swing attempt 1 (bias levels: NCAS 30 mV lower, PCAS 30 mV higher; on branch swing, not merged)
Cause: at ss_hot, with the sndr bench's own OTA networks (sndr_ota deck), A1 at vod = +-0.7 V had its
PMOS cascode 44 mV under Vdsat (Vsd 0.142 V against 0.186 V) and its NMOS cascode at Vdsat (0.161 against
0.168 V), while the input device kept 0.275 V against 0.134 V and the load 0.26 against 0.17 V; the
smaller copies, whose cascodes have less Vgs than A1's, had their cascodes deeper in triode (B2's PMOS
cascode 48 mV across). A sweep of ideal offsets on NCAS and PCAS at ss_hot put the best shared levels
near NCAS - 30 mV and PCAS + 30 mV; more of either takes A1's gain at +-0.5 V under the ota_gain row.
Change (commit 7adb0a5): RN L 4.59 to 4.09 (NCAS 0.276 V over VICM at tt), RP L 3.24 to 2.89 (PCAS
1.417 V under VDDA at tt). Figures, sample 0 (sndr bench, swings a1/b1/a2/b2 in V; first cut 9ca328b):
ss_hot 0.533/0.531/0.524/0.506 (was 0.503/0.500/0.463/0.362), sndr_db 36.32 (was 40.44); tt
0.684/0.679/0.674/0.660, 62.08 dB (was 59.85); ss 0.670/0.677/0.676/0.665, 62.59 dB (was 59.72); ff
0.669/0.663/0.660/0.648, 61.64 dB (was 57.76). settle bench at ss_hot (extracted core): settle_ns
19.86 (9ca328b 19.86), p1_err_pct 0.108 (0.106), step_err_pct 0.277 (0.265). ota_loop at ss_hot, vod =
0.5: gain_db 61.19, pm_deg 65.12, cm_pm_deg 83.78. bias bench at tt: startup_us 0.375. The case for it: every copy's
swing grew at every corner, tt, ss and ff now pass the sndr row at sample 0 and no row changed from
met to missed; not better in every figure: ss_hot still fails with A1 clipping at 0.53 V under peaks
of 0.64 V, where the model is in overload and its figure moves by chance (36 against 40 dB, both far
under 60), and settling_p1, already open, moved 0.002 %. Not merged in this cut: it came after the final CI
run (commit a0b88c4), and wake, wake_cm, ota_swing_gain, ota_psrr and powerdown, which follow the bias
levels, were not run with it; it is the first candidate for the next round (branch swing, commit 7adb0a5).
### sndr: OTA swing attempt 2 (VICM 60 mV lower, NCAS and PCAS further; taken back)
Cause: after attempt 1, A1 at ss_hot still clipped at 0.53 V; ideal offsets in the sndr_ota networks
at ss_hot gave A1 0.59 V with VICM 60 mV lower (NCAS following), NCAS a further 30 mV lower and PCAS
20 mV higher (the tail's 0.16 V drop given to the low output). Change (commit 6188a8b): RTR, RT, RTRB L 16
to 9.5, RTN 1.78 to 0.69, RTB 4 to 2.07 (VICM about 0.74 V at tt), RN L 3.55, RP L 2.64. Figures,
sample 0 (sndr bench, swings a1/b1/a2/b2 in V): ss_hot 0.589/0.590/0.577/0.544, sndr_db 50.38 (attempt 1
36.32); tt 0.789/0.798/0.796/0.776, 62.02 dB; A1's p2 settling error in the sndr bench at ss_hot rose
from 5.0e-4 to 6.7e-4. settle bench at ss_hot (extracted core): settle_ns 20.33 against 20 (missed;
attempt 1 19.86), p1_err_pct 0.118, step_err_pct 0.259. ota_loop at ss_hot, vod = 0.5: gain_db 61.75,
pm_deg 65.01, cm_pm_deg 83.44. Not run: bias at tt, sndr at ss and ff. Taken back (commit 6a00eb9: bias.sch
as at attempt 1), since the locked settling row is lost: with the tail at 0.10 V the tail device nears
triode and A1's slewing and settling at ss_hot slow. Next: the same swing needs the PMOS side's Vdsat
lower (wider loads, a layout change in resonator1) or A1's tail kept and the low output's headroom
found elsewhere; A1 at ss_hot has no settling margin (19.86 against 20 ns) for any bias move that slows it.

## The model's gain curve, trip point and the sndr bench's cost (findings Y1, Y3, Y5, Y6)
Runs named here: "head" is commit 17c23e1's circuit (B1's capacitors 2Cu1) with this round's benches and
model, its resonator1 simulated as the schematic (spice/resonator1.spice with its wire loads): at 17c23e1
the drawn core's layout does not match its schematic yet (signoff's LVS: XB1/XCIP area 1484 against
742), so no extracted netlist exists there. "846" is commit 846cde5's circuit with the drawn core
extracted and this round's benches and model. Each run: `signoff sim signoff/kagres.toml sndr --corner C
--samples N -j 1` on one core, CPU from /usr/bin/time (user plus system).
### sndr bench cost: 162 CPU-s a run at tt (head, sample 0) with the first cut's decks
Cause: the OTA deck solved 16 operating points of one circuit holding all four copies; every one failed
Newton, went to dynamic gmin stepping, and five (the swing points) on to true gmin and source stepping
(63 s of the run). The settle decks took 40 s each (0.1 ns steps), the comparator deck 14 s (20 ps steps).
Figures (head, tt, sample 0, code of 17c23e1): 159.96 s user, 1.79 s system, sndr_db 59.83 (the clip).
### OTA deck attempt 1: a DC sweep of each copy's servo target (taken back)
Each point of a DC sweep starts from the last; here every point still failed Newton and fell to gmin
stepping, some to source stepping: 58 s for one side of the four copies at tt, even with 1 mV steps
(71 of 100 points to gmin stepping) and itl2 = 400. Cause, found by taking parts out of a one-copy deck:
the behavioural (B) sources of the servos (tanh) and the CMFB node's servo; with linear controlled (E)
sources and the CMFB node held, every point converged directly (100 points in 1.4 s).
### OTA deck attempt 2: one circuit, each point its own operating point from the servos' targets (taken back)
Nodesets at the servos' targets (outputs at VCM -+ VOD/2, summing nodes at VICM), re-evaluated at each
point (alterparam, reset), E sources for the servos and the CMFB node at the switched-capacitor CMFB's
equilibrium (CMG = VBP + output CM - VCM). One copy alone converged directly at every point; four copies
in one circuit still fell to gmin stepping at every point, and at +-0.7 V no operating point was found
at all (gmin, source stepping and the transient one failed; singular matrix at the CMFB capacitors'
bottom plates), which took every copy's later points with it. Adding each bias block's outputs as
nodesets from a first operating point made it worse: after the reset the next operating point failed
outright and A1's gain read 0.24. Taken back.
### OTA deck attempt 3: one deck a copy (adopted)
Each copy in its own deck, with its own bias block, its cell's capacitors as the caps deck measured them
(so B1's 2Cu1 enters on its own) and the nodesets of attempt 2: at tt each deck takes 1.3 to 5.2 s for
A(0), supply, two noise analyses and 13 operating points of the gain curve; each operating point still
passes through dynamic gmin stepping once (about 0.1 s; no true gmin or source stepping at tt or ss_hot,
sample 0). The gain at 0 is unchanged (A1 2590.29 against 2590.38 at tt).
### settle and comparator decks: coarser steps (adopted)
sndr_settle.sp with at most 0.25 ns a step in place of 0.1 ns (head, resonator 1, tt, sample 0): 24.7 s
against 31.4 s CPU; e_p2 of A1 2.4e-6 to 8.2e-5, of B1 2.43e-4 to 2.01e-4, e_p1 of B1 5.6e-5 to 2.8e-5,
of A1 -8e-6 to -1e-5: each moved by less than 1e-4 of the step, under A1's leak 1/(A beta) of 1.7e-3;
0.5 ns steps gave 22.1 s and moved them as much (not taken: little more gained). sndr_comparator.sp with
100 ps steps in place of 20 ps: the same strobes decided in both ramps (k 11 and 10 at tt), 2.6 s
against 12.9 s. Result (head, tt, sample 0, commit 91c9cc4): 74.32 s user and 1.84 s system (76 CPU-s,
162 before); ss_hot: 84.66 and 1.45 (86 CPU-s).
### sndr with A(v) (finding Y1)
The OTA deck measures each copy's secant gain at output offsets 0, +-0.3, +-0.5 ... +-0.9 V; the model
takes A(v) in dB between them in both leak terms and holds the output at the curve's ends (architecture
section 7). Figures (head, sample 0, commit 91c9cc4): tt 62.62 dB (A1's A(v) 68.27 dB at 0, 66.13 at
0.7 V, 59.37 at 0.9 V; thermal_snr_db 66.81), ss_hot 62.62 dB (A1 66.70 at 0, 60.04 at 0.7, 50.20 at
0.9 V; thermal_snr_db 66.31); every copy keeps a gain far above 1/beta_p2 out to 0.9 V at both corners,
so v_max is 0.9 V (the last point measured). The same parameters through the first cut's clip (A(0)
everywhere, clipped where A(v) has fallen 6 dB: 0.77 to 0.83 V at tt, 0.62 to 0.68 V at ss_hot;
model.clip_params): 62.58 and 62.14 dB; the first cut's 40 dB at ss_hot came from its clip at the
incremental gain's 6 dB point (0.36 to 0.50 V), under the cells' peaks. tt sample 1: 62.58 dB (trip point
-5.28 mV). 846 at tt and
ss_hot, sample 0 (commit dff2fac): 62.37 and 62.16 dB (thermal_snr_db 65.63 and 65.16 with B1 at one
Cu1); with the clip 62.21 and 62.07 dB.
### model_agreement at tt worse with the caps deck in antiphase (open)
The caps deck now drives P and N in antiphase (finding Y3): on 846's extracted core B1's Cin/C2 reads
1.0020 and C3/C2 1.0021 at tt (0.9956 and 0.9959 in phase), as a hand sum of the extracted couplings
gives (docs: the model checked against the whole macro). Replaying the 1024-period tt record (846, no
noise) gives 8.47 % with the new parameters against 4.31 % with the first cut's; B1's ratios alone make
the difference (old ratios in the new set: 4.41 %). A search over B1's two ratios on the record's first
400 periods fits Cin/C2 = 0.995 and C3/C2 = 1.001 (0.52 %): C3 is as the antiphase deck reads it, and
B1's input transfer is some 0.7 % short of its capacitors in operation, the loss of the sampled input
already seen under "Behavioural model" (about 0.35 % in A1 and in B1) and not held by the settle
deck's e_p1. At ss_hot the same replay improved from 13.50 % (the first cut's model and parameters) to
4.52 % (4.75 % with the clip at A(v)'s 6 dB point). Next: measure the charge that B1's Cin carries in
operation (the sampled input at P1E falling against the charge delivered in p2) rather than the
frozen-clock capacitance.
### every sndr run finds its operating points (Y6): tt over four samples, the planted circuit fault
head, tt, samples 1 to 4 (`--samples 4 -j 1`, code of 91c9cc4): 62.58, 62.77, 63.69, 62.76 dB
(thermal_snr_db 66.80 to 66.82; trip points -5.28, 3.23, -1.53 and 7.23 mV); sample 3, which found
no operating point in the CI runs of a0b88c4 and da091b3, found all of them (its OTA decks: 13 to 17
passes through dynamic gmin stepping, 0 to 5 through true gmin stepping, no source stepping, 4.1 to
5.6 s each); 327 s user and 5 s system for the four runs. The planted circuit fault
(tests/faults/delay_a_c3_unit.patch, applied with patch -p1 to a copy of head): A2's C3/C2 reads 0.7497
and sndr_db at tt sample 0 falls from 62.62 to 30.87 dB (80.6 s user), so it still moves the model's figure.
### model_agreement on 256 periods at every corner (846, commit dff2fac)
`signoff sim signoff/kagres.toml modulator --corner C`, sample 0: y1_rms_pct (A(v)) / with the clip: tt
6.534 / 6.689 (missed, 3.235 in the CI run of a0b88c4), ss 2.164 / 2.161 (7.953), ss_hot 3.816 / 4.142
(8.776), ff 4.950 / 5.181 (4.781). Cause of the tt miss as above (B1's ratios in antiphase against the
loop's transfer in operation); ff is met by 0.05 %. Open: the row fails at tt.
### sndr at ss and ff, sample 0 (head, commit 2cfbc9c)
ss 63.21 dB (thermal_snr_db 68.49), 84.7 CPU-s; ff 62.11 dB (65.43), 72.1 CPU-s. Every operating point
found; at ss B2's OTA deck still went to source stepping 7 times (8.2 s of the run; the other decks and
corners none): its start is not yet one that Newton always reaches directly.
### sndr at ss_hot over four samples (head, commit 2cfbc9c)
`--samples 4 -j 1`: 63.14, 62.53, 63.27, 62.62 dB (thermal_snr_db 66.29 to 66.32); 304 s user and 5 s
system for the four; every operating point found (B2's deck through source stepping once in sample 1,
twice in sample 2). Not run this round: ss and ff over samples 1 to 4, and the sndr row's 16 runs under
CI's load.

## First resonator re-budgeted at ss_hot (findings Y2, W5)
Figures here are schematic-level runs (`signoff sim signoff/kagres.toml BENCH --corner C`, with `--schematic`
for the benches that hold resonator1, whose drawn core still has B1 at 1Cu1), sample 0 unless named. The
noise figures marked "harness" come from a copy of the sndr bench's OTA networks (benches/sndr_ota.sp with
the netlists of the named commit, ss_hot, no mismatch) run by hand with ngspice's per-device noise
listing; they are design aids, not bench figures.

### noise: B1 at 2Cu1 alone gives 65.9 dB of thermal SNR at ss_hot (open, taken on below)
Commit 17c23e1 (B1's capacitors 2Cu1, OTA and bias of the third cut), sndr bench at ss_hot, samples 1 to
4, schematic: A1 231.4 to 231.9 uV a sample, B1 213.3 to 214.2 (third cut 232 and 282). Estimate of the
thermal SNR at -6 dBFS: A1's and B1's noise reach the input with a factor 2 each, white over fs/2, so the
in-band noise is 2 sqrt(nA1^2 + nB1^2) / sqrt(OSR) with OSR 50, against the tone's 0.1768 V rms (resonator
2's terms are divided by resonator 1's gain and left out: the third cut's 232 and 282 uV give 64.7 dB this
way, the review's figure). 231.7 and 213.7 uV give 65.9 dB against 66.5. The harness split A1's 232 uV into
215 uV in p2 (the OTA in its feedback network) and 87 uV in p1 (sampling); in p2 the input pair gave 53 %
of the power, the loads 21 %, the NMOS cascodes 12 % (through the X node's capacitance: 200/1 LVT), the PMOS
cascodes 5 %, the switches 9 %. So the rest had to come from the OTA's noise factor (next notes).
The sndr row at ss_hot in that run: 36.93 to 42.52 dB (the old swing, Y1).

### ota: swing by one current density in every copy (W5), attempt 1 (commit 7a5919c): settling lost
Cause of the old misses: the copies ran at densities five times apart on shared NCAS and PCAS (W5), and
A1's stack left about 0.1 V to each cascode at +-0.75 V at ss_hot (43.2 dB). Change: a width scale k on
the OTA (W and nf of the signal path and its replicas times k; k = 1 is a 1.0 mA tail), A1 and B1 k = 1
(B1 at 1.0 mA: its load doubled with 2Cu1), A2 0.4, B2 0.2: every copy at one density, so the shared
lines fit every copy. Loads and PMOS cascodes 800/0.5 (0.63 uA/um), NMOS cascodes LVT 300/0.75 (the W/L
of 400/1 at 56 % of its gate area); bias NCAS = VICM + 0.22 V (RN L 2.9), PCAS from a pfet replica at
the load's density (MPR 115/0.5, RP L 2.2): VDDA - PCAS 1.21 V at ss_hot, 1.39 ss, 1.28 tt, 1.16 ff, in
the middle of the windows that an ideal-bias sweep of the telescopic core found at each corner (ss_hot
1.15 to 1.25 V, ss 1.35 to 1.45, tt 1.25 to 1.4, ff 1.15 to 1.4). Figures: ota_swing at ss_hot A1 57.40,
B1 57.40, A2 57.04, B2 56.31 dB; at ff 59.12 (B2) to 59.80; at ss 64.89 to 65.27, but B2 at vod -0.75 V
found no operating point ("the analysis failed", so the row has no figure there). ota_loop at ss_hot:
ota_gain 62.96 dB, phase margin 68.76 deg, cm 83.40 deg. Harness noise: A1 p2 209.0 uV, B1 199.7 (the
smaller NMOS cascode gate took its share from 12 to 10 %). settle at ss_hot: 18.49 ns (A1; B1 14.09), p1
0.021 %, step 0.21 % (the third cut 17.4 ns on the schematic): the wider devices' capacitance on the
outputs and the X nodes slowed A1 at the same current. Kept, and mended by attempt 2.

### ota: attempt 2 (commits 999e7c9, dd89768): input pair 250/0.5, NMOS cascodes 250/0.6, A1 at 1.2 mA
Change: input pair 150 to 250 um (gm/Id 13 to 15), NMOS cascodes LVT 250/0.6 (a third less gate area on
X again), input and CMFB replicas at the new density (MDRP, MDRN, MRIP, MRIN 12.5 um; MRN 25/0.6), A1's
OTA at k = 1.2 on 60 uA of NTAIL1 (1.2 mA). Settle bench copies at ss_hot (the deck of the attempt-1 run
with only these netlist changes, replicas still 7.5 um): A1 at k = 1 16.41 ns, at k = 1.2 14.43 ns, but
cm_err 22.9 and 24.3 mV (the replicas off the input's density); with the replicas at 12.5 um (settle
bench, commit 999e7c9): 14.64 ns (A1; B1 12.50), p1 0.0063 %, cm_err 10.7 mV, step 0.227 %. Harness
noise: A1 p2 198.6 uV, B1 188.2 (p1 87.5 and 71.4). bias bench at tt with the gate area of the new
cascodes on NCAS and PCAS (4.3 and 11.3 pF, were 8 and 6): startup 0.456 us, PCAS last, its 72 uA sink
slewing 11 pF; the PCAS stack went to 108 uA (MNS m = 18, MPR 172/0.5, RP L 1.1), commit dd89768.
Figures of this design (input pair 250 um, commit dd89768, schematic): ota_swing 56.77 dB at ss_hot (B2;
A1 57.87), 58.39 at ff, 61.38 at tt (ss 63.87 with the 72 uA PCAS stack of commit 999e7c9); ota_loop at
ss_hot 62.60 dB, 71.15 deg, cm 77.79 deg; at ff 61.47 dB (vod -0.5 V), 70.69 deg, cm 78.15 deg; settle at
tt 11.17 ns (B1 9.48), p1 0.0035 %; sndr at sample 0: ss_hot 62.38 dB, tt 62.46, ss 63.74; noise at
ss_hot (sndr bench) A1 217.0 uV, B1 201.3: 66.49 dB by the estimate above, against the 66.5 aimed at.

### ota: attempt 3 (commit after dd89768): input pair 350/0.5 for the last tenth of a dB of noise
Harness at ss_hot on the netlists of commit dd89768 with one change each: input pair 350 um, A1 p2 195.2
uV, B1 184.3 (66.63 dB with the p1 terms); PMOS cascodes 600 um, 200.0 and 189.4 (worse: the load's noise
through the lower cascode gm); loads 700 um, 198.2 and 187.9. Taken: input pair 350/0.5 nf 70 (1.4 uA/um
at k = 1), its replicas 17.5 um.
Figures (commit 2cc6f1c, schematic, sample 0): ota_swing 56.97 dB at ss_hot (B2; A1 57.99, B1 57.98, A2
57.74), 64.05 at ss, 61.51 at tt, 58.20 at ff; ota_loop at ss_hot 62.79 dB (vod -0.5 V), 71.14 deg, cm
72.62 deg; at tt 64.27 dB, 70.80 deg, cm 70.89 deg; at ff 61.37 dB (vod -0.5 V), 70.70 deg, cm 73.35 deg;
at ss no operating point at vod -0.5 V (next note); settle: ss_hot 13.93 ns (A1; B1 12.07), p1 0.0066 %,
step 0.266 %; tt 10.67 ns, 0.0054 %, 0.297 %; ss 11.71 ns, 0.0040 %, 0.782 %; ff 11.05 ns, 0.0269 %, 0.623
%; ota_psrr at ss_hot, 10 samples: 55.13 to 65.92 dB; bias: startup 0.400 us at tt, 0.425 us at ss_hot
(PCAS last), bias block 0.79 mW at tt; powerdown at ff 0.0157 uA; sndr at sample 0: ss_hot 62.66 dB
(noise A1 214.0, B1 197.7 uV: 66.63 dB by the estimate above), tt 63.15, ss 62.75. Not run on this
commit: sndr at ff and samples 1 to 4, the modulator (active power), ota_offset.

### ota_loop at ss: no operating point at vod -0.5 V with the new OTA (bench option added)
Cause: the nine networks' operating point at ss (-40 C) and vod = -0.5 V failed in gmin stepping, source
stepping and the transient op (singular matrix at the CMFB's p1 plates, as in the ff_cold note above);
option itl1=500 did not help (3.7 minutes, same failure). With option rshunt=1e12 (1e12 ohm from every
node to ground) the same deck's operating point converged in 25 s. Fix: ota_loop sets rshunt=1e12; the
figures it gives are below.

### wake: output common mode 41 mV at ff and 45 mV at ss at VALID (open)
wake bench, commit 2cc6f1c, schematic: ff 41.0 mV and 2.5 us (the third cut's schematic 36.1 mV), ss 45.3
mV and 2.5 us (was 8.2 mV: met). In wake A at ss the four cells' common mode sat 22, 23, 32 and 47 mV (A1,
B1, A2, B2) from VCM all through RES, then fell to 4 to 15 mV within a few periods of its release; VALID
came one period after the release, so the sample before it held the preset's error. Cause: during RES the
OTA's preset ties CMG to the replica's VBP and each output to VCM through an 8 um transmission gate; the
replica's error on the load gate (an operating-point run at ss: VBP minus the gate the loads need is 1.2,
1.3, 4.6 and 15 mV in A1, B1, A2, B2: the replicas of the scaled-down copies are narrow single-finger
devices, 3 um at k = 0.2) times the wide loads' gm (6.7 mS in A1) flows through the gates' on-resistance,
which is high at mid-rail at -40 C.
Fix (commits 14ec270 and d193d0e; figures below): the preset's transmission gates
24 um (nf 3, were 8 um), and B2's OTA at k = 0.4 on its 0.2 mA (as A2's; its replicas then as wide as
A2's, at half A2's density, where an ideal-bias sweep had kept every density from 0.2 to 1 mA above 57 dB
at +-0.75 V). A copy of the ss wake deck with these two changes: cm_err 14.3 mV, both wakes 1.255 us;
the wake bench itself (schematic, ss): wake_cm 15.10 mV, wake A and B 1.2553 us. The wake row on the
schematic still reads 2.5 us at every corner: its drift switches on resonator1's CMFB plates name the
drawn core's flat nets (x1.xr1.xa1_xota_cmg and the like, design review X1), which the schematic does not
have, so ten drift checks fail ("not a node of the circuit") and the bench prints the interval's length;
this holds for the unchanged design as well (commit 2cc6f1c), and the extracted core is the one that runs
those checks. The copy of the ff deck with the two changes stopped in the comparator's model check (u0
not positive in x1.xcmp.xm0 at ff, which the bench's own run did not meet; not followed up, the wake bench
was rerun at ff instead).
Figures of the design as handed on (commit d193d0e, schematic, sample 0): ota_swing 57.74 dB at ss_hot
(A2; A1 57.99, B1 57.97, B2 59.98), 65.10 at ss, 58.76 at ff (A2); ota_loop at ss 67.67 dB, 70.97 deg,
cm 71.53 deg (every vod converged with rshunt); at ss_hot 63.63 dB, 71.20 deg, cm 73.77 deg (A1's gains
at each vod within 0.02 % of the run without rshunt, commit 2cc6f1c); at ff 61.95 dB (vod -0.5 V), 70.76
deg, cm 81.24 deg; settle at ss_hot 14.04 ns (A1; B1 12.07), p1 0.0077 %, step 0.221 %; wake_cm 13.71 mV
at tt, 15.10 at ss, 15.08 at ss_hot (third cut's schematic 3.6), 30.90 at ff (was 41.0 at commit 2cc6f1c,
36.1 for the third cut's schematic: finding Y7, still open), each wake 1.255 us where the common mode
settled; sndr at ss_hot 62.40 dB, noise A1 213.5 and B1 197.2 uV: 66.65 dB by the estimate above.
Also on commit d193d0e: ota_swing 62.31 dB at tt; ota_loop at tt 65.08 dB, 70.87 deg, cm 75.49 deg; sndr at
ff, sample 0, 62.07 dB (A1 215.2, B1 197.9 uV); the modulator bench at tt (schematic, 256 periods):
active_power 6.80 mW (5.65 in the third cut; the 7.5 mW of the budget met), modulator_tone 0.21 dB,
res_release 2.98 ns, but model_agreement 6.80 % against 5 (the third cut's CI run 3.24 % at tt, on the
drawn core): not followed up in the time; the model's own changes in this round and the schematic core
(no wire loads) are among the differences. Not run on this commit: sndr samples 1 to 4 at any corner,
ota_psrr (10 samples 55.13 to 65.92 dB at ss_hot on commit 2cc6f1c, before B2's k and the preset switches
changed), powerdown (0.0157 uA at ff on 2cc6f1c), bias at ss and ff, settle at tt, ss and ff (10.67,
11.71, 11.05 ns on 2cc6f1c), the crossing corners, the extracted core (the layout still has the third
cut's OTA and B1 at 1Cu1).

## Drawn first resonator with B1 at 2Cu1 (design review Y2, Y3)
### array: 28 Cu1 units in a 7 x 4 common centroid; the outputs' P-to-N couplings matched by their mirrors
B1's Cin, C3 and C2 became two Cu1 units a side (commit 17c23e1), so the drawn core's array holds 28 active units (A1 16, B1 12) in 7 x 4 places inside its ring of dummies (the two inner dummies of the 6 x 4 array are gone), every 2Cu group's two units and every P/N pair point-symmetric about the centre; B1's tgates 6 units and top-plate switches 12. First cut of the tables with the old rail and bus order (extracted, `make extracted`): YP to B1_SN 11.6 fF against YN to B1_SP 2.8, AP to YN 9.3 against AN to YP 2.7, A1_SN to AP 6.0 against A1_SP to AN 2.1, AN to A1_TP 4.8 against AP to A1_TN 0.8, YN to P1 11.2 against YP to P1 5.7 fF. Causes and fixes, one at a time, each extracted again: (1) in the switch rows' rails an output beside the other half's summing node (B1_SN beside YP, A1_SN beside AP) or beside A1's other output (YN beside AP): a quiet rail (VSS, VICM, VDDD, or RES, static once awake) now sits on both sides of each output half; in A1's row YN first came beside RESB, a short stub with P1 beyond it (YN to P1 11.2 fF), so A1_RESD, A1_RESDB, A1_RDN, which run as far as YN, sit there instead (6.1 against 5.7 fF); (2) in each channel of the array the bottom-plate line of the unit on its left runs 1 um beside the top-plate track of the unit on its right, the whole array's height for row 3: row 3 ordered so that these six couplings come in P/N pairs (AN-A1_TN, AP-A1_TP, B3N-A1_TN, B3P-A1_TP, BYN-A1_SP, BYP-A1_SN), found by trying every order of the row; (3) the top-plate buses 8 um past the last bottom-plate bus (was 2: YN to B1_TP 1.8 against 0.6 fF, A1_BYN to A1_TP 2.2 against 0.8); (4) the met2 lines from a bus to its rail in the order P output, P summing node, N summing node, N output (in bus order YN ran beside B1_SP and AN beside A1_SP). Result (signoff's extraction of commit 85a8483's tables, fF, P-to-N pair against its mirror): YP-B1_SN 1.02 / YN-B1_SP 0.98; AP-A1_SN 0.90 / AN-A1_SP 0.72; AP-YN 0.52 / AN-YP 0.47; AP-A1_TN 0.77 / AN-A1_TP 0.89; YP-B1_TN 0.59 / YN-B1_TP 0.58; A1_BYP-A1_TN 0.99 / A1_BYN-A1_TP 0.88; P1 to YP 5.67, YN 6.10, AP 5.50, AN 5.42. Same-side couplings, each with its mirror: YP-B1_SP 134.7 / YN-B1_SN 132.8, AP-A1_SP 134.6 / AN-A1_SN 132.6, AP-A1_TP 4.37 / AN-A1_TN 4.27, A1_BYP-A1_SN 3.96 / A1_BYN-A1_SP 4.32. `signoff run signoff/resonator1.toml -j 2` on these tables: DRC (KLayout and Magic) and LVS pass, the planted missing via3 is caught.
### extracted settle with B1 at 2Cu1: 21.47 ns at ss_hot against 20 (open)
Same run (resonator1.toml, commit 85a8483, the OTA copies as at 17c23e1): settle_ns tt 16.26 (B1 16.20), ss_hot 21.47 (B1 21.47), ff 16.39; p1_err_pct tt 0.029, ss_hot 0.305, ff 0.030; step_err_pct 0.19 to 0.31; ss gave no value: its operating point only by ngspice's transient fallback, and the run had not finished after 30 minutes (note below, CI time). Cause: B1's OTA copy (0.6 mA tail) now drives twice the capacitance (Cin, C3 and C2 at 3 pF) in p2 and A1's Cy in p1; the first cut read B1 15.25 ns at ss_hot. Fix: the OTA re-budget of the first resonator (not this part's; the layout tables follow it).

## CI time (design review Y6)
Each figure below is user plus system CPU seconds of one `signoff sim signoff/kagres.toml BENCH --corner C --out build/signoff/<run>` under /usr/bin/time: the circuit of commit 7c6c0f9, the new decks as committed in a112202, the former decks (those of 7c6c0f9) run as temporary copies beside them, with other helpers' runs on the machine (load 6 to 9 on 8 cores). Tolerances, set before comparing: times in the settle bench within its 0.1 ns time grid, p1_err_pct within 0.001 %, step and common-mode figures within 0.5 mV or 0.01 %; wake_us within 0.01 us, cm_err_mv within 0.5 mV, cm_settle_us within one period (design review W7); OTA gains within 0.05 dB, margins within 0.1 degree, swing readings on the same bisection point.
### extracted settle bench at ss: no operating point but ngspice's transient fallback, and no figure in 30 minutes (closed)
At ss (-40 C) ngspice's Newton, dynamic and true gmin stepping and source stepping all failed on the settle bench's DC operating point, and its transient operating point took the rest: in `signoff run signoff/resonator1.toml -j 2` (commit 85a8483) the ss run had no figure after its 30 minutes, while tt, ss_hot and ff took 6 to 8 minutes. Tried on the operating point alone (the bench's own deck at ss, `op` only; each still fell to the transient operating point unless said): itl1 = 500 and 1000; gminsteps and srcsteps = 100 (and srcsteps 50, 200); .nodeset and .ic of the eight top-plate nets at 0.8 V and of P2T at 2.5 V (the boosted phase's DC level comes out near 0.3 V in an operating point, leaving the top-plate switches off); one copy alone, and the schematic resonator1 in place of the extracted one (the same); clkgen and bias alone converge by Newton, the DAC alone and one OTA copy alone each need true gmin stepping. gmin = 1e-10 or rshunt = 1e12 reach it by source stepping, but they change every junction or node in the transient too: not adopted. Fix: the bench powers up: every source (supplies, references, the IREF sink's current, x) ramps from 0 in 100 ns, so its operating point is the all-zero one (dynamic gmin stepping at ss, no transient fallback), and the 25 reset periods start the bias and preset the cells as before. Figures, settle bench on the extracted core (fingers merged): tt, former deck 346 s: settle_ns 16.2614 (A1 16.2614, B1 16.2007), p1_err_pct 0.02906, cm_err_mv 14.635, step_err_pct 0.2644; powered up as committed 391 s: 16.3018 (A1 16.2271, B1 16.3018), 0.0294, cm_err_mv 14.617, step_err_pct 0.2638 (a first try with IREF's current not ramped read the same to 0.001 ns, 351 s): within the tolerances, B1's settling one step of the 0.1 ns grid later (0.10 ns), the row's figure 0.04 ns. ss, powered up: 377 s, settle_ns 17.558 (B1; A1 17.217), p1_err_pct 0.0469, cm_err_mv 26.1, step_err_pct 0.40, the operating point by dynamic gmin stepping. ss_hot, powered up: 305 s, settle_ns 21.4735 (the former deck in resonator1.toml's run above: 21.4735), p1_err_pct 0.30484 (0.30464), step_err_pct 0.1884 (0.1854). Not run with the new deck: ff, and the resonator1.toml configuration as a whole.
### wake bench: power-down intervals of 0.6 us in place of 1.5 us (not adopted)
The two power-down intervals (1.5 us each) hold the supplies' ramp and the drift switches, whose nodes reach their rails in nanoseconds. Tried at 0.6 us each (the active intervals kept at 2.5 us, the checks' times from the deck's parameters by .csparam): wake at tt 385 s to 349 s (the powered-down time costs little: 3 of 8 us simulated, 9 % of the CPU), wake_us 1.2549 both, cm_err_mv 14.868 to 14.740, cm_settle_us 0.25069 both; at ff 320 s to 256 s, cm_err_mv 23.556 to 22.745, 0.81 mV against the 0.5 mV tolerance (wake_us 2.5 both). What a node holds after the power-down (at 85 C its leakage has time to act) moves the common mode at VALID at ff, so the former intervals stay.
### wake bench: maximum step 1 ns in place of 0.5 ns (not adopted)
The deck with 0.6 us power-down intervals (above) and `tran 0.1n tstop 0 1n`: tt 349 to 269 s with wake_us 1.2549, cm_err_mv 14.74 to 14.96, cm_settle_us 0.25069 to 0.25068; ff 256 to 225 s but cm_err_mv 22.745 to 23.379, 0.63 mV against the 0.5 mV tolerance (wake_us 2.5 both: the common mode is more than 20 mV off at ff). Kept at 0.5 ns; the modulator keeps its 0.5 ns too (not compared on whole runs here).
### ota_swing: each point solved nine copies to read one (closed)
The shared network held the four transfer-phase copies, the four hold-phase copies and the gm copy, each on its own bias block, and ota_swing's 44 operating points each solved all nine to read one transfer-phase copy. Now the network file holds the four transfer-phase copies; ota_loop adds the hold-phase and gm copies in its own deck. The copies share only ideal sources, so each copy's operating point is its own: tt 246 to 80 s, ss_hot 175 to 77 s, every printed gain and swing reading the same but two lines 0.0003 and 0.0001 dB apart (gain_075_db 54.9788 tt, 43.2022 ss_hot). Tried first and rejected: the four copies moved together, one point for all four (11 points, as commit 3807b6e had it): tt 50 s with gains within 0.007 dB, but at ss_hot, vod -0.75 V the joint point found no operating point (transient operating point: timestep too small), and the deck read the previous point's gains for it, a failure printed as a figure (under signoff the run gave no value, since ngspice's error lines void it). One copy at a time stays.
### ota_loop: four AC runs, five operating points and four re-parses
alterparam and reset re-read the circuit before each of the four AC runs, and a separate `op` read the bias lines. Now the injections' AC magnitudes are switched by alter with no re-parse and the bias lines come from run 1's operating point (keepopinfo), as commit 3807b6e had it: tt (vod -0.5, 0, +0.5) 199 to 171 s, every printed line identical (gain_db 66.0678 and 68.2673, pm_deg 64.7084 and 64.6047, cm_pm_deg 83.9565 and 81.1994, gm_a1_ms 7.184); at ss_hot, where this form had found no operating point with the CMFB's sense resistors, 147 s and every vod converged (gain_db 60.8816 at +-0.5 V and 66.6859 at 0, as the former deck read there; pm_deg 64.73). Each operating point at vod +-0.5 V still reaches source stepping only after Newton and both gmin steppings fail (8 to 10 failures a run); going straight to source stepping failed at tt, vod -0.5 V before (OTA network benches: run time, above), so that was not tried again here.
### the whole CI run, estimated from one run of each bench (open: about 260 CPU-minutes against 180)
Not a CI run: the sum of the runs above and of these, each user plus system CPU seconds of one run (commit a112202's decks, circuit of 7c6c0f9): modulator at tt 799 s with its characterisation beside it (11.1 minutes of wall time; tone_err_db 0.203, power_mw 5.757, y1_rms_pct 7.44), powerdown at ff 31 s, at tt switches 18, bias 14, comparator 49, clkgen 25, dac 30, ota_psrr 3.6 a sample. A corner not run is taken as tt's. CPU-minutes: kagres.toml wake 4 runs 25, settle 4 runs 26, modulator 4 runs 53, ota_loop 4 x 3 vod 11, ota_swing 4 runs 5, ota_psrr 40 samples 2.4, the five block benches 9, powerdown 0.5, sequencer and flow about 2.5 (not timed here), the clkgen and sequencer faults about 1.3; resonator1.toml DRC, LVS, extraction and its fault about 2, settle 4 runs 26; build and pytest about 2.5 (not timed here): 167 CPU-minutes without the sndr bench. The sndr bench is not this part's (its runs are being made cheaper beside it): at the former 140 to 210 s a run alone, its 16 runs and the circuit fault's 16 add about 93, some 260 in all. On 8 cores that is at least 33 minutes of wall time (27 if the sndr runs halve). What is left in this part's decks: the modulator's and the settle bench's time steps (both need whole-run comparisons: the wake bench's 1 ns step moved cm_err_mv at ff 0.63 mV, above), and the settle bench's 25 reset periods at a 0.1 ns step (a coarser preset moved settle_ns 0.4 ns before: extracted settle bench, 49 minutes, above).

## CI time, second pass (design review Y6)
Runs: `signoff sim signoff/kagres.toml BENCH --corner C --schematic` on the merged re-budget (commit
7392c5f and the deck named), one core each, CPU as user plus system from /usr/bin/time; the drawn core
was not yet redrawn for the new OTA, so these comparisons use the schematic level of resonator1.
### settle: 14 reset periods in place of 25 (adopted)
The settle deck's window is set by ts = ks periods of RES before the step; the bias starts within about
0.43 us and the CMFB presets under RES. ks 25 against 14 (and 16): ss_hot settle_ns 14.037 / 14.040,
p1_err_pct 0.0083 / 0.0122, step_err_pct 0.226 / 0.238, 264.8 / 200.7 CPU-s; ss settle_ns 11.734 /
11.715 (ks 16: 11.739), p1_err_pct 0.0047 / 0.0098 (0.0077), step_err_pct 0.146 / 0.162 (0.156), 229.9 /
179.9 (204.1) CPU-s. Tolerance stated for the comparison: 0.1 ns (the deck's time grid), 0.01 % on the
p1 error (a few tens of microvolts of sampled charge, which ks 16 and 14 move alike) and 0.05 % on the
step. Adopted: ks = 14, a fifth less CPU in each of the eight settle runs (both configurations).
### modulator: 1 ns largest time step in place of 0.5 ns (not adopted)
tt, 256 periods: 579 against 614 CPU-s (6 % less), tone_err_db 0.176 against 0.209, power_mw 6.8012
against 6.8014, y1_rms_pct 6.557 against 6.660, but the bitstream moved (in-band sndr_db of the 256
periods 55.8 against 61.0 dB): not within a tolerance worth 6 %.

## Drawn first resonator follows the re-budgeted OTA (design review Y2)
### the drawn OTA copies still had the third cut's sizes (closed)
After the OTA re-budget (width scale k, A1's copy at k = 1.2, B1's at 1) the drawn core's OTA table still held the third cut's sizes (MIP 150/0.5 nf 30, MCN 200/1, loads 300 um, ...), the same for both copies: `make extracted` on commit 7392c5f stopped in LVS (XA1/XOTA/XMIP nfet_01v8_lvt W=420 L=0.5 in the schematic, W=150 in the layout; MCN 300/0.6 against 200/1; MPCN 960 against 300). Fix (commit 60b55a8): the table takes the schematic's sizes at k = 1 with a scale column (k: W and nf times the copy's k, W only where nf is 1, finger width kept; -: fixed, as the preset switches at 24 um nf 3 and the logic) and each size's reason, and each copy has its k beside its nets (A1 1.2: MIP 420 um nf 84, loads and PMOS cascodes 960 um nf 96, MCN 300 um nf 30, MT 360 um nf 36; B1 1.0). The floorplan is as before; the OTA rows grow to about 1.06 mm (A1) and the core's bounding box to 764,962 um^2 (signoff's area figure). The planted missing via3 moved to line 968 of the script: its patch was written again at that line (commit ef22c2d).
### LVS and the OTA's k: each instance's expressions are evaluated (no change needed)
build/lvs/resonator1.spice concatenates the SPICE levels, so the ota subcircuit carries W='350*k', nf='70*k' with k from the delay cells. signoff's LVS (Magic and Netgen) resolves them per instance: on the tables above it matched uniquely with A1 drawn at 1.2 and B1 at 1, and in two throw-away copies of the tables (not committed) it failed as it should, both copies at k = 1 (XA1/XOTA/XMIP W=420 in the schematic, 350 in the layout) and both at 1.2 (XB1/XOTA/XMIP W=350 in the schematic, 420 in the layout). The LVS netlist is therefore left as the Makefile writes it (rebuilt after `make netlist` with make -B build/lvs/resonator1.spice).
### result: settling 17.18 ns and p1 error 0.044 % at ss_hot on the extracted core (met)
`signoff run signoff/resonator1.toml -j 4 --out build/signoff/otalayout.r1` (tables of commit 60b55a8): verdict PASS; DRC (KLayout and Magic), LVS, extraction pass, planted fault caught. Extracted settle bench (fingers merged; operating point by dynamic gmin stepping at every corner): settle_ns tt 13.33 (A1; B1 11.25), ss 14.32 (B1 12.25), ss_hot 17.18 (B1 14.97), ff 14.84 (B1 12.72) against 20 and the 18 ns design target at ss_hot; p1_err_pct tt 0.0091, ss 0.0144, ss_hot 0.0438, ff 0.0412 against 0.1 (the third cut's core read 0.106 % at ss_hot, and 21.47 ns with B1 at 2Cu1); step_err_pct 0.30, 0.24, 0.27, 0.66 against 1; cm_err_mv 17.7, 8.3, 7.3, 31.3. The same four runs through the macro's configuration (`signoff sim signoff/kagres.toml settle --corner tt,ss,ss_hot,ff -j 4 --out build/signoff/otalayout.settle`) print the same figures (settling, settling_p1, settle_step met): the settling_p1 row leaves signoff/pending. P-to-N couplings of the outputs in the extraction (fF, each against its mirror): YP-B1_SN 1.02 / YN-B1_SP 0.98; AP-A1_SN 0.90 / AN-A1_SP 0.72; AP-YN 0.52 / AN-YP 0.47; AP-A1_TN 0.77 / AN-A1_TP 0.89; YP-B1_TN 0.59 / YN-B1_TP 0.58; A1_BYP-A1_TN 0.99 / A1_BYN-A1_TP 0.88; P1 to YP 5.67, YN 6.10, AP 5.50, AN 5.42 (the OTA rows lie beyond the rails, so these are the figures of the tables before); each output's total capacitance AP 747, AN 732, YP 734, YN 736 fF. Again on commit c3100a8, with the regenerated patch (`signoff run signoff/resonator1.toml -j 4 --out build/signoff/otalayout.final`): PASS with the same four settle figures, LVS 234 devices and 40 ports matched, the missing via3 caught by LVS (A1SP, A1SN, B1SP, ... lose their top plates and switches). Not run here: the modulator, wake and sndr benches with the new drawn core, and the crossing corners.
### sndr bench: ss, sample 4, resonator 2's second settle run found no operating point (closed)
Cause: the full sndr row on the merged circuit (`signoff sim signoff/kagres.toml sndr -j 4`, commit
f0e4d3e) gave fifteen of sixteen figures (62.05 to 64.20 dB) and none at ss sample 4: in sndr_settle.sp
for resonator 2 the second transient's operating point (the one with the stretched phases) failed gmin
and source stepping and ngspice fell to its transient operating point, which the bench refuses. The
second run started Newton from the first run's last time point. Tried first: 1e12 ohm shunts on every
node (as ota_loop has): samples 1, 3 and 4 at ss then failed in their first runs (taken back). Fix: the
deck resets the circuit before the second run and sets its options again, so that both operating points
start alike: ss samples 1 to 4 read 62.94, 63.61, 64.20, 63.61 dB, and tt sample 0 reads the same
parameters and 62.92 dB as before the change.

## Wake common mode with the re-budgeted OTA (design review Y7)
### wake at tt: the output common mode 27 mV from VCM after RES release, drawn core extracted (closed at tt, ss, ss_hot)
Cause: with the re-budget's loads (800 um a copy at k = 1, rows about 1 mm long in the drawn core) the
extracted core's wake at tt (`signoff sim signoff/kagres.toml wake --corner tt`, commit f0e4d3e) held the
output common mode within 15 mV of VCM at VALID, then walked to 27 to 29 mV within a few periods and
stayed there (wake_us 2.5, the interval's length; ff 32.1 mV at VALID). The same circuit as schematic
stayed at 13 mV, and the OTA's static common-mode error (ota_offset, tt) is 0.9 to 3.1 mV: the shift comes
from the drawn core's couplings onto the CMFB's plates, whose effect on the equilibrium goes as the
coupled charge over Cs. Fix: Cc and Cs doubled (400 and 200 fF; schematic at tt 13.7 to 9.6 mV). Drawn
core extracted, commit 30c67fa: wake 1.2549 us at tt (10.5 mV at VALID), 1.2557 at ss, 1.2558 at
ss_hot; wake_cm 13.7 mV at ss, 11.1 at ss_hot, 19.2 at ff; at ff the common mode still walks to 25 to 29 mV
after VALID (wake missed there, as in the third cut). Cost: the outputs carry 0.2 pF more; extracted
settle at ss_hot 17.98 ns (17.18 before), settling_p1 0.070 % (0.044), settle_step at ff 0.73 % (0.66).
### ota_loop at ss_hot, vod +0.5 V: every second AC run's operating point fell to the transient one (closed)
Cause: with the injections switched by alter and no re-parse, each AC run's operating point started from
the last run's solution; on the merged circuit (commit 30c67fa) at ss_hot, vod +0.5 V, runs 2 and 4 failed
gmin and source stepping, and run 2's transient operating point stopped on 'timestep too small', so the
deck could print no gain. Fix: a reset before runs 2 to 4 (each then starts as run 1, which converges by
source stepping), the injections set by alter after it. `signoff sim signoff/kagres.toml ota_loop
--corner ss_hot,ss -j 6`: no transient operating point in any of the six runs; gain_db 63.62 to 68.59,
pm_deg 72.05 to 72.36, cm_pm_deg 57.84 to 61.56 (the doubled CMFB capacitors took the common-mode
margin from about 74 to about 60 degrees, against 45); 445.6 CPU-s for the six.

### sndr bench: ss, samples 1 and 4, the first settle run found no operating point (closed)
Cause: after the CMFB capacitors were doubled (commit 30c67fa), the CI run of 4840ad1 gave no figure at ss
samples 1 and 4: sndr_settle.sp's first transient for resonator 1 failed gmin and source stepping and fell
to the transient operating point, which the bench refuses. Tried: itl1 400 with 40 gmin and source steps
(`signoff sim signoff/kagres.toml sndr --corner ss --samples 4 -j 4`): all four samples then failed
(ngspice exit 1); taken back. Next: a start the deck always reaches (a power-up ramp from the all-zero
operating point, as the settle bench has, at the cost of a longer window).
Found: `op` on the same netlist (ss sample 4, the CI run's deck) reaches the DC operating point by
source stepping in 5 s, where the transient's own operating point fails source stepping; and the transient
operating point that ngspice falls back to is not a safe start: from it resonator 1's step read 0.4903 V,
from the DC point 0.5029 V (the 4 reset periods do not clear what the start leaves). Fix: each
sndr_settle deck first runs `op` on its own netlist and writes every node voltage as .ic (wrnodev); the
transient's operating point is forced to it (both runs, as the reset re-reads the file). Where the
transient's own point converged it changes little: ss sample 2, errors e_p2 of A1 -0.000179 against
-0.000175 V. `signoff sim signoff/kagres.toml sndr --corner ss --samples 4 -j 2` (drawn core of
4840ad1): every sample has a figure, 63.60, 63.78, 64.03, 62.89 dB (samples 2 and 3 read 63.86 and 64.03
in the CI run of 4840ad1); each settle deck 28 to 37 s with its op.


## Reset release measured where it happens (design review Y4)
### res_release timed RES, which cannot miss (closed)
Cause: the row read RES falling less the nearest P2 falling. RES is clocked off P1, so that gap is the
clock's non-overlap plus the sequencer's output delay by construction (2.96 to 3.70 ns), while each
cell's clearing switches and its OTA's preset open on the cell's own RESD, a release delay later, and
nothing held RESD before P1E ends the sampling. Fix: the modulator bench probes each cell's RESD (A1 and
B1 as nets of the extracted resonator1, resolved from the netlist; A2 and B2 through the SPICE levels),
prints each cell's gap after P2 falling and before P1E falling, in the p1 in which RES falls, and their
least, resd_gap_ns, which the row now reads (limit unchanged: at least 0 ns); res_after_p2_ns is
printed beside it. Figures, `signoff sim signoff/kagres.toml modulator --corner C -j 1 --out
build/signoff/resd-mod-C`, commit d9dc716 (ns):

| corner | RES after P2 | least RESD after P2 | least RESD before P1E (cell) | resd_gap (row) |
|---|---|---|---|---|
| tt | 3.24 | 10.64 (B2) | 8.64 (B1) | 8.64 |
| ss | 3.68 | 14.98 (B2) | 1.92 (B1) | 1.92 |
| ss_hot | 3.70 | 15.40 (B2) | 1.66 (B1) | 1.66 |
| ff | 2.96 | 8.12 (B2) | 12.41 (B1) | 8.12 |

Met at every corner, with the release delay unchanged. The drawn cells release 3.2 (ff) to 7.0 ns (ss)
later than the schematic ones (A1, B1 against A2, B2): the extracted RDN carries 33 fF (A1) and 38 fF
(B1) of wiring beside its 72 fF MIM capacitor, so B1's RESD falls 22.1 ns after P2 at ss_hot, 1.66 ns
before P1E. The margin at ss and ss_hot is that thin; a shorter delay would move the release towards
the p1 edges' kick (kagres design failures, resonator reset).


## Drawn first resonator, redrawn: each OTA copy a compact block (issue 13, part 1)
Runs: `make extracted`, then `signoff run signoff/resonator1.toml -j 2 --out build/signoff/layout-r1`
and `signoff sim signoff/kagres.toml settle --corner C -j 1 --out build/signoff/layout-settle-C`, on the
commits named (layout commits that only tidy the script draw the same GDS, compared by XOR of every
layer). Capacitances are the extraction's totals and couplings (Magic, "c"), against the same figures
of the main tree's extraction at commit e4a88db.
### the OTA copies drawn as one row of about 1 mm each (closed)
Cause: each copy was one device row (A1's about 1.06 mm at k = 1.2), its outputs and summing nodes on
rails the row's length, with met2 lines from them to the switch rows. Fix: each copy is a block of six
rows (about 200 by 320 um) beyond its switch row's rails, its rails in two channels per row: the input
pair next to the switch rails (MIN MIP MIP MIN between dummy fingers of their own size, all terminals on
VSS, which LVS drops as shorted devices; the replica inputs mirrored beside them), then the NMOS
cascodes and the PMOS cascodes (each MCN MCP MCP MCN, common-centroid), their drains (the outputs) in
the channels between them, then the CMFB as one cluster in the table's order, the loads (MLN MLP MLP
MLN), the tail, replica, bias and logic. A net in more than one row is joined by a met2 line in a band
at the block's left; each channel's rails hold the P half's nets, then those of neither half, then the
N half's in the mirror order, with the high-impedance and CMFB nets next to their row. Output totals AP
721.2, AN 706.6, YP 711.4, YN 712.6 fF (main 757.8, 742.8, 744.2, 746.6; the rest is the devices' own
and the MIM plates' edges); summing nodes A1SP 442.5, B1SP 425.4 fF (434.8, 418.2); X1 nodes of A1
156.7 and 150.9 fF (128.3, 134.4: two rows' rails and a band line in place of one row's). P-to-N
couplings of the outputs against their mirrors (fF): YP-B1SN 1.18 / YN-B1SP 0.87 (7.8 / 2.2 in the
third cut, design review Y3), AP-A1SN 1.05 / AN-A1SP 0.61, AP-YN 0.53 / AN-YP 0.48; the first
draw's A1SP to A1's X1N (5.6 fF, no mirror) and B1SP to B1's X1N (4.8 fF) are gone.
### first block: rows sharing one channel shorted X1N to PRE (closed)
Cause: two rows drew into one channel between them; a line from one row to a rail at the channel's far
side passed the via pad of the other row's line at the same x (LVS: X1N of both copies merged with
PRE). Fix: each row has its own two channels; nets of several rows meet in the band.
### first block: the CMFB split over two rows moved the common mode and the p1 error (closed)
Cause: the sense switches (MS1A, MS1C) sat in the cascode row and Cs in the last row, so CSPT and CSNT
ran two rows' rails and a band line: 102 and 112 fF on Cs's plates (200 fF; main 43.7), CMG 60 fF more.
Extracted settle at ss_hot (commit da1b4bf): settle_ns 17.80, p1_err_pct 0.1136 against 0.1,
cm_err_mv 20.9, step_err_pct 0.72. Fix: the CMFB one cluster as the table orders it (Cc and the output
preset, each Cs between its switches, the phase inverters), high-impedance and CMFB rails next to their
row: CSPT 35.1, CSNT 35.2 fF. Same run at 7c82b8d: 17.82 ns, 0.0488 %, 12.4 mV, 0.32 %.
### result: settling and p1 error met at every corner on the extracted core
`signoff run signoff/resonator1.toml -j 2 --out build/signoff/layout-r1` (commit 8ea4a5e; commits
639f580 and 92c92a1 draw the same GDS): SIGNOFF PASS: DRC (KLayout and Magic), LVS (234 devices and 40
ports match), extraction, the planted missing via3 caught by LVS (the patch written again against the
script each time it moved; DRC, LVS and the fault again on 639f580, build/signoff/layout-r1-faults, and
on a64f9d7, build/signoff/layout-r1-final). Extracted settle bench:
settle_ns tt 13.92, ss 14.55, ss_hot 17.82, ff 15.21 (CI run of 4840ad1: 14.03, 14.72, 17.98, 15.32);
p1_err_pct 0.0071, 0.0053, 0.0488, 0.0236 (CI: at most 0.0699); step_err_pct 0.38, 0.32, 0.32, 0.77;
cm_err_mv 17.4, 7.9, 12.4, 36.8. The macro's configuration on the same extraction (`signoff sim
signoff/kagres.toml settle --corner C -j 1 --out build/signoff/layout-settle-C`, one corner a run)
prints the same figures. The sndr bench at tt, sample 0 (`signoff sim signoff/kagres.toml sndr --corner
tt --samples 0 -j 1 --out build/signoff/layout-sndr-tt-7c82`): 62.64 dB; antiphase ratios to C2: A1's
Cy 0.99866, C3 0.99863, B1's Cin 0.99874, C3 0.99870. The core's bounding box is 826,190 um^2 (764,962
before): each block adds about 320 um of height where its row added about 1 mm of width beside the
switch rows. The script is 1,062 lines (1,066 before): the block's rows, channels, band and the pieces'
drawing replace the one long row and its links, and `duplicates` finds no repeated code in layout/
(only the two switch tables' shape). `signoff sim signoff/kagres.toml ota_loop --corner tt -j 1 --out
build/signoff/layout-ota_loop-tt`: ota_gain 65.09 dB, ota_phase_margin 71.84 deg, cm_phase_margin 60.48
deg (met), but that bench holds the OTA schematic with its estimated wire loads, not the drawn core, so
it says nothing about the new wiring; the caps bench at tt (build/signoff/layout-caps-tt) measures unit
MIM instances alone (every ratio error 0 without mismatch), not the drawn array either.
### the array: A1's row-3 top-plate tracks beside B1's tracks with no mirror (open)
Unchanged by the redraw (the same figures in main's extraction): row 3's two corner units are both
A1_TN (AYN, ADN), and each one's top-plate track runs down beside the track of the B1 C2 unit below it
(B2N in column 0, B2P in column 6), which runs up: A1TN-B1SP 4.98 fF with no mirror (A1TP-B1SN 0),
A1TN-B1SN 5.56 against A1TP-B1SP 0.58, and A1TN 33 fF more than A1TP in all (613.5 against 580.6).
A model of each channel's adjacent lines (bottom-plate lines at 1.6 pitch, top-plate tracks at 3.2, the
row-3 line beside the row-3 track, each over the rows both lines run), scored against their P/N mirrors
over every order of rows 1 and 3 with their reflections in rows 2 and 0, finds no order of rows 1 and 2
that pairs them with row 3 as it is. Tried (commit a90710a, taken back in 92c92a1): rows 1 to 3 as
{B3P B2P BIP AXP BIN B2N B3N} and {AYN A2P A3P A3N AYP A2N ADN}. The tracks then came in pairs (A1TP-B1TN
5.56 / A1TN-B1TP 4.98, A1 to B1's summing nodes 0, A1TP 587.4 and A1TN 597.1 fF in all) and
resonator1.toml passed (build/signoff/layout-r1b: settle_ns 13.92, 14.61, 17.82, 15.21; p1_err_pct
0.0073, 0.0075, 0.0480, 0.0229), but row 3's pairs became B3P-TN and B3N-TP: each C3 bottom plate
beside the other half's top-plate track, which takes charge from A1's C3 in antiphase. The sndr bench at
tt, sample 0 (build/signoff/layout-sndr-tt): A1's C3/C2 0.99630 against 0.99863, 62.50 dB against 62.64.
A1's couplings to B1's two summing nodes are nearly equal (4.98 and 5.56 fF: 0.58 fF differential), so
the former order stays. Next: an order, or a shield line between row 3's tracks and the row-2 B1
tracks in the corner channels, that pairs them without moving a C3 plate.
### P-to-N couplings left in the buses and switch rails (open)
The bottom-plate buses and lines under the array couple unequally (as in main): DP-A1_B3N 22.6 against
DN-A1_B3P 3.6 fF (adjacent buses of unequal overlap), A1BXN-A1BYP 8.9 against A1BXP-A1BYN 0.4 fF; both
ends are driven by switches in both phases, so these load the drivers and move no charge onto a top
plate. Same-side differences left on the summing nodes: A1SN-VICM 57.3 against A1SP-VICM 40.6 fF (switch
rails, as in main), B1SN-VSS 12.8 fF more than B1SP-VSS, and the OTA block's replica node RS 13.0 fF
more on A1SP than on A1SN (input channel: RS is the quiet rail beside INN only); the summing nodes'
totals stay within 6 fF of their mirrors (A1SP 442.5, A1SN 436.7, B1SP 425.4, B1SN 423.8 fF).


## The CMFB's common-mode error in operation (design review Y7, second part)
### what sets the equilibrium: the CMFB's p1 switches open inside the cells' kick (cause found)
A debug copy of the wake bench (wake A only; each copy's output CM sampled at the end of p1 and of p2,
CMG less VBP, the summing nodes' CM; one period on a 1 ns grid; `signoff sim` at ff on commit e4a88db,
drawn core extracted) read, from RES release to the end of the window: output CM at the end of p2 A1
-25, B1 -15, A2 -17, B2 -19 mV, at the end of p1 -2, +5, -10, -5 mV, while CMG sat 1.4 to 1.9 mV under
VBP in both phases and moved less than 0.1 mV between them. So the loads' gate is where it must be; what
differs between the phases is the charge on Cc. Not leakage (CMG holds to 0.1 mV through p2) and not a
slow drift: on the 1 ns grid the cells' p1 edges (P1E and the boosted P1T, then P1) kick the output CM by
-22 mV, then +20 to +34 mV, within 3 ns, and the OTA's P1A, two inverters behind P1, opens the CMFB's p1
switches inside that kick, so Cs leaves with the kicked output-to-CMG voltage and Cc keeps the rest.
VBP too is kicked (-22, +65 mV) at the end of p2, when the p2 switches open, but slowing those switches
(0.42/1 and 0.42/2.5, attempt 1 below) left A2 at -17 mV: on the schematic copies the p1 instant sets it.
A2 and B2 stay schematic in the wake bench, A1 and B1 are drawn, and the drawn copies answer the same
change differently (their CMFB plates couple a few fF to the phase lines: CSPB to P1A 2.7 fF, to P2A
1.9 fF; CMG to P1B 2.0 fF), so each attempt is read on all four.

### attempts (debug copy, `signoff sim` with the variant's netlist, extracted A1, B1 by its sizes)
End-of-p2 CM, mV, in the periods after RES release (A1, B1, A2, B2); switch sizes W/L in um, n and p alike
unless given:
| variant | ff | ss | ss_hot | tt |
|---|---|---|---|---|
| as at e4a88db (p1 and p2 switches 1/0.15 n, 1/0.35 p) | -25, -15, -17, -19 | -1, +4, -6, -5 | | -9, +1, -8, -9 |
| 1: p2 switches 0.42/1 | -48, -41, -17, -20 | | | |
| 2: p2 switches 0.42/2.5 | -50, -43, -17, -22 | | | |
| 3: p1 switches 0.42/0.5 | +20, +27, -3, -2 | +4 to +9, +6 to +12, -2 to -4, -1 | | |
| 4: p1 switches 0.42/1 | +31, +38, -2, -1 | | | |
| 5: p1 switches 0.42/0.25 n, 0.42/0.35 p | +10, +17, -4, -4 | | | |
| 6: as 3, Cc 800 fF | +25, +31, -1.5, -1 | | | |
| 7: as 3 with the p2 switches 0.42/1 | -5, -3, -2, -3 | +9 to +15, +11 to +17, +4 to +6, +4 to +7 | +5 to +7, +6 to +9, 0, +1 | 0, +3, -1, -1 |
| 8: p1 switches 1/1.2, p2 switches 1/2.4 (7 at W 1) | -2, 0, -2, -7 | +37 to +43, +40 to +46, +22, +21 | | |
| 9: p1 switches 1/0.3 n, 1/0.5 p (adopted) | -10, -2, -12, -13 | 0, +5, -4, -3 | | |
The slower the p1 switches, the more the schematic copies lose the kick, but the drawn copies swing
positive, the more so at ss, where the switches are slowest (their CM recovers from the p1 kick with
some 6 ns, and a low-passed Cs regulates the average of that recovery rather than its end). Variant 7
was best at ff but put ss at up to 17 mV; it also could not be drawn: the OTA row's wiring takes no
finger narrower than 1 um (W 0.42 in the table shorted AP to AN and YP to YN in LVS, `make extracted`),
and at W 1 the same resistance needs four times the gate area, whose charge took ss to 40 mV (8).
Variant 9 went into the schematic and the layout's OTA table first (its wake figures follow), then
back to L 0.2 (n), 0.35 (p), for the p1 sampling error (the note after the next).

### not done here: the CMFB senses in p2 (the robust fix, needs the layout's gate nets)
With the sizes of e4a88db and only the phases exchanged (Cs across Cc in p2, refreshed to VCM - VBP in
p1: gate nets P1A/P1B and P2A/P2B swapped on all sixteen MS1 and MS2 devices), the debug copy read at
the end of p2 ff -8, -1, -1, -2 mV; ss -10, -6, -4, -4; ss_hot -1, +2, -3, -4 (p1: ff -12, -4, 0, +3).
The CMFB then settles its charge in the phase that the row judges, and the kick at the end of p2 is
smaller than at the end of p1. Its spread over corners is some 3 mV a copy, against about 15 mV for
the sizes. It changes the gate nets of the MS rows in the layout script, which this part did not touch;
not run: tt, mismatch, settling (Cs then loads the outputs in p2, not p1) and the loop benches.
Wake bench with variant 9 (whole macro, drawn core extracted; `signoff sim signoff/kagres.toml wake
--corner C -j 1`, folders build/signoff/cmfb-wake-C), against the CI run of 4840ad1:
| corner | wake_us | cm_err_mv at VALID | cm_run_max_mv (VALID to the end) | cm_settle_us |
|---|---|---|---|---|
| tt | 1.2549 (1.2549) | 9.99 (10.47) | 9.99 | 0.351 |
| ss | 1.2557 (1.2557) | 12.66 (13.69) | 12.66 | 0.451 |
| ss_hot | 1.2559 (1.2558) | 10.66 (11.09) | 10.66 | 0.401 |
| ff | 1.2545 (2.5, not settled) | 14.61 (19.23, then 25 to 29) | 15.54 | 0.301 |
The wake row is met at every corner; the aim of 10 mV is not (ff 15.5 mV: A2 and B2 -11 to -14 mV through
the window, A1 -9 to -11; ss 12.7 mV at VALID, the first sample after the release, then within 5 mV).

### p1 switches at L 0.3 cost the sampling-phase error at ss_hot; L 0.2 adopted (open at 10 mV)
Settle bench at ss_hot, drawn core extracted (`signoff sim signoff/kagres.toml settle --corner ss_hot
-j 1`): with variant 9 settling_p1 read 0.115 % against the row's 0.1 (0.0699 % in the CI run of
4840ad1), settling 17.97 ns: the slower p1 switches stretch the differential charge that Cs draws from
the outputs at the start of p1 into the time when the next cell samples (as the sense resistors did,
note above on the CMFB's sense resistors). Fix: the p1 switches' nfets at L 0.2, pfets back to L 0.35,
W 1 (a third more on-resistance than at e4a88db): settling_p1 0.0751 %, settling 17.97 ns, settle_step
0.29 % (folder build/signoff/cmfb-settle2-ss_hot). ota_loop at ss_hot with variant 9 (`signoff sim
signoff/kagres.toml ota_loop --corner ss_hot -j 1`): gain 63.62 dB, phase margin 72.22 deg, common-mode
margin 62.14 deg (57.84 before); not rerun at L 0.2, which lies between variant 9 and e4a88db. Wake
bench with L 0.2 and the sequencer's count at N_RES 7 (next note), folders build/signoff/cmfb-wake2-C:
| corner | wake_us | cm_err_mv at VALID | cm_run_max_mv | cm_settle_us |
|---|---|---|---|---|
| ff | 0.6045 | 16.37 | 19.61 | 0.301 |
| ss | 0.6057 | 15.04 | 15.04 | 0.551 |
| ss_hot | 0.6058 | 10.90 | 10.90 | 0.401 |
| tt | 0.6049 | 10.00 | 10.00 | 0.351 |
Also on L 0.2 and N_RES 7: powerdown at ff 0.0163 uA; the stock flow 0 violations, slack 0.77 ns
slow, 0.11 ns fast (`signoff sim signoff/kagres.toml powerdown --corner ff`, `... flow`); the drawn
core with L 0.2: DRC clean, LVS matched (`signoff run signoff/resonator1.toml --only drc,lvs -j 2`).
The wake row holds at every corner, at ff by 0.4 mV (A1 -16 to -19 mV through the window, A2 and B2
-12 to -16); the 10 mV aim is missed at ff and ss. ota_offset at ff over four mismatch samples (`signoff
sim signoff/kagres.toml ota_offset --corner ff --samples 4 -j 1`, variant 9; the static error does not
depend on the switches): cm_err up to 7.18 mV (B2), so the static replica error alone takes most of the
10 mV on some samples. The exchange of phases (note above) is the way to the aim.

### sequencer: N_RES 20 to 7, VALID 0.60 us after the release (wake_stretch met at every corner run)
The count's rule (architecture section 5) on the wake figures with N_RES 20 and L 0.3 (common mode
settled by 0.45 us at ss, bias start-up 0.43 us at ss_hot in the bias bench) asks for 0.56 us plus the
release's periods: N_RES 7, VALID N_RES + N_RUN + 3 = 12 periods after the release. The Icarus bench
with the reference model at N_RES 7: 129,760 checks, 0 failures, 0 unknown outputs. With N_RES 7 the
release's own kick is the last sample over 20 mV at ss (0.55 us, one period before VALID), so the 25 %
margin on that figure would ask for N_RES 9 (VALID 0.70 us); not run.

### the CMFB senses in p2 on the redrawn core (phases exchanged; Cc 200 fF, Cs 100 fF) (closed at 20 mV; 10 mV open)
Cause: on the redrawn core (compact OTA blocks) with the p1 switches at L 0.2 and N_RES 7, the wake at ff
read 35.0 mV (wake_us 2.5, the interval's length; `signoff sim signoff/kagres.toml wake --corner ff -j 1
--out build/signoff/lead-wake-ff`, the three parts joined at commit 1104610): the sizes' trade between ff
and ss did not survive the new couplings. Tried: the phases exchanged (Cs across Cc in p2, refreshed to
VCM - VBP in p1; all sixteen switches back to L 0.15) with Cc 400 fF and Cs 200 fF: wake at ff 0.604 us,
10.5 mV; ss 17.3 mV; but settling at ss_hot 21.50 ns (20) and settling_p1 0.104 %, since each output now
carries Cs as well as Cc while it settles in p2 (worktree swap, folders build/signoff/swap-*). Cs 100 fF:
settling 19.02 ns, settling_p1 0.042 %, wake at ff 14.3 mV. Fix: Cc 200 and Cs 100 fF (the compact core
couples some 35 fF onto the CMFB plates, against 100 fF when Cc was doubled): settle at ss_hot 18.21 ns,
settling_p1 0.0337 %, settle_step 0.32 %; ota_loop at ss_hot gain 63.62 dB, phase margin 70.60 deg,
common-mode margin 70.23 deg; wake (N_RES 7) tt 0.6049 us 10.2 mV, ss 0.6056 us 18.2 mV, ss_hot 0.6057 us
12.3 mV, ff 0.6044 us 15.2 mV, each the worst from VALID to the end of the window (worktree swap2, folders
build/signoff/swap2-*). At ss the 18.2 mV is the release's own kick (A2 -28 mV one period after RES falls,
decaying by about a third a period: -18, -12, -7.4, -4.5 mV); at ff A1 stays near -10 mV through the window.
The 10 mV aim of design review Y7 is not reached at ss and ff.

### sequencer: N_RES 9, N_RUN 4 (RES 0.60 us, VALID 0.80 us after PD)
With N_RES 7 and N_RUN 2 the sample before VALID fell in the release's kick (ss 18.2 mV, note above), and
N_RES alone moves the kick with VALID. The count now follows both halves of the rule (architecture
section 5): RES falls after the bias start-up (0.46 us at ss) plus 25 %, N_RES 9; VALID after the worst
corner's common mode is within 20 mV (0.60 us at ss) plus 25 %, N_RUN 4, so VALID comes four periods
after the release (ss: about 7 mV left of the kick). The Icarus bench with the reference model: 131,424
checks, 0 failures, 0 unknown outputs. The modulator bench reads N_RES and N_RUN from the RTL (it had
20 and 2 written in). Wake figures with this count: the CI run of this commit.

### sndr bench: the circuit fault's copy at ss, sample 1, found no operating point in resonator 2's op (closed)
In the CI run of commit 7caf6a7 the clean sndr row gave all sixteen figures (62.17 to 63.97 dB), each
settle deck started from its own `op`. In the copy with the planted fault (cell A's C3 one unit short),
ss sample 1's `op` of resonator 2's settle deck (sndr_settle_r2_op) failed gmin and source stepping and
fell back to a transient operating point, which the bench refuses; the faulted row then gave an error, not
a fail, and the faults check counted no catch. Not fixed in this round (pending, with the fault's row).
Closed by the sndr bench's second run with rshunt 1e12 for a deck that fails (commit 21edb77, below): in
the CI run of the landing of commit 71e814e the faults check printed that nothing failed under the
fault's pending row any more (the faulted copy's sndr row failed, so the fault is caught), and the row
left signoff/pending.

### CI time, third pass (design review Y6; open)
CI run of commit 7caf6a7, clean clone, empty HOME: 41.7 minutes wall, 14,780 s user and 161 s system
(249 CPU-minutes) against 30 minutes and 180 CPU-minutes; the run of 4840ad1 took 38 minutes and 230. The
sequencer's shorter count (VALID at 0.80 us, was 1.25 us) and the modulator bench's counts read from the
RTL (it had simulated 20 periods of reset) shorten the wake and modulator windows; the sndr row's sixteen
runs now each run two `op` decks more, and the redrawn core carries a few more extracted nodes.

## OTA gain at the crossing of slow transistors with low passives (issue 19)
### ota_gain 59.42 dB at ss, 1.71 V, 85 C with low passives (closed)
The crossing runs of the OTA (kagres crossing runs) dated from an earlier OTA, and CI's corners tie the
passives to the process, so the miss went unseen: `signoff sim signoff/crossings/kagres.toml ota_loop` at
ss_hot_rc_low on commit 853b92f read 59.42 dB at vod +-0.5 V (A2; A1 and B1 about 59.9) and 60.57 dB at
vod 0, against 63.62 dB at ss_hot. Cause: the bias block's level shifts are IREF-derived currents times
res_high_po (NCAS = VICM + 50 uA RN, PCAS = PR - 108 uA RP, the tail level 8.4 uA RTR), and res_high_po
moves -14.8 % and +13.8 % over the passive corners. With low passives A2's input pair, PMOS load and
tail sat 46, 34 and 26 mV over Vdsat at vod 0 (MIP Vds 0.150 V, MLN Vsd 0.155 V, MT Vds 0.164 V; the
cascodes 0.47 to 0.51 V over), and the input pair's and load's gm/gds fell to about 15.

Trials on copies of the ota_loop and ota_swing runs with the bias resistors patched (ngspice with
signoff's start-up file; without its `ngbehavior=hsa` the copies read 58.25 dB, not 59.42, and the first
trials were discarded for that):
- RN L 2.9 to 3.6 alone: 61.25 dB at ss_hot_rc_low, but the gain at +-0.75 V at ff, 1.89 V, 85 C with
  high passives fell from 54.48 to 48.90 dB (the NMOS cascode's low side, where NCAS is highest). RN stays.
- RP L 1.5, 1.7, 1.9 alone: 60.84, 61.23, 61.48 dB at ss_hot_rc_low; the gain at +-0.75 V at ss_hot (high
  passives, the PMOS cascode's high side) 56.77, 55.36 and about 54 dB, against 57.74; ff_rc_high unmoved.
- RN 3.6 with RP 1.5: 63.00 dB, but ff_rc_high at +-0.75 V 48.90 dB.

Fix: RP L 1.7 (about 3.1 k), centred between the load's triode edge with low passives and the PMOS
cascode's with high passives. With it the bias start-up read 0.507 us at ss (row 0.5): PCAS now settles
into a band of 1 % of 0.26 V, and NB, under the 18 MNS gates, took 0.2 us to rise on MPB's 6 uA. MPB is
now two half units (12 uA) into MNB 40/1 (the same density; MNS/MNB 9, the 108 uA sink unchanged).
Runs of commit ffce306 (`signoff sim signoff/crossings/kagres.toml`): bias start-up at most 0.419 us (ss)
over the nine corners, bias power 0.80 mW at tt; the OTA figures at the crossings are in kagres crossing
runs, OTA section; at the locked corners, the CI run that the README names.

The two benches met failed operating points on the way: ota_swing's search at tt with RP L 1.5 (and at
ff_cold before the change) fell to a failed transient op, now held by rshunt 1e12 as in ota_loop (the
gains read the same to 0.002 dB with and without it at tt and ss_hot); ota_loop at ss_cold_hv, vod +0.5 V
failed likewise and converged with itl1 1000 (68.70 dB, the vod -0.5 V figure of the symmetric circuit).

### ota_loop: the nine networks' operating point is not robust at two crossings (open)
On ffce306's circuit, with itl1 1000 alone, ss_cold_hv at vod +0.5 V failed again (`Error: inf, 0.3 out
of range`); trials on that run's copy: itl1 3000 and 300 failed, gminsteps 20, rshunt 1e11 or vntol 1e-5
converged (68.689, 68.681, 68.687 dB). gminsteps 20 was adopted (commit 05d06f8): the four locked corners
converge with it at every vod, as ss_hot_rc_low, ff_rc_high and ff_cold do, but ss_cold_hv at vod -0.5 V
now fails, and ff_hot_lv at vod 0 falls to a transient operating point and prints a false 35.0 dB, which
the bench does not refuse. Not fixed here: the bench needs a start that does not hang on the CMFB plates
(each network solved from its own DC start, or the op refused when the servos miss vod); kagres crossing
runs give those two figures from the earlier bench.

### sndr bench: B2's OTA deck at ss, sample 1 found no operating point after the bias change (closed in the bench, not yet in CI)
CI run of commit 2a3db5b: B2's OTA deck (sndr_ota) at ss, sample 1 found its CMFB plates singular, fell
to a failed transient op, and the sndr row gave an error there (15 of 16 runs gave figures). rshunt 1e12
on every OTA deck of that run cured it, but made ss, sample 4's B2 fail instead. The bench now runs a
deck whose run fails once more with rshunt 1e12 and accepts it only if it ends clean (commit 21edb77):
sample 1 passes through the second run (gain 3336.84), sample 4 on the first. `signoff sim
signoff/kagres.toml sndr --corner ss --samples 4` at 21edb77: 63.37 to 63.50 dB, sample 1 through the
second run. Not yet seen in a whole CI run.

### CI time after the bias change (open)
CI run of commit 2a3db5b, clean clone, empty HOME: 95.7 minutes wall, 33,348 s user and 211 s system (559
CPU-minutes) against 249 for 7caf6a7; spec group 3830 s, faults 1808 s; other simulations ran beside it
for part of the time. Not analysed yet: candidates are ota_loop's itl1 1000 and gminsteps 20 (a failing
Newton start now iterates ten times longer) and the modulator runs with the new PCAS level.

### CI time: where it goes (design review Y6; open)
The landing's CI of commit 71e814e took 6019 s (the landing before it, 2557 s). From the
run folders of the CI run of 2a3db5b (files' first and last times): the spec group took 64.6 minutes, its
longest chain the four wake runs (06:24 to 07:03, 39 minutes each with 11 to 21 runs on 8 cores) and then
the four settle runs (13 minutes); the four modulator runs took 39 to 43 minutes from 06:38. The faults
group took 30 minutes, nearly all of it the circuit fault's copy: its sixteen sndr runs went two at a
time, 3.5 minutes each (seconds_run 210 s: resonator 1's settle deck 80 s, resonator 2's 63 s, the
four OTA decks 48 s, the capacitor deck 12 s), while the other faults were done after 3 minutes. In the
runs before, that copy gave an error at ss, sample 1; how long their faults group took was not recorded.

Measured at tt (`signoff sim ... --corner tt`, /usr/bin/time), user CPU:
- wake: 657 s at HEAD, alone; 718 s with the bias of 853b92f (before RP L 1.7), alone: the bias change did
  not slow it.
- modulator: 2263 s at HEAD and 2260 s with the bias of 853b92f (the transient and its characterisation),
  the two runs side by side: the four modulator runs are about 150 CPU-minutes, the largest single cost.
- sndr, samples 1 to 4 at once: 957 s user for four (about 240 s a run).
- wake with KLU in place of Sparse 1.3 (`.options klu`, a copy of the run, one other run beside it): 726 s,
  slower; not adopted.
So the bias change is not the cause of the doubling; ota_loop's options were not measured apart (its
twelve runs took 110 to 190 s of wall each in CI). What is known: the circuit fault's copy now gives
sixteen figures (about 64 CPU-minutes at 240 s a run), and the wake runs took 39 minutes of wall each in
CI against 11 minutes alone. Summed from the runs above, the whole CI is an estimated 370 CPU-minutes,
against the 180 aimed at.

Fix for the wall time, not the CPU: characterise (the sndr bench, and the modulator's characterisation)
runs its decks in two lanes when the machine has a core to spare beyond its load (two when the 1-minute
load plus 1.5 is below the cores; the spec group keeps every core busy, so it runs one). The decks are
independent single-thread runs in their own files. sndr at tt, samples 1 to 4, with two lanes: the same
four figures as the CI run of 2a3db5b (62.82, 63.54, 63.27, 63.58 dB) and the same params.json but for
the seconds; seconds_run 126 s against 210 s. Open: the CPU itself (the modulator's 256 periods on the
extracted core, the sndr bench's two settle decks at 0.25 ns steps, the wake bench's 8 us).
In the CI run of commit 7734f14 (clean clone, empty HOME, nothing else on the machine): exit 0 in 70.6
minutes, 30,040 s user and 177 s system (504 CPU-minutes); spec group 3463 s, faults group 704 s (the
circuit fault's sixteen sndr runs 71 to 116 s each, two lanes); each row's worst figure as in the CI run
of 2a3db5b (compared row by row with that run's report; sndr aside, which had no figure at ss, sample 1
there).

### CI time: the landing's CI of 20ff1e8 failed on the sndr row (time-outs raised; KLU adopted)
The landing's CI of commit 20ff1e8 (the code of 7734f14, with text changes) exited 2 after 5461 s: in
kagres the spec and faults groups failed, and the faults check said that spec:sndr fails without the fault
too. The part of that output on record does not hold the spec group's item lines, so which sndr run failed,
and how, is not known from it. What is known: the sndr bench had `minutes = 10`, set when a run took 1.5
minutes; in the CI run of 7734f14 its sixteen runs took 296 to 409 s of wall (the first eight in two
lanes, the load average still low), and that CI took 70.6 minutes against the landing's 91. The same run
had the wake runs at 1298 to 1365 s and resonator1's settle runs at 905 to 1440 s, against the default
time-out of 30 minutes. A slower or busier machine takes a run past its time-out, which signoff counts as
a run with no figure. The figures themselves do not depend on the machine (fixed seeds, one thread a run).
Fix: time-outs with room for a slower machine, stated beside each bench with the times measured: sndr 30
minutes, wake 60, settle 60 in both configurations. No limit moves.

CPU: KLU in place of Sparse 1.3 as ngspice's matrix solver, each pair of runs side by side on this machine
(user seconds from /usr/bin/time, copies of the CI run's decks at tt):
| deck | Sparse 1.3 | KLU | figures |
|---|---|---|---|
| modulator, first 2.5 us | 440 s | 343 s | the bitstreams part 10 periods after the release (the whole run below) |
| sndr_settle, resonator 1 (tt, sample 1) | 146 s | 97 s | every printed figure the same to six digits |
| settle (kagres) | 835 s | 628 s | settle_ns 14.1189 / 14.119, settle_b1_ns 11.8098 / 11.8101, cm_err_mv 9.161 / 9.199, step_err_pct 0.34526 / 0.3452 |
| wake | 1141 s | 918 s | wake_us 0.804869 / 0.804882, cm_err_mv 8.912 / 8.902, cm_run_max_mv 9.132 / 9.279, cm_settle_us 0.2507 both |
The earlier wake comparison above (726 s with KLU) was set against a run made alone, not side by side;
side by side, KLU is the faster.
The modulator's whole run at tt with KLU (`signoff sim ... modulator --corner tt`, beside other runs, so
its time is not a comparison): tone_err_db 0.2512 against 0.2444 in the CI run of 7734f14, power_mw 7.0297
against 7.0306, valid_us 0.7548 both; the record's x within 0.022 mV rms, y1 within 0.015 mV until the
first bit that differs (period 10 after the release), then y1_rms_pct 6.732 against 6.665. That is within
the tolerance set for the gear and trap comparison (simulation settings, above): tone 0.05 dB, power 0.5 %,
x 0.1 mV rms, y1 0.1 mV until the first differing bit. The settle bench's change is within the tolerance of
its reset-period comparison (0.1 ns, 0.5 mV), the wake bench's within that of the gear and trap comparison
(wake_us 0.01 us, cm_err_mv 0.5 mV). KLU holds no `.ic` on a node that only a voltage source
drives (ngspice warned, and every measure of the sndr settle deck failed), so characterise drops those
nodes from the operating point that it writes, and refuses a run that prints the warning.
The sndr row moves with it: at tt, samples 1 to 4, 62.17, 63.11, 63.27 and 63.58 dB against 62.82, 63.54,
63.27 and 63.58 in the CI run of 7734f14. Of the model's parameters only resonator 2's e_p1 and e_p2
moved (samples 1 and 2), by 3e-7 to 2e-6 of the step; resonator 1's measured errors moved by up to
2.4e-5 in sample 3, below zero, where the model takes zero. The model's 65536-point SNDR moves by up to
0.65 dB with a change of its parameters that small: that is the spread of one run's figure, not a change
of the circuit.
CI run of commit a1ecede (clean clone, empty HOME, nothing else on the machine): exit 0 in 66.9 minutes,
27,709 s user and 210 s system (465 CPU-minutes, against 504 for 7734f14); kagres's spec group 3165 s
(3463), faults 750 s (704), resonator1's spec group 1658 s (2319). Wall of each run in the spec group
against 7734f14: modulator 1770 to 1918 s (2272 to 2560), wake 805 to 897 s (1298 to 1365), settle 464
to 568 s (690 to 744), resonator1's settle 614 to 1108 s (905 to 1440); the sndr runs 291 to 498 s (296 to
409), the ss_hot and ff ones, in one lane, about 470 s against 340 to 410: resonator 1's settle deck took
139 to 204 s there, as before, so KLU's saving on that deck did not show under that load. The same decks
measured side by side on a quieter machine also took longer than in earlier sessions (wake 1141 s with
Sparse against 657 s alone before), so the machine's speed varies between runs and the CI totals compare
loosely. Figures (the report's table against that of 7734f14): the rows that the modulator's bitstream
moves changed (model_agreement 6.732, 2.735, 4.303, 5.799 % at tt, ss, ss_hot, ff; modulator_tone at
most 0.29 dB; res_release at least 1.96 ns), the sndr row as resonator 2's errors moved it (worst 62.17,
63.37, 62.27, 62.04 dB), wake_cm at most 13.2 mV (12.7 before, at ff); the other rows' worst figures are
as before to their printed digits. Open: the 30 minutes and 180 CPU-minutes aimed at; a 2-core machine
still needs about four hours.
