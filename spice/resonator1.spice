* resonator1: first resonator, A1 then B1 in negative feedback: y = 0.5 R(z) (x - d), R = -z^-2 / (1 + z^-2)
* A1SP..B1BIN: every net a bench probes or drives, pins of the drawn core (design review X1); CW*: estimated
* wire loads, 0.1 fF/um (M2/M3), which the drawn core drops by name
.subckt resonator1 XP XN DP DN YP YN AP AN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NTAILA NTAILB NCAS PCAS PD VDDA VDDD VSS
+ A1SP A1SN A1TP A1TN A1BXP A1BXN A1BYP A1BYN
+ B1SP B1SN B1TP B1TN B1BIP B1BIN
XA1 XP XN DP DN YP YN AP AN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NTAILA NCAS PCAS PD VDDA VDDD VSS
+ A1SP A1SN A1TP A1TN A1BXP A1BXN A1BYP A1BYN delay_a wu=27.24 sw=3 k=1.2
* Cu1 = 1.5 pF (27.24 um): its kT/C reaches the input (finding R11); 3 switch units (0.5 pF) per Cu1.
* A1 on NTAILA: 60 uA, 1.2 mA tail for 9 pF of input side at beta 0.24; its OTA at k = 1.2 (settling at ss_hot)
XB1 AP AN YP YN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NTAILB NCAS PCAS PD VDDA VDDD VSS
+ B1SP B1SN B1TP B1TN B1BIP B1BIN delay_b wu=27.24 sw=6 nu=2 k=1
* B1's capacitors 2Cu1 (3 pF; gains of one, so the 2Cu rule holds): its kT/C was the largest noise term
* (design review Y2). B1 on NTAILB: 50 uA, 1.0 mA tail, as A1 (its load doubled with its units); it drives
* A1's Cy (3 pF) in p1. Its OTA at k = 1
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
