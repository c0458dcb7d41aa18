* clkgen bench: edges, widths, non-overlap, boosted P1T and P2T levels, booster stress, VDDD and booster supply current
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
* edges at VDDD/2 in the third period (100 to 150 ns) and its neighbours, once the boosters have pumped
VCLK clk 0 PULSE(0 {vddd} 0 0.1n 0.1n 24.9n 50n)
* IREF: 10 uA from a bench supply into a diode nfet, mirrored by an nfet whose drain is the IREF pin
VBS vbs 0 1.8
ISR vbs nref 10u
XMR1 nref nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 iref nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB vdda 0 iref 0 nt nt nt nt ncas pcas vicmr vicmb bias
XNT nt nt 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCV vicmr 0 sky130_fd_pr__cap_mim_m3_1 W=70.5 L=70.5 MF=1 m=1
XCB vicmb 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
* the VICM pin of the clock generator, its current read by a 0 V source
VICM vicmb vicm 0
X1 vddd 0 clk vicm p1 p1b p1e p2 p2b p2e p1t p2t strobe clkgen
C1 p1 0 1p
C2 p1b 0 1p
C3 p2 0 1p
C4 p2b 0 1p
C5 p1e 0 0.2p
C6 p2e 0 0.2p
* P1T, P2T: the gates of every top-plate switch of the macro (2 x (18 + 6 + 6 + 2) = 64 units, channels
* on the bias block's VICM) and the phase line's estimated wire load (1500 um at 0.1 fF/um)
XL1 vicmr vicmr p1t 0 topsw units=64
XL2 vicmr vicmr p2t 0 topsw units=64
CW7 p1t 0 150f
CW8 p2t 0 150f
C9 strobe 0 50f
.control
set num_threads=1
option klu
save v(vdda) v(vicmr) v(vicmb) v(vddd) v(vicm) v(clk) v(p1) v(p1b) v(p1e) v(p2) v(p2b) v(p2e) v(p1t) v(p2t) v(strobe) i(VDDD) i(VICM)
+ v(x1.bt1) v(x1.bt2) v(x1.mid1) v(x1.mid2)
tran 5p 200n
let half = v(vddd)[0]/2
let lo = 0.1*v(vddd)[0]
let hi = 0.9*v(vddd)[0]
* p2 falling and p1 rising around CLK rising at 100 ns
meas tran a2f when v(p2)=half fall=1 td=90n
meas tran a2ef when v(p2e)=half fall=1 td=90n
meas tran a2tf when v(p2t)=half fall=1 td=90n
meas tran a1r when v(p1)=half rise=1 td=90n
meas tran a1er when v(p1e)=half rise=1 td=90n
meas tran a1tr when v(p1t)=half rise=1 td=90n
* p1 falling and p2 rising around CLK falling at 125 ns
meas tran b1f when v(p1)=half fall=1 td=110n
meas tran b1ef when v(p1e)=half fall=1 td=110n
meas tran b1tf when v(p1t)=half fall=1 td=110n
meas tran b2r when v(p2)=half rise=1 td=110n
meas tran b2er when v(p2e)=half rise=1 td=110n
meas tran b2tr when v(p2t)=half rise=1 td=110n
* p2 falling at the end of the period (CLK rising at 150 ns)
meas tran c2f when v(p2)=half fall=1 td=140n
meas tran c2ef when v(p2e)=half fall=1 td=140n
meas tran sr when v(strobe)=half rise=1 td=90n
meas tran sf when v(strobe)=half fall=1 td=110n
meas tran p1br when v(p1b)=half rise=1 td=110n
meas tran p1bf when v(p1b)=half fall=1 td=90n
meas tran p2br when v(p2b)=half rise=1 td=140n
meas tran p2bf when v(p2b)=half fall=1 td=110n
let g1 = min(min(a1r, a1er), a1tr) - max(max(a2f, a2ef), a2tf)
let g2 = min(min(b2r, b2er), b2tr) - max(max(b1f, b1ef), b1tf)
let gap = 1e9*min(g1, g2)
let w1 = 1e9*(b1f - a1r)
let w2 = 1e9*(c2f - b2r)
let early = 1e9*min(b1f - b1ef, c2f - c2ef)
let lateest = 1e9*max(b1f - b1ef, c2f - c2ef)
let s2 = 1e9*(sr - a2f)
let sfp2 = 1e9*(b2r - sf)
let skew = 1e9*max(max(abs(p1br - b1f), abs(p1bf - a1r)), max(abs(p2br - c2f), abs(p2bf - b2r)))
* nonoverlap_ns: smallest gap between a p1-family edge (P1, P1E, P1T) and a p2-family edge (P2, P2E, P2T)
echo "nonoverlap_ns = $&gap"
echo "p1_ns = $&w1"
echo "p2_ns = $&w2"
echo "early_ns = $&early"
echo "early_max_ns = $&lateest"
echo "strobe_after_p2_ns = $&s2"
echo "strobe_fall_before_p2_ns = $&sfp2"
echo "complement_skew_ns = $&skew"
* timing of every phase in the period at VDDD/2, from CLK rising at 100 ns
let tp1r = 1e9*a1r - 100
let tp1f = 1e9*b1f - 100
let tp1er = 1e9*a1er - 100
let tp1ef = 1e9*b1ef - 100
let tp1tr = 1e9*a1tr - 100
let tp1tf = 1e9*b1tf - 100
let tp2r = 1e9*b2r - 100
let tp2f = 1e9*c2f - 100
let tp2er = 1e9*b2er - 100
let tp2ef = 1e9*c2ef - 100
let tp2tf = 1e9*a2tf - 50
let tp2tr = 1e9*b2tr - 100
let tsr = 1e9*sr - 100
let tsf = 1e9*sf - 100
let tp1bf = 1e9*p1bf - 100
let tp1br = 1e9*p1br - 100
let tp2bf = 1e9*p2bf - 100
let tp2br = 1e9*p2br - 100
echo "t_p1_rise_ns = $&tp1r"
echo "t_p1_fall_ns = $&tp1f"
echo "t_p1b_fall_ns = $&tp1bf"
echo "t_p1b_rise_ns = $&tp1br"
echo "t_p1e_rise_ns = $&tp1er"
echo "t_p1e_fall_ns = $&tp1ef"
echo "t_p1t_rise_ns = $&tp1tr"
echo "t_p1t_fall_ns = $&tp1tf"
echo "t_p2_rise_ns = $&tp2r"
echo "t_p2_fall_ns = $&tp2f"
echo "t_p2b_fall_ns = $&tp2bf"
echo "t_p2b_rise_ns = $&tp2br"
echo "t_p2e_rise_ns = $&tp2er"
echo "t_p2e_fall_ns = $&tp2ef"
echo "t_p2t_rise_ns = $&tp2tr"
echo "t_p2t_fall_ns = $&tp2tf"
echo "t_strobe_rise_ns = $&tsr"
echo "t_strobe_fall_ns = $&tsf"
* boosted levels: lowest during the phase (from 1 ns after P?E rises to 0.5 ns before P?E falls), highest
* while low (the same window of the other phase)
let t1a = a1er + 1n
let t1b = b1ef - 0.5n
let t2a = b2er + 1n
let t2b = c2ef - 0.5n
meas tran v1h min v(p1t) from=$&t1a to=$&t1b
meas tran v2h min v(p2t) from=$&t2a to=$&t2b
meas tran v1l max v(p1t) from=$&t2a to=$&t2b
meas tran v2l max v(p2t) from=$&t1a to=$&t1b
echo "p1t_high_v = $&v1h"
echo "p2t_high_v = $&v2h"
echo "p1t_low_v = $&v1l"
echo "p2t_low_v = $&v2l"
* steady-state stress on the booster devices (largest terminal-pair voltage, phase 1 high):
* cascode drain-source BT1 - MID1, pull-down drain MID1, pass and precharge devices BT1 - VICM
meas tran bt1max max v(x1.bt1) from=$&t1a to=$&t1b
meas tran mid1max max v(x1.mid1) from=$&t1a to=$&t1b
let vc = bt1max - mid1max
meas tran vicmbm avg v(vicm) from=100n to=200n
let vpc = bt1max - vicmbm
let stress = max(max(vc, mid1max), vpc)
echo "booster_stress_v = $&stress"
* rise and fall times (10..90 % of VDDD) of the 1 pF phases, the boosted phase and the strobe
meas tran tr1 trig v(p1) val=lo rise=1 td=90n targ v(p1) val=hi rise=1 td=90n
meas tran tf1 trig v(p1) val=hi fall=1 td=110n targ v(p1) val=lo fall=1 td=110n
meas tran tr2 trig v(p2b) val=lo rise=1 td=140n targ v(p2b) val=hi rise=1 td=140n
meas tran tf2 trig v(p2b) val=hi fall=1 td=110n targ v(p2b) val=lo fall=1 td=110n
meas tran trt trig v(p1t) val=lo rise=1 td=90n targ v(p1t) val=hi rise=1 td=90n
meas tran tft trig v(p1t) val=hi fall=1 td=110n targ v(p1t) val=lo fall=1 td=110n
meas tran trs trig v(strobe) val=lo rise=1 td=90n targ v(strobe) val=hi rise=1 td=90n
meas tran tre trig v(p1e) val=lo rise=1 td=90n targ v(p1e) val=hi rise=1 td=90n
let edge = 1e9*max(max(max(tr1, tf1), max(tr2, tf2)), max(max(trt, tft), max(trs, tre)))
echo "edge_max_ns = $&edge"
meas tran iavg avg i(VDDD) from=100n to=200n
meas tran ivic avg i(VICM) from=100n to=200n
let idd = -1e6*iavg
let iv = 1e6*ivic
echo "idd_vddd_ua = $&idd"
echo "ivicm_ua = $&iv"
meas tran vicmm avg v(vicmr) from=100n to=200n
let vberr = 1e3*(vicmbm - vicmm)
echo "vicmb_v = $&vicmbm"
echo "vicm_v = $&vicmm"
echo "vicmb_err_mv = $&vberr"
.endc
.end
