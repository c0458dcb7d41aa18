* wake: power-down release to VALID, whole macro (rows wake, wake_stretch; wake_cm, powerup_valid)
.include $ROOT/spice/delay_a.spice
.include $ROOT/spice/delay_b.spice
.include $ROOT/spice/resonator1.spice
.include $ROOT/spice/resonator2.spice
.include $ROOT/spice/kagres.spice
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

* wake A: PD falls at tra, CLK 50 ns later, PD high again at tpd; wake B at trb (one macro wakes twice:
* the sequencer's d_cosim instance loads once a run). Each active interval is 2.5 us, longer than the row
.param T=50n tra=1.5u tpd=4.0u trb=5.5u tstop=8.0u vcm=0.95

* Pins driven as in use (design review W3): a driver of 50 ohm (the reference buffer's or the IF driver's
* output) and 1.5 pF of pad, ESD and bond capacitance on INP, INN, VCM, VREFP, VREFN and CLK; CLK's
* source edges 0.5 ns.
.param rsrc=50 cpin=1.5p tclk=0.5n
X1 vdda vddd 0 inp inn vrefp vrefn vcm iref clk pd dout valid kagres
* power-up: supplies ramp in 200 ns with PD high and CLK low (powerup_valid, second review C3)
VDDA vdda 0 pwl(0 0 200n {vdd})
VDDD vddd 0 pwl(0 0 200n {vddd})
VCMS vcms 0 pwl(0 0 200n {vcm})
RCM vcms vcm {rsrc}
CPCM vcm 0 {cpin}
RINP vcms inp {rsrc}
CPINP inp 0 {cpin}
RINN vcms inn {rsrc}
CPINN inn 0 {cpin}
VRP vrps 0 pwl(0 0 200n 1.2)
RRP vrps vrefp {rsrc}
CPRP vrefp 0 {cpin}
VRN vrns 0 pwl(0 0 200n 0.7)
RRN vrns vrefn {rsrc}
CPRN vrefn 0 {cpin}
* IREF: a bench mirror sinks 10 uA from the pin (real compliance); its reference from a bench supply
VBR vbr 0 {vdd}
IB vbr nbr 10u
MB1 nbr nbr 0 0 nbench W=10u L=2u
MB2 iref nbr 0 0 nbench W=10u L=2u
.model nbench nmos level=1 vto=0.5 kp=100u
* PD follows VDDD up (held high), falls at tra, rises at tpd, falls at trb
VPD pd 0 pwl(0 0 200n {vddd} {tra} {vddd} {tra+0.2n} 0 {tpd} 0 {tpd+0.2n} {vddd} {trb} {vddd} {trb+0.2n} 0)
* CLK: 20 MHz from 50 ns after each release, stopped low in power-down
VCLKR clkr 0 pulse(0 {vddd} {tra+T} {tclk} {tclk} {T/2-tclk} {T})
VCLKS clks 0 pulse(0 {vddd} {trb+T} {tclk} {tclk} {T/2-tclk} {T})
BCLK clkd 0 V = time < {tpd} ? v(clkr) : (time > {trb} ? v(clks) : 0)
RCLK clkd clk {rsrc}
CPCLK clk 0 {cpin}
CD dout 0 20f
CV valid 0 20f

* drift switches (10 ohm, as leakage over a long power-down; findings R10, X1): every C2 plate and CMFB
* plate to a rail, A before the first release, B the other way before the second; open 50 ns before it
VDRA dra 0 pwl(0 0 {200n} 0 {200.1n} 1 {tra-50n} 1 {tra-49.9n} 0)
VDRB drb 0 pwl(0 0 {tpd+50n} 0 {tpd+50.1n} 1 {trb-50n} 1 {trb-49.9n} 0)
.model sdrift sw(vt=0.5 vh=0 ron=10 roff=1e15)
* driftu: the node to VDDA before wake A and to VSS before wake B; driftd the other way round.
* NI is the node itself (through 0 V), read by the checks as x<instance>.ni.
.subckt driftu N DRA DRB VDDA
VS N NI 0
SA NI VDDA DRA 0 sdrift
SB NI 0 DRB 0 sdrift
.ends driftu
.subckt driftd N DRA DRB VDDA
VS N NI 0
SA NI 0 DRA 0 sdrift
SB NI VDDA DRB 0 sdrift
.ends driftd
* ---- the drifted nodes: the one list (the checks below loop over these instances) ----
* each cell's C2 plates: its summing nodes (resonator1's probe ports; resonator2's local nets) and outputs
XU1 x1.a1sp dra drb vdda driftu
XU2 x1.a1sn dra drb vdda driftu
XU3 x1.a1p dra drb vdda driftu
XU4 x1.a1n dra drb vdda driftu
XU5 x1.b1sp dra drb vdda driftu
XU6 x1.b1sn dra drb vdda driftu
XU7 x1.y1p dra drb vdda driftu
XU8 x1.y1n dra drb vdda driftu
XU9 x1.xr2.a2sp dra drb vdda driftu
XU10 x1.xr2.a2sn dra drb vdda driftu
XU11 x1.a2p dra drb vdda driftu
XU12 x1.a2n dra drb vdda driftu
XU13 x1.xr2.b2sp dra drb vdda driftu
XU14 x1.xr2.b2sn dra drb vdda driftu
XU15 x1.y2p dra drb vdda driftu
XU16 x1.y2n dra drb vdda driftu
* each OTA's CMFB capacitor plates (nets inside the OTA cell, by its internal names: CMG, the Cs plates
* CSPT, CSPB, CSNT, CSNB): output sides up, the others down. resonator1 is drawn and simulated
* extracted, a flat netlist whose nets are named after the schematic's with / as _ (x1/n is x1_n):
* x1.xr1.xa1_xota_cmg, not x1.xr1.xa1.xota.cmg (design review X1). A name that does not resolve
* hangs a new node on its switch alone, which the movement check below fails.
XU17 x1.xr1.xa1_xota_cspt dra drb vdda driftu
XU18 x1.xr1.xa1_xota_csnt dra drb vdda driftu
XU19 x1.xr1.xb1_xota_cspt dra drb vdda driftu
XU20 x1.xr1.xb1_xota_csnt dra drb vdda driftu
XU21 x1.xr2.xa2.xota.cspt dra drb vdda driftu
XU22 x1.xr2.xa2.xota.csnt dra drb vdda driftu
XU23 x1.xr2.xb2.xota.cspt dra drb vdda driftu
XU24 x1.xr2.xb2.xota.csnt dra drb vdda driftu
XD1 x1.xr1.xa1_xota_cmg dra drb vdda driftd
XD2 x1.xr1.xa1_xota_cspb dra drb vdda driftd
XD3 x1.xr1.xa1_xota_csnb dra drb vdda driftd
XD4 x1.xr1.xb1_xota_cmg dra drb vdda driftd
XD5 x1.xr1.xb1_xota_cspb dra drb vdda driftd
XD6 x1.xr1.xb1_xota_csnb dra drb vdda driftd
XD7 x1.xr2.xa2.xota.cmg dra drb vdda driftd
XD8 x1.xr2.xa2.xota.cspb dra drb vdda driftd
XD9 x1.xr2.xa2.xota.csnb dra drb vdda driftd
XD10 x1.xr2.xb2.xota.cmg dra drb vdda driftd
XD11 x1.xr2.xb2.xota.cspb dra drb vdda driftd
XD12 x1.xr2.xb2.xota.csnb dra drb vdda driftd

.control
set num_threads=1
* trap with xtrtol=7: compared with gear on whole runs (kagres design failures, simulation settings)
option method=trap xtrtol=7
* KLU in place of Sparse 1.3: at tt 918 against 1141 CPU-s side by side; wake_us 0.804882 against 0.804869,
* cm_err_mv 8.902 against 8.912 (kagres design failures, CI time: the landing's CI of 20ff1e8)
option klu
tran 0.1n 8u 0 0.5n
let half = vddd/2
* each drifted node at the end of its drift windows, and its movement through wake A's active interval:
* instances XU1..XU24 (up before wake A), then XD1..XD12
let ta_end = 1.5u - 51n
let tb_end = 5.5u - 51n
let vtop = vecmax(v(vdda))
let nbad = 0
let k = 1
while k le 36
  if k le 24
    let j = k
    set jj = "$&j"
    set nm = "xu{$jj}"
    let railA = vtop
    let railB = 0
  else
    let j = k - 24
    set jj = "$&j"
    set nm = "xd{$jj}"
    let railA = 0
    let railB = vtop
  end
  meas tran dva find v({$nm}.ni) at=$&ta_end
  meas tran dvb find v({$nm}.ni) at=$&tb_end
  meas tran dmx max v({$nm}.ni) from=3.0u to=4.0u
  meas tran dmn min v({$nm}.ni) from=3.0u to=4.0u
  let mov = (dmx - dmn)*1000
  echo "drift $nm: $&dva V at the end of drift A, $&dvb V at the end of drift B, $&mov mV of movement in wake A"
  if (abs(dva - railA) gt 0.1) | (abs(dvb - railB) gt 0.1)
    echo "wake: drifted node $nm did not reach its rail"
    let nbad = nbad + 1
  end
  if mov lt 0.1
    echo "wake: drifted node $nm does not move in wake A: not a node of the circuit"
    let nbad = nbad + 1
  end
  let k = k + 1
end
* VALID before the first release (power-up with PD high)
let early = vecmax(v(valid) * (time le 1.5u))
let powerup_valid = 0
if early gt half
  let powerup_valid = 1
end
meas tran tva when v(valid)=half rise=1 from=1.5u
meas tran tvb when v(valid)=half rise=1 from=5.5u
* common-mode error of each OTA output pair, the worst of the four
let e1 = abs((v(x1.a1p)+v(x1.a1n))/2 - 0.95)
let e2 = abs((v(x1.y1p)+v(x1.y1n))/2 - 0.95)
let e3 = abs((v(x1.a2p)+v(x1.a2n))/2 - 0.95)
let e4 = abs((v(x1.y2p)+v(x1.y2n))/2 - 0.95)
* signed, per copy, for the table of every sample (mV)
let s1 = 1000*((v(x1.a1p)+v(x1.a1n))/2 - 0.95)
let s2 = 1000*((v(x1.y1p)+v(x1.y1n))/2 - 0.95)
let s3 = 1000*((v(x1.a2p)+v(x1.a2n))/2 - 0.95)
let s4 = 1000*((v(x1.y2p)+v(x1.y2n))/2 - 0.95)
let e = e1
let e = e2 * (e2 gt e) + e * (e2 le e)
let e = e3 * (e3 gt e) + e * (e3 le e)
let e = e4 * (e4 gt e) + e * (e4 le e)
* wake A's waveforms for the datasheet's plot (docs/plot_wake.py), in the run's folder
wrdata wake_a.dat v(pd) v(valid) e1 e2 e3 e4 v(x1.p2e)
* samples: one a period, where P2E falls through 75 % of VDDD (the end of the transfer, the top-plate
* switch still on). The first after each release is measured; the others follow the bench's clock,
* k T later. Each is interpolated at its time, so no figure depends on where the solver put its time
* points (a window over time points held none with larger steps and read 0 mV).
let p2x = 0.75*vddd
meas tran t0a when v(x1.p2e)=p2x fall=1 from=1.55u
meas tran t0b when v(x1.p2e)=p2x fall=1 from=5.55u
let tbada = 0
let tbadb = 0
let cma = -1
let cmb = -1
* the whole run's common mode: every sample of both wakes in a table (signed, per copy), and the
* largest error from each wake's VALID to the end of its interval (cm_run_max_mv)
let cmra = 0
let cmrb = 0
echo "wake common mode, every period at the end of p2 (mV from VCM): wake, sample, time from release (us), A1, B1, A2, B2"
let k = 0
while k < 49
  let tk = t0a + k*50n
  meas tran cm_sample find e at=$&tk
  meas tran q1 find s1 at=$&tk
  meas tran q2 find s2 at=$&tk
  meas tran q3 find s3 at=$&tk
  meas tran q4 find s4 at=$&tk
  let tr = (tk - 1.5u)*1e6
  echo "cm A $&k $&tr $&q1 $&q2 $&q3 $&q4"
  if cm_sample gt 20m
    let tbada = tk
  end
  if (tk le tva) and (tk gt tva - 50n)
    let cma = cm_sample*1000
  end
  if (tk gt tva - 50n) and (cm_sample*1000 gt cmra)
    let cmra = cm_sample*1000
  end
  let tk = t0b + k*50n
  meas tran cm_sample find e at=$&tk
  meas tran q1 find s1 at=$&tk
  meas tran q2 find s2 at=$&tk
  meas tran q3 find s3 at=$&tk
  meas tran q4 find s4 at=$&tk
  let tr = (tk - 5.5u)*1e6
  echo "cm B $&k $&tr $&q1 $&q2 $&q3 $&q4"
  if cm_sample gt 20m
    let tbadb = tk
  end
  if (tk le tvb) and (tk gt tvb - 50n)
    let cmb = cm_sample*1000
  end
  if (tk gt tvb - 50n) and (cm_sample*1000 gt cmrb)
    let cmrb = cm_sample*1000
  end
  let k = k + 1
end
let cmrun = cmra
if cmrb gt cmra
  let cmrun = cmrb
end
if (cma lt 0) or (cmb lt 0)
  echo "wake: no common-mode sample in the last period before VALID; cm_err_mv fails"
  let cma = 1000
end
* the last sample more than 20 mV off, from its release (0 if none): what the sequencer's count must cover
let csa = (tbada - 1.5u) * 1e6 * (tbada gt 0)
let csb = (tbadb - 5.5u) * 1e6 * (tbadb gt 0)
let cms = csa
if csb gt csa
  let cms = csb
end
let wa = (tva - 1.5u) * 1e6
let wb = (tvb - 5.5u) * 1e6
if tbada ge tva
  echo "wake: wake A had a common mode more than 20 mV from VCM after VALID; its wake_us is the interval's length"
  let wa = (4.0u - 1.5u) * 1e6
end
if tbadb ge tvb
  echo "wake: wake B had a common mode more than 20 mV from VCM after VALID; its wake_us is the interval's length"
  let wb = (8.0u - 5.5u) * 1e6
end
let wake = wa
if wb gt wa
  let wake = wb
end
if nbad gt 0
  echo "wake: $&nbad drift checks failed, so the wake is not shown; wake_us is the interval's length"
  let wake = (4.0u - 1.5u) * 1e6
end
let cmv = cma
if cmb gt cma
  let cmv = cmb
end
* wake_us: the later wake's VALID minus its release, if both wakes' CM settled by VALID, else the
* interval's length (finding R7); cm_err_mv: worst CM error in the last p2 before VALID; cm_run_max_mv:
* worst CM error from that sample to the end of the interval, both wakes (the table above has every one)
echo "cm_settle_us = $&cms"
echo "wake_us = $&wake"
echo "wake_a_us = $&wa"
echo "wake_b_us = $&wb"
echo "cm_err_mv = $&cmv"
echo "cm_run_max_mv = $&cmrun"
echo "powerup_valid = $&powerup_valid"
echo "drift_fail = $&nbad"
.endc
.end
