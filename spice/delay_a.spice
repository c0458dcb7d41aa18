* delay_a: delay cell A of a resonator (A1 or A2), one OTA, a true z^-1: vA(n) = 0.5 u(n-1) + vB(n-1)
* wu: unit MIM side, um (Cu = 2 fF/um^2 (wu + 0.15)^2); sw: switch units per Cu (units=, never m=);
* k: the OTA's width scale (its tail current over 1.0 mA, so every copy runs at one current density)
* SP..BYN: probe ports that benches probe or drive; a drawn cell labels them as pins (design review X1)
.subckt delay_a XP XN DP DN YP YN OUTP OUTN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NTAIL NCAS PCAS PD VDDA VDDD VSS
+ SP SN TP TN BXP BXN BYP BYN wu=27.24 sw=3 k=1

* ---- P side ----
* Cx = Cu, straight: +0.5 x; input sampled on the bottom plate in p1, to VCM in p2
XCXP TP BXP sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XSXP1 BXP XP  P1 P1B VDDD VSS tgate units={sw}
XSXP2 BXP VCM P2 P2B VDDD VSS tgate units={sw}
* Cd = Cu: -0.5 d (D = 1 puts VREFN on the P side); the dac cell drives DP in p1, VCM in p2
XCDP TP DP sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XSDP2 DP VCM P2 P2B VDDD VSS tgate units={sw}
* Cy = 2Cu, straight: +y, the resonator's output fed back
XCYP1 TP BYP sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XCYP2 TP BYP sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XSYP1 BYP YP  P1 P1B VDDD VSS tgate units={2*sw}
XSYP2 BYP VCM P2 P2B VDDD VSS tgate units={2*sw}
* C3 = 2Cu, crossed: the P side samples OUTN, cancelling C2's memory of vA(n-1)
XC3P1 TP B3P sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XC3P2 TP B3P sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XS3P1 B3P OUTN P1 P1B VDDD VSS tgate units={2*sw}
XS3P2 B3P VCM  P2 P2B VDDD VSS tgate units={2*sw}
* top plate: VICM in p1, summing node in p2; 6Cu on TP, so topsw units={6*sw}
XTP1 TP VICM P1T VSS topsw units={6*sw}
XTP2 TP SP   P2T VSS topsw units={6*sw}
* C2 = 2Cu from the summing node to OUTP. In reset C2 is set to its working charge: the summing node to
* VICM while the OTA's preset holds OUTP at VCM (shorting SP to OUTP left SP at VCM, 0.17 V above its
* working level, and the first steps at ff 3 % short). 2*sw units: as the other 2Cu switches.
XC2P1 SP OUTP sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XC2P2 SP OUTP sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XRSP SP VICM RESD RESDB VDDD VSS tgate units={2*sw}

* ---- N side, the mirror image ----
XCXN TN BXN sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XSXN1 BXN XN  P1 P1B VDDD VSS tgate units={sw}
XSXN2 BXN VCM P2 P2B VDDD VSS tgate units={sw}
XCDN TN DN sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XSDN2 DN VCM P2 P2B VDDD VSS tgate units={sw}
XCYN1 TN BYN sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XCYN2 TN BYN sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XSYN1 BYN YN  P1 P1B VDDD VSS tgate units={2*sw}
XSYN2 BYN VCM P2 P2B VDDD VSS tgate units={2*sw}
XC3N1 TN B3N sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XC3N2 TN B3N sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XS3N1 B3N OUTP P1 P1B VDDD VSS tgate units={2*sw}
XS3N2 B3N VCM  P2 P2B VDDD VSS tgate units={2*sw}
XTN1 TN VICM P1T VSS topsw units={6*sw}
XTN2 TN SN   P2T VSS topsw units={6*sw}
XC2N1 SN OUTN sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XC2N2 SN OUTN sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XRSN SN VICM RESD RESDB VDDD VSS tgate units={2*sw}

* ---- release delay: RES falls just after P1 rises (the sequencer is clocked by P1), while the p1 edges
* still kick the top plates, VICM and, through C3, the outputs; a clearing released then keeps that kick
* on C2 (8.8 mV on A1 at ff at 1 ns into p1, 2.2 mV at 10 ns). RESD, RESDB follow RES up at once and down
* about 6 to 13 ns later, so the clearing switches and the OTA's preset open together well inside p1 (p1 22 ns).
* The macro's RESB is then not used inside the cell (the port stays for the resonators' port lists).
* weak pull-up (1 um long) charging RDN: the release delay; the 1 um nfet asserts at once
XMDP1 RDN RES VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN1 RDN RES VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 72 fF on RDN: with the weak pfet, 5.8 ns at ff to 13.2 ns at ss_hot (tt 8.4 ns)
XCDL RDN VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
* RESD drives the clearing nfets (2 x 96 um, 0.36 pF) and the OTA's RES input: 8/4 um for sub-ns edges
XMDP2 RESD RDN VDDD VDDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMDN2 RESD RDN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RESDB drives the clearing pfets (2 x 180 um, 1.3 pF): 16/8 um
XMDP3 RESDB RESD VDDD VDDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMDN3 RESDB RESD VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ---- estimated wire loads ----
* summing node: OTA input to the top-plate switch and C2, about 4 pitches (117 um at Cu1)
CWSP SP VSS {0.1f*4*(wu+2)}
CWSN SN VSS {0.1f*4*(wu+2)}
* top plate: 6 units spread over the 22-unit common-centroid array, about 12 pitches (351 um at Cu1)
CWTP TP VSS {0.1f*12*(wu+2)}
CWTN TN VSS {0.1f*12*(wu+2)}
* OTA output: to its C2 and to the crossed C3 switch on the far side, about 8 pitches (234 um at Cu1)
CWOP OUTP VSS {0.1f*8*(wu+2)}
CWON OUTN VSS {0.1f*8*(wu+2)}

* ---- the OTA: SN on INP and SP on INN, so OUTP answers SP with the opposite sign ----
XOTA VDDA VSS SN SP OUTP OUTN VCM P1 P2 NTAIL NCAS PCAS PD RESD ota k={k}
.ends delay_a
