# kagres mismatch figures

The block figures that the behavioural model takes, over fixed-seed mismatch samples at typical
(tt, 1.80 V, 27 C), from `make mismatch` (SAMPLES=10) at commit c3f65bc: signoff's seeds 1 to 10, each sample
one run of the bench. Range and sample sigma as signoff printed them.

| figure | bench | range over 10 samples | sigma |
|---|---|---|---|
| comparator offset (input at which D turns to 1; 0.5 mV steps) | comparator | -5.25 to +7.25 mV | 3.55 mV |
| comparator decision at 1 mV | comparator | 0.98 to 1.05 ns | 0.020 ns |
| OTA input offset, A1 / B1 / A2 / B2 | ota_offset | -0.91 to +1.18 / -1.53 to +1.87 / -1.94 to +1.05 / -1.59 to +1.57 mV | 0.80 / 0.96 / 0.93 / 0.92 mV |
| CMFB static output common-mode error, A1 / B1 / A2 / B2 | ota_offset | -1.31 to +4.38 / -1.25 to +1.59 / -4.65 to +4.02 / -3.37 to +4.47 mV | 1.88 / 1.03 / 2.86 / 2.18 mV |
| capacitor ratio error, largest of A1's Cx/C2, Cd/C2, Cy/C2, C3/C2 and B1's Cin/C2, C3/C2 | caps | 0.015 to 0.070 % | 0.019 % |
| B1 Cin/C2 (the largest single sigma) | caps | -0.070 to +0.046 % | 0.031 % |
| Cu1 unit (nominal 1.5 pF) | caps | 1.5000 to 1.5007 pF | 0.0002 pF |
| OTA supply rejection at 5 MHz (row ota_psrr, at least 40 dB) | ota_psrr | 62.2 to 73.7 dB | 4.3 dB |

The comparator's sigma (3.6 mV) is inside the architecture's 10 mV budget; the loop shapes it. The
capacitor figures come from unit instances of cap_mim_m3_1 as the delay cells place them, not from
the drawn array (the kit's MIM mismatch: 0.47 % um over the square root of the area). The CMFB error
is static: the switches' charge is in the wake bench's figure, not here.

The bias block changed after this run (B1's tail 0.4 to 0.6 mA, the cascode-bias stacks at higher
current: kagres design failures, settling speed and bias start-up): the OTA offset and CMFB figures above
are those of commit c3f65bc and were not run again. The supply rejection of the later circuit is in the
CI run of 769bd13 (60.0 dB at least over 10 samples at each corner).
