v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit template="units=1"}
V {}
S {}
E {}
T {tgate: bottom-plate transmission gate, units: width in unit switches of 0.5 pF each (an integer: units=3 for 1.5 pF, units=6 for 3 pF); W and nf scale with units, finger widths and junctions per finger stay} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W="'16*units'" nf="'4*units'" mult=1 ad="'int((4*units+1)/2) * 4 * 0.29'" pd="'2*int((4*units+1)/2) * (4 + 0.29)'" as="'int((4*units+2)/2) * 4 * 0.29'" ps="'2*int((4*units+2)/2) * (4 + 0.29)'" nrd="'0.29 / (16*units)'" nrs="'0.29 / (16*units)'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {nlvt 16/0.15 nf=4 per unit (4 um fingers): with M2, R_on <= 600 ohm over 0.5-1.4 V at ss -40 C 1.71 V; the n side carries 0.5-0.85 V, the minimum total gate area is near Wn/Wp = 16/30} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=0.35 W="'30*units'" nf="'6*units'" mult=1 ad="'int((6*units+1)/2) * 5 * 0.29'" pd="'2*int((6*units+1)/2) * (5 + 0.29)'" as="'int((6*units+2)/2) * 5 * 0.29'" ps="'2*int((6*units+2)/2) * (5 + 0.29)'" nrd="'0.29 / (30*units)'" nrs="'0.29 / (30*units)'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=A}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=B}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VDDD}
T {plvt 30/0.35 nf=6 per unit (5 um fingers; L min for plvt): carries 0.9-1.4 V; worst point is 0.95 V where the n side is nearly off (about 580 ohm at ss cold)} 70 180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -470 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -440 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -410 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -400 -380 0 0 {name=p5 lab=VDDD}
C {devices/iopin.sym} -400 -350 0 0 {name=p6 lab=VSS}
