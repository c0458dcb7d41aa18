* sndr_comparator: the comparator's trip point (the input at which D turns to 1, finding Y5) from two
* short ramps (4 mV, then 0.25 mV a strobe). STROBE at 20 ns + k 50 ns; input v0 + dv (0.4 + k) at
* strobe k; the first D = 1 less half a step. Steps of at most 100 ps: at tt the same strobes decided
* as with 20 ps, in a fifth of the time (kagres design failures, sndr bench cost)
.include @HEADER@
.include @NETLIST@
.param vcm = 0.95
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VSTR strobe 0 PULSE(0 {vddd} 20n 0.2n 0.2n 24.6n 50n)
VV0 v0 0 -44m
VDV dv 0 4m
BD vd 0 V = v(v0) + v(dv)*time/50n
EP inp 0 vol = '{vcm} + 0.5*v(vd)'
EN inn 0 vol = '{vcm} - 0.5*v(vd)'
X1 vdda vddd 0 inp inn strobe d db comparator
* D and DB drive the two DACs' gating logic and the output flop
CD d 0 30f
CDB db 0 30f
.control
set num_threads=1
option klu
save v(d) v(strobe) v(vd)
tran 100p 1180n
let half = 0.5*@VDDD@
meas tran tflip when v(d)=half rise=1 td=30n
let k = floor((tflip - 20n)/50n)
let vk = -44m + 4m*(0.4 + k)
echo "comparator1 k $&k"
echo "comparator1 vin $&vk"
* run 2 from the input of strobe k-1
let vstart = vk - 4m - 0.25m*0.4
set vstart = "$&vstart"
alter @vv0[dc] = $vstart
alter @vdv[dc] = 0.25m
tran 100p 950n
let half = 0.5*@VDDD@
meas tran tflip2 when v(d)=half rise=1 td=30n
let k2 = floor((tflip2 - 20n)/50n)
echo "comparator2 k $&k2"
echo "comparator2 v0 $vstart"
echo "sndr_comparator: done"
.endc
.end
