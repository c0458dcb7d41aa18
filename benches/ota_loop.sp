* ota_loop: OTA gain and loop phase margin in its delay cell's network, DC output held at vod (signoff sets it)
.include $ROOT/benches/ota_network.spice
* 1e12 ohm from every node to ground (a card, so that each reset keeps it): at ss (-40 C) the nine
* networks' operating point at vod -0.5 V found no solution without it (gmin and source stepping, then the
* transient op, failed), as the CMFB plates reach DC only through switches that hardly conduct when off;
* against the outputs' tens of megohms at 100 Hz the shunts move no figure beyond rounding. itl1 1000
* (Newton iterations of the operating point before gmin stepping, 100 by default) and gminsteps 20 (the
* gmin ladder in 20 steps): at ss, 1.89 V, -40 C, vod +0.5 V the nine networks otherwise fell through gmin
* and source stepping to a failed transient op; with both they give the vod -0.5 V figure (68.69 dB), as
* the circuit is symmetric
.option rshunt=1e12 itl1=1000 gminsteps=20
* the hold-phase copies (p1) and the A1 gm copy beside the network's transfer-phase copies, each on its
* own bias instance and at the same vod
VODGM vodgm 0 {vod}
VODXA1P1 vodxa1p1 0 {vod}
VODXB1P1 vodxb1p1 0 {vod}
VODXA2P1 vodxa2p1 0 {vod}
VODXB2P1 vodxb2p1 0 {vod}
XBGM vdda vbs pd ntgm ncasgm pcasgm vicmgm biasl1
XGM vdda vddd vcm vicmgm ncasgm pcasgm pd res vodgm ntgm gmcell
XBXA1P1 vdda vbs pd ntxa1p1 ncasxa1p1 pcasxa1p1 vicmxa1p1 biasl1
XA1P1 vdda vddd vcm vicmxa1p1 ncasxa1p1 pcasxa1p1 pd res vodxa1p1 ntxa1p1 cell c2=3p   cin=0   cl=6.2p ph2=0 k=1.2
XBXB1P1 vdda vbs pd ntxb1p1 ncasxb1p1 pcasxb1p1 vicmxb1p1 biasl2
XB1P1 vdda vddd vcm vicmxb1p1 ncasxb1p1 pcasxb1p1 pd res vodxb1p1 ntxb1p1 cell c2=3p   cin=0   cl=6.7p ph2=0
XBXA2P1 vdda vbs pd ntxa2p1 ncasxa2p1 pcasxa2p1 vicmxa2p1 biasl3
XA2P1 vdda vddd vcm vicmxa2p1 ncasxa2p1 pcasxa2p1 pd res vodxa2p1 ntxa2p1 cell c2=1p   cin=0   cl=1.6p ph2=0 k=0.4
XBXB2P1 vdda vbs pd ntxb2p1 ncasxb2p1 pcasxb2p1 vicmxb2p1 biasl4
XB2P1 vdda vddd vcm vicmxb2p1 ncasxb2p1 pcasxb2p1 pd res vodxb2p1 ntxb2p1 cell c2=0.5p cin=0   cl=1.6p ph2=0 k=0.4

.control
set num_threads=1
* The four AC runs, each solving its own operating point (ngspice always does) from a reset circuit: the
* injections are AC sources of magnitude 0 in the netlist, set to 1 by alter after each reset. Without the
* resets each run's operating point started from the last run's solution, and at ss_hot, vod +0.5 V with
* the re-budgeted OTA every second one failed gmin and source stepping and ngspice fell to its transient
* operating point (kagres design failures, CI time). keepopinfo keeps each run's operating point (op1
* with ac1); reset drops the control section's options, so it is set again
* run 1: differential current into the outputs -> beta; run 2: into the summing nodes -> A
* run 3: common-mode current into the outputs -> CM beta; run 4: into the CMFB node -> CM forward gain
option keepopinfo
foreach c xa1p2 xa1p1 xb1p2 xb1p1 xa2p2 xa2p1 xb2p2 xb2p1
  alter @i.{$c}.ido[acmag] = 1
end
ac dec 20 100 10g
reset
option keepopinfo
foreach c xa1p2 xa1p1 xb1p2 xb1p1 xa2p2 xa2p1 xb2p2 xb2p1
  alter @i.{$c}.ids[acmag] = 1
end
alter @v.xgm.vip[acmag] = 0.5
alter @v.xgm.vin[acmag] = -0.5
ac dec 20 100 10g
reset
option keepopinfo
foreach c xa1p2 xa1p1 xb1p2 xb1p1 xa2p2 xa2p1 xb2p2 xb2p1
  alter @i.{$c}.icp[acmag] = 0.5
  alter @i.{$c}.icn[acmag] = 0.5
end
ac dec 20 100 10g
reset
option keepopinfo
foreach c xa1p2 xa1p1 xb1p2 xb1p1 xa2p2 xa2p1 xb2p2 xb2p1
  alter @i.{$c}.icg[acmag] = 1
end
ac dec 20 100 10g
* operating point of the biases (diagnostic lines, from run 1's operating point): VICM, NCAS,
* VDDA - PCAS, the IREF pin, and the A1 tail's drain (SRC) against its NTAIL diode's drain (NDR)
foreach c xa1p2 xb1p2 xa2p2 xb2p2
  let bvicm = op1.v(vicm{$c})
  let bncas = op1.v(ncas{$c})
  let bpcas = op1.v(vdda) - op1.v(pcas{$c})
  let biref = op1.v(xb{$c}.iref)
  let bnt = op1.v(nt{$c})
  let bsrc = op1.v({$c}.xo.src)
  let bndr = op1.v({$c}.xo.ndr)
  echo "bias $c vicm" $&bvicm "ncas" $&bncas "vdda_pcas" $&bpcas "iref_pin" $&biref "nt" $&bnt "src" $&bsrc "ndr" $&bndr
end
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
* loop gain and phase for the datasheet's plot (docs/plot_ota_loop.py), in the run's folder
  wrdata loop_{$c}.dat tmag tph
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
* the 1000 starting values stand only where an analysis failed: then nothing is printed
* gain_db: the OTA's own gain, output over summing node at 100 Hz (R4); loopgain_db A beta; pm_deg and
* cm_pm_deg: the differential and CM loops' margins; each the lowest over copies (and phases)
if gmin_db < 999
  echo "gain_db = $&gmin_db"
  echo "loopgain_db = $&lgmin_db"
else
  echo "ota_loop: an analysis failed; gain_db not printed"
end
if pmmin < 999
  echo "pm_deg = $&pmmin"
else
  echo "ota_loop: an analysis failed; pm_deg not printed"
end
if cmpmmin < 999
  echo "cm_pm_deg = $&cmpmmin"
else
  echo "ota_loop: an analysis failed; cm_pm_deg not printed"
end
echo "gm_a1_ms = $&gm_a1"
.endc
.end
