v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac: bottom-plate drive of one DAC capacitor pair. P1 high: D = 1 -> OUTP = VREFN, OUTN = VREFP; D = 0 -> OUTP = VREFP, OUTN = VREFN. P1 low: all off} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=P1}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=VREFP}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=VREFN}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=OUTP}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI0n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=DL}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=D}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {local complement of D: minimum gate, one load} 80 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MI0p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=VDDD}
C {devices/lab_pin.sym} 520 30 0 1 {name=l6 lab=DL}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 lab=D}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VDDD}
T {local complement of D: minimum gate, one load} 580 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MA1na L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=E1B}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l10 lab=MA1_x}
C {devices/lab_pin.sym} 980 0 0 0 {name=l11 lab=P1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {E1 gate: P1 and D and pair 0 off} 1080 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MA1nb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 lab=MA1_x}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l14 lab=MA1_z}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l15 lab=D}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {E1 gate: P1 and D and pair 0 off} 1580 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MA1nc L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 lab=MA1_z}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l19 lab=E0BD}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=VSS}
T {E1 gate: P1 and D and pair 0 off} 2080 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MA1pa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l21 lab=VDDD}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l22 lab=E1B}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l23 lab=P1}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l24 lab=VDDD}
T {E1 gate: P1 and D and pair 0 off} 2580 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MA1pb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l25 lab=VDDD}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l26 lab=E1B}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l27 lab=D}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l28 lab=VDDD}
T {E1 gate: P1 and D and pair 0 off} 3080 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MA1pc L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l29 lab=VDDD}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l30 lab=E1B}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l31 lab=E0BD}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l32 lab=VDDD}
T {E1 gate: P1 and D and pair 0 off} 3580 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MA0na L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l33 lab=E0B}
C {devices/lab_pin.sym} 20 280 0 1 {name=l34 lab=MA0_x}
C {devices/lab_pin.sym} -20 250 0 0 {name=l35 lab=P1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l36 lab=VSS}
T {E0 gate: P1 and not D and pair 1 off} 80 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MA0nb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 1 {name=l37 lab=MA0_x}
C {devices/lab_pin.sym} 520 280 0 1 {name=l38 lab=MA0_z}
C {devices/lab_pin.sym} 480 250 0 0 {name=l39 lab=DL}
C {devices/lab_pin.sym} 520 250 0 1 {name=l40 lab=VSS}
T {E0 gate: P1 and not D and pair 1 off} 580 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MA0nc L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l41 lab=MA0_z}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 980 250 0 0 {name=l43 lab=E1BD}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l44 lab=VSS}
T {E0 gate: P1 and not D and pair 1 off} 1080 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=MA0pa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l45 lab=VDDD}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l46 lab=E0B}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l47 lab=P1}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l48 lab=VDDD}
T {E0 gate: P1 and not D and pair 1 off} 1580 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 250 0 0 {name=MA0pb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l49 lab=VDDD}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l50 lab=E0B}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l51 lab=DL}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l52 lab=VDDD}
T {E0 gate: P1 and not D and pair 1 off} 2080 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 250 0 0 {name=MA0pc L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 220 0 1 {name=l53 lab=VDDD}
C {devices/lab_pin.sym} 2520 280 0 1 {name=l54 lab=E0B}
C {devices/lab_pin.sym} 2480 250 0 0 {name=l55 lab=E1BD}
C {devices/lab_pin.sym} 2520 250 0 1 {name=l56 lab=VDDD}
T {E0 gate: P1 and not D and pair 1 off} 2580 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 250 0 0 {name=MB1n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 220 0 1 {name=l57 lab=E1}
C {devices/lab_pin.sym} 3020 280 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 2980 250 0 0 {name=l59 lab=E1B}
C {devices/lab_pin.sym} 3020 250 0 1 {name=l60 lab=VSS}
T {drives the NMOS gates of pair 1: 16 + 6 um of L 0.15} 3080 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 250 0 0 {name=MB1p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 220 0 1 {name=l61 lab=VDDD}
C {devices/lab_pin.sym} 3520 280 0 1 {name=l62 lab=E1}
C {devices/lab_pin.sym} 3480 250 0 0 {name=l63 lab=E1B}
C {devices/lab_pin.sym} 3520 250 0 1 {name=l64 lab=VDDD}
T {drives the NMOS gates of pair 1: 16 + 6 um of L 0.15} 3580 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MC1n L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l65 lab=E1BD}
C {devices/lab_pin.sym} 20 530 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} -20 500 0 0 {name=l67 lab=E1}
C {devices/lab_pin.sym} 20 500 0 1 {name=l68 lab=VSS}
T {drives the PMOS gates of pair 1: 56 + 12 um of L 0.35, one stage after the NMOS} 80 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MC1p L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 1 {name=l69 lab=VDDD}
C {devices/lab_pin.sym} 520 530 0 1 {name=l70 lab=E1BD}
C {devices/lab_pin.sym} 480 500 0 0 {name=l71 lab=E1}
C {devices/lab_pin.sym} 520 500 0 1 {name=l72 lab=VDDD}
T {drives the PMOS gates of pair 1: 56 + 12 um of L 0.35, one stage after the NMOS} 580 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MB0n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l73 lab=E0}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 980 500 0 0 {name=l75 lab=E0B}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l76 lab=VSS}
T {drives the NMOS gates of pair 0, as MB1} 1080 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MB0p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l77 lab=VDDD}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l78 lab=E0}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l79 lab=E0B}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l80 lab=VDDD}
T {drives the NMOS gates of pair 0, as MB1} 1580 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MC0n L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l81 lab=E0BD}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l83 lab=E0}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l84 lab=VSS}
T {drives the PMOS gates of pair 0, as MC1} 2080 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 500 0 0 {name=MC0p L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 470 0 1 {name=l85 lab=VDDD}
C {devices/lab_pin.sym} 2520 530 0 1 {name=l86 lab=E0BD}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l87 lab=E0}
C {devices/lab_pin.sym} 2520 500 0 1 {name=l88 lab=VDDD}
T {drives the PMOS gates of pair 0, as MC1} 2580 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 500 0 0 {name=MN1P L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 470 0 1 {name=l89 lab=OUTP}
C {devices/lab_pin.sym} 3020 530 0 1 {name=l90 lab=VREFN}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l91 lab=E1}
C {devices/lab_pin.sym} 3020 500 0 1 {name=l92 lab=VSS}
T {to VREFN, main device: LVT NMOS 16/0.15} 3080 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 500 0 0 {name=MP1P L=0.35 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 470 0 1 {name=l93 lab=VREFN}
C {devices/lab_pin.sym} 3520 530 0 1 {name=l94 lab=OUTP}
C {devices/lab_pin.sym} 3480 500 0 0 {name=l95 lab=E1BD}
C {devices/lab_pin.sym} 3520 500 0 1 {name=l96 lab=VDDD}
T {to VREFN, helper: LVT PMOS 12/0.35 for the passage through VCM} 3580 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=MN1N L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l97 lab=OUTN}
C {devices/lab_pin.sym} 20 780 0 1 {name=l98 lab=VREFP}
C {devices/lab_pin.sym} -20 750 0 0 {name=l99 lab=E1}
C {devices/lab_pin.sym} 20 750 0 1 {name=l100 lab=VSS}
T {to VREFP, helper: LVT NMOS 6/0.15 for the passage through VCM} 80 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 750 0 0 {name=MP1N L=0.35 W=56 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 720 0 1 {name=l101 lab=VREFP}
C {devices/lab_pin.sym} 520 780 0 1 {name=l102 lab=OUTN}
C {devices/lab_pin.sym} 480 750 0 0 {name=l103 lab=E1BD}
C {devices/lab_pin.sym} 520 750 0 1 {name=l104 lab=VDDD}
T {to VREFP, main device: LVT PMOS 56/0.35} 580 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 750 0 0 {name=MN0P L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l105 lab=OUTP}
C {devices/lab_pin.sym} 1020 780 0 1 {name=l106 lab=VREFP}
C {devices/lab_pin.sym} 980 750 0 0 {name=l107 lab=E0}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l108 lab=VSS}
T {to VREFP, helper: LVT NMOS 6/0.15 for the passage through VCM} 1080 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 750 0 0 {name=MP0P L=0.35 W=56 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l109 lab=VREFP}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l110 lab=OUTP}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l111 lab=E0BD}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l112 lab=VDDD}
T {to VREFP, main device: LVT PMOS 56/0.35} 1580 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 750 0 0 {name=MN0N L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 720 0 1 {name=l113 lab=OUTN}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l114 lab=VREFN}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l115 lab=E0}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l116 lab=VSS}
T {to VREFN, main device: LVT NMOS 16/0.15} 2080 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 750 0 0 {name=MP0N L=0.35 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 720 0 1 {name=l117 lab=VREFN}
C {devices/lab_pin.sym} 2520 780 0 1 {name=l118 lab=OUTN}
C {devices/lab_pin.sym} 2480 750 0 0 {name=l119 lab=E0BD}
C {devices/lab_pin.sym} 2520 750 0 1 {name=l120 lab=VDDD}
T {to VREFN, helper: LVT PMOS 12/0.35 for the passage through VCM} 2580 710 0 0 0.2 0.2 {}
