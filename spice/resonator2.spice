* resonator2: second resonator, A2 then B2, as resonator1 with y1 in place of x
* probe ports end on local nets here (A2SP ..., B2SP ...): benches reach them as x1.xr2.a2sp
.subckt resonator2 XP XN DP DN YP YN AP AN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NTAILA NTAILB NCAS PCAS PD VDDA VDDD VSS
XA2 XP XN DP DN YP YN AP AN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NTAILA NCAS PCAS PD VDDA VDDD VSS
+ A2SP A2SN A2TP A2TN A2BXP A2BXN A2BYP A2BYN delay_a wu=15.66 sw=1 k=0.4
* Cu2 = 0.5 pF (15.66 um): its noise is divided by resonator 1's in-band gain, 18 dB at least (R11).
* A2 on NTAILA: 20 uA, 0.4 mA tail; its OTA at k = 0.4, the density of A1's
XB2 AP AN YP YN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NTAILB NCAS PCAS PD VDDA VDDD VSS
+ B2SP B2SN B2TP B2TN B2BIP B2BIN delay_b wu=15.66 sw=1 k=0.4
* B2 on NTAILB: 10 uA, 0.2 mA tail; its OTA at k = 0.4, as A2's (at k = 0.2 its narrow replicas put the
* load gate 15 mV off at ss, and its common mode 47 mV off in reset)
* cell A2's output to B2's input switches, about 6 pitches (106 um)
CWAP AP VSS 10.6f
CWAN AN VSS 10.6f
* y2 (B2's output) back to A2's Cy switches, about 6 pitches (106 um)
CWYP YP VSS 10.6f
CWYN YN VSS 10.6f
* phase lines, VICM and VCM: along both long sides of the array, 2 x 230 um (46 fF each)
CWP1 P1 VSS 46f
CWP1B P1B VSS 46f
CWP2 P2 VSS 46f
CWP2B P2B VSS 46f
CWP1T P1T VSS 46f
CWP2T P2T VSS 46f
CWVICM VICM VSS 46f
CWVCM VCM VSS 46f
.ends resonator2
