v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: StrongARM latch (VDDA) + NAND SR latch (VDDD). D = 1 when INP > INN, decided on STROBE rising, held through STROBE low} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VDDD}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=STROBE}
C {devices/opin.sym} -400 -420 0 0 {name=p7 lab=D}
C {devices/opin.sym} -400 -390 0 0 {name=p8 lab=DB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=STROBE}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {tail switch: 6/0.15, low Ron so the pair integrates fast; off (STROBE low) = only leakage} 80 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M1 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=XP}
C {devices/lab_pin.sym} 520 30 0 1 {name=l6 lab=TAIL}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 lab=INP}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {input pair, own instance: 8/0.5, area for Avt: sigma(Vos) under 10 mV with the latch} 580 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M2 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=XN}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l10 lab=TAIL}
C {devices/lab_pin.sym} 980 0 0 0 {name=l11 lab=INN}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {input pair, own instance: 8/0.5, matched to M1} 1080 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M3 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 lab=OM}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l14 lab=XP}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l15 lab=OP}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {NMOS cross pair, own instance: 3/0.25, regeneration gm; L above minimum for matching} 1580 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M4 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 lab=OP}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l18 lab=XN}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l19 lab=OM}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=VSS}
T {NMOS cross pair, matched to M3} 2080 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=M5 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l22 lab=OM}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l23 lab=OP}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l24 lab=VDDA}
T {PMOS cross pair, own instance: 2/0.25, restores the winning side to VDDA} 2580 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M6 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l26 lab=OP}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l27 lab=OM}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l28 lab=VDDA}
T {PMOS cross pair, matched to M5} 3080 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l30 lab=OM}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l31 lab=STROBE}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l32 lab=VDDA}
T {reset of OM to VDDA while STROBE low: 1/0.15 settles in well under 10 ns} 3580 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 20 280 0 1 {name=l34 lab=OP}
C {devices/lab_pin.sym} -20 250 0 0 {name=l35 lab=STROBE}
C {devices/lab_pin.sym} 20 250 0 1 {name=l36 lab=VDDA}
T {reset of OP, as M7} 80 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 250 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 520 280 0 1 {name=l38 lab=XP}
C {devices/lab_pin.sym} 480 250 0 0 {name=l39 lab=STROBE}
C {devices/lab_pin.sym} 520 250 0 1 {name=l40 lab=VDDA}
T {reset of XP: clears the memory of the last decision} 580 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l42 lab=XN}
C {devices/lab_pin.sym} 980 250 0 0 {name=l43 lab=STROBE}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l44 lab=VDDA}
T {reset of XN, as M9} 1080 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MBMn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l45 lab=SET}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l47 lab=OM}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l48 lab=VSS}
T {buffer of OM: NMOS 1 over PMOS 0.42 puts the threshold low, so the common-mode dip of OM and OP during regeneration does not fire both} 1580 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 250 0 0 {name=MBMp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l49 lab=VDDD}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l50 lab=SET}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l51 lab=OM}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l52 lab=VDDD}
T {buffer of OM: NMOS 1 over PMOS 0.42 puts the threshold low, so the common-mode dip of OM and OP during regeneration does not fire both} 2080 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 250 0 0 {name=MBPn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 220 0 1 {name=l53 lab=RST}
C {devices/lab_pin.sym} 2520 280 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 2480 250 0 0 {name=l55 lab=OP}
C {devices/lab_pin.sym} 2520 250 0 1 {name=l56 lab=VSS}
T {buffer of OP, matched to MBM} 2580 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 250 0 0 {name=MBPp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 220 0 1 {name=l57 lab=VDDD}
C {devices/lab_pin.sym} 3020 280 0 1 {name=l58 lab=RST}
C {devices/lab_pin.sym} 2980 250 0 0 {name=l59 lab=OP}
C {devices/lab_pin.sym} 3020 250 0 1 {name=l60 lab=VDDD}
T {buffer of OP, matched to MBM} 3080 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 250 0 0 {name=MSpa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 220 0 1 {name=l61 lab=VDDD}
C {devices/lab_pin.sym} 3520 280 0 1 {name=l62 lab=MS_x}
C {devices/lab_pin.sym} 3480 250 0 0 {name=l63 lab=RST}
C {devices/lab_pin.sym} 3520 250 0 1 {name=l64 lab=VDDD}
T {SR latch NOR: series PMOS 2 for a rising D near the falling one} 3580 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MSpb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l65 lab=MS_x}
C {devices/lab_pin.sym} 20 530 0 1 {name=l66 lab=D}
C {devices/lab_pin.sym} -20 500 0 0 {name=l67 lab=DB}
C {devices/lab_pin.sym} 20 500 0 1 {name=l68 lab=VDDD}
T {SR latch NOR: series PMOS 2 for a rising D near the falling one} 80 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MSna L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 1 {name=l69 lab=D}
C {devices/lab_pin.sym} 520 530 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 480 500 0 0 {name=l71 lab=RST}
C {devices/lab_pin.sym} 520 500 0 1 {name=l72 lab=VSS}
T {SR latch NOR: series PMOS 2 for a rising D near the falling one} 580 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MSnb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l73 lab=D}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 980 500 0 0 {name=l75 lab=DB}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l76 lab=VSS}
T {SR latch NOR: series PMOS 2 for a rising D near the falling one} 1080 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MRpa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l77 lab=VDDD}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l78 lab=MR_x}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l79 lab=SET}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l80 lab=VDDD}
T {SR latch NOR: mirror of MS} 1580 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=MRpb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l81 lab=MR_x}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l82 lab=DB}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l83 lab=D}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l84 lab=VDDD}
T {SR latch NOR: mirror of MS} 2080 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 500 0 0 {name=MRna L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 470 0 1 {name=l85 lab=DB}
C {devices/lab_pin.sym} 2520 530 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l87 lab=SET}
C {devices/lab_pin.sym} 2520 500 0 1 {name=l88 lab=VSS}
T {SR latch NOR: mirror of MS} 2580 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 500 0 0 {name=MRnb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 470 0 1 {name=l89 lab=DB}
C {devices/lab_pin.sym} 3020 530 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l91 lab=D}
C {devices/lab_pin.sym} 3020 500 0 1 {name=l92 lab=VSS}
T {SR latch NOR: mirror of MS} 3080 460 0 0 0.2 0.2 {}
