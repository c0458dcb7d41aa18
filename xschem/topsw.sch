v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {topsw: unit NMOS top-plate switch, gate driven by a VICM-referred boosted phase (m up to 18)} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {nfet 3.3/0.15: channel at VICM, gate at VICM + VDDD: R_on about 285 ohm at ss -40 C (limit 300); standard Vt for low off leakage of the held top plate} 70 -20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -470 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -440 0 0 {name=p3 lab=G}
C {devices/iopin.sym} -400 -410 0 0 {name=p4 lab=VSS}
