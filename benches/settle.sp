* settle: delay-cell settling in resonator 1 with real clocks, bias and switches (rows settling, settling_p1, settle_step)
.include $ROOT/spice/delay_a.spice
.include $ROOT/spice/delay_b.spice
.include $ROOT/spice/resonator1.spice

* ks reset periods: the bias starts within 0.43 us (bias_startup) and the CMFB presets under RES; 14 read
* the figures of 25 within 0.02 ns, 0.006 % and 0.02 % at ss and ss_hot for a fifth less CPU (kagres
* design failures, CI time). The control section's times follow ts (tsc)
.param T=50n tr=0.2n ks=14 ts={ks*T}
.csparam tsc={ts}
.param vcm=0.95 vicm=0.70

* Power-up: every source (supplies, references, the IREF sink's current, x) ramps from 0 in the first
* 100 ns, so the operating point at t = 0 is the all-zero one; the ks reset periods then start the bias
* and preset the cells. At ss, -40 C ngspice found no DC operating point of the running circuit (Newton,
* gmin and source stepping failed) and fell to its transient operating point (kagres design failures,
* CI time)
VDDA vdda 0 pwl(0 0 100n {vdd})
VDDD vddd 0 pwl(0 0 100n {vddd})
* Sources as the macro's pins see them (design review W3), one set per copy so that the copies do not
* disturb each other: a driver of 50 ohm (a reference buffer's or the IF driver's output) and 1.5 pF of
* pad, ESD and bond capacitance on each pin. CLK: 0.5 ns source edges through the same 50 ohm and 1.5 pF.
.param rsrc=50 cpin=1.5p tclk=0.5n
VCMS vcms 0 pwl(0 0 100n {vcm})
RCM1 vcms vcm1 {rsrc}
CPCM1 vcm1 0 {cpin}
RCM2 vcms vcm2 {rsrc}
CPCM2 vcm2 0 {cpin}
VRPS vrps 0 pwl(0 0 100n 1.2)
VRNS vrns 0 pwl(0 0 100n 0.7)
RRP1 vrps vrefp1 {rsrc}
CPRP1 vrefp1 0 {cpin}
RRN1 vrns vrefn1 {rsrc}
CPRN1 vrefn1 0 {cpin}
RRP2 vrps vrefp2 {rsrc}
CPRP2 vrefp2 0 {cpin}
RRN2 vrns vrefn2 {rsrc}
CPRN2 vrefn2 0 {cpin}
* IREF: a bench mirror sinks 10 uA (real compliance)
IB vdda nbr pwl(0 0 100n 20u)
MB0 nbr nbr 0 0 nbench W=10u L=2u
MB1 nbr nbr 0 0 nbench W=10u L=2u
MB2 iref nbr 0 0 nbench W=10u L=2u
.model nbench nmos level=1 vto=0.5 kp=100u
MB3 iref2 nbr 0 0 nbench W=10u L=2u
* each copy has its own bias block (NTAIL1 feeds A1, NTAIL2 feeds B1) and VICM decoupling
XBIAS vdda 0 iref 0 nt1 nt2 nt3 nt4 ncas pcas vicm vicmb bias
XCV vicm 0 sky130_fd_pr__cap_mim_m3_1 W=70.5 L=70.5 MF=1 m=1
XCVB vicmb 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=1 m=1
XBIAS2 vdda 0 iref2 0 mt1 mt2 mt3 mt4 ncas2 pcas2 vicm2 vicmb2 bias
XCV2 vicm2 0 sky130_fd_pr__cap_mim_m3_1 W=70.5 L=70.5 MF=1 m=1
XCVB2 vicmb2 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=1 m=1

* RES: high for the first ks cycles (bias settles, CMFB preset); released by the macro's rule (design
* review W4, X3): inside p1, a set delay (2 ns) after copy 1's P2 falls at the end of p2 of cycle ks-1, so that
* no transfer is connected when the clearing switches open and both cells start from zero as x steps
* (D is held low, and the DAC would move them otherwise). The release follows P2's own falling edge
* (between 40 and 60 % of VDDD), delayed by an ideal line (2 ns, matched). Each delay cell opens its
* clearing switches and its OTA's preset a further 6 to 13 ns later (its own release delay, RESD).
.param tresd=2n
BRESR resr 0 V = time < {ts-10n} ? v(vddd) : (time > {ts+20n} ? 0 :
+ v(vddd)*min(1, max(0, (v(p2a) - 0.4*v(vddd))/(0.2*v(vddd)))))
TRES resr 0 resd 0 Z0=50 TD={tresd}
RRES resd 0 50
BRES res 0 V = v(resd)
BRESB resb 0 V = v(vddd) - v(resd)
* x: 0 until the end of p2 of cycle ks-1, then +0.5 V differential around VCM; p1 of cycle ks samples it.
* D held low: A1 steps +0.5 V in p2 of cycle ks, B1 -0.5 V in p2 of ks+1 (findings R1, R5)
VXP xps 0 pwl(0 0 100n {vcm} {ts-5n} {vcm} {ts-5n+tr} {vcm+0.25})
VXN xns 0 pwl(0 0 100n {vcm} {ts-5n} {vcm} {ts-5n+tr} {vcm-0.25})
RXP1 xps xp1 {rsrc}
CPXP1 xp1 0 {cpin}
RXN1 xns xn1 {rsrc}
CPXN1 xn1 0 {cpin}
RXP2 xps xp2 {rsrc}
CPXP2 xp2 0 {cpin}
RXN2 xns xn2 {rsrc}
CPXN2 xn2 0 {cpin}

* copy 1: 20 MHz
VCLK1 clk1s 0 pulse(0 {vddd} 0 {tclk} {tclk} {T/2-tclk} {T})
RCK1 clk1s clk1 {rsrc}
CPCK1 clk1 0 {cpin}
XCK1 vddd 0 clk1 vicmb p1a p1ba p1ea p2a p2ba p2ea p1ta p2ta sta clkgen
XDA1 vddd 0 0 p1a vrefp1 vrefn1 d1p d1n dac
X1 xp1 xn1 d1p d1n y1p y1n a1p a1n vcm1 vicm p1a p1ba p2a p2ba p1ta p2ta res resb
+ nt1 nt2 ncas pcas 0 vdda vddd 0
+ c1a1sp c1a1sn c1a1tp c1a1tn c1a1bxp c1a1bxn c1a1byp c1a1byn
+ c1b1sp c1b1sn c1b1tp c1b1tn c1b1bip c1b1bin resonator1

* copy 2: p2 of ks, p1 of ks+1, p2 of ks+1, p1 of ks+2 stretched to L = 200 ns each: the final values
.param L=200n
VCLK2 clk2 0 pwl(0 0 {tclk} {vddd}
+ {ts+T/2-tclk} {vddd} {ts+T/2} 0
+ {ts+T/2+L-tclk} 0 {ts+T/2+L} {vddd}
+ {ts+T/2+2*L-tclk} {vddd} {ts+T/2+2*L} 0
+ {ts+T/2+3*L-tclk} 0 {ts+T/2+3*L} {vddd}
+ {ts+T/2+4*L-tclk} {vddd} {ts+T/2+4*L} 0)
* up to the end of p1 of cycle ks copy 2 takes the 20 MHz pulse below (ks+1 periods), then the pwl above
VCLK2A clk2a 0 pulse(0 {vddd} 0 {tclk} {tclk} {T/2-tclk} {T} {ks+1})
BCLK2 clk2b 0 V = time < {ts+T/2-tclk} ? v(clk2a) : v(clk2)
RCK2 clk2b clk2c {rsrc}
CPCK2 clk2c 0 {cpin}
XCK2 vddd 0 clk2c vicmb2 p1b p1bb p1eb p2b p2bb p2eb p1tb p2tb stb clkgen
XDA2 vddd 0 0 p1b vrefp2 vrefn2 d2p d2n dac
X2 xp2 xn2 d2p d2n z1p z1n b1p b1n vcm2 vicm2 p1b p1bb p2b p2bb p1tb p2tb res resb
+ mt1 mt2 ncas2 pcas2 0 vdda vddd 0
+ c2a1sp c2a1sn c2a1tp c2a1tn c2a1bxp c2a1bxn c2a1byp c2a1byn
+ c2b1sp c2b1sn c2b1tp c2b1tn c2b1bip c2b1bin resonator1

.control
set num_threads=1
option method=gear
* KLU in place of Sparse 1.3: at tt 628 against 835 CPU-s side by side; settle_ns 14.119 against 14.1189,
* cm_err_mv 9.199 against 9.161 (kagres design failures, CI time: the landing's CI of 20ff1e8)
option klu
let tstop = tsc + 0.95u
let tstart = tsc - 0.25u
let t_a = tsc + 10n
let t_b = tsc + 50n
let t_c = tsc - 10n
tran 0.05n $&tstop $&tstart 0.1n
let half = vddd/2
let p2x = 0.8*vddd
* copy 1 phase edges: p2 of ks and ks+1 (from P2 rising to P2E falling through 80 % of VDDD, before the
* top-plate switch opens and ends the transfer), P1E falling in ks+1 and ks+2
meas tran tp2a_1 when v(p2a)=half rise=1 from=$&t_a
meas tran tp2a_0 when v(p2ea)=p2x fall=1 from=tp2a_1
meas tran tp2b_1 when v(p2a)=half rise=1 from=tp2a_0
meas tran tp2b_0 when v(p2ea)=p2x fall=1 from=tp2b_1
meas tran tp1a_e when v(p1ea)=half fall=1 from=tp2a_0
meas tran tp1b_e when v(p1ea)=half fall=1 from=tp2b_0
* copy 2: the ends of its long phases
meas tran up2a_0 when v(p2eb)=p2x fall=1 from=$&t_b
meas tran up1a_e when v(p1eb)=half fall=1 from=up2a_0
meas tran up2b_0 when v(p2eb)=p2x fall=1 from=up1a_e
meas tran up1b_e when v(p1eb)=half fall=1 from=up2b_0
* differential nodes as vectors (meas reads vectors, not v(a,b))
let va1 = v(a1p) - v(a1n)
let vb1 = v(y1p) - v(y1n)
let wa1 = v(b1p) - v(b1n)
let wb1 = v(z1p) - v(z1n)
* sampled charge through resonator1's probe ports (design review X1)
let qb1 = v(c1b1bip) - v(c1b1tp) - v(c1b1bin) + v(c1b1tn)
let qb2 = v(c2b1bip) - v(c2b1tp) - v(c2b1bin) + v(c2b1tn)
let qa1 = v(c1a1byp) - v(c1a1tp) - v(c1a1byn) + v(c1a1tn)
let qa2 = v(c2a1byp) - v(c2a1tp) - v(c2a1byn) + v(c2a1tn)
let cma = (v(a1p) + v(a1n))/2
let cmb = (v(y1p) + v(y1n))/2
* final values and steps
let t_fa = up2a_0
let t_fb = up2b_0
meas tran va_fin find wa1 at=t_fa
meas tran vb_fin find wb1 at=t_fb
* each cell's held output before its transfer: at P1 falling, the end of the p1 before it (at P2's
* half-way rise the transfer has already begun: P2E and P2T lead P2)
meas tran tp1a_f when v(p1a)=half fall=1 from=$&t_a
meas tran tp1b_f when v(p1a)=half fall=1 from=tp2a_0
meas tran va_old find va1 at=tp1a_f
meas tran vb_old find vb1 at=tp1b_f
let step_a = va_fin - va_old
let step_b = vb_fin - vb_old
* settling: the last time point inside each p2 of copy 1 where the error is outside +-0.5 mV
* (the output steps at p2 start, so such a point always exists; time points are at most 0.1 ns apart)
let outa = (abs(va1 - va_fin) gt 0.5m) * (time ge tp2a_1) * (time le tp2a_0)
let outb = (abs(vb1 - vb_fin) gt 0.5m) * (time ge tp2b_1) * (time le tp2b_0)
let sa = (vecmax(outa * time) - tp2a_1)*1e9
let sb = (vecmax(outb * time) - tp2b_1)*1e9
* p1: charge sampled at P1E falling, copy 1 against copy 2
meas tran qb_1 find qb1 at=tp1a_e
meas tran qb_2 find qb2 at=up1a_e
meas tran qa_1 find qa1 at=tp1b_e
meas tran qa_2 find qa2 at=up1b_e
let p1e_b = abs(qb_1 - qb_2) / 0.5 * 100
let p1e_a = abs(qa_1 - qa_2) / 0.5 * 100
* common mode at the end of p2 of cycle ks+1
meas tran cm_a1 find cma at=tp2b_0
meas tran cm_b1 find cmb at=tp2b_0
let cm_a = abs(cm_a1 - 0.95)*1000
let cm_b = abs(cm_b1 - 0.95)*1000
* RES release against P2 falling (copy 1, end of p2 of cycle ks-1), and each step's error in % of 0.5 V
meas tran tp2f when v(p2a)=half fall=1 from=$&t_c
meas tran tresf when v(res)=half fall=1 from=$&t_c
let resgap = (tresf - tp2f)*1e9
let erra = abs(abs(step_a) - 0.5)/0.5*100
let errb = abs(abs(step_b) - 0.5)/0.5*100
let steperr = erra
if errb gt erra
  let steperr = errb
end
* a cell whose step is not within 5 % of 0.5 V (finding R1) has not settled at all: count the whole p2
let p2len = (tp2a_0 - tp2a_1)*1e9
if abs(abs(step_a) - 0.5) gt 0.025
  echo "settle: A1 stepped $&step_a V, not 0.5 V; settle_a1_ns is the whole p2"
  let sa = p2len
end
if abs(abs(step_b) - 0.5) gt 0.025
  echo "settle: B1 stepped $&step_b V, not -0.5 V; settle_b1_ns is the whole p2"
  let sb = p2len
end
let settle = sa
if sb gt sa
  let settle = sb
end
let p1err = p1e_a
if p1e_b gt p1e_a
  let p1err = p1e_b
end
let cmerr = cm_a
if cm_b gt cm_a
  let cmerr = cm_b
end
* settle_ns: the slower cell into +-0.5 mV (0.1 % of 0.5 V) of its final value, from its own p2 start
* p1_err_pct: charge sampled at P1E falling against copy 2's 200 ns p1, in % of the 0.5 V step
* cm_err_mv: A1's and B1's output CM against VCM, end of p2 of cycle ks+1
echo "settle_ns = $&settle"
echo "settle_a1_ns = $&sa"
echo "settle_b1_ns = $&sb"
echo "step_a1_v = $&step_a"
echo "step_b1_v = $&step_b"
echo "p1_err_pct = $&p1err"
echo "cm_err_mv = $&cmerr"
echo "step_err_pct = $&steperr"
echo "res_after_p2_ns = $&resgap"
.endc
.end
