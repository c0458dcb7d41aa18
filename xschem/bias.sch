v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: cascoded plvt mirror from IREF (10 uA sunk by the bench), NTAIL 60/30/20/10 uA; VICM (OTA input replica), VICMB (its booster copy), NCAS (VICM + 0.3 V), PCAS (pfet load replica); PD cuts and clamps} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MI1P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=PDB}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MI1N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=PDB}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}
T {PD (VDDD levels) to VDDA levels: PDB, then PDA; L = 0.5 for low leakage} 70 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MI2P L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l10 lab=PDB}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l11 lab=PDA}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MI2N L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l13 lab=PDA}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 lab=PDB}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MSW L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=PDA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l19 lab=VDDS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l20 lab=VDDA}
T {standard pfet 20/0.15: the series cut of every branch in PD (no path held off by LVT devices only); about 25 mV drop at 128 uA} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MP0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l21 lab=VDDS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=PG}
C {devices/lab_pin.sym} 20 230 0 1 {name=l23 lab=X0}
C {devices/lab_pin.sym} 20 200 0 1 {name=l24 lab=VDDA}
T {unit 4/1 plvt: 10 uA at 2.5 uA/um, Vsg about 0.75 V at tt; L = 1 for ratio accuracy} 70 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPC0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=X0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=PCB}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 lab=PG}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=VDDA}
T {cascode 4/0.5} 70 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 450 0 0 {name=R1A L=0.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 420 0 1 {name=l29 lab=PG}
C {devices/lab_pin.sym} 0 480 0 1 {name=l30 lab=PX}
C {devices/lab_pin.sym} -20 450 0 0 {name=l31 lab=VSS}
T {about 1 k (L = 0.35): with R1B the drop from PG to PCB; PX is internal (PCAS comes from its own replica)} 70 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=R1B L=19.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l32 lab=PX}
C {devices/lab_pin.sym} 0 630 0 1 {name=l33 lab=PCB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=VSS}
T {about 21 k (L = 19.4): PCB = PG - 0.23 V keeps every unit pfet about 0.3 V across, in saturation under its cascode} 70 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MSER L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l35 lab=PCB}
C {devices/lab_pin.sym} -20 800 0 0 {name=l36 lab=PDB}
C {devices/lab_pin.sym} 20 830 0 1 {name=l37 lab=IREF}
C {devices/lab_pin.sym} 20 800 0 1 {name=l38 lab=VSS}
T {series cut at the IREF pin (PD)} 70 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=MCLP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 920 0 1 {name=l39 lab=IREF}
C {devices/lab_pin.sym} -20 950 0 0 {name=l40 lab=PDA}
C {devices/lab_pin.sym} 20 980 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 20 950 0 1 {name=l42 lab=VSS}
T {pin clamp in PD: the bench sink then draws nothing} 70 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPU L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 280 100 0 0 {name=l44 lab=PDB}
C {devices/lab_pin.sym} 320 130 0 1 {name=l45 lab=PG}
C {devices/lab_pin.sym} 320 100 0 1 {name=l46 lab=VDDA}
T {PD: PG (and PX, PCB through R1) to VDDA} 370 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=MP1 L=1 W=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l47 lab=VDDS}
C {devices/lab_pin.sym} 680 200 0 0 {name=l48 lab=PG}
C {devices/lab_pin.sym} 720 230 0 1 {name=l49 lab=X1}
C {devices/lab_pin.sym} 720 200 0 1 {name=l50 lab=VDDA}
T {m=6: 60 uA (A1 1.2 mA, its OTA at k = 1.2: settling at ss_hot with room for the drawn core)} 770 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 350 0 0 {name=MPC1 L=0.5 W=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 320 0 1 {name=l51 lab=X1}
C {devices/lab_pin.sym} 680 350 0 0 {name=l52 lab=PCB}
C {devices/lab_pin.sym} 720 380 0 1 {name=l53 lab=NTAIL1}
C {devices/lab_pin.sym} 720 350 0 1 {name=l54 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 200 0 0 {name=MP2 L=1 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1070 170 0 1 {name=l55 lab=VDDS}
C {devices/lab_pin.sym} 1030 200 0 0 {name=l56 lab=PG}
C {devices/lab_pin.sym} 1070 230 0 1 {name=l57 lab=X2}
C {devices/lab_pin.sym} 1070 200 0 1 {name=l58 lab=VDDA}
T {m=5: 50 uA (B1 1.0 mA, as A1: its capacitors are 2Cu1, twice the load of the 0.6 mA cut)} 1120 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 350 0 0 {name=MPC2 L=0.5 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1070 320 0 1 {name=l59 lab=X2}
C {devices/lab_pin.sym} 1030 350 0 0 {name=l60 lab=PCB}
C {devices/lab_pin.sym} 1070 380 0 1 {name=l61 lab=NTAIL2}
C {devices/lab_pin.sym} 1070 350 0 1 {name=l62 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=MP3 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l63 lab=VDDS}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l64 lab=PG}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l65 lab=X3}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l66 lab=VDDA}
T {m=2: 20 uA} 1470 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 350 0 0 {name=MPC3 L=0.5 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l67 lab=X3}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l68 lab=PCB}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l69 lab=NTAIL3}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l70 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 200 0 0 {name=MP4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1770 170 0 1 {name=l71 lab=VDDS}
C {devices/lab_pin.sym} 1730 200 0 0 {name=l72 lab=PG}
C {devices/lab_pin.sym} 1770 230 0 1 {name=l73 lab=X4}
C {devices/lab_pin.sym} 1770 200 0 1 {name=l74 lab=VDDA}
T {m=1: 10 uA} 1820 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 350 0 0 {name=MPC4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1770 320 0 1 {name=l75 lab=X4}
C {devices/lab_pin.sym} 1730 350 0 0 {name=l76 lab=PCB}
C {devices/lab_pin.sym} 1770 380 0 1 {name=l77 lab=NTAIL4}
C {devices/lab_pin.sym} 1770 350 0 1 {name=l78 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 200 0 0 {name=MPG L=1 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l79 lab=VDDS}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l80 lab=PG}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l81 lab=NG}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l82 lab=VDDA}
T {two 1.5/1 plvt, no cascode (headroom under NG): 8.4 uA into the follower replica stack; also charges NG at wake} 2270 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 400 0 0 {name=MBR L=0.5 W=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l83 lab=NG}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l84 lab=NG}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l85 lab=VR}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l86 lab=VR}
T {nlvt 20/0.5 x2 in deep n-well, body to source: replica of the followers MB and MBB at 0.21 uA/um; NG = VICM + Vgs, about 0.46 V at tt} 2270 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 600 0 0 {name=D1R L=0.5 W=2.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l87 lab=VR}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l88 lab=VR}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l89 lab=TR}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l90 lab=VSS}
T {OTA input replica: nlvt L = 0.5, W = 2.55 at 8.4 uA = 3.3 uA/um, the input pair's density (150 um at 0.5 mA), body to VSS as there; VICM = TR + its Vgs} 2270 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 400 0 0 {name=MB L=0.5 W=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l91 lab=VDDS}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l92 lab=NG}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l93 lab=VICM}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l94 lab=VICM}
T {as MBR (deep n-well, body to source): follower for the 20 pF VICM load, strong pull-up at start, 8.4 uA and about 0.25 mS at rest; VICM carries no booster load (VICMB does)} 2770 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 600 0 0 {name=D1 L=0.5 W=2.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l95 lab=VICM}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l96 lab=VICM}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l97 lab=T}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l98 lab=VSS}
T {as D1R: the follower load at the same density, so VICM = VR} 2770 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 800 0 0 {name=RTR L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 770 0 1 {name=l99 lab=TR}
C {devices/lab_pin.sym} 2200 830 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l101 lab=VSS}
T {L = 16: the tail drop under the replica at 8.4 uA, about 0.16 V, so that VICM = 0.80 V at tt (the OTA's input pair sits 0.64 V above its tail)} 2270 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 800 0 0 {name=RT L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 770 0 1 {name=l102 lab=T}
C {devices/lab_pin.sym} 2700 830 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l104 lab=VSS}
T {as RTR; separate from RTR, so the reference stack does not move with the loaded output} 2770 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=MCN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l105 lab=NCAS}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l106 lab=PDA}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l108 lab=VSS}
T {PD clamps: NCAS, VICM, VICMB and the follower gate NG to VSS} 3070 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MCV L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 270 0 1 {name=l109 lab=VICM}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l110 lab=PDA}
C {devices/lab_pin.sym} 3020 330 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 3020 300 0 1 {name=l112 lab=VSS}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -440 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -400 -410 0 0 {name=p4 lab=PD}
C {devices/opin.sym} -400 -380 0 0 {name=p5 lab=NTAIL1}
C {devices/opin.sym} -400 -350 0 0 {name=p6 lab=NTAIL2}
C {devices/opin.sym} -400 -320 0 0 {name=p7 lab=NTAIL3}
C {devices/opin.sym} -400 -290 0 0 {name=p8 lab=NTAIL4}
C {devices/opin.sym} -400 -260 0 0 {name=p9 lab=NCAS}
C {devices/opin.sym} -400 -230 0 0 {name=p10 lab=PCAS}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=VICM}
C {sky130_fd_pr/nfet_01v8.sym} 3000 500 0 0 {name=MCB L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 470 0 1 {name=l201 lab=VICMB}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l202 lab=PDA}
C {devices/lab_pin.sym} 3020 530 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 3020 500 0 1 {name=l204 lab=VSS}
T {VICMB to VSS in PD; W = 4 for the 5 pF decoupling} 3070 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 700 0 0 {name=MCG L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 670 0 1 {name=l205 lab=NG}
C {devices/lab_pin.sym} 2980 700 0 0 {name=l206 lab=PDA}
C {devices/lab_pin.sym} 3020 730 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 3020 700 0 1 {name=l208 lab=VSS}
T {NG to VSS in PD: the follower MB off} 3070 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 900 0 0 {name=MCGB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 870 0 1 {name=l209 lab=NGB}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l210 lab=PDA}
C {devices/lab_pin.sym} 3020 930 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 3020 900 0 1 {name=l212 lab=VSS}
T {NGB to VSS in PD: the follower MBB off} 3070 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 200 0 0 {name=MPN L=1 W=1.5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l213 lab=VDDS}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l214 lab=PG}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l215 lab=NCAS}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l216 lab=VDDA}
T {as MPG x 6 (m=12): 50 uA into the NCAS stack; it charges the 8 pF of OTA cascode gates at wake, and the node's R (RN + D1N + RTN, about 10 k) sets tau 80 ns: start-up 0.39 us} 3670 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 400 0 0 {name=RN L=2.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 370 0 1 {name=l217 lab=NCAS}
C {devices/lab_pin.sym} 3600 430 0 1 {name=l218 lab=VN}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l219 lab=VSS}
T {L = 2.9 (about 4.4 k with its contacts): NCAS = VICM + 50 uA * RN, about 0.22 V: the best gain at +-0.75 V for the OTA at 0.63 uA/um in its loads, every corner (the OTA cascode sits a drain margin above the input device, so the shift is a constant, not a Vgs)} 3670 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 600 0 0 {name=D1N L=0.5 W=2.55 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l220 lab=VN}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l221 lab=VN}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l222 lab=TN}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l223 lab=VSS}
T {D1R x 6 (m=6), at D1R's density: VN = VICM} 3670 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 800 0 0 {name=RTN L=1.78 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 770 0 1 {name=l224 lab=TN}
C {devices/lab_pin.sym} 3600 830 0 1 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l226 lab=VSS}
T {L = 1.78: RTR / 6, for the six D1N} 3670 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 200 0 0 {name=MSWB L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 170 0 1 {name=l227 lab=VDDA}
C {devices/lab_pin.sym} 4280 200 0 0 {name=l228 lab=PDA}
C {devices/lab_pin.sym} 4320 230 0 1 {name=l229 lab=VDDB}
C {devices/lab_pin.sym} 4320 200 0 1 {name=l230 lab=VDDA}
T {standard pfet 20/0.15 nf=4, as MSW: the series cut of the VICMB follower in PD; its own, so the 0.43 mA pulses do not ripple VDDS under the NTAIL mirror} 4370 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3950 200 0 0 {name=MPGB L=1 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3970 170 0 1 {name=l231 lab=VDDS}
C {devices/lab_pin.sym} 3930 200 0 0 {name=l232 lab=PG}
C {devices/lab_pin.sym} 3970 230 0 1 {name=l233 lab=NGB}
C {devices/lab_pin.sym} 3970 200 0 1 {name=l234 lab=VDDA}
T {as MPG: 8.4 uA into the gate stack of MBB, its own, so the pulses on VICMB (through the Cgs of MBB) do not kick NG and, through MB, VICM} 4020 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3950 400 0 0 {name=MBRB L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3970 370 0 1 {name=l235 lab=NGB}
C {devices/lab_pin.sym} 3930 400 0 0 {name=l236 lab=NGB}
C {devices/lab_pin.sym} 3970 430 0 1 {name=l237 lab=VRB}
C {devices/lab_pin.sym} 3970 400 0 1 {name=l238 lab=VRB}
T {nlvt 8/0.5, deep n-well, body to source: replica of MBB at 1.05 uA/um; NGB = VICM + Vgs} 4020 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 500 0 0 {name=CB model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 470 0 1 {name=l239 lab=NGB}
C {devices/lab_pin.sym} 3700 530 0 1 {name=l240 lab=VSS}
T {MIM 22.5 x 22.5 um: holds NGB against the Cgs of MBB through each pulse (about 10 times that Cgs); charged by MPGB in under 0.2 us} 3770 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3950 600 0 0 {name=D1RB L=0.5 W=2.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3970 570 0 1 {name=l241 lab=VRB}
C {devices/lab_pin.sym} 3930 600 0 0 {name=l242 lab=VRB}
C {devices/lab_pin.sym} 3970 630 0 1 {name=l243 lab=TRB}
C {devices/lab_pin.sym} 3970 600 0 1 {name=l244 lab=VSS}
T {as D1R} 4020 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3950 800 0 0 {name=RTRB L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3950 770 0 1 {name=l245 lab=TRB}
C {devices/lab_pin.sym} 3950 830 0 1 {name=l246 lab=VSS}
C {devices/lab_pin.sym} 3930 800 0 0 {name=l247 lab=VSS}
T {as RTR} 4020 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 400 0 0 {name=MBB L=0.5 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4320 370 0 1 {name=l248 lab=VDDB}
C {devices/lab_pin.sym} 4280 400 0 0 {name=l249 lab=NGB}
C {devices/lab_pin.sym} 4320 430 0 1 {name=l250 lab=VICMB}
C {devices/lab_pin.sym} 4320 400 0 1 {name=l251 lab=VICMB}
T {nlvt 8/0.5 x 8, deep n-well, body to source: 8 times MBRB for the 34 uA of D1B plus about half the boosters' 54 uA, so the mean under the pulses and the level recovered before each pulse sit either side of VICM; small gate (Cgs about 0.1 pF) so that CB holds NGB} 4370 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 600 0 0 {name=D1B L=0.5 W=2.55 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4320 570 0 1 {name=l252 lab=VICMB}
C {devices/lab_pin.sym} 4280 600 0 0 {name=l253 lab=VICMB}
C {devices/lab_pin.sym} 4320 630 0 1 {name=l254 lab=TB}
C {devices/lab_pin.sym} 4320 600 0 1 {name=l255 lab=VSS}
T {D1 x 4 (RTB = RT / 4): 34 uA standing load of MBB, its gm between pulses (recovery in about 5 ns)} 4370 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4300 800 0 0 {name=RTB L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4300 770 0 1 {name=l256 lab=TB}
C {devices/lab_pin.sym} 4300 830 0 1 {name=l257 lab=VSS}
C {devices/lab_pin.sym} 4280 800 0 0 {name=l258 lab=VSS}
T {RT / 4} 4370 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5000 200 0 0 {name=MPB L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5020 170 0 1 {name=l259 lab=VDDS}
C {devices/lab_pin.sym} 4980 200 0 0 {name=l260 lab=PG}
C {devices/lab_pin.sym} 5020 230 0 1 {name=l261 lab=NB}
C {devices/lab_pin.sym} 5020 200 0 1 {name=l262 lab=VDDA}
T {two half units (m=2), 2/1 plvt, no cascode: about 12 uA into the diode MNB, so that NB, under the 18 MNS gates, rises in about 0.1 us at wake (6 uA took 0.2 us of the bias start-up at ss)} 5070 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 400 0 0 {name=MNB L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 370 0 1 {name=l263 lab=NB}
C {devices/lab_pin.sym} 4980 400 0 0 {name=l264 lab=NB}
C {devices/lab_pin.sym} 5020 430 0 1 {name=l265 lab=VSS}
C {devices/lab_pin.sym} 5020 400 0 1 {name=l266 lab=VSS}
T {nfet 40/1, diode at 0.3 uA/um (weak inversion, Vdsat about 0.1 V)} 5070 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 600 0 0 {name=MCNB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 570 0 1 {name=l267 lab=NB}
C {devices/lab_pin.sym} 4980 600 0 0 {name=l268 lab=PDA}
C {devices/lab_pin.sym} 5020 630 0 1 {name=l269 lab=VSS}
C {devices/lab_pin.sym} 5020 600 0 1 {name=l270 lab=VSS}
T {NB to VSS in PD: the PCAS sink off} 5070 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 200 0 0 {name=MPR L=0.5 W=172 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 170 0 1 {name=l271 lab=VDDA}
C {devices/lab_pin.sym} 5580 200 0 0 {name=l272 lab=PR}
C {devices/lab_pin.sym} 5620 230 0 1 {name=l273 lab=PR}
C {devices/lab_pin.sym} 5620 200 0 1 {name=l274 lab=VDDA}
T {pfet_01v8 172/0.5 at about 108 uA (0.63 uA/um), replica of the OTA load (800/0.5 at 0.5 mA at k = 1), source on VDDA as there: PR = VDDA - Vsg} 5670 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5600 400 0 0 {name=RP L=1.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5600 370 0 1 {name=l275 lab=PR}
C {devices/lab_pin.sym} 5600 430 0 1 {name=l276 lab=PCAS}
C {devices/lab_pin.sym} 5580 400 0 0 {name=l277 lab=VSS}
T {L = 1.7 (about 3.1 k with its contacts): PCAS = PR - 108 uA * RP, the load's Vsd of about 0.33 V; RP moves +-14 % over the passive corners, so L sits between the load's triode edge with low passives (ss, 1.71 V, 85 C: gain at vod +-0.5 V 61.2 dB at this L) and the PMOS cascode's at +0.375 V output with high passives (ss_hot: the gain at +-0.75 V falls to 54 dB near L = 1.9); 108 uA so that RP and the 11 pF of PMOS cascode gates settle with tau about 40 ns} 5670 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 600 0 0 {name=MNS L=1 W=20 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 570 0 1 {name=l278 lab=PCAS}
C {devices/lab_pin.sym} 5580 600 0 0 {name=l279 lab=NB}
C {devices/lab_pin.sym} 5620 630 0 1 {name=l280 lab=VSS}
C {devices/lab_pin.sym} 5620 600 0 1 {name=l281 lab=VSS}
T {nfet 20/1 x 18 (m=18), 9 times MNB: 108 uA sink, in saturation down to about 0.1 V (PCAS 0.26 V at ss, -40 C, 1.71 V); it pulls PCAS (11 pF of cascode gates) down from VDDA at wake: the block starts in 0.36 us at tt, 0.42 us at ss (bias bench, CI run of 7734f14)} 5670 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 200 0 0 {name=MPU2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6120 170 0 1 {name=l282 lab=VDDA}
C {devices/lab_pin.sym} 6080 200 0 0 {name=l283 lab=PDB}
C {devices/lab_pin.sym} 6120 230 0 1 {name=l284 lab=PCAS}
C {devices/lab_pin.sym} 6120 200 0 1 {name=l285 lab=VDDA}
T {PD: PCAS to VDDA (the replica then carries nothing)} 6170 180 0 0 0.2 0.2 {}
C {devices/opin.sym} -400 -170 0 0 {name=p12 lab=VICMB}
