* wake: power-down release to VALID, whole macro (rows wake, wake_stretch; wake_cm, powerup_valid)
*
* Architecture section 6, design-review findings R7 and R10, and the second review's cases on kept
* charge (C1) and power-up (C3):
* - Power-up: VDDA and VDDD ramp from 0 in 200 ns with PD already high (the pin rule of the datasheet),
*   CLK stopped low. powerup_valid = 1 if VALID is high at any time before the first release, else 0.
* - Kept charge is not relied on. The macro wakes twice. During each power-down, bench switches (1 kohm,
*   open otherwise) pull every C2 plate and every OTA's CMFB capacitor plate to a rail, as leakage does over
*   a long power-down: before wake A each C2's output plate and each CMFB capacitor's output side to VDDA and
*   the other plates to VSS; before wake B the other way round. They open 50 ns before the release.
* - Wake A: PD falls at 1.5 us, CLK starts 50 ns later. PD rises again and CLK stops at 4.0 us.
*   Wake B: PD falls at 5.5 us, CLK starts 50 ns later; the run ends at 8.0 us. Each active interval
*   (2.5 us) is longer than the 2 us row, so a wake that never settles fails it.
* - Each OTA's output common mode is sampled at the end of every p2 (P2E falling, before the top-plate
*   switches open). A wake is
*   settled after the last sample of its active interval, in any OTA, more than 20 mV from VCM.
*   wake_us = VALID minus the release of PD, the larger of the two wakes, if both settled by their VALID;
*   else the length of the active interval, with a line saying why. cm_err_mv = the largest common-mode
*   error sampled in the last p2 before each VALID.
* (One macro wakes twice because the sequencer's d_cosim instance cannot be loaded twice in one run.)
*
.include $ROOT/spice/delay_a.spice
.include $ROOT/spice/delay_b.spice
.include $ROOT/spice/resonator1.spice
.include $ROOT/spice/resonator2.spice
.include $ROOT/spice/kagres.spice
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

.param T=50n tra=1.5u tpd=4.0u trb=5.5u tstop=8.0u vcm=0.95

X1 vdda vddd 0 vcm vcm vrefp vrefn vcm iref clk pd dout valid kagres
VDDA vdda 0 pwl(0 0 200n {vdd})
VDDD vddd 0 pwl(0 0 200n {vddd})
VCM vcm 0 pwl(0 0 200n {vcm})
VRP vrefp 0 pwl(0 0 200n 1.2)
VRN vrefn 0 pwl(0 0 200n 0.7)
* IREF: a bench mirror sinks 10 uA from the pin (real compliance); its reference from a bench supply
VBR vbr 0 {vdd}
IB vbr nbr 10u
MB1 nbr nbr 0 0 nbench W=10u L=2u
MB2 iref nbr 0 0 nbench W=10u L=2u
.model nbench nmos level=1 vto=0.5 kp=100u
* PD follows VDDD up (held high), falls at tra, rises at tpd, falls at trb
VPD pd 0 pwl(0 0 200n {vddd} {tra} {vddd} {tra+0.2n} 0 {tpd} 0 {tpd+0.2n} {vddd} {trb} {vddd} {trb+0.2n} 0)
* CLK: 20 MHz from 50 ns after each release, stopped low in power-down
VCLKR clkr 0 pulse(0 {vddd} {tra+T} 0.2n 0.2n {T/2-0.2n} {T})
VCLKS clks 0 pulse(0 {vddd} {trb+T} 0.2n 0.2n {T/2-0.2n} {T})
BCLK clk 0 V = time < {tpd} ? v(clkr) : (time > {trb} ? v(clks) : 0)
CD dout 0 20f
CV valid 0 20f

* drift switches: A before the first release, B before the second
VDRA dra 0 pwl(0 0 {200n} 0 {200.1n} 1 {tra-50n} 1 {tra-49.9n} 0)
VDRB drb 0 pwl(0 0 {tpd+50n} 0 {tpd+50.1n} 1 {trb-50n} 1 {trb-49.9n} 0)
.model sdrift sw(vt=0.5 vh=0 ron=1k roff=1e15)
SA1 x1.xr1.xa1.sp 0 dra 0 sdrift
SB1 x1.xr1.xa1.sp vdda drb 0 sdrift
SA2 x1.xr1.xa1.sn 0 dra 0 sdrift
SB2 x1.xr1.xa1.sn vdda drb 0 sdrift
SA3 x1.a1p vdda dra 0 sdrift
SB3 x1.a1p 0 drb 0 sdrift
SA4 x1.a1n vdda dra 0 sdrift
SB4 x1.a1n 0 drb 0 sdrift
SA5 x1.xr1.xa1.xota.cmg 0 dra 0 sdrift
SB5 x1.xr1.xa1.xota.cmg vdda drb 0 sdrift
SA6 x1.xr1.xa1.xota.cspt vdda dra 0 sdrift
SB6 x1.xr1.xa1.xota.cspt 0 drb 0 sdrift
SA7 x1.xr1.xa1.xota.cspb 0 dra 0 sdrift
SB7 x1.xr1.xa1.xota.cspb vdda drb 0 sdrift
SA8 x1.xr1.xa1.xota.csnt vdda dra 0 sdrift
SB8 x1.xr1.xa1.xota.csnt 0 drb 0 sdrift
SA9 x1.xr1.xa1.xota.csnb 0 dra 0 sdrift
SB9 x1.xr1.xa1.xota.csnb vdda drb 0 sdrift
SA10 x1.xr1.xb1.sp 0 dra 0 sdrift
SB10 x1.xr1.xb1.sp vdda drb 0 sdrift
SA11 x1.xr1.xb1.sn 0 dra 0 sdrift
SB11 x1.xr1.xb1.sn vdda drb 0 sdrift
SA12 x1.y1p vdda dra 0 sdrift
SB12 x1.y1p 0 drb 0 sdrift
SA13 x1.y1n vdda dra 0 sdrift
SB13 x1.y1n 0 drb 0 sdrift
SA14 x1.xr1.xb1.xota.cmg 0 dra 0 sdrift
SB14 x1.xr1.xb1.xota.cmg vdda drb 0 sdrift
SA15 x1.xr1.xb1.xota.cspt vdda dra 0 sdrift
SB15 x1.xr1.xb1.xota.cspt 0 drb 0 sdrift
SA16 x1.xr1.xb1.xota.cspb 0 dra 0 sdrift
SB16 x1.xr1.xb1.xota.cspb vdda drb 0 sdrift
SA17 x1.xr1.xb1.xota.csnt vdda dra 0 sdrift
SB17 x1.xr1.xb1.xota.csnt 0 drb 0 sdrift
SA18 x1.xr1.xb1.xota.csnb 0 dra 0 sdrift
SB18 x1.xr1.xb1.xota.csnb vdda drb 0 sdrift
SA19 x1.xr2.xa2.sp 0 dra 0 sdrift
SB19 x1.xr2.xa2.sp vdda drb 0 sdrift
SA20 x1.xr2.xa2.sn 0 dra 0 sdrift
SB20 x1.xr2.xa2.sn vdda drb 0 sdrift
SA21 x1.a2p vdda dra 0 sdrift
SB21 x1.a2p 0 drb 0 sdrift
SA22 x1.a2n vdda dra 0 sdrift
SB22 x1.a2n 0 drb 0 sdrift
SA23 x1.xr2.xa2.xota.cmg 0 dra 0 sdrift
SB23 x1.xr2.xa2.xota.cmg vdda drb 0 sdrift
SA24 x1.xr2.xa2.xota.cspt vdda dra 0 sdrift
SB24 x1.xr2.xa2.xota.cspt 0 drb 0 sdrift
SA25 x1.xr2.xa2.xota.cspb 0 dra 0 sdrift
SB25 x1.xr2.xa2.xota.cspb vdda drb 0 sdrift
SA26 x1.xr2.xa2.xota.csnt vdda dra 0 sdrift
SB26 x1.xr2.xa2.xota.csnt 0 drb 0 sdrift
SA27 x1.xr2.xa2.xota.csnb 0 dra 0 sdrift
SB27 x1.xr2.xa2.xota.csnb vdda drb 0 sdrift
SA28 x1.xr2.xb2.sp 0 dra 0 sdrift
SB28 x1.xr2.xb2.sp vdda drb 0 sdrift
SA29 x1.xr2.xb2.sn 0 dra 0 sdrift
SB29 x1.xr2.xb2.sn vdda drb 0 sdrift
SA30 x1.y2p vdda dra 0 sdrift
SB30 x1.y2p 0 drb 0 sdrift
SA31 x1.y2n vdda dra 0 sdrift
SB31 x1.y2n 0 drb 0 sdrift
SA32 x1.xr2.xb2.xota.cmg 0 dra 0 sdrift
SB32 x1.xr2.xb2.xota.cmg vdda drb 0 sdrift
SA33 x1.xr2.xb2.xota.cspt vdda dra 0 sdrift
SB33 x1.xr2.xb2.xota.cspt 0 drb 0 sdrift
SA34 x1.xr2.xb2.xota.cspb 0 dra 0 sdrift
SB34 x1.xr2.xb2.xota.cspb vdda drb 0 sdrift
SA35 x1.xr2.xb2.xota.csnt vdda dra 0 sdrift
SB35 x1.xr2.xb2.xota.csnt 0 drb 0 sdrift
SA36 x1.xr2.xb2.xota.csnb 0 dra 0 sdrift
SB36 x1.xr2.xb2.xota.csnb vdda drb 0 sdrift

.control
set num_threads=1
option method=gear
tran 0.1n 8u 0 0.5n
let half = vddd/2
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
let e = e1
let e = e2 * (e2 gt e) + e * (e2 le e)
let e = e3 * (e3 gt e) + e * (e3 le e)
let e = e4 * (e4 gt e) + e * (e4 le e)
* sample windows: the end of each p2's transfer, while P2E falls from 90 % to 60 % of VDDD (the top-plate
* switch is still on; its charge injection when P2T falls is a glitch, not the held common mode)
let p2e = v(x1.p2e)
let win = (v(x1.p2) gt half) * (p2e lt 0.9*vddd) * (p2e gt 0.6*vddd) * (deriv(p2e) lt 0)
let bad = (e gt 20m) * win
let tbada = vecmax(bad * time * (time gt 1.5u) * (time lt 4.0u))
let tbadb = vecmax(bad * time * (time gt 5.5u))
let cma = vecmax(e * win * (time le tva) * (time ge tva - 50n)) * 1000
let cmb = vecmax(e * win * (time le tvb) * (time ge tvb - 50n)) * 1000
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
let cmv = cma
if cmb gt cma
  let cmv = cmb
end
echo "wake_us = $&wake"
echo "wake_a_us = $&wa"
echo "wake_b_us = $&wb"
echo "cm_err_mv = $&cmv"
echo "powerup_valid = $&powerup_valid"
.endc
.end
