* sndr_ota: one OTA copy (@CELL@) in its transfer-phase network: A(v), the gain curve (architecture
* section 7), supply coupling and p2 noise; its cell's sampling network: p1 noise. Capacitors and switch
* units are the netlist's own, as sndr_caps.sp measured them (characterise.py fills them in). One deck a
* copy: in one circuit of all four, one copy's hard point sent every copy's operating point to gmin
* and source stepping (kagres design failures, sndr bench cost).
* Slow servos (1e9 H: DC only) hold each copy's output offset at its own target VOD_<copy>, and its
* CMFB node where the switched-capacitor CMFB holds it in operation: Cs is charged to VCM - VBP in p2 and
* shares that with Cc in p1, so at equilibrium CMG = VBP + (output CM - VCM). Servos and level shifts
* are linear controlled sources: behavioural (B) sources made every operating point fail Newton and
* fall to gmin stepping (kagres design failures, sndr bench cost).
.include @HEADER@
.include @NETLIST@

.param vcm=0.95
VDDA vdda 0 dc {vdd} ac 0
VDDD vddd 0 {vddd}
VBS vbs 0 {vdd}
VCM vcm 0 dc {vcm} ac 0
VPD pd 0 0
VRES res 0 0
VON von 0 {vddd}
VOFF voff 0 0
* the servo's target output offset
.param vt=0
VOD vod 0 {vt}

* one copy in its transfer-phase network: c2, cin per side; ut, ub switch units (topsw, tgate)
.subckt cellp2 vdda vddd vcm vicm ncas pcas pd res nt vod von voff sp sn op on c2=3p cin=9p ut=18 ub=18 k=1
XO vdda 0 sp sn op on vcm p1 p2 nt ncas pcas pd res ota k={k}
VP1 p1 0 0
VP2 p2 0 {vddd}
EGT gt vicm vddd 0 1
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
* differential servo, gain 5: summing nodes at VICM -+ 2.5 (VOD - (op - on))
EX x 0 op on 1
ESP spd vicm vod x 2.5
ESN snd vicm x vod 2.5
LSP spd sp 1e9
LSN snd sn 1e9
* CMFB node at the switched-capacitor CMFB's equilibrium
EC1 cmh 0 op 0 0.5
EC2 cmo cmh on 0 0.5
ECM cmd xo.vbp cmo vcm 1
LCM cmd xo.cmg 1e9
.ends

* one cell's sampling network in p1: cin per side, its switches; output (cin/c2)(vP - vN) on node q
.subckt cellp1 vddd vcm vicm von voff q c2=3p cin=9p ut=18 ub=18
EGT gt vicm vddd 0 1
XTP tp vicm gt 0 topsw units={ut}
XTN tn vicm gt 0 topsw units={ut}
CINP tp bp {cin}
CINN tn bn {cin}
XBP bp vcm von voff vddd 0 tgate units={ub}
XBN bn vcm von voff vddd 0 tgate units={ub}
EQP qp 0 bp tp {cin/c2}
EQ q qp tn bn {cin/c2}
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

* the copy, with its cell's capacitors as the netlist holds them (C2; the input side: every capacitor on
* the top plate) and switch units in proportion, 2 per pF as the delay cells size them; its own bias
* block with the other three tail lines loaded as the OTAs load them
XB vdda vbs pd nt ncas pcas vicm @BIAS@
XC vdda vddd vcm vicm ncas pcas pd res nt vod von voff sp sn op on cellp2 c2=@C2@ cin=@CIN@ ut=@U@ ub=@U@ k=@K@
* its sampling network (p1)
XQ vddd vcm vicm von voff q cellp1 c2=@C2@ cin=@CIN@ ut=@U@ ub=@U@
* gain at 0: current into the summing nodes
ID sn sp dc 0 ac 0
* a start Newton reaches: the servos' own targets (outputs at VCM -+ VOD/2, summing nodes at VICM's design
* level), re-evaluated at each point of the gain curve (alterparam, reset); a DC sweep's points, each from
* the last, failed Newton and fell to gmin stepping, some to source stepping
.nodeset v(op)={vcm + vt/2} v(on)={vcm - vt/2} v(sp)=@VICM@ v(sn)=@VICM@

.control
set num_threads=1
* gain at 100 Hz, VOD = 0: A(0), the incremental gain that the secant tends to at zero offset
alter @id[acmag] = 1
ac lin 1 100 100
let g = mag((v(op) - v(on)) / (v(sp) - v(sn)))
echo "ota gain $&g"
alter @id[acmag] = 0
* supply coupling at 5 MHz
alter @vdda[acmag] = 1
ac lin 1 5e6 5e6
let g = mag(v(op) - v(on))
echo "ota supply $&g"
alter @vdda[acmag] = 0
* noise: ngspice has no periodic noise analysis, so each phase is the static network it is while it lasts,
* its output noise integrated far past its bandwidth is the variance its end samples, white from period
* to period; p2: the OTA and switches in the feedback network; p1: the sampling network's kT/C on
* (C_in/C2)(vP - vN). rms per sample = sqrt(p1^2 + p2^2) (characterise.py)
noise v(op, on) vcm dec 10 10k 20g
let n = onoise_total
echo "ota noise_p2 $&n"
noise v(q) vcm dec 10 10k 20g
let n = onoise_total
echo "ota noise_p1 $&n"
* A(v): the servo's target at 0, then +0.3, +0.5 ... +0.9 V and -0.3 ... -0.9 V, each point its own
* operating point from its own start; every point prints the output offset and the summing-node
* differential voltage that holds it, with the point's plot name (a failed analysis makes no new plot, so
* a point is never read from an older one). characterise.py takes the secant against the point at 0 and
* ends each side where the copy has no operating point or its gain is not above 1/beta_p2; the deck
* stops a side at the first such point.
set before = $curplot
op
strcmp same $curplot $before
if $same ne 0
  let vo0 = v(op) - v(on)
  let vs0 = v(sp) - v(sn)
  echo "curve 0 $curplot $&vo0 $&vs0"
  * kept as variables: vectors stay in their own plot
  set svo0 = "$&vo0"
  set svs0 = "$&vs0"
  foreach sg 1 -1
    set more = 1
    foreach vm 0.3 0.5 0.6 0.7 0.8 0.9
      if $more = 1
        let vv = $sg * $vm
        set vv = "$&vv"
        alterparam vt = $vv
        reset
        set more = 0
        set before = $curplot
        op
        strcmp same $curplot $before
        if $same ne 0
          let vo = v(op) - v(on)
          let vs = v(sp) - v(sn)
          echo "curve $vv $curplot $&vo $&vs"
          if abs(vo - $svo0) > @VMORE@*abs(vs - $svs0)
            set more = 1
          end
        else
          echo "curve $vv none"
        end
      end
    end
  end
else
  echo "curve 0 none"
end
echo "sndr_ota: done"
.endc
.end
