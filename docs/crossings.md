# kagres crossing runs

Each block's shortest bench once, outside CI, at the crossings that the specification's ranges allow
(architecture section 6): `make crossings` (corners in signoff/crossings/kagres.toml). Run:
`signoff sim signoff/crossings/kagres.toml switches comparator clkgen dac --corner
ss_cold_hv,ff_hot_lv,ff_cold,ff_rc_high,ss_hot_rc_low -j 3` at commit 4899fbb (the second cut's
switches, clock generator, comparator and DAC; these blocks are unchanged since).

| corner | process, supply, temperature, passives |
|---|---|
| ss_cold_hv | ss, 1.89 V, -40 C, high |
| ff_hot_lv | ff, 1.71 V, 85 C, low |
| ff_cold | ff, 1.89 V, -40 C, low |
| ff_rc_high | ff, 1.89 V, 85 C, high (passives against fast transistors) |
| ss_hot_rc_low | ss, 1.71 V, 85 C, low (passives against slow transistors) |

| figure (row, limit) | ss_cold_hv | ff_hot_lv | ff_cold | ff_rc_high | ss_hot_rc_low |
|---|---|---|---|---|---|
| tgate largest R_on, ohm (switch_ron, 600) | 330 | 254 | 192 | 210 | 392 |
| topsw largest R_on, ohm (topswitch_ron, 300) | 204 | 286 | 171 | 234 | **388** |
| boosted top-plate gate, V | 2.53 | 2.21 | 2.42 | 2.47 | 2.23 |
| comparator decision at 1 mV, ns (comparator_decision, 2) | 1.15 | 0.92 | 0.80 | 0.80 | 1.33 |
| clock non-overlap, ns (clock_nonoverlap, at least 1) | 1.42 | 1.49 | 1.12 | 1.27 | 1.89 |
| p2 width, ns (clock_p2_width, at least 22) | 23.21 | 23.16 | 23.59 | 23.42 | 22.69 |
| DAC settle, ns (dac_settle, 20) | 2.24 | 1.93 | 1.53 | 1.76 | 2.69 |

One case fails: the lvt top-plate switch at ss_hot with low passives, 388 ohm against 300 (and 363 ohm
at the ss_hot corner itself, switches bench at commit b8fbb65). The row topswitch_ron was judged at ss
only, where the standard-Vt switch of the first cut conducted least; it now holds ss and ss_hot, and
the miss is listed in signoff/pending. Not run yet at the crossings: the OTA (ota_loop), the bias block
(bias) and the delay cells (settle), which were still being changed when this run was made.
