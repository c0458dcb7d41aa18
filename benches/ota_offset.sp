* ota_offset: input-referred offset and CMFB output common-mode error of each OTA copy, for the model
.param vcm=0.95

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
* quiet bench supply for the IREF sink
VBS vbs 0 {vdd}
VCM vcm 0 {vcm}
VPD pd 0 0
VRES res 0 0

* IREF sink: 10 uA from the quiet supply into a diode, mirrored (L 4) onto the IREF pin
IR vbs nd 10u
XM1 nd nd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 iref nd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB vdda 0 iref pd nt1 nt2 nt3 nt4 ncas pcas vicm vicmb bias

* one copy in its cell's p2 network; DC servos for the differential output (to zero) and the CM
.subckt cellos vdda vddd vcm vicm ncas pcas pd res nt c2=3p cin=9p k=1
XO vdda 0 sp sn op on vcm p1 p2 nt ncas pcas pd res ota k={k}
VP1 p1 0 0
VP2 p2 0 {vddd}
C2P op sn {c2}
C2N on sp {c2}
CINP sp vcm {cin}
CINN sn vcm {cin}
BSP spd 0 V = V(vicm) + max(-0.3, min(0.3, 50*(V(on) - V(op))))
BSN snd 0 V = V(vicm) - max(-0.3, min(0.3, 50*(V(on) - V(op))))
LSP spd sp 1e9
LSN snd sn 1e9
BCM cmd 0 V = V(vdda) - 1.2 + max(-0.6, min(0.6, 20*(0.5*(V(op) + V(on)) - V(vcm))))
LCM cmd xo.cmg 1e9
.ends

XA1 vdda vddd vcm vicm ncas pcas pd res nt1 cellos c2=3p   cin=9p k=1.2
XB1 vdda vddd vcm vicm ncas pcas pd res nt2 cellos c2=3p   cin=6p
XA2 vdda vddd vcm vicm ncas pcas pd res nt3 cellos c2=1p   cin=3p k=0.4
XB2 vdda vddd vcm vicm ncas pcas pd res nt4 cellos c2=0.5p cin=1p k=0.4

.control
set num_threads=1
op
let vmax = 0
let cmax = 0
foreach c a1 b1 a2 b2
  let vos = 1000 * (v(x{$c}.sp) - v(x{$c}.sn))
  let cme = 1000 * (v(x{$c}.xo.cmg) - v(x{$c}.xo.vbp))
  let vod = 1000 * (v(x{$c}.op) - v(x{$c}.on))
  * vos: the input at which the output is zero (slow servo); cm_err: output CM minus VCM that the SC CMFB
  * settles to, static (CMG found by the CM servo, less VBP; the switches' charge is the wake bench's)
  echo "vos_{$c}_mv = $&vos"
  echo "cm_err_{$c}_mv = $&cme"
  echo "copy {$c} residual output differential (mV)" $&vod
  if abs(vos) > vmax
    let vmax = abs(vos)
  end
  if abs(cme) > cmax
    let cmax = abs(cme)
  end
end
echo "vos_max_mv = $&vmax"
echo "cm_err_max_mv = $&cmax"
.endc
.end
