switches: on-resistance of the bottom-plate transmission gate and of the top-plate switch at its real drive (R6, X2)
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VSS  vss 0 0

* ---- clock generator and bias block, as in the macro ----
VCLK clk 0 PULSE(0 {vddd} 0 0.2n 0.2n 24.8n 50n)
VBS vbs 0 {vdd}
ISR vbs nref 10u
XMR1 nref nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 iref nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB vdda 0 iref 0 nt nt nt nt ncas pcas vicm vicmb bias
XNT nt nt 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* the top cell's decoupling of VICM (10 pF) and VICMB (5 pF)
XCV vicm 0 sky130_fd_pr__cap_mim_m3_1 W=70.5 L=70.5 MF=1 m=1
XCB vicmb 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=1 m=1
XCK vddd 0 clk vicmb p1 p1b p1e p2 p2b p2e p1t p2t strobe clkgen
* loads: bottom-plate phases as in the clkgen bench (1 pF each), P1E/P2E 0.2 pF, strobe 50 fF
C1 p1 0 1p
C2 p1b 0 1p
C3 p2 0 1p
C4 p2b 0 1p
C5 p1e 0 0.2p
C6 p2e 0 0.2p
C9 strobe 0 50f
* the macro's top-plate switches on each boosted phase, and the phase line (trunk 300 um, resonator 1
* 750 um, resonator 2 450 um, at 0.1 fF/um: 150 fF)
XL1 vicm vicm p1t 0 topsw units=64
XL2 vicm vicm p2t 0 topsw units=64
CW1 p1t 0 150f
CW2 p2t 0 150f

* ---- the switches under test ----
* each pair of nodes is held 1 mV apart by a 0 V-referred source across the switch: R_on = 1 mV / I
VA   a 0 0.95
VB   a b 0.001
X1 a b vddd vss vddd vss tgate units=1
VTA  ta 0 0.8
VTB  ta tb 0.001
VTG  tg 0 2.0
X2 ta tb tg vss topsw units=1

.control
set num_threads=1
* the boosted level that the clock generator gives at this corner
tran 10p 200n
meas tran t1a when v(p1e)=0.9 rise=1 td=100n
meas tran t1b when v(p1e)=0.9 fall=1 td=100n
meas tran t2a when v(p2e)=0.9 rise=1 td=100n
meas tran t2b when v(p2e)=0.9 fall=1 td=t2a
let w1a = t1a + 1n
let w1b = t1b - 0.5n
let w2a = t2a + 1n
let w2b = t2b - 0.5n
meas tran g1 min v(p1t) from=$&w1a to=$&w1b
meas tran g2 min v(p2t) from=$&w2a to=$&w2b
meas tran vic avg v(vicm) from=100n to=150n
let gate = min(g1, g2)
let vtop = vic + 0.25
* topsw (units=1): gate at the lowest boosted P1T or P2T level in the third period, channel swept from VICM
* to VICM + 0.25 V in 10 mV steps (the summing node in p2); topsw_ron_ohm is the largest (row topswitch_ron)
echo "topsw_gate_v = $&gate"
echo "topsw_vicm_v = $&vic"
* values carried into the next analyses as shell variables (a vector stays in its own plot)
set gatev = "$&gate"
set v0 = "$&vic"
set v1 = "$&vtop"
* topsw: gate at that level, channel from VICM to VICM + 0.25 V
alter vtg dc = $gatev
dc vta $v0 $v1 0.01
let rt = 0.001/abs(i(vtb))
let rtmax = vecmax(rt)
let rt0 = rt[0]
echo "topsw_ron_vicm_ohm = $&rt0"
echo "topsw_ron_ohm = $&rtmax"
* tgate: 0.5 to 1.4 V
dc va 0.5 1.4 0.01
let r = 0.001/abs(i(vb))
let rmax = vecmax(r)
let r05 = r[0]
let r095 = r[45]
let r14 = r[90]
let vmax = vecmax((r ge rmax) * v(a))
* tgate (units=1): R = 1 mV / I from 0.5 to 1.4 V in 10 mV steps; ron_max_ohm is the largest (row switch_ron)
echo "ron_max_ohm = $&rmax"
echo "ron_max_at_v = $&vmax"
echo "ron_05_ohm = $&r05"
echo "ron_095_ohm = $&r095"
echo "ron_14_ohm = $&r14"
.endc
.end
