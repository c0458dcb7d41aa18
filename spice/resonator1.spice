* resonator1: first resonator, cell A1 then cell B1 in negative feedback (architecture section 1).
*   vA(n) = 0.5 (x - d)(n-1) + y(n-1),   y(n) = -vA(n-1)   =>   y = 0.5 R(z) (x - d),  R = -z^-2 / (1 + z^-2)
* Unit Cu1 = 1.5 pF (cap_mim_m3_1, 27.24 um square): its kT/C noise is the one that reaches the input
* (design-review finding R11); 11 units a side, 22 in the array. Switch units: 3 per Cu1 (0.5 pF each).
* OTA copies: A1 on NTAILA (50 uA, 1.0 mA tail: 9 pF input side, beta 0.24), B1 on NTAILB (20 uA, 0.4 mA).
.subckt resonator1 XP XN DP DN YP YN AP AN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NTAILA NTAILB NCAS PCAS PD VDDA VDDD VSS
XA1 XP XN DP DN YP YN AP AN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NTAILA NCAS PCAS PD VDDA VDDD VSS delay_a wu=27.24 sw=3
XB1 AP AN YP YN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NTAILB NCAS PCAS PD VDDA VDDD VSS delay_b wu=27.24 sw=3
.ends resonator1
