v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit template="k=1"}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -800 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -600 -770 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -740 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -600 -710 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -600 -680 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -600 -650 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -600 -620 0 0 {name=p7 lab=VCM}
C {devices/ipin.sym} -600 -590 0 0 {name=p8 lab=P1}
C {devices/ipin.sym} -600 -560 0 0 {name=p9 lab=P2}
C {devices/iopin.sym} -600 -530 0 0 {name=p10 lab=NTAIL}
C {devices/ipin.sym} -600 -500 0 0 {name=p11 lab=NCAS}
C {devices/ipin.sym} -600 -470 0 0 {name=p12 lab=PCAS}
C {devices/ipin.sym} -600 -440 0 0 {name=p13 lab=PD}
C {devices/ipin.sym} -600 -410 0 0 {name=p14 lab=RES}
T {Fully differential telescopic cascode OTA, switched-capacitor CMFB. INP up drives OUTP up.} -600 -900 0 0 0.3 0.3 {}
T {k: width scale of the signal path and its replicas (W and nf times k, finger widths kept; k = 1 is a 1.0 mA tail): each copy runs at the same current density, so the shared NCAS and PCAS fit every copy (W5). A1 k = 1.2, B1 1, A2 and B2 0.4.} -600 -930 0 0 0.3 0.3 {}
T {Tail = 20 x the current sourced into NTAIL (A1: 50 uA -> 1.0 mA): the NTAIL diode MD runs at the tail's Vds through the input replica MDRP/MDRN. PD high: series cut-offs, NTAIL to VSS, CMG to VDDA.} -600 -870 0 0 0.3 0.3 {}
T {CMFB: Cc from each output to CMG; Cs charged to VCM-VBP in p2, shared with Cc in p1; RES (not PD) presets Cc: outputs to VCM, CMG to VBP.} -600 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MIP L=0.5 W="'350*k'" nf="'70*k'" mult=1 ad="'int((70*k+1)/2) * 5 * 0.29'" pd="'2*int((70*k+1)/2) * (5 + 0.29)'" as="'int((70*k+2)/2) * 5 * 0.29'" ps="'2*int((70*k+2)/2) * (5 + 0.29)'" nrd="'0.29 / (350*k)'" nrs="'0.29 / (350*k)'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=X1N}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=SRC}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=INP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MIP: input, 1.4 uA/um (350 um at k = 1, 1.0 mA), near weak inversion: the loads' and cascodes' noise against its gm (p2 noise at ss_hot: 150 um 209 uV, 250 um 199, 350 um 195 in A1); L 0.5 for offset and ro; own instance per side} 120 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MIN L=0.5 W="'350*k'" nf="'70*k'" mult=1 ad="'int((70*k+1)/2) * 5 * 0.29'" pd="'2*int((70*k+1)/2) * (5 + 0.29)'" as="'int((70*k+2)/2) * 5 * 0.29'" ps="'2*int((70*k+2)/2) * (5 + 0.29)'" nrd="'0.29 / (350*k)'" nrs="'0.29 / (350*k)'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=X1P}
C {devices/lab_pin.sym} 720 30 0 1 {name=l6 lab=SRC}
C {devices/lab_pin.sym} 680 0 0 0 {name=l7 lab=INN}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=VSS}
T {MIN: input, matched to MIP} 820 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MCN L=0.6 W="'250*k'" nf="'25*k'" mult=1 ad="'int((25*k+1)/2) * 10 * 0.29'" pd="'2*int((25*k+1)/2) * (10 + 0.29)'" as="'int((25*k+2)/2) * 10 * 0.29'" ps="'2*int((25*k+2)/2) * (10 + 0.29)'" nrd="'0.29 / (250*k)'" nrs="'0.29 / (250*k)'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 lab=OUTN}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l10 lab=X1N}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l11 lab=NCAS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 lab=VSS}
T {MCN: NMOS cascode, LVT 250/0.6: Vdsat 0.12 V at 2 uA/um (low output to VCM - 0.375 V at ss_hot); a small gate area keeps the X node's pole high and the cascode's noise through it low (300/0.75: A1 settled 2 ns slower); LVT keeps NCAS low} 1520 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MCP L=0.6 W="'250*k'" nf="'25*k'" mult=1 ad="'int((25*k+1)/2) * 10 * 0.29'" pd="'2*int((25*k+1)/2) * (10 + 0.29)'" as="'int((25*k+2)/2) * 10 * 0.29'" ps="'2*int((25*k+2)/2) * (10 + 0.29)'" nrd="'0.29 / (250*k)'" nrs="'0.29 / (250*k)'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l14 lab=X1P}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l15 lab=NCAS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l16 lab=VSS}
T {MCP: NMOS cascode, matched to MCN} 2220 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPCN L=0.5 W="'800*k'" nf="'80*k'" mult=1 ad="'int((80*k+1)/2) * 10 * 0.29'" pd="'2*int((80*k+1)/2) * (10 + 0.29)'" as="'int((80*k+2)/2) * 10 * 0.29'" ps="'2*int((80*k+2)/2) * (10 + 0.29)'" nrd="'0.29 / (800*k)'" nrs="'0.29 / (800*k)'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l17 lab=YN}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l18 lab=OUTN}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l19 lab=PCAS}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l20 lab=VDDA}
T {MPCN: PMOS cascode, standard Vt: gm/gds 55 against 15 for LVT; 0.63 uA/um for Vdsat 0.11 V (300 um left 0.1 V at +-0.75 V, ss_hot)} 2920 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MPCP L=0.5 W="'800*k'" nf="'80*k'" mult=1 ad="'int((80*k+1)/2) * 10 * 0.29'" pd="'2*int((80*k+1)/2) * (10 + 0.29)'" as="'int((80*k+2)/2) * 10 * 0.29'" ps="'2*int((80*k+2)/2) * (10 + 0.29)'" nrd="'0.29 / (800*k)'" nrs="'0.29 / (800*k)'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l21 lab=YP}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l22 lab=OUTP}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l23 lab=PCAS}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l24 lab=VDDA}
T {MPCP: PMOS cascode, matched to MPCN} 3620 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MLN L=0.5 W="'800*k'" nf="'80*k'" mult=1 ad="'int((80*k+1)/2) * 10 * 0.29'" pd="'2*int((80*k+1)/2) * (10 + 0.29)'" as="'int((80*k+2)/2) * 10 * 0.29'" ps="'2*int((80*k+2)/2) * (10 + 0.29)'" nrd="'0.29 / (800*k)'" nrs="'0.29 / (800*k)'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 20 330 0 1 {name=l26 lab=YN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 lab=CMG}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=VDDA}
T {MLN: load, standard Vt (LVT ro too low for 66 dB), 0.63 uA/um: Vdsat 0.11 V, so load and cascode fit the 0.385 V over VCM + 0.375 V at ss_hot; gate is the CMFB node} 120 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=MLP L=0.5 W="'800*k'" nf="'80*k'" mult=1 ad="'int((80*k+1)/2) * 10 * 0.29'" pd="'2*int((80*k+1)/2) * (10 + 0.29)'" as="'int((80*k+2)/2) * 10 * 0.29'" ps="'2*int((80*k+2)/2) * (10 + 0.29)'" nrd="'0.29 / (800*k)'" nrs="'0.29 / (800*k)'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 720 330 0 1 {name=l30 lab=YP}
C {devices/lab_pin.sym} 680 300 0 0 {name=l31 lab=CMG}
C {devices/lab_pin.sym} 720 300 0 1 {name=l32 lab=VDDA}
T {MLP: load, matched to MLN} 820 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MT L=0.5 W="'300*k'" nf="'30*k'" mult=1 ad="'int((30*k+1)/2) * 10 * 0.29'" pd="'2*int((30*k+1)/2) * (10 + 0.29)'" as="'int((30*k+2)/2) * 10 * 0.29'" ps="'2*int((30*k+2)/2) * (10 + 0.29)'" nrd="'0.29 / (300*k)'" nrs="'0.29 / (300*k)'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l33 lab=SRC}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l34 lab=TS}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l35 lab=NTAIL}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l36 lab=VSS}
T {MT: tail, 20 x MD, 3.3 uA/um: Vdsat 0.1 V under a 0.2 V Vds} 1520 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MTX L=0.5 W="'150*k'" nf="'15*k'" mult=1 ad="'int((15*k+1)/2) * 10 * 0.29'" pd="'2*int((15*k+1)/2) * (10 + 0.29)'" as="'int((15*k+2)/2) * 10 * 0.29'" ps="'2*int((15*k+2)/2) * (10 + 0.29)'" nrd="'0.29 / (150*k)'" nrs="'0.29 / (150*k)'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l37 lab=TS}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l39 lab=PDB}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l40 lab=VSS}
T {MTX: PD series cut-off, standard Vt: 15 mV drop, copied in MDX and MRX} 2220 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MD L=0.5 W="'15*k'" nf="1" mult=1 ad="'15*k * 0.29'" pd="'2*(15*k + 0.29)'" as="'15*k * 0.29'" ps="'2*(15*k + 0.29)'" nrd="'0.29 / (15*k)'" nrs="'0.29 / (15*k)'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l41 lab=NDR}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l42 lab=NDS}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l43 lab=NTAIL}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l44 lab=VSS}
T {MD: NTAIL diode, 1/20 of MT; drain on NDR, the replica pair's source, so it sees the tail's 0.2 V Vds, not its own Vgs} 2920 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 300 0 0 {name=MDX L=0.5 W="'7.5*k'" nf="1" mult=1 ad="'7.5*k * 0.29'" pd="'2*(7.5*k + 0.29)'" as="'7.5*k * 0.29'" ps="'2*(7.5*k + 0.29)'" nrd="'0.29 / (7.5*k)'" nrs="'0.29 / (7.5*k)'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 270 0 1 {name=l45 lab=NDS}
C {devices/lab_pin.sym} 3520 330 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 3480 300 0 0 {name=l47 lab=PDB}
C {devices/lab_pin.sym} 3520 300 0 1 {name=l48 lab=VSS}
T {MDX: cut-off at the current density of MTX} 3620 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNPD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=NTAIL}
C {devices/lab_pin.sym} 20 630 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l51 lab=PDA}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {MNPD: PD: NTAIL to VSS, every mirror off} 120 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=MRL L=0.5 W="'80*k'" nf="'10*k'" mult=1 ad="'int((10*k+1)/2) * 8 * 0.29'" pd="'2*int((10*k+1)/2) * (8 + 0.29)'" as="'int((10*k+2)/2) * 8 * 0.29'" ps="'2*int((10*k+2)/2) * (8 + 0.29)'" nrd="'0.29 / (80*k)'" nrs="'0.29 / (80*k)'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 720 630 0 1 {name=l54 lab=RB}
C {devices/lab_pin.sym} 680 600 0 0 {name=l55 lab=VBP}
C {devices/lab_pin.sym} 720 600 0 1 {name=l56 lab=VDDA}
T {MRL: replica load, 1/10 of MLN} 820 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MRC L=0.5 W="'80*k'" nf="'10*k'" mult=1 ad="'int((10*k+1)/2) * 8 * 0.29'" pd="'2*int((10*k+1)/2) * (8 + 0.29)'" as="'int((10*k+2)/2) * 8 * 0.29'" ps="'2*int((10*k+2)/2) * (8 + 0.29)'" nrd="'0.29 / (80*k)'" nrs="'0.29 / (80*k)'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l57 lab=RB}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l58 lab=VBP}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l59 lab=PCAS}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l60 lab=VDDA}
T {MRC: replica cascode, 1/10 of MPCN: MRL sees the load Vds} 1520 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 600 0 0 {name=MRN L=0.6 W="'25*k'" nf="'5*k'" mult=1 ad="'int((5*k+1)/2) * 5 * 0.29'" pd="'2*int((5*k+1)/2) * (5 + 0.29)'" as="'int((5*k+2)/2) * 5 * 0.29'" ps="'2*int((5*k+2)/2) * (5 + 0.29)'" nrd="'0.29 / (25*k)'" nrs="'0.29 / (25*k)'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l61 lab=VBP}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l62 lab=RN}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l63 lab=NCAS}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l64 lab=VSS}
T {MRN: replica NMOS cascode, 1/10 of MCN (5 fingers, so that k = 0.2 keeps one)} 2220 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MRS L=0.5 W="'15*k'" nf="1" mult=1 ad="'15*k * 0.29'" pd="'2*(15*k + 0.29)'" as="'15*k * 0.29'" ps="'2*(15*k + 0.29)'" nrd="'0.29 / (15*k)'" nrs="'0.29 / (15*k)'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l65 lab=RS}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l66 lab=RSX}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l67 lab=NTAIL}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l68 lab=VSS}
T {MRS: replica sink, = MD: 1/20 of the tail, 1/10 of a side; its drain RS sits under the input replica MRIP/MRIN, so it sees the tail Vds of MT} 2920 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=MRX L=0.5 W="'7.5*k'" nf="1" mult=1 ad="'7.5*k * 0.29'" pd="'2*(7.5*k + 0.29)'" as="'7.5*k * 0.29'" ps="'2*(7.5*k + 0.29)'" nrd="'0.29 / (7.5*k)'" nrs="'0.29 / (7.5*k)'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 570 0 1 {name=l69 lab=RSX}
C {devices/lab_pin.sym} 3520 630 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 3480 600 0 0 {name=l71 lab=PDB}
C {devices/lab_pin.sym} 3520 600 0 1 {name=l72 lab=VSS}
T {MRX: cut-off, as MDX} 3620 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPU L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 20 930 0 1 {name=l74 lab=CMG}
C {devices/lab_pin.sym} -20 900 0 0 {name=l75 lab=PDB}
C {devices/lab_pin.sym} 20 900 0 1 {name=l76 lab=VDDA}
T {MPU: PD: CMG to VDDA, loads off} 120 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 900 0 0 {name=CCP model=cap_mim_m3_1 W=9.9 L=9.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 870 0 1 {name=l77 lab=OUTP}
C {devices/lab_pin.sym} 700 930 0 1 {name=l78 lab=CMG}
T {CCP: 200 fF, CM sense: the compact drawn core couples about 35 fF onto the CMFB plates (100 fF with the 1 mm rows, when Cc was doubled to 400 fF); with Cs across Cc in p2 each output carries Cc and Cs while it settles: 400 and 200 fF read 21.5 ns at ss_hot, 200 and 100 fF 18.2 ns} 820 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 900 0 0 {name=CCN model=cap_mim_m3_1 W=9.9 L=9.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 870 0 1 {name=l79 lab=OUTN}
C {devices/lab_pin.sym} 1400 930 0 1 {name=l80 lab=CMG}
T {CCN: 200 fF, matched to CCP} 1520 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 900 0 0 {name=CSP model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 0 1 {name=l81 lab=CSPT}
C {devices/lab_pin.sym} 2100 930 0 1 {name=l82 lab=CSPB}
T {CSP: 100 fF: refreshes Cc by one third a period, as Cc} 2220 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 900 0 0 {name=CSN model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 870 0 1 {name=l83 lab=CSNT}
C {devices/lab_pin.sym} 2800 930 0 1 {name=l84 lab=CSNB}
T {CSN: 100 fF, matched to CSP} 2920 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 900 0 0 {name=MS1AN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 870 0 1 {name=l85 lab=OUTP}
C {devices/lab_pin.sym} 3520 930 0 1 {name=l86 lab=CSPT}
C {devices/lab_pin.sym} 3480 900 0 0 {name=l87 lab=P2A}
C {devices/lab_pin.sym} 3520 900 0 1 {name=l88 lab=VSS}
T {MS1AN: p2 (phases exchanged): Cs across Cc while the cells transfer, refreshed to VCM - VBP in p1. With Cs across Cc in p1 the OTA's P1A opened these switches inside the cells' own p1 kick (-22 mV, then +20 to +34 mV within 3 ns), so Cs left with the kicked level and the CM settled 25 to 29 mV off at ff; at L 0.2 19.6 mV, L 0.3 missed settling_p1. L 0.15, W 1: the narrowest the OTA row's wiring takes} 3620 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MS1AP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l89 lab=CSPT}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l90 lab=OUTP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l91 lab=P2B}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l92 lab=VDDA}
T {MS1AP: PMOS half: conducts at gate-bias levels near VDDA-0.6} 120 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1200 0 0 {name=MS1BN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l93 lab=CSPB}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l94 lab=CMG}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l95 lab=P2A}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l96 lab=VSS}
T {MS1BN: p2} 820 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1200 0 0 {name=MS1BP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l97 lab=CMG}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l98 lab=CSPB}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l99 lab=P2B}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l100 lab=VDDA}
T {MS1BP: PMOS half: conducts at gate-bias levels near VDDA-0.6} 1520 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1200 0 0 {name=MS1CN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l101 lab=OUTN}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l102 lab=CSNT}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l103 lab=P2A}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l104 lab=VSS}
T {MS1CN: p2} 2220 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1200 0 0 {name=MS1CP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l105 lab=CSNT}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l106 lab=OUTN}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l107 lab=P2B}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l108 lab=VDDA}
T {MS1CP: PMOS half: conducts at gate-bias levels near VDDA-0.6} 2920 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 1200 0 0 {name=MS1DN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 1170 0 1 {name=l109 lab=CSNB}
C {devices/lab_pin.sym} 3520 1230 0 1 {name=l110 lab=CMG}
C {devices/lab_pin.sym} 3480 1200 0 0 {name=l111 lab=P2A}
C {devices/lab_pin.sym} 3520 1200 0 1 {name=l112 lab=VSS}
T {MS1DN: p2} 3620 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MS1DP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l113 lab=CMG}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l114 lab=CSNB}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l115 lab=P2B}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l116 lab=VDDA}
T {MS1DP: PMOS half: conducts at gate-bias levels near VDDA-0.6} 120 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1500 0 0 {name=MS2AN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l117 lab=VCM}
C {devices/lab_pin.sym} 720 1530 0 1 {name=l118 lab=CSPT}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l119 lab=P1A}
C {devices/lab_pin.sym} 720 1500 0 1 {name=l120 lab=VSS}
T {MS2AN: p1 (phases exchanged): Cs to VCM - VBP} 820 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1500 0 0 {name=MS2AP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l121 lab=CSPT}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l122 lab=VCM}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l123 lab=P1B}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l124 lab=VDDA}
T {MS2AP: PMOS half: conducts at gate-bias levels near VDDA-0.6} 1520 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1500 0 0 {name=MS2BN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l125 lab=VBP}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l126 lab=CSPB}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l127 lab=P1A}
C {devices/lab_pin.sym} 2120 1500 0 1 {name=l128 lab=VSS}
T {MS2BN: p1} 2220 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1500 0 0 {name=MS2BP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l129 lab=CSPB}
C {devices/lab_pin.sym} 2820 1530 0 1 {name=l130 lab=VBP}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l131 lab=P1B}
C {devices/lab_pin.sym} 2820 1500 0 1 {name=l132 lab=VDDA}
T {MS2BP: PMOS half: conducts at gate-bias levels near VDDA-0.6} 2920 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 1500 0 0 {name=MS2CN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 1470 0 1 {name=l133 lab=VCM}
C {devices/lab_pin.sym} 3520 1530 0 1 {name=l134 lab=CSNT}
C {devices/lab_pin.sym} 3480 1500 0 0 {name=l135 lab=P1A}
C {devices/lab_pin.sym} 3520 1500 0 1 {name=l136 lab=VSS}
T {MS2CN: p1} 3620 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MS2CP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l137 lab=CSNT}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l138 lab=VCM}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l139 lab=P1B}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l140 lab=VDDA}
T {MS2CP: PMOS half: conducts at gate-bias levels near VDDA-0.6} 120 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1800 0 0 {name=MS2DN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l141 lab=VBP}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l142 lab=CSNB}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l143 lab=P1A}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l144 lab=VSS}
T {MS2DN: p1} 820 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1800 0 0 {name=MS2DP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l145 lab=CSNB}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l146 lab=VBP}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l147 lab=P1B}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l148 lab=VDDA}
T {MS2DP: PMOS half: conducts at gate-bias levels near VDDA-0.6} 1520 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1800 0 0 {name=MSRAN L=0.15 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l149 lab=OUTP}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l150 lab=VCM}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l151 lab=PRE}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=l152 lab=VSS}
T {MSRAN: RES preset: output to VCM, carries the load-tail difference; 24 um: with the wide loads (6.7 mS in A1) a mV of replica error is several uA, and 8 um at mid-rail at -40 C left the outputs 22 to 47 mV off VCM in RES} 2220 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1800 0 0 {name=MSRAP L=0.35 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=l153 lab=VCM}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=l154 lab=OUTP}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l155 lab=PREB}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=l156 lab=VDDA}
T {MSRAP: PMOS half: conducts at gate-bias levels near VDDA-0.6} 2920 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 1800 0 0 {name=MSRBN L=0.15 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 1770 0 1 {name=l157 lab=OUTN}
C {devices/lab_pin.sym} 3520 1830 0 1 {name=l158 lab=VCM}
C {devices/lab_pin.sym} 3480 1800 0 0 {name=l159 lab=PRE}
C {devices/lab_pin.sym} 3520 1800 0 1 {name=l160 lab=VSS}
T {MSRBN: RES preset} 3620 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=MSRBP L=0.35 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l161 lab=VCM}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l162 lab=OUTN}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l163 lab=PREB}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l164 lab=VDDA}
T {MSRBP: PMOS half: conducts at gate-bias levels near VDDA-0.6} 120 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2100 0 0 {name=MSRCN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2070 0 1 {name=l165 lab=CMG}
C {devices/lab_pin.sym} 720 2130 0 1 {name=l166 lab=VBP}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l167 lab=PRE}
C {devices/lab_pin.sym} 720 2100 0 1 {name=l168 lab=VSS}
T {MSRCN: RES preset: CMG to VBP, so Cc holds VCM - VBP} 820 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2100 0 0 {name=MSRCP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2070 0 1 {name=l169 lab=VBP}
C {devices/lab_pin.sym} 1420 2130 0 1 {name=l170 lab=CMG}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l171 lab=PREB}
C {devices/lab_pin.sym} 1420 2100 0 1 {name=l172 lab=VDDA}
T {MSRCP: PMOS half: conducts at gate-bias levels near VDDA-0.6} 1520 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2100 0 0 {name=MIP1P L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2070 0 1 {name=l173 lab=VDDA}
C {devices/lab_pin.sym} 2120 2130 0 1 {name=l174 lab=P1B}
C {devices/lab_pin.sym} 2080 2100 0 0 {name=l175 lab=P1}
C {devices/lab_pin.sym} 2120 2100 0 1 {name=l176 lab=VDDA}
T {MIP1P: P1 complement, VDDA levels; L 0.5 for PD leakage} 2220 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2100 0 0 {name=MIP1N L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2070 0 1 {name=l177 lab=P1B}
C {devices/lab_pin.sym} 2820 2130 0 1 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 2780 2100 0 0 {name=l179 lab=P1}
C {devices/lab_pin.sym} 2820 2100 0 1 {name=l180 lab=VSS}
T {MIP1N: inverter pull-down, L 0.5 for PD leakage} 2920 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 2100 0 0 {name=MIP1AP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 2070 0 1 {name=l181 lab=VDDA}
C {devices/lab_pin.sym} 3520 2130 0 1 {name=l182 lab=P1A}
C {devices/lab_pin.sym} 3480 2100 0 0 {name=l183 lab=P1B}
C {devices/lab_pin.sym} 3520 2100 0 1 {name=l184 lab=VDDA}
T {MIP1AP: P1 buffered; L 0.5 for PD leakage} 3620 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MIP1AN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l185 lab=P1A}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l186 lab=VSS}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l187 lab=P1B}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l188 lab=VSS}
T {MIP1AN: inverter pull-down, L 0.5 for PD leakage} 120 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2400 0 0 {name=MIP2P L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2370 0 1 {name=l189 lab=VDDA}
C {devices/lab_pin.sym} 720 2430 0 1 {name=l190 lab=P2B}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l191 lab=P2}
C {devices/lab_pin.sym} 720 2400 0 1 {name=l192 lab=VDDA}
T {MIP2P: P2 complement; L 0.5 for PD leakage} 820 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2400 0 0 {name=MIP2N L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2370 0 1 {name=l193 lab=P2B}
C {devices/lab_pin.sym} 1420 2430 0 1 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l195 lab=P2}
C {devices/lab_pin.sym} 1420 2400 0 1 {name=l196 lab=VSS}
T {MIP2N: inverter pull-down, L 0.5 for PD leakage} 1520 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2400 0 0 {name=MIP2AP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2370 0 1 {name=l197 lab=VDDA}
C {devices/lab_pin.sym} 2120 2430 0 1 {name=l198 lab=P2A}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l199 lab=P2B}
C {devices/lab_pin.sym} 2120 2400 0 1 {name=l200 lab=VDDA}
T {MIP2AP: P2 buffered; L 0.5 for PD leakage} 2220 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2400 0 0 {name=MIP2AN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2370 0 1 {name=l201 lab=P2A}
C {devices/lab_pin.sym} 2820 2430 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 2780 2400 0 0 {name=l203 lab=P2B}
C {devices/lab_pin.sym} 2820 2400 0 1 {name=l204 lab=VSS}
T {MIP2AN: inverter pull-down, L 0.5 for PD leakage} 2920 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 2400 0 0 {name=MIPDP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 2370 0 1 {name=l205 lab=VDDA}
C {devices/lab_pin.sym} 3520 2430 0 1 {name=l206 lab=PDB}
C {devices/lab_pin.sym} 3480 2400 0 0 {name=l207 lab=PD}
C {devices/lab_pin.sym} 3520 2400 0 1 {name=l208 lab=VDDA}
T {MIPDP: PD complement: cut-off gates; L 0.5 for PD leakage} 3620 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MIPDN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l209 lab=PDB}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l211 lab=PD}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l212 lab=VSS}
T {MIPDN: inverter pull-down, L 0.5 for PD leakage} 120 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2700 0 0 {name=MIPDAP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2670 0 1 {name=l213 lab=VDDA}
C {devices/lab_pin.sym} 720 2730 0 1 {name=l214 lab=PDA}
C {devices/lab_pin.sym} 680 2700 0 0 {name=l215 lab=PDB}
C {devices/lab_pin.sym} 720 2700 0 1 {name=l216 lab=VDDA}
T {MIPDAP: PD buffered; L 0.5 for PD leakage} 820 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2700 0 0 {name=MIPDAN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2670 0 1 {name=l217 lab=PDA}
C {devices/lab_pin.sym} 1420 2730 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 1380 2700 0 0 {name=l219 lab=PDB}
C {devices/lab_pin.sym} 1420 2700 0 1 {name=l220 lab=VSS}
T {MIPDAN: inverter pull-down, L 0.5 for PD leakage} 1520 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2700 0 0 {name=MIRSP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2670 0 1 {name=l221 lab=VDDA}
C {devices/lab_pin.sym} 2120 2730 0 1 {name=l222 lab=RESB}
C {devices/lab_pin.sym} 2080 2700 0 0 {name=l223 lab=RES}
C {devices/lab_pin.sym} 2120 2700 0 1 {name=l224 lab=VDDA}
T {MIRSP: RES complement; L 0.5 for PD leakage} 2220 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2700 0 0 {name=MIRSN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2670 0 1 {name=l225 lab=RESB}
C {devices/lab_pin.sym} 2820 2730 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 2780 2700 0 0 {name=l227 lab=RES}
C {devices/lab_pin.sym} 2820 2700 0 1 {name=l228 lab=VSS}
T {MIRSN: inverter pull-down, L 0.5 for PD leakage} 2920 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 2700 0 0 {name=MNR1P L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 2670 0 1 {name=l229 lab=VDDA}
C {devices/lab_pin.sym} 3520 2730 0 1 {name=l230 lab=NRM}
C {devices/lab_pin.sym} 3480 2700 0 0 {name=l231 lab=RESB}
C {devices/lab_pin.sym} 3520 2700 0 1 {name=l232 lab=VDDA}
T {MNR1P: NOR pull-up, series} 3620 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MNR2P L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l233 lab=NRM}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l234 lab=PRE}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l235 lab=PDA}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l236 lab=VDDA}
T {MNR2P: NOR pull-up, series} 120 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3000 0 0 {name=MNR1N L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2970 0 1 {name=l237 lab=PRE}
C {devices/lab_pin.sym} 720 3030 0 1 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 680 3000 0 0 {name=l239 lab=RESB}
C {devices/lab_pin.sym} 720 3000 0 1 {name=l240 lab=VSS}
T {MNR1N: NOR pull-down} 820 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3000 0 0 {name=MNR2N L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2970 0 1 {name=l241 lab=PRE}
C {devices/lab_pin.sym} 1420 3030 0 1 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 1380 3000 0 0 {name=l243 lab=PDA}
C {devices/lab_pin.sym} 1420 3000 0 1 {name=l244 lab=VSS}
T {MNR2N: NOR pull-down} 1520 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3000 0 0 {name=MIPREP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2970 0 1 {name=l245 lab=VDDA}
C {devices/lab_pin.sym} 2120 3030 0 1 {name=l246 lab=PREB}
C {devices/lab_pin.sym} 2080 3000 0 0 {name=l247 lab=PRE}
C {devices/lab_pin.sym} 2120 3000 0 1 {name=l248 lab=VDDA}
T {MIPREP: preset complement; L 0.5 for PD leakage} 2220 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 3000 0 0 {name=MIPREN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2970 0 1 {name=l249 lab=PREB}
C {devices/lab_pin.sym} 2820 3030 0 1 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 2780 3000 0 0 {name=l251 lab=PRE}
C {devices/lab_pin.sym} 2820 3000 0 1 {name=l252 lab=VSS}
T {MIPREN: inverter pull-down, L 0.5 for PD leakage} 2920 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 3000 0 0 {name=MDRP L=0.5 W="'17.5*k'" nf="1" mult=1 ad="'17.5*k * 0.29'" pd="'2*(17.5*k + 0.29)'" as="'17.5*k * 0.29'" ps="'2*(17.5*k + 0.29)'" nrd="'0.29 / (17.5*k)'" nrs="'0.29 / (17.5*k)'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 2970 0 1 {name=l253 lab=NTAIL}
C {devices/lab_pin.sym} 3520 3030 0 1 {name=l254 lab=NDR}
C {devices/lab_pin.sym} 3480 3000 0 0 {name=l255 lab=INP}
C {devices/lab_pin.sym} 3520 3000 0 1 {name=l256 lab=VSS}
T {MDRP: input replica, 1/20 of MIP at its density: NDR follows SRC, the tail's drain} 3620 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3300 0 0 {name=MDRN L=0.5 W="'17.5*k'" nf="1" mult=1 ad="'17.5*k * 0.29'" pd="'2*(17.5*k + 0.29)'" as="'17.5*k * 0.29'" ps="'2*(17.5*k + 0.29)'" nrd="'0.29 / (17.5*k)'" nrs="'0.29 / (17.5*k)'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l257 lab=NTAIL}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l258 lab=NDR}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l259 lab=INN}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l260 lab=VSS}
T {MDRN: as MDRP on INN; the pair's sum does not move with the differential input} 120 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3300 0 0 {name=MRIP L=0.5 W="'17.5*k'" nf="1" mult=1 ad="'17.5*k * 0.29'" pd="'2*(17.5*k + 0.29)'" as="'17.5*k * 0.29'" ps="'2*(17.5*k + 0.29)'" nrd="'0.29 / (17.5*k)'" nrs="'0.29 / (17.5*k)'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 3270 0 1 {name=l261 lab=RN}
C {devices/lab_pin.sym} 720 3330 0 1 {name=l262 lab=RS}
C {devices/lab_pin.sym} 680 3300 0 0 {name=l263 lab=INP}
C {devices/lab_pin.sym} 720 3300 0 1 {name=l264 lab=VSS}
T {MRIP: CMFB replica input, as MDRP (half of the replica side at the input density): without it MRS ran at the cascode source level, about 0.25 V above MT, and the replica carried more than a side (output CM 23 to 34 mV off VCM)} 820 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3300 0 0 {name=MRIN L=0.5 W="'17.5*k'" nf="1" mult=1 ad="'17.5*k * 0.29'" pd="'2*(17.5*k + 0.29)'" as="'17.5*k * 0.29'" ps="'2*(17.5*k + 0.29)'" nrd="'0.29 / (17.5*k)'" nrs="'0.29 / (17.5*k)'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 3270 0 1 {name=l265 lab=RN}
C {devices/lab_pin.sym} 1420 3330 0 1 {name=l266 lab=RS}
C {devices/lab_pin.sym} 1380 3300 0 0 {name=l267 lab=INN}
C {devices/lab_pin.sym} 1420 3300 0 1 {name=l268 lab=VSS}
T {MRIN: as MRIP on INN} 1520 3280 0 0 0.2 0.2 {}
