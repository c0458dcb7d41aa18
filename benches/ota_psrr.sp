* ota_psrr: OTA supply rejection at 5 MHz in its delay cell's transfer-phase network
* Copies A1, B1, A2, B2 with the network frozen as in p2 and the DC output held at VCM by the
* slow servos of ota_loop. psrr_db = |vout_d / vin_d| over |vout_d / vdda| at 5 MHz, where vin_d is
* the differential signal on the bottom plates of one unit input capacitor Cu. Biases are referred
* as the bias block makes them: PCAS to VDDA, NCAS and VICM to VSS, NTAIL a current from VDDA.
* Differential output from VDDA comes only from mismatch: run with --samples.

.param vcm=0.95 vicm=0.80 ncas=1.10 pcasdrop=1.50
.param ain=0 asup=0

VDDA vdda 0 dc {vdd} ac {asup}
VDDD vddd 0 {vddd}
VCM vcm 0 {vcm}
VICM vicm 0 {vicm}
VNCAS ncas 0 {ncas}
BPCAS pcasr 0 V = V(vdda) - {pcasdrop}
VPD pd 0 0
VRES res 0 0

.subckt cellp2 vdda vddd vcm vicm ncas pcas pd res itail=50u c2=3p cu=1.5p crest=7.5p
XO vdda 0 sp sn op on vcm p1 p2 nt ncas pcas pd res ota
IT vdda nt {itail}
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

XA1 vdda vddd vcm vicm ncas pcasr pd res cellp2 itail=50u c2=3p   cu=1.5p crest=7.5p
XB1 vdda vddd vcm vicm ncas pcasr pd res cellp2 itail=20u c2=1.5p cu=1.5p crest=1.5p
XA2 vdda vddd vcm vicm ncas pcasr pd res cellp2 itail=20u c2=1p   cu=0.5p crest=2.5p
XB2 vdda vddd vcm vicm ncas pcasr pd res cellp2 itail=10u c2=0.5p cu=0.5p crest=0.5p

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
echo "psrr_db = $&pmin"
.endc
.end
