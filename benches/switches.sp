switches: on-resistance of the unit bottom-plate transmission gate and the unit top-plate switch
* The gate under test: EN at VDDD, ENB at VSS, A on a source at the signal level, B 1 mV below it.
* R_on = 1 mV / I at each level from 0.5 to 1.4 V in 10 mV steps; the top-plate switch has its
* channel at 0.7 V and its gate at 0.7 V + VDDD (the boosted phase).
VDDD vddd 0 {vddd}
VSS  vss 0 0
VA   a 0 0.95
VB   b 0 0.949
X1 a b vddd vss vddd vss tgate
VTA  ta 0 0.7
VTB  tb 0 0.699
VTG  tg 0 {0.7 + vddd}
X2 ta tb tg vss topsw
.control
set num_threads=1
let k = 0
let rmax = 0
let vmax = 0
let r05 = 0
let r095 = 0
let r14 = 0
while k < 91
  let v = 0.5 + 0.01*k
  alter va dc = v
  alter vb dc = v - 0.001
  op
  let r = 0.001/abs(i(va))
  if r > rmax
    let rmax = r
    let vmax = v
  end
  if k = 0
    let r05 = r
  end
  if k = 45
    let r095 = r
  end
  if k = 90
    let r14 = r
  end
  let k = k + 1
end
let rt = 0.001/abs(i(vta))
echo "ron_max_ohm = $&rmax"
echo "ron_max_at_v = $&vmax"
echo "ron_05_ohm = $&r05"
echo "ron_095_ohm = $&r095"
echo "ron_14_ohm = $&r14"
echo "topsw_ron_ohm = $&rt"
.endc
.end
