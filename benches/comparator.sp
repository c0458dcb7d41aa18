* comparator bench: offset from a slow ramp, decision time at 1 mV beyond it, supply current at 20 MHz strobing
.param vcm = 0.95
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VSTR strobe 0 PULSE(0 {vddd} 20n 0.2n 0.2n 24.6n 50n)
* ramp (run 1), alternating +-1 mV (run 2), selected by VSEL; VOFF adds the offset found in run 1
* run 1: -40 to +40 mV, 0.5 mV per strobe; the first D = 1 gives the offset (less half a step)
VR vr 0 PWL(0 -40m 20n -40m 8020n 40m)
* run 2: offset -1, +1, -1 ... mV at strobes 0 to 8: decision time of the slower sign
VA va 0 PWL(0 -1m 45n -1m 45.2n 1m 95n 1m 95.2n -1m 145n -1m 145.2n 1m 195n 1m 195.2n -1m 245n -1m
+ 245.2n 1m 295n 1m 295.2n -1m 345n -1m 345.2n 1m 395n 1m 395.2n -1m)
VSEL sel 0 0
VOFF voff 0 0
BD vd 0 v = 'v(sel)*v(va) + (1 - v(sel))*v(vr) + v(voff)'
EP inp 0 vol = '{vcm} + 0.5*v(vd)'
EN inn 0 vol = '{vcm} - 0.5*v(vd)'
X1 vdda vddd 0 inp inn strobe d db comparator
* D and DB drive the two DAC instances' gating logic and the output flop
CD d 0 30f
CDB db 0 30f
.control
set num_threads=1
option klu
save v(d) v(db) v(strobe) v(vd) v(vddd) i(VDDA) i(VDDD)
tran 20p 8050n
let half = v(vddd)[0]/2
meas tran tflip when v(d)=half rise=1 td=30n
let k = floor((tflip - 20n)/50n)
let vos = -40m + 80m*(50n*k)/8000n - 0.25m
let vosmv = 1e3*vos
echo "offset_mv = $&vosmv"
alter VOFF dc = vos
alter VSEL dc = 1
tran 20p 500n
let half = v(vddd)[0]/2
* rising D at strobes 1, 3 (t = 70, 170 ns), falling D at strobes 2, 4
meas tran tr1 trig v(strobe) val=half rise=2 targ v(d) val=half rise=1 td=60n
meas tran tr2 trig v(strobe) val=half rise=4 targ v(d) val=half rise=2 td=60n
meas tran tf1 trig v(strobe) val=half rise=3 targ v(d) val=half fall=1 td=110n
meas tran tf2 trig v(strobe) val=half rise=5 targ v(d) val=half fall=2 td=110n
let tdr = 1e9*max(tr1, tr2)
let tdf = 1e9*max(tf1, tf2)
let tdec = max(tdr, tdf)
echo "tdec_rise_ns = $&tdr"
echo "tdec_fall_ns = $&tdf"
echo "tdec_ns = $&tdec"
meas tran iavga avg i(VDDA) from=70n to=470n
meas tran iavgd avg i(VDDD) from=70n to=470n
let ia = -1e6*iavga
let id = -1e6*iavgd
echo "idd_vdda_ua = $&ia"
echo "idd_vddd_ua = $&id"
.endc
.end
