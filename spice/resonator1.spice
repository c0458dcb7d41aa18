* resonator1: first resonator, cell A1 then cell B1 in negative feedback (architecture section 1).
*   vA(n) = 0.5 (x - d)(n-1) + y(n-1),   y(n) = -vA(n-1)   =>   y = 0.5 R(z) (x - d),  R = -z^-2 / (1 + z^-2)
* Unit Cu1 = 1.5 pF (cap_mim_m3_1, 27.24 um square): its kT/C noise is the one that reaches the input
* (design-review finding R11); 11 units a side, 22 in the array. Switch widths: 3 units (0.5 pF each) per Cu1.
* OTA copies: A1 on NTAILA (50 uA, 1.0 mA tail: 9 pF input side, beta 0.24), B1 on NTAILB (30 uA, 0.6 mA:
* it drives A1's Cy in p1).
* Probe ports (last two lines): every net inside resonator1 that a bench probes or drives (the summing
* nodes, top plates and sampled bottom plates of both cells); the drawn core labels them as pins, so the
* benches reach them by these port names once the core is extracted (design review X1).
* Wire loads (CW*, estimated, one per line; the drawn core drops them by name): the array is 22 units of
* 27.24 um at a 29.24 um pitch, 11 a row plus dummies, about 380 um long; 0.1 fF/um to substrate (M2/M3).
.subckt resonator1 XP XN DP DN YP YN AP AN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NTAILA NTAILB NCAS PCAS PD VDDA VDDD VSS
+ A1SP A1SN A1TP A1TN A1BXP A1BXN A1BYP A1BYN
+ B1SP B1SN B1TP B1TN B1BIP B1BIN
XA1 XP XN DP DN YP YN AP AN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NTAILA NCAS PCAS PD VDDA VDDD VSS
+ A1SP A1SN A1TP A1TN A1BXP A1BXN A1BYP A1BYN delay_a wu=27.24 sw=3
XB1 AP AN YP YN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NTAILB NCAS PCAS PD VDDA VDDD VSS
+ B1SP B1SN B1TP B1TN B1BIP B1BIN delay_b wu=27.24 sw=3
* cell A1's output to B1's input switches, about 6 pitches (175 um)
CWAP AP VSS 17.5f
CWAN AN VSS 17.5f
* y1 (B1's output) back to A1's Cy switches, about 6 pitches (175 um)
CWYP YP VSS 17.5f
CWYN YN VSS 17.5f
* phase lines, VICM and VCM: along both long sides of the array, 2 x 380 um (76 fF each)
CWP1 P1 VSS 76f
CWP1B P1B VSS 76f
CWP2 P2 VSS 76f
CWP2B P2B VSS 76f
CWP1T P1T VSS 76f
CWP2T P2T VSS 76f
CWVICM VICM VSS 76f
CWVCM VCM VSS 76f
.ends resonator1
