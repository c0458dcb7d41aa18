bias: output levels, NTAIL currents, VICMB under the booster load, start-up from power-down, supply current
VDDA vdda 0 {vdd}
VSS  vss 0 0
* PD high for 2 us (start from power-down), outputs judged over 4 us after the release
VPD  pd 0 PWL(0 {vddd} 2u {vddd} 2.002u 0)
* IREF sink with real compliance (finding R8): in PD the pin clamp feeds it from VSS
ISK  iref nsk 10u
XK1  nsk nsk vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X1 vdda vss iref pd nt1 nt2 nt3 nt4 ncas pcas vicm vicmb bias
* NTAIL loads, one diode each at about 5 uA/um, current read by a 0 V source
VM1 nt1 d1 0
XL1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
VM2 nt2 d2 0
XL2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VM3 nt3 d3 0
XL3 d3 d3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VM4 nt4 d4 0
XL4 d4 d4 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the four OTAs' cascode and replica gates, about 4.8 fF/um^2 of gate at tt: per unit of k two NMOS
* cascodes 250/0.6 and the replica 25/0.6 (315 um^2), two PMOS cascodes 800/0.5 and the replica 80/0.5
* (840 um^2); k = 1.2 + 1 + 0.4 + 0.2 = 2.8 in all
CN ncas 0 4.3p
CP pcas 0 11.3p
CV vicm 0 20p
* VICMB: the top cell's 5 pF and the boosters' precharge, 0.43 mA peak each 25 ns phase (1.35 pC, 54 uA
* mean, the clock generator's shape; in mA as volts on ldw), off while PD is high
XCB vicmb vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
VLD ldw 0 PWL(0 0 2.5n 0 2.8n 0.43 9n 0 25n 0) r=0
BLD vicmb 0 I = 1m*v(ldw)*u(0.5*{vddd} - v(pd))
* sampling instants just before each pulse (2.3 to 2.5 ns into each phase)
VSMP smp 0 PULSE(0 1 2.3n 0.01n 0.01n 0.19n 25n)
.control
set num_threads=1
save v(vicm) v(vicmb) v(ncas) v(pcas) v(vdda) v(smp) i(vdda) i(vm1) i(vm2) i(vm3) i(vm4)
tran 0.1n 6u
* uniform 0.1 ns steps, so a window's mean is its time average
linearize
let wpd = (time ge 1u) and (time le 1.9u)
let won = (time ge 5.5u) and (time le 6u)
let wf = (time ge 5.5u) and (time le 6u)
let ws = wf*(v(smp) gt 0.5)
let idda = -i(vdda)
let ipd = mean(idda*wpd)/mean(wpd)
let idd = mean(idda*won)/mean(won)
let vicm_f = mean(v(vicm)*wf)/mean(wf)
let vicmb_f = mean(v(vicmb)*wf)/mean(wf)
let vicmb_s = mean(v(vicmb)*ws)/mean(ws)
let vicmb_lo = vecmin(v(vicmb)*wf + 10*(1 - wf))
let ncas_f = mean(v(ncas)*wf)/mean(wf)
let pcas_f = mean(v(pcas)*wf)/mean(wf)
let vdda_f = mean(v(vdda)*wf)/mean(wf)
let it1 = mean(i(vm1)*wf)/mean(wf)
let it2 = mean(i(vm2)*wf)/mean(wf)
let it3 = mean(i(vm3)*wf)/mean(wf)
let it4 = mean(i(vm4)*wf)/mean(wf)
* start-up: the last time any output is outside 1 % of its final value, from the release of PD
let trel = 2.002u
let b1 = (abs(v(vicm) - vicm_f) gt 0.01*abs(vicm_f)) * time
let b2 = (abs(v(ncas) - ncas_f) gt 0.01*abs(ncas_f)) * time
let b3 = (abs(v(pcas) - pcas_f) gt 0.01*abs(pcas_f)) * time
let b4 = (abs(i(vm1) - it1) gt 0.01*abs(it1)) * time
let b5 = (abs(i(vm2) - it2) gt 0.01*abs(it2)) * time
let b6 = (abs(i(vm3) - it3) gt 0.01*abs(it3)) * time
let b7 = (abs(i(vm4) - it4) gt 0.01*abs(it4)) * time
let b8 = (abs(v(vicmb) - vicmb_s) gt 0.01*abs(vicmb_s)) * time * (v(smp) gt 0.5)
let tlast = vecmax(b1)
if vecmax(b2) > tlast
  let tlast = vecmax(b2)
end
if vecmax(b3) > tlast
  let tlast = vecmax(b3)
end
if vecmax(b4) > tlast
  let tlast = vecmax(b4)
end
if vecmax(b5) > tlast
  let tlast = vecmax(b5)
end
if vecmax(b6) > tlast
  let tlast = vecmax(b6)
end
if vecmax(b7) > tlast
  let tlast = vecmax(b7)
end
if vecmax(b8) > tlast
  let tlast = vecmax(b8)
end
let startup = (tlast - trel)*1e6
let sv = (vecmax(b1) - trel)*1e6
let sn = (vecmax(b2) - trel)*1e6
let sp = (vecmax(b3) - trel)*1e6
let st = (vecmax(b4) - trel)*1e6
let sb = (vecmax(b8) - trel)*1e6
let pcas_drop = vdda_f - pcas_f
let ncas_above = ncas_f - vicm_f
let vicmb_err = 1e3*(vicmb_f - vicm_f)
let vicmb_serr = 1e3*(vicmb_s - vicm_f)
let i1 = it1*1e6
let i2 = it2*1e6
let i3 = it3*1e6
let i4 = it4*1e6
let ipd_u = ipd*1e6
let idd_u = idd*1e6
let pw = idd*vdda_f*1e3
echo "vicm_v = $&vicm_f"
echo "vicmb_v = $&vicmb_f"
echo "vicmb_err_mv = $&vicmb_err"
echo "vicmb_recovered_err_mv = $&vicmb_serr"
echo "vicmb_min_v = $&vicmb_lo"
echo "ncas_v = $&ncas_f"
echo "ncas_above_vicm_v = $&ncas_above"
echo "pcas_v = $&pcas_f"
echo "pcas_below_vdda_v = $&pcas_drop"
echo "itail1_ua = $&i1"
echo "itail2_ua = $&i2"
echo "itail3_ua = $&i3"
echo "itail4_ua = $&i4"
* startup_us: the last time any output is outside 1 % of its final value after the release
echo "startup_us = $&startup"
echo "startup_vicm_us = $&sv"
echo "startup_vicmb_us = $&sb"
echo "startup_ncas_us = $&sn"
echo "startup_pcas_us = $&sp"
echo "startup_itail1_us = $&st"
echo "ipd_ua = $&ipd_u"
echo "idd_ua = $&idd_u"
echo "power_mw = $&pw"
.endc
.end
