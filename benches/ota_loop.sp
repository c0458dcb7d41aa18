* ota_loop: OTA gain and loop phase margin in its delay cell's network, DC output held at vod (signoff sets it)
.include $ROOT/benches/ota_network.spice
* 1e12 ohm from every node to ground (a card, so that each reset keeps it): at ss (-40 C) the nine
* networks' operating point at vod -0.5 V found no solution without it (gmin and source stepping, then the
* transient op, failed), as the CMFB plates reach DC only through switches that hardly conduct when off;
* against the outputs' tens of megohms at 100 Hz the shunts move no figure beyond rounding
.option rshunt=1e12

.control
set num_threads=1
* operating point of the biases (diagnostic lines): VICM, NCAS, VDDA - PCAS, the IREF pin, and the
* A1 tail's drain (SRC) against its NTAIL diode's drain (NDR)
op
foreach c xa1p2 xb1p2 xa2p2 xb2p2
  let bvicm = v(vicm{$c})
  let bncas = v(ncas{$c})
  let bpcas = v(vdda) - v(pcas{$c})
  let biref = v(xb{$c}.iref)
  let bnt = v(nt{$c})
  let bsrc = v({$c}.xo.src)
  let bndr = v({$c}.xo.ndr)
  echo "bias $c vicm" $&bvicm "ncas" $&bncas "vdda_pcas" $&bpcas "iref_pin" $&biref "nt" $&bnt "src" $&bsrc "ndr" $&bndr
end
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
