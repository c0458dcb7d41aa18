* sndr_settle: p1 and p2 settling errors of one resonator's two cells (@RES@), and the DAC's reference
* the settle bench's method cut to a few periods: RES 4 periods, x steps 0 to +0.5 V with D low (A steps
* in p2 of period 4, B in 5); one copy, two transients (same mismatch draw), run 2 with 60 ns phases.
* Steps of at most 0.25 ns (0.1 ns before): the errors moved by less than 1e-4 of the step at tt, below
* what moves the model's figure (kagres design failures, sndr bench cost)
.include @HEADER@
.include @NETLIST@
@LEVELS@

.param T=50n tr=0.2n ks=4 ts={ks*T} L=60n
.param vcm=0.95
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
.param rsrc=50 cpin=1.5p tclk=0.5n
VCMS vcms 0 {vcm}
RCM1 vcms vcm1 {rsrc}
CPCM1 vcm1 0 {cpin}
VRPS vrps 0 1.2
VRNS vrns 0 0.7
RRP1 vrps vrefp1 {rsrc}
CPRP1 vrefp1 0 {cpin}
RRN1 vrns vrefn1 {rsrc}
CPRN1 vrefn1 0 {cpin}
* IREF: a bench mirror sinks 10 uA
IB vdda nbr 10u
MB1 nbr nbr 0 0 nbench W=10u L=2u
MB2 iref nbr 0 0 nbench W=10u L=2u
.model nbench nmos level=1 vto=0.5 kp=100u
XBIAS vdda 0 iref 0 nt1 nt2 nt3 nt4 ncas pcas vicm vicmb bias
XCV vicm 0 sky130_fd_pr__cap_mim_m3_1 W=70.5 L=70.5 MF=1 m=1
XCVB vicmb 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=1 m=1

* RES: high for ks periods, released 2 ns after copy 1's P2 falls at the end of p2 of period ks-1
.param tresd=2n
BRESR resr 0 V = time < {ts-10n} ? v(vddd) : (time > {ts+20n} ? 0 :
+ v(vddd)*min(1, max(0, (v(p2a) - 0.4*v(vddd))/(0.2*v(vddd)))))
TRES resr 0 resd 0 Z0=50 TD={tresd}
RRES resd 0 50
BRES res 0 V = v(resd)
BRESB resb 0 V = v(vddd) - v(resd)
* x: 0 until the end of p2 of period ks-1, then +0.5 V differential around VCM
VXP xps 0 pwl(0 {vcm} {ts-5n} {vcm} {ts-5n+tr} {vcm+0.25})
VXN xns 0 pwl(0 {vcm} {ts-5n} {vcm} {ts-5n+tr} {vcm-0.25})
RXP1 xps xp1 {rsrc}
CPXP1 xp1 0 {cpin}
RXN1 xns xn1 {rsrc}
CPXN1 xn1 0 {cpin}

* clock: 20 MHz (run 1, VSEL 0), or from p2 of period ks on the stretched phases (run 2, VSEL 1)
VSEL sel 0 0
VCLKN clkn 0 pulse(0 {vddd} 0 {tclk} {tclk} {T/2-tclk} {T})
VCLKL clkl 0 pwl(0 0 {tclk} {vddd}
+ {ts+T/2-tclk} {vddd} {ts+T/2} 0
+ {ts+T/2+L-tclk} 0 {ts+T/2+L} {vddd}
+ {ts+T/2+2*L-tclk} {vddd} {ts+T/2+2*L} 0
+ {ts+T/2+3*L-tclk} 0 {ts+T/2+3*L} {vddd}
+ {ts+T/2+4*L-tclk} {vddd} {ts+T/2+4*L} 0)
BCLK clkb 0 V = (time < {ts+T/2-tclk} || v(sel) < 0.5) ? v(clkn) : v(clkl)
RCK clkb clk {rsrc}
CPCK clk 0 {cpin}
XCK vddd 0 clk vicmb p1a p1ba p1ea p2a p2ba p2ea p1ta p2ta sta clkgen
XDA vddd 0 0 p1a vrefp1 vrefn1 d1p d1n dac
@INST1@
* Start: every node of the transient's operating point is set (.ic) to the DC operating point that an
* `op` of this same netlist found first (characterise.py writes it with wrnodev). Left to itself, the
* transient's own operating point failed gmin and source stepping at ss, samples 1 and 4, where `op`
* reaches it by source stepping; the transient operating point that ngspice then falls back to left
* resonator 1's step 2.5 % off the one from the DC point (kagres design failures, sndr bench)
.include @START_IC@

.control
set num_threads=1
option method=gear
* KLU in place of Sparse 1.3: resonator 1's deck at tt, sample 1 in 97 against 146 CPU-s, every printed
* figure the same to six digits (kagres design failures, CI time: the landing's CI of 20ff1e8)
option klu
save v(p1a) v(p1ea) v(p2a) v(p2ea) v(a1p) v(a1n) v(y1p) v(y1n) v(d1p) v(d1n)
+ v(@C1_BIP@) v(@C1_BTP@) v(@C1_BIN@) v(@C1_BTN@) v(@C1_AYP@) v(@C1_ATP@) v(@C1_AYN@) v(@C1_ATN@)
* ---- run 1: 20 MHz; e_p2 = (final - held at P2E falling) / step; e_p1: charge sampled at P1E
* falling, run 1 less run 2, over the driving cell's step ----
tran 0.05n 340n 150n 0.25n
let half = 0.5*@VDDD@
let p2x = 0.8*@VDDD@
let va = v(a1p) - v(a1n)
let vb = v(y1p) - v(y1n)
let qb = v(@C1_BIP@) - v(@C1_BTP@) - v(@C1_BIN@) + v(@C1_BTN@)
let qa = v(@C1_AYP@) - v(@C1_ATP@) - v(@C1_AYN@) + v(@C1_ATN@)
let vd = v(d1p) - v(d1n)
* p2 of period ks and ks+1 (P2 rising to P2E falling through 80 %), P1E falling in ks, ks+1, ks+2,
* P1 falling before each step
meas tran t2a1 when v(p2a)=half rise=1 from=210n
meas tran t2a0 when v(p2ea)=p2x fall=1 from=t2a1
meas tran t2b1 when v(p2a)=half rise=1 from=t2a0
meas tran t2b0 when v(p2ea)=p2x fall=1 from=t2b1
meas tran t1s when v(p1ea)=half fall=1 from=195n
meas tran t1a when v(p1ea)=half fall=1 from=t2a0
meas tran t1b when v(p1ea)=half fall=1 from=t2b0
meas tran tfa when v(p1a)=half fall=1 from=210n
meas tran tfb when v(p1a)=half fall=1 from=t2a0
meas tran va_old find va at=tfa
meas tran vb_old find vb at=tfb
meas tran va_end find va at=t2a0
meas tran vb_end find vb at=t2b0
meas tran qb_1 find qb at=t1a
meas tran qa_1 find qa at=t1b
meas tran sa_1 find va at=t1a
meas tran sb_1 find vb at=t1b
meas tran vref find vd at=t1s
echo "settle1 va_old $&va_old"
echo "settle1 vb_old $&vb_old"
echo "settle1 va_end $&va_end"
echo "settle1 vb_end $&vb_end"
echo "settle1 qb $&qb_1"
echo "settle1 qa $&qa_1"
echo "settle1 va_p1 $&sa_1"
echo "settle1 vb_p1 $&sb_1"
echo "settle1 vref $&vref"
* ---- run 2: stretched phases from p2 of period ks ----
* reset first, so that run 2's operating point starts as run 1's did: started from run 1's last time
* point it found no solution at ss, sample 4 (gmin and source stepping failed; the transient operating
* point followed). reset drops the control section's options, so they are set again
reset
option method=gear
option klu
alter @vsel[dc] = 1
tran 0.05n 475n 150n 0.25n
let half = 0.5*@VDDD@
let p2x = 0.8*@VDDD@
let va = v(a1p) - v(a1n)
let vb = v(y1p) - v(y1n)
let qb = v(@C1_BIP@) - v(@C1_BTP@) - v(@C1_BIN@) + v(@C1_BTN@)
let qa = v(@C1_AYP@) - v(@C1_ATP@) - v(@C1_AYN@) + v(@C1_ATN@)
meas tran u2a0 when v(p2ea)=p2x fall=1 from=250n
meas tran u1a when v(p1ea)=half fall=1 from=u2a0
meas tran u2b0 when v(p2ea)=p2x fall=1 from=u1a
meas tran u1b when v(p1ea)=half fall=1 from=u2b0
meas tran ufa when v(p1a)=half fall=1 from=210n
meas tran ufb when v(p1a)=half fall=1 from=u2a0
meas tran wa_old find va at=ufa
meas tran wb_old find vb at=ufb
meas tran va_fin find va at=u2a0
meas tran vb_fin find vb at=u2b0
meas tran qb_2 find qb at=u1a
meas tran qa_2 find qa at=u1b
meas tran sa_2 find va at=u1a
meas tran sb_2 find vb at=u1b
echo "settle2 va_old $&wa_old"
echo "settle2 vb_old $&wb_old"
echo "settle2 va_fin $&va_fin"
echo "settle2 vb_fin $&vb_fin"
echo "settle2 qb $&qb_2"
echo "settle2 qa $&qa_2"
echo "settle2 va_p1 $&sa_2"
echo "settle2 vb_p1 $&sb_2"
echo "sndr_settle: done"
.endc
.end
