* delay_b: delay cell B of a resonator (B1 or B2): one OTA, a true z^-1.
*
*   vB(n) = -(Cu/Cu) vA(n-1)
*
* Same structure as delay_a (see there: shared top plate, bottom-plate sampling, C2 never switched):
*   Cin = Cu, crossed, cell A's output                   -vA
*   C3  = Cu, crossed, own output                        -vB(n-1), which cancels C2's memory
*   C2  = Cu, feedback                                   unity gain
* Cu into Cu: the paper's capacitor-non-linearity cancellation holds in this cell.
*
* Switch widths as units={sw} (never m=); probe ports on the last line (design review X1): summing
* nodes, top plates and Cin's bottom plates. Wire loads CW* as in delay_a.
*
.subckt delay_b AP AN OUTP OUTN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NTAIL NCAS PCAS PD VDDA VDDD VSS
+ SP SN TP TN BIP BIN wu=27.24 sw=3

* ---- P side ----
* Cin, crossed: the P side samples AN
XCIP TP BIP sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XSIP1 BIP AN  P1 P1B VDDD VSS tgate units={sw}
XSIP2 BIP VCM P2 P2B VDDD VSS tgate units={sw}
* C3, crossed: the P side samples OUTN
XC3P TP B3P sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XS3P1 B3P OUTN P1 P1B VDDD VSS tgate units={sw}
XS3P2 B3P VCM  P2 P2B VDDD VSS tgate units={sw}
* top plate: 2Cu on TP
XTP1 TP VICM P1T VSS topsw units={2*sw}
XTP2 TP SP   P2T VSS topsw units={2*sw}
* C2 = Cu, cleared by RES
XC2P SP OUTP sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XRSP SP OUTP RES RESB VDDD VSS tgate units={sw}

* ---- N side ----
XCIN TN BIN sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XSIN1 BIN AP  P1 P1B VDDD VSS tgate units={sw}
XSIN2 BIN VCM P2 P2B VDDD VSS tgate units={sw}
XC3N TN B3N sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XS3N1 B3N OUTP P1 P1B VDDD VSS tgate units={sw}
XS3N2 B3N VCM  P2 P2B VDDD VSS tgate units={sw}
XTN1 TN VICM P1T VSS topsw units={2*sw}
XTN2 TN SN   P2T VSS topsw units={2*sw}
XC2N SN OUTN sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XRSN SN OUTN RES RESB VDDD VSS tgate units={sw}

* ---- estimated wire loads ----
* summing node: OTA input to the top-plate switch and C2, about 4 pitches (117 um at Cu1)
CWSP SP VSS {0.1f*4*(wu+2)}
CWSN SN VSS {0.1f*4*(wu+2)}
* top plate: 2 units of the common-centroid array, about 6 pitches (175 um at Cu1)
CWTP TP VSS {0.1f*6*(wu+2)}
CWTN TN VSS {0.1f*6*(wu+2)}
* OTA output: to its C2 and to the crossed C3 switch, about 8 pitches (234 um at Cu1)
CWOP OUTP VSS {0.1f*8*(wu+2)}
CWON OUTN VSS {0.1f*8*(wu+2)}

XOTA VDDA VSS SN SP OUTP OUTN VCM P1 P2 NTAIL NCAS PCAS PD RES ota
.ends delay_b
