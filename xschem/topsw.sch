v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit template="units=1"}
V {}
S {}
E {}
T {topsw: NMOS top-plate switch, units: width in unit switches of 0.5 pF of top-plate capacitance (an integer, up to 18); gate driven by a VICM-referred boosted phase} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W="'7*units'" nf="'units'" mult=1 ad="'int((units+1)/2) * 7 * 0.29'" pd="'2*int((units+1)/2) * (7 + 0.29)'" as="'int((units+2)/2) * 7 * 0.29'" ps="'2*int((units+2)/2) * (7 + 0.29)'" nrd="'0.29 / (7*units)'" nrs="'0.29 / (7*units)'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {nlvt 7/0.15 per unit (one 7 um finger): gate at the boosted level clkgen gives (2.36 V at ss_hot with the macro load), channel from VICM to VICM + 0.25 V: R_on <= 248 ohm at ss_hot, 162 at ss (limit 300). 5 um read 369 ohm at ss_hot; the boost alone is near its ceiling (booster 80 um: 280 ohm at 6 um), and each um adds gate charge on the summing nodes. Standard Vt at 3.3 um read 492 ohm at ss. LVT off leakage is harmless: the gate sits at VSS, Vgs = -VICM} 70 -20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -470 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -440 0 0 {name=p3 lab=G}
C {devices/iopin.sym} -400 -410 0 0 {name=p4 lab=VSS}
