* ota_network: the OTA copies in their delay cells' networks with the real bias block (ota_loop, ota_swing);
* the copies share no node but ideal sources, so each one's operating point is its own
* A1 60 uA NTAIL, Cu 1.5 pF; B1 50 uA, 3 pF (2Cu1); A2 20 uA, 0.5 pF; B2 10 uA, 0.5 pF; frozen as in p2 and p1.
* slow servos (1e9 H) hold vod and the output CM: DC only. beta and A from current injections at the
* output and summing node, T = -A beta; the same for the CM loop at the CMFB node
.param vod=0
.param vcm=0.95
.param ido=0 ids=0 ico=0 icg=0

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
* quiet bench supply for the IREF sinks
VBS vbs 0 {vdd}
VCM vcm 0 {vcm}
VPD pd 0 0
VRES res 0 0
* the servo target of each transfer-phase copy: all at {vod}; ota_swing moves them to its own targets
VODXA1P2 vodxa1p2 0 {vod}
VODXB1P2 vodxb1p2 0 {vod}
VODXA2P2 vodxa2p2 0 {vod}
VODXB2P2 vodxb2p2 0 {vod}

* delay cell network around one OTA copy; phase 2 when ph2 = 1
.subckt cell vdda vddd vcm vicm ncas pcas pd res vodn nt c2=3p cin=9p cl=0.2p ph2=1 k=1
XO vdda 0 sp sn op on vcm p1 p2 nt ncas pcas pd res ota k={k}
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
.subckt gmcell vdda vddd vcm vicm ncas pcas pd res vodn nt
XO vdda 0 ip in op on vcm p1 p2 nt ncas pcas pd res ota k=1.2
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
* line 1 (A1, 60 uA), 2 (B1, 50 uA), 3 (A2, 20 uA), 4 (B2, 10 uA); OTA width scale k: 1.2, 1, 0.4, 0.4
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

* the four transfer-phase copies (p2), each on its own bias instance; ota_loop adds the four hold-phase
* copies (p1) and the A1 gm copy in its own deck, so that ota_swing solves only the copies it reads
XBXA1P2 vdda vbs pd ntxa1p2 ncasxa1p2 pcasxa1p2 vicmxa1p2 biasl1
XA1P2 vdda vddd vcm vicmxa1p2 ncasxa1p2 pcasxa1p2 pd res vodxa1p2 ntxa1p2 cell c2=3p   cin=9p  cl=0.2p ph2=1 k=1.2
XBXB1P2 vdda vbs pd ntxb1p2 ncasxb1p2 pcasxb1p2 vicmxb1p2 biasl2
XB1P2 vdda vddd vcm vicmxb1p2 ncasxb1p2 pcasxb1p2 pd res vodxb1p2 ntxb1p2 cell c2=3p   cin=6p  cl=0.2p ph2=1
XBXA2P2 vdda vbs pd ntxa2p2 ncasxa2p2 pcasxa2p2 vicmxa2p2 biasl3
XA2P2 vdda vddd vcm vicmxa2p2 ncasxa2p2 pcasxa2p2 pd res vodxa2p2 ntxa2p2 cell c2=1p   cin=3p  cl=0.1p ph2=1 k=0.4
XBXB2P2 vdda vbs pd ntxb2p2 ncasxb2p2 pcasxb2p2 vicmxb2p2 biasl4
XB2P2 vdda vddd vcm vicmxb2p2 ncasxb2p2 pcasxb2p2 pd res vodxb2p2 ntxb2p2 cell c2=0.5p cin=1p  cl=0.1p ph2=1 k=0.4

