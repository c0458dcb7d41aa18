* sndr_ota: OTA copies A1, B1, A2, B2 in their transfer-phase networks (gain, supply, swing, p2 noise)
* and each cell's sampling network (p1 noise); slow servos hold VOD and the output CM (DC only), the
* differential one with gain 5 (operating points at ss, -40 C, VOD +-0.7 V converged only so)
.include @HEADER@
.include @NETLIST@

.param vcm=0.95
VDDA vdda 0 dc {vdd} ac 0
VDDD vddd 0 {vddd}
VBS vbs 0 {vdd}
VCM vcm 0 dc {vcm} ac 0
VPD pd 0 0
VRES res 0 0
VOD vod 0 0
VON von 0 {vddd}
VOFF voff 0 0

* one copy in its transfer-phase network: c2, cin per side; ut, ub switch units (topsw, tgate)
.subckt cellp2 vdda vddd vcm vicm ncas pcas pd res nt vod von voff sp sn op on c2=3p cin=9p ut=18 ub=18 k=1
XO vdda 0 sp sn op on vcm p1 p2 nt ncas pcas pd res ota k={k}
VP1 p1 0 0
VP2 p2 0 {vddd}
BGT gt 0 V = v(vicm) + v(vddd)
C2P op sn {c2}
C2N on sp {c2}
XTSP tp sp gt 0 topsw units={ut}
XTSN tn sn gt 0 topsw units={ut}
CINP tp bp {cin}
CINN tn bn {cin}
XBSP bp vcm von voff vddd 0 tgate units={ub}
XBSN bn vcm von voff vddd 0 tgate units={ub}
CSWP sp 0 20f
CSWN sn 0 20f
CLP op vicm 0.2p
CLN on vicm 0.2p
BSP spd 0 V = V(vicm) + 0.3*tanh(5/0.3*(V(vod) - V(op) + V(on)))
BSN snd 0 V = V(vicm) - 0.3*tanh(5/0.3*(V(vod) - V(op) + V(on)))
LSP spd sp 1e9
LSN snd sn 1e9
BCM cmd 0 V = V(vdda) - 1.2 + 0.6*tanh(20/0.6*(0.5*(V(op) + V(on)) - V(vcm)))
LCM cmd xo.cmg 1e9
.ends

* one cell's sampling network in p1: cin per side, its switches; output (cin/c2)(vP - vN) on node q
.subckt cellp1 vddd vcm vicm von voff q c2=3p cin=9p ut=18 ub=18
BGT gt 0 V = v(vicm) + v(vddd)
XTP tp vicm gt 0 topsw units={ut}
XTN tn vicm gt 0 topsw units={ut}
CINP tp bp {cin}
CINN tn bn {cin}
XBP bp vcm von voff vddd 0 tgate units={ub}
XBN bn vcm von voff vddd 0 tgate units={ub}
BQ q 0 V = {cin/c2}*((v(bp) - v(tp)) - (v(bn) - v(tn)))
.ends

* Biases from the real bias block, one instance per copy, each with its own 10 uA sink (ota_psrr)
.subckt irefsink vbs iref
IR vbs nd 10u
XM1 nd nd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 iref nd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
.subckt ntload nt
XM nt nt 0 0 sky130_fd_pr__nfet_01v8 W=15 L=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends
.subckt biasl1 vdda vbs pd nt ncas pcas vicm
XI vbs iref irefsink
XB vdda 0 iref pd nt n2 n3 n4 ncas pcas vicm vicmb bias
XL2 n2 ntload
XL3 n3 ntload
XL4 n4 ntload
.ends
.subckt biasl2 vdda vbs pd nt ncas pcas vicm
XI vbs iref irefsink
XB vdda 0 iref pd n1 nt n3 n4 ncas pcas vicm vicmb bias
XL1 n1 ntload
XL3 n3 ntload
XL4 n4 ntload
.ends
.subckt biasl3 vdda vbs pd nt ncas pcas vicm
XI vbs iref irefsink
XB vdda 0 iref pd n1 n2 nt n4 ncas pcas vicm vicmb bias
XL1 n1 ntload
XL2 n2 ntload
XL4 n4 ntload
.ends
.subckt biasl4 vdda vbs pd nt ncas pcas vicm
XI vbs iref irefsink
XB vdda 0 iref pd n1 n2 n3 nt ncas pcas vicm vicmb bias
XL1 n1 ntload
XL2 n2 ntload
XL3 n3 ntload
.ends

* cell A: C2 = 2Cu, input side 6Cu, switches 6 units per Cu of 0.5 pF... as the delay cells: 6*sw units
* cell B: C2 = Cu, input side 2Cu, 2*sw units; resonator 1: Cu1 = 1.5 pF, sw = 3; resonator 2: 0.5 pF, 1
XBA1 vdda vbs pd nta1 ncasa1 pcasa1 vicma1 biasl1
XA1 vdda vddd vcm vicma1 ncasa1 pcasa1 pd res nta1 vod von voff a1sp a1sn a1op a1on cellp2 c2=3p cin=9p ut=18 ub=18 k=1.2
XBB1 vdda vbs pd ntb1 ncasb1 pcasb1 vicmb1 biasl2
XB1 vdda vddd vcm vicmb1 ncasb1 pcasb1 pd res ntb1 vod von voff b1sp b1sn b1op b1on cellp2 c2=3p cin=6p ut=12 ub=12
XBA2 vdda vbs pd nta2 ncasa2 pcasa2 vicma2 biasl3
XA2 vdda vddd vcm vicma2 ncasa2 pcasa2 pd res nta2 vod von voff a2sp a2sn a2op a2on cellp2 c2=1p cin=3p ut=6 ub=6 k=0.4
XBB2 vdda vbs pd ntb2 ncasb2 pcasb2 vicmb2 biasl4
XB2 vdda vddd vcm vicmb2 ncasb2 pcasb2 pd res ntb2 vod von voff b2sp b2sn b2op b2on cellp2 c2=0.5p cin=1p ut=2 ub=2 k=0.4
* sampling networks (p1), on copy A1's VICM
XQA1 vddd vcm vicma1 von voff qa1 cellp1 c2=3p cin=9p ut=18 ub=18
XQB1 vddd vcm vicma1 von voff qb1 cellp1 c2=3p cin=6p ut=12 ub=12
XQA2 vddd vcm vicma1 von voff qa2 cellp1 c2=1p cin=3p ut=6 ub=6
XQB2 vddd vcm vicma1 von voff qb2 cellp1 c2=0.5p cin=1p ut=2 ub=2
* gain: current into the summing nodes
IDA1 a1sn a1sp dc 0 ac 0
IDB1 b1sn b1sp dc 0 ac 0
IDA2 a2sn a2sp dc 0 ac 0
IDB2 b2sn b2sp dc 0 ac 0

.control
set num_threads=1
* each AC and noise analysis solves the operating point again; without mismatch (sample 0) Newton
* needs more than the default 100 iterations there and each point fell to gmin and source stepping
option itl1=500
* gain at 100 Hz
alter @ida1[acmag] = 1
alter @idb1[acmag] = 1
alter @ida2[acmag] = 1
alter @idb2[acmag] = 1
ac lin 1 100 100
foreach c a1 b1 a2 b2
  let g = mag((v({$c}op) - v({$c}on)) / (v({$c}sp) - v({$c}sn)))
  echo "ota gain_{$c} $&g"
end
alter @ida1[acmag] = 0
alter @idb1[acmag] = 0
alter @ida2[acmag] = 0
alter @idb2[acmag] = 0
* supply coupling at 5 MHz
alter @vdda[acmag] = 1
ac lin 1 5e6 5e6
foreach c a1 b1 a2 b2
  let g = mag(v({$c}op) - v({$c}on))
  echo "ota supply_{$c} $&g"
end
alter @vdda[acmag] = 0
* noise: ngspice has no periodic noise analysis, so each phase is the static network it is while it lasts,
* its output noise integrated far past its bandwidth is the variance its end samples, white from period
* to period; p2: the OTA and switches in the feedback network; p1: the sampling network's kT/C on
* (C_in/C2)(vP - vN). rms per sample = sqrt(p1^2 + p2^2) (characterise.py)
foreach c a1 b1 a2 b2
  noise v({$c}op, {$c}on) vcm dec 10 10k 20g
  let n = onoise_total
  echo "ota noise_p2_{$c} $&n"
  noise v(q{$c}) vcm dec 10 10k 20g
  let n = onoise_total
  echo "ota noise_p1_{$c} $&n"
end
* swing: the gain at 100 Hz with the servos' target VOD at +-0.5, 0.6, 0.7 and 0.8 V (all four copies at
* once, each point its own operating point); characterise.py interpolates, in dB, where it falls 6 dB
* under its value at 0 (ac1, the first run). Each side stops at the first point where every copy has
* fallen 6 dB: at ss, -40 C, no operating point was found at +-0.8 V, which the crossing at 0.6 to 0.7 V
* does not need. (A DC sweep would be cheaper, but under signoff's settings each of its points fell
* to gmin stepping: minutes a side.)
alter @ida1[acmag] = 1
alter @idb1[acmag] = 1
alter @ida2[acmag] = 1
alter @idb2[acmag] = 1
foreach sg 1 -1
  set more = 1
  foreach vm 0.5 0.6 0.7 0.8
    if $more = 1
      let vt = $sg * $vm
      set vt = "$&vt"
      alter @vod[dc] = $vt
      ac lin 1 100 100
      set more = 0
      foreach c a1 b1 a2 b2
        let g = mag((v({$c}op) - v({$c}on)) / (v({$c}sp) - v({$c}sn)))
        let g0 = mag((ac1.v({$c}op) - ac1.v({$c}on)) / (ac1.v({$c}sp) - ac1.v({$c}sn)))
        echo "swing {$c}_$vt $&g"
        if g0 < 2*g
          set more = 1
        end
      end
    end
  end
end
echo "sndr_ota: done"
.endc
.end
