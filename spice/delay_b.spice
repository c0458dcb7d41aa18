* delay_b: delay cell B of a resonator (B1 or B2), one OTA, a true z^-1: vB(n) = -(Cu/Cu) vA(n-1)
* as delay_a (shared top plate, bottom-plate sampling, C2 never switched); Cu into Cu, so the paper's
* capacitor non-linearity cancellation holds here. Probe ports on the last line (design review X1)
* nu: units of wu per capacitor (Cin, C3, C2 alike, so the gains stay one). B1 takes 2 (2Cu1: its kT/C is
* the largest noise term at ss_hot, design review Y2); mult={nu} gives the kit's mismatch of nu units.
* sw: switch units per capacitor (3 per 1.5 pF); k: the OTA's width scale (its tail current over 1.0 mA)
.subckt delay_b AP AN OUTP OUTN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NTAIL NCAS PCAS PD VDDA VDDD VSS
+ SP SN TP TN BIP BIN wu=27.24 sw=3 nu=1 k=1

* ---- P side ----
* Cin = nu Cu, crossed: -vA; the P side samples AN
XCIP TP BIP sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} mult={nu} m={nu}
XSIP1 BIP AN  P1 P1B VDDD VSS tgate units={sw}
XSIP2 BIP VCM P2 P2B VDDD VSS tgate units={sw}
* C3 = nu Cu, crossed: the P side samples OUTN, cancelling C2's memory of vB(n-1)
XC3P TP B3P sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} mult={nu} m={nu}
XS3P1 B3P OUTN P1 P1B VDDD VSS tgate units={sw}
XS3P2 B3P VCM  P2 P2B VDDD VSS tgate units={sw}
* top plate: 2 nu Cu on TP
XTP1 TP VICM P1T VSS topsw units={2*sw}
XTP2 TP SP   P2T VSS topsw units={2*sw}
* C2 = nu Cu, set in reset to its working charge: SP to VICM, OUTP held at VCM by the OTA's preset
XC2P SP OUTP sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} mult={nu} m={nu}
XRSP SP VICM RESD RESDB VDDD VSS tgate units={sw}

* ---- N side ----
XCIN TN BIN sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} mult={nu} m={nu}
XSIN1 BIN AP  P1 P1B VDDD VSS tgate units={sw}
XSIN2 BIN VCM P2 P2B VDDD VSS tgate units={sw}
XC3N TN B3N sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} mult={nu} m={nu}
XS3N1 B3N OUTP P1 P1B VDDD VSS tgate units={sw}
XS3N2 B3N VCM  P2 P2B VDDD VSS tgate units={sw}
XTN1 TN VICM P1T VSS topsw units={2*sw}
XTN2 TN SN   P2T VSS topsw units={2*sw}
XC2N SN OUTN sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} mult={nu} m={nu}
XRSN SN VICM RESD RESDB VDDD VSS tgate units={sw}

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
* RESD drives the clearing nfets (2 x 48 um) and the OTA's RES input: 8/4 um for sub-ns edges
XMDP2 RESD RDN VDDD VDDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMDN2 RESD RDN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RESDB drives the clearing pfets (2 x 90 um): 16/8 um
XMDP3 RESDB RESD VDDD VDDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMDN3 RESDB RESD VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ---- estimated wire loads ----
* summing node: OTA input to the top-plate switch and C2, about 4 pitches (117 um at Cu1)
CWSP SP VSS {0.1f*4*(wu+2)}
CWSN SN VSS {0.1f*4*(wu+2)}
* top plate: 2 nu units of the common-centroid array, about 6 nu pitches (175 um at Cu1, nu = 1)
CWTP TP VSS {0.1f*6*nu*(wu+2)}
CWTN TN VSS {0.1f*6*nu*(wu+2)}
* OTA output: to its C2 and to the crossed C3 switch, about 8 pitches (234 um at Cu1)
CWOP OUTP VSS {0.1f*8*(wu+2)}
CWON OUTN VSS {0.1f*8*(wu+2)}

XOTA VDDA VSS SN SP OUTP OUTN VCM P1 P2 NTAIL NCAS PCAS PD RESD ota k={k}
.ends delay_b
