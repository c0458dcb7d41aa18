* resonator2: second resonator, cell A2 then cell B2, as resonator1 with y1 in place of x.
* Unit Cu2 = 0.5 pF (cap_mim_m3_1, 15.66 um square): its noise is divided by resonator 1's in-band gain
* (at least 18 dB), so it can be a third of Cu1 (finding R11). Switch units: 1 per Cu2.
* OTA copies: A2 on NTAILA (20 uA, 0.4 mA tail), B2 on NTAILB (10 uA, 0.2 mA).
.subckt resonator2 XP XN DP DN YP YN AP AN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NTAILA NTAILB NCAS PCAS PD VDDA VDDD VSS
XA2 XP XN DP DN YP YN AP AN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NTAILA NCAS PCAS PD VDDA VDDD VSS delay_a wu=15.66 sw=1
XB2 AP AN YP YN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NTAILB NCAS PCAS PD VDDA VDDD VSS delay_b wu=15.66 sw=1
.ends resonator2
