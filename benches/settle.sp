* settle: delay-cell settling in resonator 1 with real clocks, bias and switches (row settling)
*
* Architecture section 6 and design-review findings R1, R5: x steps from 0 to +0.5 V differential with
* D held low, so A1's output steps +0.5 V in p2 of cycle 25 and B1's -0.5 V in p2 of cycle 26.
* Two copies of the same circuit run side by side. Copy 1 (X1, clock CLK1) runs at 20 MHz. Copy 2
* (X2, clock CLK2) is the same until p2 of cycle 25; from there p2 of 25, p1 of 26, p2 of 26 and p1 of
* 27 each last 200 ns. Copy 2's values at the end of those long phases are the final values.
*   settle_ns     the larger of A1's and B1's time from their own p2 start (P2 at half VDDD) into
*                 +-0.5 mV (0.1 % of 0.5 V) of the final value, staying there to the end of p2 (row)
*   settle_a1_ns, settle_b1_ns, step_a1_v, step_b1_v   each cell's time and its step (R1: one period,
*                 within 1 % of 0.5 V)
*   p1_err_pct    the sampling phase (review case: p1 settling): the charge sampled at P1E falling on
*                 B1's input capacitors (A1 after its step) and on A1's Cy (y1 after B1's step), against
*                 copy 2 whose p1 lasted 200 ns, in % of the 0.5 V step; the larger of the two
*   cm_err_mv     A1's and B1's output common mode against VCM at the end of p2 of cycle 26
*
.include $ROOT/spice/delay_a.spice
.include $ROOT/spice/delay_b.spice
.include $ROOT/spice/resonator1.spice

.param T=50n tr=0.2n ks=25 ts={ks*T}
.param vcm=0.95 vicm=0.70

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VCM vcm 0 {vcm}
VRP vrefp 0 1.2
VRN vrefn 0 0.7
* IREF: a bench mirror sinks 10 uA (real compliance)
IB vdda nbr 20u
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

* RES high for the first 25 cycles (bias settles, CMFB preset), released at CLK rising of cycle 25,
* so both cells start from zero as x steps (D is held low, and the DAC would move them otherwise)
VRES res 0 pwl(0 {vddd} {ts} {vddd} {ts+tr} 0)
VRESB resb 0 pwl(0 0 {ts} 0 {ts+tr} {vddd})
* x: 0 until the end of p2 of cycle 24, then +0.5 V differential around VCM; p1 of cycle 25 samples it
VXP xp 0 pwl(0 {vcm} {ts-5n} {vcm} {ts-5n+tr} {vcm+0.25})
VXN xn 0 pwl(0 {vcm} {ts-5n} {vcm} {ts-5n+tr} {vcm-0.25})

* copy 1: 20 MHz
VCLK1 clk1 0 pulse(0 {vddd} 0 {tr} {tr} {T/2-tr} {T})
XCK1 vddd 0 clk1 vicmb p1a p1ba p1ea p2a p2ba p2ea p1ta p2ta sta clkgen
XDA1 vddd 0 0 p1a vrefp vrefn d1p d1n dac
X1 xp xn d1p d1n y1p y1n a1p a1n vcm vicm p1a p1ba p2a p2ba p1ta p2ta res resb
+ nt1 nt2 ncas pcas 0 vdda vddd 0 resonator1

* copy 2: p2 of 25, p1 of 26, p2 of 26, p1 of 27 stretched to L = 200 ns each
.param L=200n
VCLK2 clk2 0 pwl(0 0 tr {vddd}
+ {ts+T/2-tr} {vddd} {ts+T/2} 0
+ {ts+T/2+L-tr} 0 {ts+T/2+L} {vddd}
+ {ts+T/2+2*L-tr} {vddd} {ts+T/2+2*L} 0
+ {ts+T/2+3*L-tr} 0 {ts+T/2+3*L} {vddd}
+ {ts+T/2+4*L-tr} {vddd} {ts+T/2+4*L} 0)
* up to the end of p1 of cycle 25 copy 2 takes the 20 MHz pulse below (26 periods), then the pwl above
VCLK2A clk2a 0 pulse(0 {vddd} 0 {tr} {tr} {T/2-tr} {T} {ks+1})
BCLK2 clk2b 0 V = time < {ts+T/2-tr} ? v(clk2a) : v(clk2)
XCK2 vddd 0 clk2b vicmb2 p1b p1bb p1eb p2b p2bb p2eb p1tb p2tb stb clkgen
XDA2 vddd 0 0 p1b vrefp vrefn d2p d2n dac
X2 xp xn d2p d2n z1p z1n b1p b1n vcm vicm2 p1b p1bb p2b p2bb p1tb p2tb res resb
+ mt1 mt2 ncas2 pcas2 0 vdda vddd 0 resonator1

.control
set num_threads=1
option method=gear
tran 0.05n 2.2u 1.0u 0.1n
let half = vddd/2
let p2x = 0.8*vddd
* copy 1 phase edges: p2 of 25 and 26 (from P2 rising to P2E falling through 80 % of VDDD, before the
* top-plate switch opens and ends the transfer), P1E falling in 26 and 27
meas tran tp2a_1 when v(p2a)=half rise=1 from=1.26u
meas tran tp2a_0 when v(p2ea)=p2x fall=1 from=tp2a_1
meas tran tp2b_1 when v(p2a)=half rise=1 from=tp2a_0
meas tran tp2b_0 when v(p2ea)=p2x fall=1 from=tp2b_1
meas tran tp1a_e when v(p1ea)=half fall=1 from=tp2a_0
meas tran tp1b_e when v(p1ea)=half fall=1 from=tp2b_0
* copy 2: the ends of its long phases
meas tran up2a_0 when v(p2eb)=p2x fall=1 from=1.3u
meas tran up1a_e when v(p1eb)=half fall=1 from=up2a_0
meas tran up2b_0 when v(p2eb)=p2x fall=1 from=up1a_e
meas tran up1b_e when v(p1eb)=half fall=1 from=up2b_0
* differential nodes as vectors (meas reads vectors, not v(a,b))
let va1 = v(a1p) - v(a1n)
let vb1 = v(y1p) - v(y1n)
let wa1 = v(b1p) - v(b1n)
let wb1 = v(z1p) - v(z1n)
let qb1 = v(x1.xb1.bip) - v(x1.xb1.tp) - v(x1.xb1.bin) + v(x1.xb1.tn)
let qb2 = v(x2.xb1.bip) - v(x2.xb1.tp) - v(x2.xb1.bin) + v(x2.xb1.tn)
let qa1 = v(x1.xa1.byp) - v(x1.xa1.tp) - v(x1.xa1.byn) + v(x1.xa1.tn)
let qa2 = v(x2.xa1.byp) - v(x2.xa1.tp) - v(x2.xa1.byn) + v(x2.xa1.tn)
let cma = (v(a1p) + v(a1n))/2
let cmb = (v(y1p) + v(y1n))/2
* final values and steps
let t_fa = up2a_0
let t_fb = up2b_0
meas tran va_fin find wa1 at=t_fa
meas tran vb_fin find wb1 at=t_fb
meas tran va_old find va1 at=tp2a_1
meas tran vb_old find vb1 at=tp2b_1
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
* common mode at the end of p2 of cycle 26
meas tran cm_a1 find cma at=tp2b_0
meas tran cm_b1 find cmb at=tp2b_0
let cm_a = abs(cm_a1 - 0.95)*1000
let cm_b = abs(cm_b1 - 0.95)*1000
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
echo "settle_ns = $&settle"
echo "settle_a1_ns = $&sa"
echo "settle_b1_ns = $&sb"
echo "step_a1_v = $&step_a"
echo "step_b1_v = $&step_b"
echo "p1_err_pct = $&p1err"
echo "cm_err_mv = $&cmerr"
.endc
.end
