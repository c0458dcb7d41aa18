* ota_loop: OTA gain and loop phase margin in its delay cell's network, DC output held at vod
* Copies A1 (50 uA NTAIL, Cu 1.5 pF), B1 (20 uA, 1.5 pF), A2 (20 uA, 0.5 pF), B2 (10 uA, 0.5 pF),
* each with the network frozen as in p2 (transfer) and as in p1 (hold). OUTP follows INP; C2 runs
* from OUTP to INN. A slow servo holds the output at vod differential (through 1e9 H to the summing
* nodes) and the output common mode at VCM (through 1e9 H to the CMFB node): DC only, open in AC.
* Loop gains come from two current injections: beta = vS/vout (injected at the output),
* A = vout/vS (injected at the summing node), T = -A*beta; the same for the CM loop at the CMFB node.

.param vod=0
.param vcm=0.95 vicm=0.80 ncas=1.10 pcasdrop=1.50
.param ido=0 ids=0 ico=0 icg=0

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VCM vcm 0 {vcm}
VICM vicm 0 {vicm}
VNCAS ncas 0 {ncas}
* PCAS = VDDA - pcasdrop, referred to VDDA
BPCAS pcasr 0 V = V(vdda) - {pcasdrop}
VPD pd 0 0
VRES res 0 0
VOD vodn 0 {vod}

* delay cell network around one OTA copy; phase 2 when ph2 = 1
.subckt cell vdda vddd vcm vicm ncas pcas pd res vodn itail=50u c2=3p cin=9p cl=0.2p ph2=1
XO vdda 0 sp sn op on vcm p1 p2 nt ncas pcas pd res ota
IT vdda nt {itail}
VP1 p1 0 {vddd*(1-ph2)}
VP2 p2 0 {vddd*ph2}
* integrating capacitor C2, crossed: OUTP to INN
C2P op sn {c2}
C2N on sp {c2}
* input side in p2 (top plates on the summing node, bottom plates on VCM); switch parasitics 20 fF
CINP sp bp {cin}
CINN sn bn {cin}
VBP bp vcm 0
VBN bn vcm 0
CSWP sp 0 20f
CSWN sn 0 20f
* output load: next cells' sampling capacitors in p1, wiring in both phases
CLP op vicm {cl}
CLN on vicm {cl}
* slow servos, DC only
BSP spd 0 V = V(vicm) + max(-0.3, min(0.3, 50*(V(vodn) - V(op) + V(on))))
BSN snd 0 V = V(vicm) - max(-0.3, min(0.3, 50*(V(vodn) - V(op) + V(on))))
LSP spd sp 1e9
LSN snd sn 1e9
BCM cmd 0 V = V(vdda) - 1.2 + max(-0.6, min(0.6, 20*(0.5*(V(op) + V(on)) - V(vcm))))
LCM cmd xo.cmg 1e9
* injections for the loop gains (one at a time)
IDO on op dc 0 ac {ido}
IDS sn sp dc 0 ac {ids}
ICP 0 op dc 0 ac {0.5*ico}
ICN 0 on dc 0 ac {0.5*ico}
ICG 0 xo.cmg dc 0 ac {icg}
.ends

* A1 copy with its outputs shorted to AC ground: gm = short-circuit output current over input
.subckt gmcell vdda vddd vcm vicm ncas pcas pd res vodn itail=50u
XO vdda 0 ip in op on vcm p1 p2 nt ncas pcas pd res ota
IT vdda nt {itail}
VP1 p1 0 0
VP2 p2 0 {vddd}
CSP op osp 1
CSN on osn 1
* 1 Ohm sense resistors: the output sees a short against its 100 kOhm
RMP osp vcm 1
RMN osn vcm 1
BSP ipd 0 V = V(vicm) + max(-0.3, min(0.3, 50*(V(vodn) - V(op) + V(on))))
BSN ind 0 V = V(vicm) - max(-0.3, min(0.3, 50*(V(vodn) - V(op) + V(on))))
VIP ip ipd dc 0 ac {0.5*ids}
VIN in ind dc 0 ac {-0.5*ids}
BCM cmd 0 V = V(vdda) - 1.2 + max(-0.6, min(0.6, 20*(0.5*(V(op) + V(on)) - V(vcm))))
LCM cmd xo.cmg 1e9
.ends

XGM vdda vddd vcm vicm ncas pcasr pd res vodn gmcell itail=50u
XA1P2 vdda vddd vcm vicm ncas pcasr pd res vodn cell itail=50u c2=3p   cin=9p  cl=0.2p ph2=1
XA1P1 vdda vddd vcm vicm ncas pcasr pd res vodn cell itail=50u c2=3p   cin=0   cl=4.7p ph2=0
XB1P2 vdda vddd vcm vicm ncas pcasr pd res vodn cell itail=20u c2=1.5p cin=3p  cl=0.2p ph2=1
XB1P1 vdda vddd vcm vicm ncas pcasr pd res vodn cell itail=20u c2=1.5p cin=0   cl=5.2p ph2=0
XA2P2 vdda vddd vcm vicm ncas pcasr pd res vodn cell itail=20u c2=1p   cin=3p  cl=0.1p ph2=1
XA2P1 vdda vddd vcm vicm ncas pcasr pd res vodn cell itail=20u c2=1p   cin=0   cl=1.6p ph2=0
XB2P2 vdda vddd vcm vicm ncas pcasr pd res vodn cell itail=10u c2=0.5p cin=1p  cl=0.1p ph2=1
XB2P1 vdda vddd vcm vicm ncas pcasr pd res vodn cell itail=10u c2=0.5p cin=0   cl=1.6p ph2=0

.control
set num_threads=1
* run 1: differential current into the outputs -> beta; run 2: into the summing nodes -> A
* run 3: common-mode current into the outputs -> CM beta; run 4: into the CMFB node -> CM forward gain
alterparam ido=1
reset
ac dec 20 100 10g
alterparam ido=0
alterparam ids=1
reset
ac dec 20 100 10g
alterparam ids=0
alterparam ico=1
reset
ac dec 20 100 10g
alterparam ico=0
alterparam icg=1
reset
ac dec 20 100 10g
let gmin_db = 1000
let lgmin_db = 1000
let pmmin = 1000
let cmpmmin = 1000
foreach c xa1p2 xa1p1 xb1p2 xb1p1 xa2p2 xa2p1 xb2p2 xb2p1
  let beta = (ac1.v({$c}.sp) - ac1.v({$c}.sn)) / (ac1.v({$c}.op) - ac1.v({$c}.on))
  let a = (ac2.v({$c}.op) - ac2.v({$c}.on)) / (ac2.v({$c}.sp) - ac2.v({$c}.sn))
  let t = -a * beta
  let bcm = ac3.v({$c}.xo.cmg) / (0.5 * (ac3.v({$c}.op) + ac3.v({$c}.on)))
  let acm = 0.5 * (ac4.v({$c}.op) + ac4.v({$c}.on)) / ac4.v({$c}.xo.cmg)
  let tcm = -acm * bcm
  let tmag = mag(t)
  let tph = 180 / pi * cph(t)
  let tph = tph - 360 * floor((tph[0] + 180) / 360)
  let cmag = mag(tcm)
  let cph = 180 / pi * cph(tcm)
  let cph = cph - 360 * floor((cph[0] + 180) / 360)
  let amag = mag(a)
  meas ac g_{$c} find amag at=100
  meas ac lg_{$c} find tmag at=100
  meas ac fu_{$c} when tmag=1 fall=last
  meas ac ph_{$c} find tph at=fu_{$c}
  meas ac fc_{$c} when cmag=1 fall=last
  meas ac pc_{$c} find cph at=fc_{$c}
  let gdb = 20 * log10(g_{$c})
  let lgdb = 20 * log10(lg_{$c})
  let pm = 180 + ph_{$c}
  let cmpm = 180 + pc_{$c}
  let fu = fu_{$c} / 1e6
  let fcm = fc_{$c} / 1e6
  let t0 = tmag[0]
  let c0 = cmag[0]
  echo "cell $c lf" $&t0 $&c0
  echo "cell $c gain_db" $&gdb "loopgain_db" $&lgdb "fu_mhz" $&fu "pm" $&pm "cm_fu_mhz" $&fcm "cm_pm" $&cmpm
  if gdb < gmin_db
    let gmin_db = gdb
  end
  if lgdb < lgmin_db
    let lgmin_db = lgdb
  end
  if pm < pmmin
    let pmmin = pm
  end
  if cmpm < cmpmmin
    let cmpmmin = cmpm
  end
end
* A1 gm at 1 MHz: short-circuit differential output current over the differential input (run 2)
let igd = (ac2.v(xgm.osp) - ac2.v(xgm.osn)) / (ac2.v(xgm.ip) - ac2.v(xgm.in))
let igm = mag(igd)
meas ac gma1 find igm at=1e6
let gm_a1 = gma1 * 1e3
echo "gain_db = $&gmin_db"
echo "loopgain_db = $&lgmin_db"
echo "pm_deg = $&pmmin"
echo "cm_pm_deg = $&cmpmmin"
echo "gm_a1_ms = $&gm_a1"
* gain against output offset (printed from the vod = 0 run only): DC sweep of the servo target,
* gain = d vout / d vS
let vodv = @vod[dc]
if abs(vodv) < 0.01
alterparam ids=0
reset
option reltol=1e-6 vntol=1e-10 abstol=1e-15
dc VOD -1.2 1.2 0.025
let g75min = 1000
let swmin = 1000
foreach c xa1p2 xb1p2 xa2p2 xb2p2
  let vdo = v({$c}.op) - v({$c}.on)
  let vds = v({$c}.sp) - v({$c}.sn)
  let gdb = db(deriv(vdo) / deriv(vds))
  let vx = v(vodn)
  let n = length(vx)
  let i0 = floor(n / 2)
  let g0 = gdb[i0]
  let k = 0
  let lo = -1.2
  let hi = 1.2
  while k < n
    if gdb[k] < g0 - 6
      if vx[k] < 0
        let lo = vx[k]
      end
      if vx[k] > 0
        if hi > vx[k]
          let hi = vx[k]
        end
      end
    end
    let k = k + 1
  end
* -0.75 V and +0.75 V are points 18 and 78 of the sweep
  let gm75 = gdb[18]
  let gp75 = gdb[78]
  let sw = hi
  if -lo < hi
    let sw = -lo
  end
  let g75 = gm75
  if gp75 < gm75
    let g75 = gp75
  end
  echo "cell $c gain0_db" $&g0 "gain_m075_db" $&gm75 "gain_p075_db" $&gp75 "swing6_lo" $&lo "swing6_hi" $&hi
  if g75 < g75min
    let g75min = g75
  end
  if sw < swmin
    let swmin = sw
  end
end
echo "gain_075_db = $&g75min"
if swmin < 1.19
  echo "swing_6db_v = $&swmin"
else
  echo "swing_6db_v: above the 1.2 V sweep, not printed"
end
end
.endc
.end
