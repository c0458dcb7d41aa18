* ota_psrr: OTA supply rejection at 5 MHz in its delay cell's transfer-phase network (mismatch: --samples)
.param vcm=0.95
.param ain=0 asup=0

VDDA vdda 0 dc {vdd} ac {asup}
VDDD vddd 0 {vddd}
* quiet bench supply for the IREF sinks
VBS vbs 0 {vdd}
VCM vcm 0 {vcm}
VPD pd 0 0
VRES res 0 0

.subckt cellp2 vdda vddd vcm vicm ncas pcas pd res nt c2=3p cu=1.5p crest=7.5p k=1
XO vdda 0 sp sn op on vcm p1 p2 nt ncas pcas pd res ota k={k}
VP1 p1 0 0
VP2 p2 0 {vddd}
C2P op sn {c2}
C2N on sp {c2}
* signal unit Cu, its bottom plates driven differentially around VCM
CUP sp up {cu}
CUN sn un {cu}
VUP up vcm dc 0 ac {0.5*ain}
VUN un vcm dc 0 ac {-0.5*ain}
* the rest of the input side, bottom plates on VCM
CRP sp vcm {crest}
CRN sn vcm {crest}
CSWP sp 0 20f
CSWN sn 0 20f
CLP op vicm 0.2p
CLN on vicm 0.2p
BSP spd 0 V = V(vicm) + max(-0.3, min(0.3, 50*(V(on) - V(op))))
BSN snd 0 V = V(vicm) - max(-0.3, min(0.3, 50*(V(on) - V(op))))
LSP spd sp 1e9
LSN snd sn 1e9
BCM cmd 0 V = V(vdda) - 1.2 + max(-0.6, min(0.6, 20*(0.5*(V(op) + V(on)) - V(vcm))))
LCM cmd xo.cmg 1e9
.ends

* Biases from the real bias block: one bias instance per OTA copy, each fed by its own 10 uA IREF
* sink (a bench mirror: 10 uA from the quiet bench supply VBS into a diode-connected nfet, mirrored
* by an nfet whose drain is the IREF pin; L 4 for low channel-length modulation), PD low. The copy
* takes the NTAIL line the macro gives it; the three other lines end in a diode like an OTA's NTAIL pin.
.subckt irefsink vbs iref
IR vbs nd 10u
XM1 nd nd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 iref nd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
.subckt ntload nt
XM nt nt 0 0 sky130_fd_pr__nfet_01v8 W=15 L=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends
* line 1 (A1, 50 uA), 2 (B1, 20 uA), 3 (A2, 20 uA), 4 (B2, 10 uA)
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

XBA1 vdda vbs pd nta1 ncasa1 pcasa1 vicma1 biasl1
XA1 vdda vddd vcm vicma1 ncasa1 pcasa1 pd res nta1 cellp2 c2=3p   cu=1.5p crest=7.5p k=1.2
XBB1 vdda vbs pd ntb1 ncasb1 pcasb1 vicmb1 biasl2
XB1 vdda vddd vcm vicmb1 ncasb1 pcasb1 pd res ntb1 cellp2 c2=3p   cu=3p   crest=3p
XBA2 vdda vbs pd nta2 ncasa2 pcasa2 vicma2 biasl3
XA2 vdda vddd vcm vicma2 ncasa2 pcasa2 pd res nta2 cellp2 c2=1p   cu=0.5p crest=2.5p k=0.4
XBB2 vdda vbs pd ntb2 ncasb2 pcasb2 vicmb2 biasl4
XB2 vdda vddd vcm vicmb2 ncasb2 pcasb2 pd res ntb2 cellp2 c2=0.5p cu=0.5p crest=0.5p k=0.4

.control
set num_threads=1
alterparam ain=1
reset
ac lin 3 4.9meg 5.1meg
alterparam ain=0
alterparam asup=1
reset
ac lin 3 4.9meg 5.1meg
let pmin = 1000
foreach c xa1 xb1 xa2 xb2
  let hin = mag(ac1.v({$c}.op) - ac1.v({$c}.on))
  let hsup = mag(ac2.v({$c}.op) - ac2.v({$c}.on))
  let hcm = mag(0.5 * (ac2.v({$c}.op) + ac2.v({$c}.on)))
  let p = 20 * log10(hin[1] / hsup[1])
  let hi = hin[1]
  let hc = 20 * log10(hcm[1])
  echo "cell $c signal_gain" $&hi "psrr_db" $&p "supply_to_cm_db" $&hc
  if p < pmin
    let pmin = p
  end
end
* |vout/vin| over |vout/vdda| at 5 MHz, vin on one unit Cu's bottom plates; the lowest copy
echo "psrr_db = $&pmin"
.endc
.end
