# resonator1: the first resonator drawn (cells A1 and B1 of the SPICE level, their OTA copies,
# switches and the common-centroid array of 28 Cu1 units), with the kit's device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/resonator1.tcl
# writes build/layout/resonator1.mag and .gds. Every size and net sits in the tables below, so that
# following a new netlist is an edit of the tables. Coordinates in um; A1 below the array, B1 above.

# ---------------------------------------------------------------- tables
# Unit capacitor Cu1 (cap_mim_m3_1): 2 fF/um^2 (27.24 + 0.15)^2 = 1.5 pF.
set CU 27.24
# Array grid: 7 x 4 active places inside a ring of dummies (9 x 6 in all), 28 units of Cu1: A1 16, B1 12
# (B1's Cin, C3 and C2 are 2Cu1 each, design review Y2).
#   PX: unit 29.1 wide + 21.0 channel: four met4 bottom-plate lines of the unit on its left (0.8 wide,
#       1.6 pitch), then four met5 top-plate tracks of the unit on its right (1.6 wide, 3.2 pitch), so
#       that no top-plate track runs over another unit's plates (over the units, A1's tracks coupled
#       A1_TP to A1_TN 72 fF and B1's tracks A1_TN to B1_TP 61 fF)
#   PY: unit 27.64 tall + 3.0 gap (met3 plates, room for dummy bridges)
set PX 50.1
set PY 30.64
set NCOL 7
set NROW 4

# Active places, bottom row first, left to right. Common centroid: a place and its point
# reflection (ac, ar) -> (6-ac, 3-ar) hold the two units of a 2Cu group, or the P and N units
# of a Cu term (A1's Cx, Cd), so every group and every P/N pair has its centroid at the array's centre.
# A1's 2Cu groups and Cd in the outer rows, B1 and A1's Cx in the inner rows.
# Inner rows: each P group has its N group at its place mirrored left to right, so that a column's
# lines and those of its mirror column couple the same nets with P and N exchanged.
# Outer rows: the only long lines side by side are row 3's (they run down the whole array): in each
# channel the bottom-plate line of the unit on its left, 1 um beside the top-plate track of the unit
# on its right. Row 3 is ordered so that these six couplings come in P/N pairs (AN-TN, AP-TP,
# B3N-TN, B3P-TP, BYN-SP, BYP-SN); in the first order (A2N, AYP, A3N, ...) AN ran beside A1_TP
# (4.8 fF) with no mirror (AP to A1_TN 0.8 fF).
set PLACES {
    {ADP A3N A2N AYP A3P A2P AYN}
    {B2P B3P BIP AXP BIN B3N B2N}
    {B2N B3N BIN AXN BIP B3P B2P}
    {AYN A2P A3P AYP A2N A3N ADN}
}
# Unit -> {top plate, bottom plate, cell}. The top plate comes first (sky130 MIM in LVS).
# A1 (delay_a): Cx, Cd, Cy = 2Cu, C3 = 2Cu crossed, C2 = 2Cu; B1 (delay_b): Cin, C3, C2.
array set UNIT {
    AXP {A1_TP  A1_BXP A}   AXN {A1_TN  A1_BXN A}
    ADP {A1_TP  DP     A}   ADN {A1_TN  DN     A}
    AYP {A1_TP  A1_BYP A}   AYN {A1_TN  A1_BYN A}
    A3P {A1_TP  A1_B3P A}   A3N {A1_TN  A1_B3N A}
    A2P {A1_SP  AP     A}   A2N {A1_SN  AN     A}
    BIP {B1_TP  B1_BIP B}   BIN {B1_TN  B1_BIN B}
    B3P {B1_TP  B1_B3P B}   B3N {B1_TN  B1_B3N B}
    B2P {B1_SP  YP     B}   B2N {B1_SN  YN     B}
}
# Bus order under (A) and over (B) the array: bottom plates on met3, top plates on met4. Each bottom
# bus in a P group or an N group (by the net it takes in p1), the groups meeting only at the DAC's
# DP, DN (A) or at B1's input plates (B): side by side AP and AN coupled 37 fF, A1_BYP and A1_BYN
# 23 fF, YP and YN 20 fF. The top
# plates' P half (top plate, summing node: one node in p2) 8 um from the N half, so that no P bus
# runs beside an N bus at the 3.0 pitch (side by side, A1_TP and A1_TN coupled 28 fF). The top-plate
# buses start 8 um past the last bottom-plate bus (at 2 um, YN coupled 1.8 fF to B1_TP and A1_BYN
# 2.2 fF to A1_TP, neither mirrored).
# BUSRAIL: the nets on a bus and a rail, each a met2 line in the band left of the rows, in this order
# from the rows outward: the P output beside its own summing node, the N output beside its own, so
# that neither output runs beside the other half's summing node (in bus order, YN ran beside B1_SP and
# AN beside A1_SP, 1.2 and 0.8 fF with no mirror).
set BOTBUS(A) {A1_BYP A1_BXP AP A1_B3N DP DN A1_B3P AN A1_BXN A1_BYN}
set TOPBUS(A) {A1_TP A1_SP A1_SN A1_TN}
set BOTBUS(B) {YP B1_B3N B1_BIN B1_BIP B1_B3P YN}
set TOPBUS(B) {B1_TP B1_SP B1_SN B1_TN}
set BUSRAIL(A) {AP A1_SP A1_SN AN}
set BUSRAIL(B) {YP B1_SP B1_SN YN}

# Switch units (W1: sized by width, never by m=). Per finger w = schematic W / nf.
#   tgate unit (0.5 pF): nfet_01v8_lvt W 16 L 0.15 nf 4, pfet_01v8_lvt W 30 L 0.35 nf 6
#   topsw unit:          nfet_01v8_lvt W 7 L 0.15 nf 1
set TG_N {sky130_fd_pr__nfet_01v8_lvt 4.0 0.15 4}
set TG_P {sky130_fd_pr__pfet_01v8_lvt 5.0 0.35 6}
set TS_N {sky130_fd_pr__nfet_01v8_lvt 7.0 0.15 1}
# Switches: name, kind, units (3 per Cu), net to the array (up), net to the rails (down), gates;
# in row order, the switches on the outputs first (P and N side by side, beside the lines up the
# left side, so that the outputs' rails end early: the outputs' wiring sets A1's settling at ss_hot),
# then the summing-node switches, then those to VCM.
set SW(A) {
    {S3P1 tg 6 A1_B3P AN   {P1 P1B}}
    {S3N1 tg 6 A1_B3N AP   {P1 P1B}}
    {SYP1 tg 6 A1_BYP YP   {P1 P1B}}
    {SYN1 tg 6 A1_BYN YN   {P1 P1B}}
    {RSP  tg 6 A1_SP  VICM {A1_RESD A1_RESDB}}
    {TP2  ts 18 A1_TP A1_SP {P2T}}
    {TN2  ts 18 A1_TN A1_SN {P2T}}
    {RSN  tg 6 A1_SN  VICM {A1_RESD A1_RESDB}}
    {TP1  ts 18 A1_TP VICM {P1T}}
    {TN1  ts 18 A1_TN VICM {P1T}}
    {SXP1 tg 3 A1_BXP XP   {P1 P1B}}
    {SXN1 tg 3 A1_BXN XN   {P1 P1B}}
    {S3P2 tg 6 A1_B3P VCM  {P2 P2B}}
    {S3N2 tg 6 A1_B3N VCM  {P2 P2B}}
    {SYP2 tg 6 A1_BYP VCM  {P2 P2B}}
    {SYN2 tg 6 A1_BYN VCM  {P2 P2B}}
    {SXP2 tg 3 A1_BXP VCM  {P2 P2B}}
    {SXN2 tg 3 A1_BXN VCM  {P2 P2B}}
    {SDP2 tg 3 DP     VCM  {P2 P2B}}
    {SDN2 tg 3 DN     VCM  {P2 P2B}}
}
set SW(B) {
    {SIP1 tg 6 B1_BIP AN   {P1 P1B}}
    {SIN1 tg 6 B1_BIN AP   {P1 P1B}}
    {S3P1 tg 6 B1_B3P YN   {P1 P1B}}
    {S3N1 tg 6 B1_B3N YP   {P1 P1B}}
    {RSP  tg 6 B1_SP VICM  {B1_RESD B1_RESDB}}
    {TP2  ts 12 B1_TP B1_SP {P2T}}
    {TN2  ts 12 B1_TN B1_SN {P2T}}
    {RSN  tg 6 B1_SN VICM  {B1_RESD B1_RESDB}}
    {TP1  ts 12 B1_TP VICM  {P1T}}
    {TN1  ts 12 B1_TN VICM  {P1T}}
    {SIP2 tg 6 B1_BIP VCM  {P2 P2B}}
    {SIN2 tg 6 B1_BIN VCM  {P2 P2B}}
    {S3P2 tg 6 B1_B3P VCM  {P2 P2B}}
    {S3N2 tg 6 B1_B3N VCM  {P2 P2B}}
}
# Release delay of each delay cell (delay_a, delay_b: RES up at once, down 6 to 13 ns later), a
# cluster at the start of its switch row beside the clearing switches RSP, RSN that it drives.
# Name, kind, W, L, nf, then drain, gate, source, body; a MIM row gives W, L, 1, top, bottom.
# Nets other than RES and the supplies take the cell's prefix (A1_RDN, B1_RESD, ...).
set DLY {
    {MDP1 p 0.42 1    1 RDN   RES  VDDD VDDD}
    {MDN1 n 1    0.15 1 RDN   RES  VSS  VSS}
    {CDL  cap 6  6    1 RDN   VSS  -    -}
    {MDP2 p 8    0.15 2 RESD  RDN  VDDD VDDD}
    {MDN2 n 4    0.15 1 RESD  RDN  VSS  VSS}
    {MDP3 p 16   0.15 4 RESDB RESD VDDD VDDD}
    {MDN3 n 8    0.15 2 RESDB RESD VSS  VSS}
}
set DLYGLOBAL {RES VDDD VSS}
# Rails beside each switch row (met3, 1.6 pitch), nearest the switches first; a quiet rail (VCM,
# VICM, a supply, or RES, RESB, static once awake) on both sides of each half of an output, never the
# other half, a phase line or a summing node (side by side over the row AP and AN coupled 114 fF,
# YN and P1 57 fF; with B1 at 2Cu1, B1_SN beside YP 11.6 fF against 2.8 fF for YN to B1_SP, AP beside
# YN 9.3 fF against 2.7 fF for AN to YP, A1_SN beside AP 6.0 fF against 2.1 fF for AN to A1_SP).
# RESB: the macro's port, unused inside the cells since the release delay (a labelled stub).
set RAILS(A) {A1_SP A1_SN VICM AP VCM AN VSS XP XN VDDD YP RES YN A1_RESD A1_RESDB A1_RDN RESB P1 P1B P2 P2B P1T P2T}
set RAILS(B) {B1_SP B1_SN VSS YP VCM YN VICM AP VDDD AN RES RESB P1 P1B P2 P2B P1T P2T B1_RESD B1_RESDB B1_RDN}

# OTA (the ota cell's netlist): name, kind, W, L, nf at k = 1 (per finger w = W / nf), s, then drain,
# gate, source, body (drain and source as drawn: the drain goes to the near rails), then the size's
# reason (the schematic's); a MIM row gives W, L, 1, -, top plate, bottom plate. s = k: the copy's
# width scale multiplies W and nf (W only when nf is 1; per finger w kept), as the schematic's W and nf
# in k; s = -: fixed. Kinds: nlvt nfet_01v8_lvt, n nfet_01v8, p pfet_01v8, plvt pfet_01v8_lvt,
# cap cap_mim_m3_1. Row order, so that neighbours share the high-impedance nets:
#   the input pair with its replica inputs (INP, INN short, beside the ports' links at the row's start),
#   then the cascodes and loads (X1P, X1N, YP, YN between neighbours);
#   the CMFB cluster beside the loads' gates: CMG on the far rails only (MPU and MSRC drawn with
#   drain and source swapped); Cc and the output reset first, so that the outputs' rails end at the
#   CS plates' sense switches; each CS between its switches (its sense switches last: first, they
#   put the phase lines beside CSPT and moved the common mode 7 mV), then the CMFB's phase inverters;
#   the replica's other devices, the tail, the power-down and reset logic (bias and logic nets).
set OTA {
    {MDRP   nlvt 17.5 0.5 1 k NTAIL INP NDR VSS {input replica: NDR at the tail's Vds, 1/20 of a side}}
    {MRIP   nlvt 17.5 0.5 1 k RN INP RS VSS {replica input, as MDRP}}
    {MIP    nlvt 350 0.5 70 k X1N INP SRC VSS {input, 1.4 uA/um near weak inversion: gm against the loads' noise; L 0.5 offset, ro}}
    {MIN    nlvt 350 0.5 70 k X1P INN SRC VSS {input, matched to MIP}}
    {MRIN   nlvt 17.5 0.5 1 k RN INN RS VSS {replica input, as MDRP}}
    {MDRN   nlvt 17.5 0.5 1 k NTAIL INN NDR VSS {input replica, as MDRP}}
    {MCN    nlvt 250 0.6 25 k OUTN NCAS X1N VSS {NMOS cascode: Vdsat 0.12 V at 2 uA/um, small gate area for the X pole}}
    {MCP    nlvt 250 0.6 25 k OUTP NCAS X1P VSS {NMOS cascode, matched to MCN}}
    {MPCN   p    800 0.5 80 k OUTN PCAS YN VDDA {PMOS cascode, standard Vt for gm/gds: 0.63 uA/um, Vdsat 0.11 V}}
    {MPCP   p    800 0.5 80 k OUTP PCAS YP VDDA {PMOS cascode, matched to MPCN}}
    {MLN    p    800 0.5 80 k YN CMG VDDA VDDA {load, standard Vt for ro: 0.63 uA/um, Vdsat 0.11 V}}
    {MLP    p    800 0.5 80 k YP CMG VDDA VDDA {load, matched to MLN}}
    {MPU    p    1 0.5 1 - VDDA PDB CMG VDDA {PD: CMG to VDDA, a logic-sized pull-up}}
    {MSRCN  nlvt 2 0.15 1 - VBP PRE CMG VSS {RES preset: CMG to VBP, small: Cc is 200 fF}}
    {MSRCP  plvt 2 0.35 1 - VBP PREB CMG VDDA {PMOS half, as MSRCN}}
    {CCP    cap 9.9 9.9 1 - OUTP CMG - - {Cc 200 fF, CM sense: each output carries Cc and, in p2, Cs while it settles}}
    {CCN    cap 9.9 9.9 1 - OUTN CMG - - {Cc, matched to CCP}}
    {MSRAN  nlvt 24 0.15 3 - OUTP PRE VCM VSS {RES preset: output to VCM against the load-tail difference (8 um left 22 to 47 mV)}}
    {MSRAP  plvt 24 0.35 3 - OUTP PREB VCM VDDA {PMOS half, as MSRAN}}
    {MSRBN  nlvt 24 0.15 3 - OUTN PRE VCM VSS {RES preset, as MSRAN}}
    {MSRBP  plvt 24 0.35 3 - OUTN PREB VCM VDDA {PMOS half, as MSRAN}}
    {MS1BN  nlvt 1 0.15 1 - CSPB P2A CMG VSS {Cs across Cc in p2 (phases exchanged: in p1 these opened inside the cells' own p1 kick, and the CM settled 25 to 29 mV off at ff)}}
    {MS1BP  plvt 1 0.35 1 - CSPB P2B CMG VDDA {PMOS half: conducts near VDDA - 0.6}}
    {MS1DN  nlvt 1 0.15 1 - CSNB P2A CMG VSS {p2 switch, as MS1BN}}
    {MS1DP  plvt 1 0.35 1 - CSNB P2B CMG VDDA {PMOS half, as MS1BP}}
    {CSP    cap 6.92 6.92 1 - CSPT CSPB - - {Cs 100 fF: refreshes Cc by a third a period, to VCM - VBP in p1}}
    {CSN    cap 6.92 6.92 1 - CSNT CSNB - - {Cs, matched to CSP}}
    {MS2BN  nlvt 1 0.15 1 - VBP P1A CSPB VSS {p1 switch (refresh), as MS1BN}}
    {MS2BP  plvt 1 0.35 1 - VBP P1B CSPB VDDA {PMOS half, as MS1BP}}
    {MS2DN  nlvt 1 0.15 1 - VBP P1A CSNB VSS {p1 switch (refresh), as MS1BN}}
    {MS2DP  plvt 1 0.35 1 - VBP P1B CSNB VDDA {PMOS half, as MS1BP}}
    {MS1AN  nlvt 1 0.15 1 - OUTP P2A CSPT VSS {p2 switch, as MS1BN}}
    {MS1AP  plvt 1 0.35 1 - OUTP P2B CSPT VDDA {PMOS half, as MS1BP}}
    {MS1CN  nlvt 1 0.15 1 - OUTN P2A CSNT VSS {p2 switch, as MS1BN}}
    {MS1CP  plvt 1 0.35 1 - OUTN P2B CSNT VDDA {PMOS half, as MS1BP}}
    {MS2AN  nlvt 1 0.15 1 - VCM P1A CSPT VSS {p1 switch (refresh), as MS1BN}}
    {MS2AP  plvt 1 0.35 1 - VCM P1B CSPT VDDA {PMOS half, as MS1BP}}
    {MS2CN  nlvt 1 0.15 1 - VCM P1A CSNT VSS {p1 switch (refresh), as MS1BN}}
    {MS2CP  plvt 1 0.35 1 - VCM P1B CSNT VDDA {PMOS half, as MS1BP}}
    {MIP1P  p    2 0.5 1 - P1B P1 VDDA VDDA {phase inverter, L 0.5 for PD leakage}}
    {MIP1N  n    1 0.5 1 - P1B P1 VSS VSS {inverter pull-down, L 0.5 for PD leakage}}
    {MIP1AP p    2 0.5 1 - P1A P1B VDDA VDDA {phase buffer, L 0.5 for PD leakage}}
    {MIP1AN n    1 0.5 1 - P1A P1B VSS VSS {inverter pull-down, L 0.5 for PD leakage}}
    {MIP2P  p    2 0.5 1 - P2B P2 VDDA VDDA {phase inverter, L 0.5 for PD leakage}}
    {MIP2N  n    1 0.5 1 - P2B P2 VSS VSS {inverter pull-down, L 0.5 for PD leakage}}
    {MIP2AP p    2 0.5 1 - P2A P2B VDDA VDDA {phase buffer, L 0.5 for PD leakage}}
    {MIP2AN n    1 0.5 1 - P2A P2B VSS VSS {inverter pull-down, L 0.5 for PD leakage}}
    {MRN    nlvt 25 0.6 5 k VBP NCAS RN VSS {replica NMOS cascode, 1/10 of MCN (5 fingers: k = 0.2 keeps one)}}
    {MRC    p    80 0.5 10 k VBP PCAS RB VDDA {replica cascode, 1/10 of MPCN: MRL sees the load's Vds}}
    {MRL    p    80 0.5 10 k RB VBP VDDA VDDA {replica load, 1/10 of MLN}}
    {MRS    n    15 0.5 1 k RS NTAIL RSX VSS {replica sink, = MD: 1/10 of a side, drain at the tail's Vds}}
    {MRX    n    7.5 0.5 1 k RSX PDB VSS VSS {cut-off, as MDX}}
    {MD     n    15 0.5 1 k NDR NTAIL NDS VSS {NTAIL diode, 1/20 of MT}}
    {MDX    n    7.5 0.5 1 k NDS PDB VSS VSS {cut-off at MTX's current density}}
    {MT     n    300 0.5 30 k SRC NTAIL TS VSS {tail, 20 x MD, 3.3 uA/um: Vdsat 0.1 V under 0.2 V}}
    {MTX    n    150 0.5 15 k TS PDB VSS VSS {PD series cut-off, standard Vt: 15 mV drop}}
    {MNPD   n    1 0.5 1 - NTAIL PDA VSS VSS {PD: NTAIL to VSS, every mirror off}}
    {MIPDP  p    2 0.5 1 - PDB PD VDDA VDDA {PD inverter, L 0.5 for PD leakage}}
    {MIPDN  n    1 0.5 1 - PDB PD VSS VSS {inverter pull-down, L 0.5 for PD leakage}}
    {MIPDAP p    2 0.5 1 - PDA PDB VDDA VDDA {PD buffer, L 0.5 for PD leakage}}
    {MIPDAN n    1 0.5 1 - PDA PDB VSS VSS {inverter pull-down, L 0.5 for PD leakage}}
    {MIRSP  p    2 0.5 1 - RESB RES VDDA VDDA {RES inverter, L 0.5 for PD leakage}}
    {MIRSN  n    1 0.5 1 - RESB RES VSS VSS {inverter pull-down, L 0.5 for PD leakage}}
    {MNR1P  p    2 0.5 1 - NRM RESB VDDA VDDA {NOR (PRE), L 0.5 for PD leakage}}
    {MNR2P  p    2 0.5 1 - PRE PDA NRM VDDA {NOR (PRE), L 0.5 for PD leakage}}
    {MNR1N  n    1 0.5 1 - PRE RESB VSS VSS {NOR pull-down, L 0.5 for PD leakage}}
    {MNR2N  n    1 0.5 1 - PRE PDA VSS VSS {NOR pull-down, L 0.5 for PD leakage}}
    {MIPREP p    2 0.5 1 - PREB PRE VDDA VDDA {PRE inverter, L 0.5 for PD leakage}}
    {MIPREN n    1 0.5 1 - PREB PRE VSS VSS {inverter pull-down, L 0.5 for PD leakage}}
}
array set OTAKIND {
    nlvt sky130_fd_pr__nfet_01v8_lvt  n sky130_fd_pr__nfet_01v8
    p    sky130_fd_pr__pfet_01v8      plvt sky130_fd_pr__pfet_01v8_lvt  cap sky130_fd_pr__cap_mim_m3_1
}
# Each copy's ports on resonator1's nets (resonator1.spice: A1 on NTAILA, B1 on NTAILB); its inner
# nets take the copy's prefix.
set OTAPORTS {VDDA VSS INP INN OUTP OUTN VCM P1 P2 NTAIL NCAS PCAS PD RES}
set OTANETS(A) {VDDA VSS A1_SN A1_SP AP AN VCM P1 P2 NTAILA NCAS PCAS PD A1_RESD}
set OTANETS(B) {VDDA VSS B1_SN B1_SP YP YN VCM P1 P2 NTAILB NCAS PCAS PD B1_RESD}
# Each copy's width scale k (resonator1.spice: A1 k = 1.2 for its 1.2 mA tail, B1 k = 1).
set OTAK(A) 1.2
set OTAK(B) 1.0

# Ports of resonator1 in the SPICE level's order; each is labelled on its rail (A1's side) or bus.
set PORTS {XP XN DP DN YP YN AP AN VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
           NTAILA NTAILB NCAS PCAS PD VDDA VDDD VSS
           A1SP A1SN A1TP A1TN A1BXP A1BXN A1BYP A1BYN
           B1SP B1SN B1TP B1TN B1BIP B1BIN}
# A probe port on an inner net: port -> the net as drawn (A1_SP, A1_TP, A1_BXP, A1o_CSPT, ...).
array set PORTNET {
    A1SP A1_SP  A1SN A1_SN  A1TP A1_TP  A1TN A1_TN
    A1BXP A1_BXP  A1BXN A1_BXN  A1BYP A1_BYP  A1BYN A1_BYN
    B1SP B1_SP  B1SN B1_SN  B1TP B1_TP  B1TN B1_TN  B1BIP B1_BIP  B1BIN B1_BIN
}

# ---------------------------------------------------------------- helpers
# an OTA row's W and nf in a copy of width scale k (W and nf times k where its s is k, nf 1 kept);
# its device key
proc otasize {o k} {
    lassign $o name kind w l nf s
    if {$s eq "k"} {
        set w [expr {$w * $k}]
        if {$nf > 1} {
            set n [expr {round($nf * $k)}]
            if {abs($n - $nf * $k) > 1e-6} { error "resonator1: $name nf $nf x k $k is not whole" }
            set nf $n
        }
    }
    set w [format %.4g $w]
    return [list $w $nf $kind/$w/$l/$nf]
}
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# via3 (m3-m4), 0.8 square, metals around it
proc v3 {x y} {
    rect m3 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
    rect m4 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
    rect via3 [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}]
}
# via4 (m4-m5), 1.6 square (cut 0.8, met5 enclosure 0.31)
proc v4 {x y} {
    rect m4 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    rect m5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    rect via4 [expr {$x-0.6}] [expr {$y-0.6}] [expr {$x+0.6}] [expr {$y+0.6}]
}
# one generated device, its bounding box's lower-left corner put at (x, y); returns its bbox
proc place {def x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $def
    set b [box values]
    set dx [expr {$x - [lindex $b 0]}]
    set dy [expr {$y - [lindex $b 1]}]
    move e ${dx}um
    move n ${dy}um
    return [box values]
}
# the size of a placed definition: half width, half height
proc defsize {def} {
    global GEO
    if {![info exists GEO($def,hw)]} {
        box 0 0 0 0
        getcell $def
        set b [box values]
        delete
        set GEO($def,hw) [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
        set GEO($def,hh) [expr {([lindex $b 3] - [lindex $b 1]) / 2.0}]
    }
    return [list $GEO($def,hw) $GEO($def,hh)]
}
# the cell definition that the kit's generator writes for one set of parameters
proc gendef {dev args} {
    set before [cellname list children resonator1]
    box -3000um -3000um -3000um -3000um
    eval magic::gencell sky130::$dev [list tmp] $args
    set def ""
    foreach c [cellname list children resonator1] { if {[lsearch -exact $before $c] < 0} { set def $c } }
    # the instance it placed goes; the definition stays for place
    select cell tmp
    delete
    return $def
}

# via1 + via2 stack (met1 to met3) and via2 (met2 to met3), 0.5 square pads
proc v12 {x y} {
    foreach m {m1 m2 m3} { rect $m [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}] }
    rect via1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc v2 {x y} {
    foreach m {m2 m3} { rect $m [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}] }
    rect via2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
# a generated MOS: the definition, and from its saved .mag the contacts (viali, 0.005 um units):
# source/drain stripes (tall, or inside the finger's width), gate contacts above and below them, the guard ring's bottom side
proc gendev {dev w l nf args} {
    global OUT GEO
    set def [eval gendef $dev w $w l $l nf $nf guard 1 viagb 100 $args]
    load $def
    save $OUT/$def
    load resonator1
    set f [open $OUT/$def.mag]
    set sec ""
    set vs {}
    set u 0.01
    foreach line [split [read $f] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set u [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> sec]} continue
        if {$sec eq "viali" && [lindex $line 0] eq "rect"} {
            lappend vs [lmap v [lrange $line 1 4] {expr {$v * $u}}]
        }
    }
    close $f
    set ymin 1e9
    foreach r $vs { if {[lindex $r 1] < $ymin} { set ymin [lindex $r 1] } }
    set sd {}; set gt {}; set gb {}; set ring {}
    foreach r $vs {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 > 0.4} { lappend sd $r } \
        elseif {abs($y1 - $ymin) < 0.001} { lappend ring $r } \
        elseif {abs($y1 + $y2) < $w} { lappend sd $r } \
        elseif {$y1 > 0} { lappend gt $r } else { lappend gb $r }
    }
    set GEO($def) [list [lsort -real -index 0 $sd] $gt $gb $ring]
    defsize $def
    return $def
}
# a generated device for one set of sizes (per finger w), made once: a MOS with its guard ring (a
# pfet's gate contacts on top only), or a MIM
proc devdef {dev w l nf} {
    global DEFS
    set key $dev/$w/$l/$nf
    if {[info exists DEFS($key)]} { return $DEFS($key) }
    if {[string match *cap_mim* $dev]} { set DEFS($key) [gendef $dev w $w l $l nx 1 ny 1] } \
    elseif {[string match *pfet* $dev]} { set DEFS($key) [gendev $dev $w $l $nf topc 1 botc 0] } \
    else { set DEFS($key) [gendev $dev $w $l $nf] }
    return $DEFS($key)
}
# place a device's origin (its centre) at (cx, cy); returns its bbox
proc mosat {def cx cy} {
    box 0 0 0 0
    getcell $def
    set b [box values]
    set dx [expr {$cx - ([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set dy [expr {$cy - ([lindex $b 1] + [lindex $b 3]) / 2.0}]
    move e ${dx}um
    move n ${dy}um
    return [box values]
}
# wire one placed device: drains (odd stripes) on a met2 strap at ya, sources (even) at yb;
# gate contacts joined by met1 bars, out to xg; guard ring's bottom side out to xr.
# returns the strap ends and the gate bar's lower y
# split: stripes too short for two straps (a narrow finger under its gate bar): the vias sit at the
# stripes' centres, sources reach the strap at yb by met2 stubs, and the caller takes the drains
# out at their centres (ya unused)
proc moswire {def cx cy ya yb xg xr {sh 0.2} {split 0}} {
    global GEO
    lassign $GEO($def) sd gt gb ring
    set i 0
    set p [expr {max($sh, 0.16)}]
    foreach r $sd {
        lassign $r x1 y1 x2 y2
        set xc [expr {$cx + ($x1 + $x2) / 2.0}]
        set y [expr {($i % 2) ? $ya : $yb}]
        if {$split} {
            set y [expr {$cy + ($y1 + $y2) / 2.0}]
            if {$i % 2 == 0} { rect m2 [expr {$xc-0.16}] [expr {min($y,$yb)}] [expr {$xc+0.16}] [expr {max($y,$yb)}] }
        }
        rect m1 [expr {$xc-0.13}] [expr {$y-$p}] [expr {$xc+0.13}] [expr {$y+$p}]
        rect m2 [expr {$xc-0.16}] [expr {$y-$sh}] [expr {$xc+0.16}] [expr {$y+$sh}]
        rect via1 [expr {$xc-0.13}] [expr {$y-0.13}] [expr {$xc+0.13}] [expr {$y+0.13}]
        incr i
    }
    set xs [expr {$cx + [lindex $sd 0 0]}]
    set xe [expr {$cx + [lindex $sd end 2]}]
    if {!$split} { rect m2 $xs [expr {$ya-$sh}] $xe [expr {$ya+$sh}] }
    rect m2 $xs [expr {$yb-$sh}] $xe [expr {$yb+$sh}]
    set glow 1e9
    set gtop -1e9
    foreach pads [list $gt $gb] {
        if {[llength $pads] == 0} continue
        set px1 1e9; set px2 -1e9
        foreach r $pads {
            lassign $r x1 y1 x2 y2
            if {$x1 < $px1} { set px1 $x1 }
            if {$x2 > $px2} { set px2 $x2 }
        }
        set y1 [expr {$cy + $y1 - 0.03}]
        set y2 [expr {$cy + $y2 + 0.03}]
        set a [expr {min($cx + $px1 - 0.06, $xg - 0.2)}]
        set b [expr {max($cx + $px2 + 0.06, $xg + 0.2)}]
        rect m1 $a $y1 $b $y2
        if {$y1 < $glow} { set glow $y1 }
        if {$y2 > $gtop} { set gtop $y2 }
    }
    lassign [lindex $ring 0] x1 y1 x2 y2
    foreach r $ring { if {[lindex $r 2] > $x2} { set x2 [lindex $r 2] } }
    set ry1 [expr {$cy + $y1 - 0.03}]
    set ry2 [expr {$cy + $y2 + 0.03}]
    set a [expr {min($cx + $x1, $xr - 0.2)}]
    set b [expr {max($cx + $x2, $xr + 0.2)}]
    rect m1 $a $ry1 $b $ry2
    return [list $xs $xe $glow $gtop $ry1]
}
# a rail (met3, 0.8 wide) at y over the lines that land on it at xs; returns its left end's line
proc rail {y xs} {
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0] - 0.5}] [expr {$y-0.4}] [expr {[lindex $xs end] + 0.5}] [expr {$y+0.4}]
    return [lindex $xs 0]
}
# a vertical line on met2 (via2 at its end) or met1 (via1 and via2) from y1 to a rail at y2
proc drop {m x y1 y2} {
    set h [expr {$m eq "m2" ? 0.2 : 0.15}]
    rect $m [expr {$x-$h}] [expr {min($y1,$y2)}] [expr {$x+$h}] [expr {max($y1,$y2)}]
    if {$m eq "m2"} { v2 $x $y2 } else { v12 $x $y2 }
}
# one MIM at x0 in a row (centre line cy): its top plate by a met4 tab toward e, via3, via2 and a met2
# line to the rail at yt; its bottom plate by met3 out of its right edge, via2 and a met2 line to the
# rail at yb; returns the two lines' x
proc mimpiece {def x0 cy e yt yb} {
    box ${x0}um ${cy}um ${x0}um ${cy}um
    getcell $def
    lassign [box values] bx1 by1 bx2 by2
    move n [expr {$cy - ($by1 + $by2)/2.0}]um
    move e [expr {$x0 + 0.5 - $bx1}]um
    lassign [box values] bx1 by1 bx2 by2
    set tx [expr {$bx1 + 1.4}]
    if {$e > 0} { set ty [expr {$by2 + 2.5}]; rect m4 [expr {$tx-0.8}] [expr {$by2-0.45}] [expr {$tx+0.8}] $ty } \
    else        { set ty [expr {$by1 - 2.5}]; rect m4 [expr {$tx-0.8}] $ty [expr {$tx+0.8}] [expr {$by1+0.45}] }
    v3 $tx $ty
    v2 $tx $ty
    drop m2 $tx $ty $yt
    set jx [expr {$bx2 + 1.5}]
    set jy [expr {($by1 + $by2) / 2.0}]
    rect m3 [expr {$bx2-0.01}] [expr {$jy-0.5}] [expr {$jx+0.3}] [expr {$jy+0.5}]
    v2 $jx $jy
    drop m2 $jx $jy $yb
    return [list $tx $jx]
}
# one generated MOS at x0 in a row (centre line cy), its drains strapped toward e (split: stripes too
# short for two straps, see moswire); returns the x of its ring, gate, drain and source lines, the
# drain and source straps' y, the gate bar's y on the far side and the ring's
proc mospiece {def x0 cy e {cansplit 0}} {
    global GEO
    set hw $GEO($def,hw)
    set xr [expr {$x0 + 0.5}]
    set cx [expr {$x0 + 1.0 + $hw}]
    set xg [expr {$cx + $hw + 0.4}]
    set xa [expr {$xg + 0.8}]
    set xb [expr {$xa + 0.9}]
    mosat $def $cx $cy
    lassign [lindex $GEO($def) 0 0] sx1 sy1 sx2 sy2
    set sc [expr {$cy + ($sy1 + $sy2) / 2.0}]
    set off [expr {min(0.9, max(0.22, ($sy2 - $sy1) / 4.0))}]
    set sh [expr {$off < 0.4 ? 0.13 : 0.2}]
    set ya [expr {$sc + $e*$off}]
    set yb [expr {$sc - $e*$off}]
    set split [expr {$cansplit && $sy2 - $sy1 < 0.5}]
    if {$split} { set ya $sc; set yb [expr {$sc - $e*0.5}] }
    lassign [moswire $def $cx $cy $ya $yb $xg $xr $sh $split] xs xe glow gtop ry1
    rect m2 [expr {$split ? $xe - 0.2 : min($xs, $xa)}] [expr {$ya-$sh}] [expr {max($xe, $xa)}] [expr {$ya+$sh}]
    rect m2 [expr {min($xs, $xb)}] [expr {$yb-$sh}] [expr {max($xe, $xb)}] [expr {$yb+$sh}]
    return [list $xr $xg $xa $xb $ya $yb [expr {$e > 0 ? $gtop : $glow}] $ry1]
}
# release-delay cluster of one cell at x0 in its switch row (centre line cy): every net on the
# switch rails; drains by a met1 line from a met2 stub on the array's side, sources by a met2
# line, gates and ties by met1 lines, as in the switches; returns the next free x
proc dlycluster {side d cy x0} {
    global DLY DLYGLOBAL ODEV RAILY RAILX
    foreach dv $DLY {
        lassign $dv name kind w l nf dn gn sn bn
        set nets {}
        foreach n [list $dn $gn $sn $bn] {
            lappend nets [expr {[lsearch -exact $DLYGLOBAL $n] >= 0 || $n eq "-" ? $n : "${side}1_$n"}]
        }
        lassign $nets dn gn sn bn
        if {$kind eq "cap"} {
            lassign [mimpiece $ODEV($kind/$w/$l/$nf) $x0 $cy [expr {-$d}] $RAILY($side,$dn) $RAILY($side,$gn)] tx jx
            lappend RAILX($side,$dn) $tx
            lappend RAILX($side,$gn) $jx
            set x0 [expr {$jx + 2.0}]
            continue
        }
        lassign [mospiece $ODEV($kind/$w/$l/$nf) $x0 $cy $d 1] xr xg xup xdn ya yb gy ry1
        # drain: met2 stub away from the source strap, via1, then its met1 line
        set ys [expr {$ya + $d*1.0}]
        rect m2 [expr {$xup-0.2}] [expr {min($ya,$ys)}] [expr {$xup+0.2}] [expr {max($ya,$ys)}]
        foreach m {m1 m2} { rect $m [expr {$xup-0.3}] [expr {$ys-0.3}] [expr {$xup+0.3}] [expr {$ys+0.3}] }
        rect via1 [expr {$xup-0.2}] [expr {$ys-0.2}] [expr {$xup+0.2}] [expr {$ys+0.2}]
        foreach {net m x y} [list $dn m1 $xup $ys  $sn m2 $xdn $yb  $gn m1 $xg $gy  $bn m1 $xr $ry1] {
            drop $m $x $y $RAILY($side,$net)
            lappend RAILX($side,$net) $x
        }
        set x0 [expr {$xdn + 0.8}]
    }
    return [expr {$x0 + 2.0}]
}
# ---------------------------------------------------------------- start
drc off
set OUT [file normalize build/layout]
file mkdir $OUT
addpath $OUT
snap internal
units microns
crashbackups stop
cellname rename (UNNAMED) resonator1
load resonator1

# ---------------------------------------------------------------- capacitor array
set CAP [gendef sky130_fd_pr__cap_mim_m3_1 w $CU l $CU nx 1 ny 1]
# switch and release-delay devices (per finger w = W / nf)
foreach side {A B} {
    foreach sw $SW($side) {
        lassign $sw name kind k
        foreach {t dv} [expr {$kind eq "tg" ? [list n $TG_N p $TG_P] : [list s $TS_N]}] {
            lassign $dv dev w l nf
            set DEV($t$k) [devdef $dev $w $l [expr {$nf*$k}]]
        }
    }
}
foreach dv $DLY {
    lassign $dv name kind w l nf
    set ODEV($kind/$w/$l/$nf) [devdef $OTAKIND($kind) [expr {$w / double($nf)}] $l $nf]
}
# unit geometry from its lower-left corner: met3 plate 29.1 x 27.64, top-plate met4 inside
set UW 29.1
set UH 27.64
for {set c 0} {$c < $NCOL + 2} {incr c} {
    for {set r 0} {$r < $NROW + 2} {incr r} {
        set x [expr {$c * $PX}]
        set y [expr {$r * $PY}]
        place $CAP $x $y
        set ac [expr {$c - 1}]
        set ar [expr {$r - 1}]
        set name DUM
        if {$ac >= 0 && $ac < $NCOL && $ar >= 0 && $ar < $NROW} {
            set name [lindex $PLACES $ar $ac]
        }
        if {$name eq "DUM"} {
            # dummy: top plate joined to bottom plate, plates joined to the ring (VSS); an inner one
            # by a met3 bridge to the ring column beside it
            rect m4 [expr {$x+26.5}] [expr {$y+0.4}] [expr {$x+28.9}] [expr {$y+27.2}]
            # (4 um tall: the top-plate tracks cross it short)
            if {$ac == 0} {
                rect m3 [expr {$x-$PX+$UW-1}] [expr {$y+$UH/2-2}] [expr {$x+1}] [expr {$y+$UH/2+2}]
            } elseif {$ac == $NCOL-1} {
                rect m3 [expr {$x+$UW-1}] [expr {$y+$UH/2-2}] [expr {$x+$PX+1}] [expr {$y+$UH/2+2}]
            }
            continue
        }
        lassign $UNIT($name) top bot cell
        set k $ar
        set yc [expr {$y + $UH/2}]
        # bottom plate: met3 jumper into the channel, via3 onto its met4 line
        set lx [expr {$x + $UW + 1.0 + $k*1.6 + 0.4}]
        rect m3 [expr {$x+$UW-0.01}] [expr {$yc-0.5}] [expr {$lx+0.5}] [expr {$yc+0.5}]
        v3 $lx $yc
        # top plate: met4 tab left into the channel, via4 onto its met5 track there (row 0 nearest the
        # unit, so that A1's tracks, which run down, pass no other row's tab)
        set tx [expr {$x - 3.0 - $k*3.2}]
        rect m4 [expr {$tx-0.8}] [expr {$yc-0.8}] [expr {$x+1.5}] [expr {$yc+0.8}]
        v4 $tx $yc
        lappend LINES [list $cell $bot $lx $yc m4]
        lappend LINES [list $cell $top $tx $yc m5]
    }
}
# dummy ring: met3 bridges between neighbouring dummies (across a channel 4 um tall, where the
# top-plate tracks cross them)
set XR [expr {($NCOL+1)*$PX}]
set YT [expr {($NROW+1)*$PY}]
for {set c 0} {$c <= $NCOL} {incr c} {
    foreach y [list 0 $YT] {
        rect m3 [expr {$c*$PX + $UW - 1}] [expr {$y+$UH/2-2}] [expr {($c+1)*$PX + 1}] [expr {$y+$UH/2+2}]
    }
}
for {set r 0} {$r <= $NROW} {incr r} {
    foreach x [list 0 $XR] {
        rect m3 [expr {$x+2}] [expr {$r*$PY + $UH - 1}] [expr {$x+$UW-2}] [expr {($r+1)*$PY + 1}]
    }
}

# ---------------------------------------------------------------- switch rows
# A1's row under its buses, B1's over. Across a row: for a tgate, VSS tie, nfet, gate lines, the
# two strap lines (to the array, to the rails), pfet, VDDD tie; a topsw is the nfet half.
# Drains (odd stripes) face the array; sources and gates go to the rails on the far side.
set ARRW [expr {$XR + $UW}]
set ARRH [expr {$YT + $UH}]
# rows start at the array's left edge; the lines between a row's rails and the buses or the OTA's
# rails run in a band left of it (XLB), the lines common to both rows further left (XLC)
foreach side {A B} {
    set ROWX($side) 0.0
    set XLB($side) -3.0
}
set XLC -45.0
set SWY(A) -52.0
set SWY(B) [expr {$ARRH + 52.0}]
set RY0(A) -60.0
set RY0(B) [expr {$ARRH + 60.0}]
foreach side {A B} {
    set d [expr {$side eq "A" ? 1 : -1}]
    set cy $SWY($side)
    set ya [expr {$cy + 0.9*$d}]
    set yb [expr {$cy - 1.1*$d}]
    set i 0
    foreach n $RAILS($side) {
        set RAILY($side,$n) [expr {$RY0($side) - 1.6*$d*$i}]
        incr i
    }
    set x0 $ROWX($side)
    foreach sw $SW($side) {
        lassign $sw name kind k up dn gates
        set devs [expr {$kind eq "tg" ? [list n$k p$k] : [list s$k]}]
        foreach t $devs {
            set def $DEV($t)
            set hw $GEO($def,hw)
            if {[string index $t 0] ne "p"} {
                # nfet: VSS tie left, gate right
                set xr [expr {$x0 + 0.5}]
                set cx [expr {$x0 + 1.0 + $hw}]
                set xg [expr {$cx + $hw + 0.4}]
                set gnet [lindex $gates 0]
                set tnet VSS
                set xup [expr {$xg + 0.8}]
                set xdn [expr {$xup + 0.9}]
                set next [expr {$xdn + 0.8}]
            } else {
                # pfet: gate left, VDDD tie right
                set xg [expr {$x0 + 0.4}]
                set cx [expr {$xg + 0.4 + $hw}]
                set xr [expr {$cx + $hw + 0.5}]
                set gnet [lindex $gates 1]
                set tnet VDDD
                set next [expr {$xr + 0.5}]
            }
            mosat $def $cx $cy
            lassign [moswire $def $cx $cy $ya $yb $xg $xr] xs xe glow gtop ry1
            # straps out to the strap lines
            rect m2 [expr {min($xs, $xup)}] [expr {$ya-0.2}] [expr {max($xe, $xup)}] [expr {$ya+0.2}]
            rect m2 [expr {min($xs, $xdn)}] [expr {$yb-0.2}] [expr {max($xe, $xdn)}] [expr {$yb+0.2}]
            # gate and tie lines (met1) to their rails
            set gy [expr {$d > 0 ? $gtop : $glow}]
            drop m1 $xg $gy $RAILY($side,$gnet)
            drop m1 $xr $ry1 $RAILY($side,$tnet)
            lappend RAILX($side,$gnet) $xg
            lappend RAILX($side,$tnet) $xr
            set x0 $next
        }
        # strap lines: to the array bus, and to the rail
        lappend TAPS($up) [list $xup $ya]
        drop m2 $xdn $yb $RAILY($side,$dn)
        lappend RAILX($side,$dn) $xdn
        set x0 [expr {$x0 + 1.0}]
        if {$name eq "RSN"} { set x0 [dlycluster $side $d $cy [expr {$x0 + 1.0}]] }
    }
    set ROWE($side) $x0
}

# ---------------------------------------------------------------- OTA copies
# Each copy is a block of rows beyond its switch rails, with its rails (met3, 1.6 pitch) in channels
# between the rows: channel c lies on the array's side of row c. A row puts its drains (a MIM its top
# plate) in one channel and its gates, sources and bodies (a MIM its bottom plate) in the other: the
# channel toward the array (+) or away from it (-). A name given n times is drawn as n pieces of its
# fingers; DUM is a dummy of its neighbour's finger, every terminal on VSS (LVS drops a device whose
# terminals are all one net). A net in more than one channel is joined by a met2 line in a band at the
# block's left. Rows from the array outward:
#   the input pair common-centroid between dummies, its replicas mirrored beside it: gates and sources
#     in channel 0, next to the switch rails, so that the summing nodes run tens of um;
#   the NMOS cascodes and the PMOS cascodes, each common-centroid, their drains (the outputs) in the
#     channels between them, tens of um from the switch rails;
#   the CMFB as one cluster (Cc and the output preset first, each Cs between its switches, then its
#     phase inverters), as the table orders it, beside the outputs it senses and the loads it drives;
#   the loads common-centroid; the tail, the replica, the bias lines and the logic, in table order.
set OTAROWS {
    {- MDRP MRIP DUM MIN MIP MIP MIN DUM MRIN MDRN}
    {- MCN MCP MCP MCN}
    {+ MPCN MPCP MPCP MPCN}
    {+ MPU MSRCN MSRCP CCP CCN MSRAN MSRAP MSRBN MSRBP MS1BN MS1BP MS1DN MS1DP CSP CSN MS2BN MS2BP
       MS2DN MS2DP MS1AN MS1AP MS1CN MS1CP MS2AN MS2AP MS2CN MS2CP MIP1P MIP1N MIP1AP MIP1AN MIP2P
       MIP2N MIP2AP MIP2AN}
    {+ MLN MLP MLP MLN}
    {+}
}
# nets kept on the rails next to their row (the OTA's names): high-impedance and CMFB nets
set OTAHOT {INP INN X1P X1N CMG CSPT CSPB CSNT CSNB SRC YP YN}
# the two halves of a copy (the OTA's names): a channel holds the first half's nets, then the nets of
# neither, then the second half's in the mirror order, so that no P net runs beside an N net but its own mirror
set OTAHALF {INN INP X1P X1N OUTP OUTN YP YN CSPT CSNT CSPB CSNB}
proc pnorder {nets} {
    global OTAHALF
    set p {}; set n {}; set u {}
    foreach x $nets {
        set i [lsearch -exact $OTAHALF $x]
        if {$i < 0} { lappend u $x } elseif {$i % 2 == 0} { lappend p $x }
    }
    foreach x $p {
        set m [lindex $OTAHALF [expr {[lsearch -exact $OTAHALF $x] + 1}]]
        if {[lsearch -exact $nets $m] >= 0} { set n [linsert $n 0 $m] }
    }
    foreach x $nets { if {[lsearch -exact [concat $p $u $n] $x] < 0} { lappend u $x } }
    return [concat $p $u $n]
}
proc otanet {side n} {
    global OTAPORTS OTANETS
    set i [lsearch -exact $OTAPORTS $n]
    if {$i >= 0} { return [lindex $OTANETS($side) $i] }
    return ${side}1o_$n
}
proc otaname {side n} {
    global OTAPORTS OTANETS
    set i [lsearch -exact $OTANETS($side) $n]
    if {$i >= 0} { return [lindex $OTAPORTS $i] }
    return [string map [list ${side}1o_ ""] $n]
}
proc addnet {listvar n} {
    upvar $listvar l
    if {[lsearch -exact $l $n] < 0} { lappend l $n }
}
# a net in both channels of row r: a met2 line between them in the gap after the first piece that
# reaches it; returns the next free x
proc rowlinks {side r nets x0} {
    global ORY ORX RLINKED
    foreach n $nets {
        set k1 $side,[expr {2*$r}],$n; set k2 $side,[expr {2*$r+1}],$n
        if {[info exists RLINKED($k1)] || ![info exists ORY($k1)] || ![info exists ORY($k2)]} continue
        set xl [expr {$x0 + 0.5}]
        v2 $xl $ORY($k1); drop m2 $xl $ORY($k1) $ORY($k2)
        lappend ORX($k1) $xl; lappend ORX($k2) $xl
        set RLINKED($k1) 1
        set x0 [expr {$x0 + 1.5}]
    }
    return $x0
}
array set OTADEV {}
foreach o $OTA { set OTADEV([lindex $o 0]) $o }
foreach side {A B} {
    set d [expr {$side eq "A" ? 1 : -1}]
    # pieces: each row's devices, every table row placed once (the rest in the last row)
    set rows {}
    foreach r $OTAROWS { lappend rows [lrange $r 1 end] }
    set named [concat {*}$rows]
    foreach o $OTA {
        if {[lsearch -exact $named [lindex $o 0]] < 0} { lset rows end [concat [lindex $rows end] [lindex $o 0]] }
    }
    array unset CNT
    foreach r $rows { foreach n $r { incr CNT($n) } }
    set NCH [expr {2 * [llength $rows]}]
    for {set c 0} {$c < $NCH} {incr c} { set CH($c) {} }
    array unset SEEN
    set PCS {}
    set r 0
    foreach names $rows {
        set e [expr {[string index [lindex $OTAROWS $r] 0] eq "+" ? $d : -$d}]
        set cd [expr {$e == $d ? 2*$r : 2*$r + 1}]
        set co [expr {$e == $d ? 2*$r + 1 : 2*$r}]
        set i 0
        foreach n $names {
            if {$n eq "DUM"} {
                # the neighbour's finger, two of them
                set nb [lindex $names [expr {$i + 1 < [llength $names] && [lindex $names [expr {$i+1}]] ne "DUM" ? $i + 1 : $i - 1}]]
                lassign [otasize $OTADEV($nb) $OTAK($side)] w nf
                lassign $OTADEV($nb) - kind - l
                set fw [expr {$w / double($nf)}]
                set nf 2
                set nets {VSS VSS VSS VSS}
            } else {
                set o $OTADEV($n)
                lassign $o - kind w l nf s dn gn sn bn
                if {$kind ne "cap"} {
                    lassign [otasize $o $OTAK($side)] w nf
                    set fw [expr {$w / double($nf)}]
                    # piece j of CNT: its share of the fingers
                    set j [incr SEEN($n)]
                    set nf [expr {$nf / $CNT($n) + ($j <= $nf % $CNT($n) ? 1 : 0)}]
                    if {$nf < 1} { error "resonator1: $n has fewer fingers than pieces" }
                } else { set fw $w }
                set nets [list [otanet $side $dn] [otanet $side $gn] [otanet $side $sn] [otanet $side $bn]]
                addnet CH($cd) $dn
                foreach x [list $gn $sn $bn] { if {$x ne "-"} { addnet CH($co) $x } }
            }
            if {$n eq "DUM"} { addnet CH($cd) VSS; addnet CH($co) VSS }
            lappend PCS [list $r $e $cd $co $kind [devdef $OTAKIND($kind) $fw $l $nf] {*}$nets]
            incr i
        }
        incr r
    }
    # channels' rails in the halves' order, on the copy's nets; rows' heights; the band's lines
    set band {}
    array unset NCHS
    for {set c 0} {$c < $NCH} {incr c} {
        set hot {}; set cold {}
        foreach n $CH($c) { if {[lsearch -exact $OTAHOT $n] >= 0} { lappend hot $n } else { lappend cold $n } }
        set o [expr {$c % 2 ? [concat [pnorder $hot] [pnorder $cold]] : [concat [pnorder $cold] [pnorder $hot]]}]
        set CH($c) [lmap n $o {otanet $side $n}]
        foreach n $CH($c) { lappend NCHS($n) $c }
    }
    foreach n [array names NCHS] {
        if {[llength [lsort -unique [lmap c $NCHS($n) {expr {$c / 2}}]]] > 1} { lappend band $n }
    }
    set band [lmap n [pnorder [lmap n [lsort $band] {otaname $side $n}]] {otanet $side $n}]
    set XO [expr {$ROWX($side) + 2.0 + 1.5*[llength $band]}]
    array unset HM
    foreach p $PCS {
        lassign [defsize [lindex $p 5]] hw hh
        set r [lindex $p 0]
        if {![info exists HM($r)] || $hh > $HM($r)} { set HM($r) $hh }
    }
    set y [expr {$RY0($side) - $d*(1.6*[llength $RAILS($side)] + 4.0)}]
    for {set c 0} {$c < $NCH} {incr c} {
        set i 0
        foreach n $CH($c) { set ORY($side,$c,$n) [expr {$y - $d*1.6*$i}]; incr i }
        set y [expr {$y - $d*1.6*$i}]
        if {$c % 2 == 0} {
            set r [expr {$c / 2}]
            set CY($r) [expr {$y - $d*(2.4 + 4.0 + $HM($r))}]
            set y [expr {$CY($r) - $d*($HM($r) + 4.0 + 1.6)}]
        } else { set y [expr {$y - $d*3.0}] }
    }
    # the rows: a piece's drain (top plate) line to its channel, the rest to the other
    set x0 $XO
    set lastr -1
    set VSSTIES {}
    foreach p [concat $PCS {{end}}] {
        lassign $p r e cd co kind def dn gn sn bn
        if {$r ne $lastr && $lastr >= 0} {
            # substrate ring round the row, tied to VSS where the nfets' VSS lines cross it
            set cy $CY($lastr); set hm $HM($lastr)
            set gx1 [expr {$XO - 1.5}]; set gx2 [expr {$x0 + 1.0}]
            set gy1 [expr {$cy - $hm - 1.5}]; set gy2 [expr {$cy + $hm + 1.5}]
            foreach {a b c f} [list $gx1 $gy1 $gx2 [expr {$gy1+0.6}]  $gx1 [expr {$gy2-0.6}] $gx2 $gy2 \
                                    $gx1 $gy1 [expr {$gx1+0.6}] $gy2  [expr {$gx2-0.6}] $gy1 $gx2 $gy2] {
                rect psd $a $b $c $f
                rect li [expr {$a+0.1}] [expr {$b+0.1}] [expr {$c-0.1}] [expr {$f-0.1}]
                rect psc [expr {$a+0.2}] [expr {$b+0.2}] [expr {$c-0.2}] [expr {$f-0.2}]
            }
            foreach t $VSSTIES {
                lassign $t x te
                set ty [expr {$te > 0 ? $gy1 + 0.3 : $gy2 - 0.3}]
                rect m1 [expr {$x-0.2}] [expr {$ty-0.2}] [expr {$x+0.2}] [expr {$ty+0.2}]
                rect viali [expr {$x-0.15}] [expr {$ty-0.15}] [expr {$x+0.15}] [expr {$ty+0.15}]
            }
            set VSSTIES {}
            set x0 $XO
        }
        if {$r eq "end"} break
        set lastr $r
        set cy $CY($r)
        if {$kind eq "cap"} {
            lassign [mimpiece $def $x0 $cy $e $ORY($side,$cd,$dn) $ORY($side,$co,$gn)] tx jx
            lappend ORX($side,$cd,$dn) $tx
            lappend ORX($side,$co,$gn) $jx
            set x0 [rowlinks $side $r [list $dn $gn] [expr {$jx + 2.0}]]
            continue
        }
        lassign [mospiece $def $x0 $cy $e] xr xg xnear xfar ya yb gy ry1
        # drain and source (met2), gate and guard ring (met1) to their rails
        foreach {net c lx ly m} [list $dn $cd $xnear $ya m2  $sn $co $xfar $yb m2  $gn $co $xg $gy m1  $bn $co $xr $ry1 m1] {
            drop $m $lx $ly $ORY($side,$c,$net)
            lappend ORX($side,$c,$net) $lx
        }
        if {$bn eq "VSS"} { lappend VSSTIES [list $xr $e] }
        set x0 [expr {$xfar + 0.8}]
        set x0 [rowlinks $side $r [list $dn $gn $sn $bn] $x0]
    }
    # the band: a net in several channels, one met2 line across them
    set xb [expr {$ROWX($side) + 1.0}]
    foreach n $band {
        set ys {}
        foreach c $NCHS($n) { lappend ys $ORY($side,$c,$n); v2 $xb $ORY($side,$c,$n); lappend ORX($side,$c,$n) $xb }
        rect m2 [expr {$xb-0.2}] [tcl::mathfunc::min {*}$ys] [expr {$xb+0.2}] [tcl::mathfunc::max {*}$ys]
        set xb [expr {$xb + 1.5}]
    }
    # the copy's ports: the channel nearest the array that holds each
    foreach n [lsort -unique [array names NCHS]] { set OCH($side,$n) [lindex $NCHS($n) 0] }
}
# links (met2): a copy's port to its switch row's rail, in the band left of the rows, in the halves' order
foreach side {A B} {
    set xp $XLB($side)
    foreach n [lmap x [pnorder $OTAPORTS] {otanet $side $x}] {
        if {![info exists RAILY($side,$n)] || ![info exists OCH($side,$n)]} continue
        set key $side,$OCH($side,$n),$n
        set y1 $ORY($key); set y2 $RAILY($side,$n)
        v2 $xp $y1; drop m2 $xp $y1 $y2
        lappend ORX($key) $xp; lappend RAILX($side,$n) $xp
        set xp [expr {$xp - 1.5}]
    }
    set XLB($side) $xp
}
# ports that only the OTAs use, common to both copies: met2 lines up the left side
set xl [expr {$XLC - 1.5*[llength $RAILS(A)] - 2.0}]
foreach n {VDDA NCAS PCAS PD} {
    set ka A,$OCH(A,$n),$n; set kb B,$OCH(B,$n),$n
    v2 $xl $ORY($ka); drop m2 $xl $ORY($ka) $ORY($kb)
    lappend ORX($ka) $xl; lappend ORX($kb) $xl
    set xl [expr {$xl - 1.5}]
}
foreach key [array names ORY] { set ORL($key) [rail $ORY($key) $ORX($key)] }

# ---------------------------------------------------------------- buses over and under the array
# A1's lines run down to buses under the array, B1's up to buses over it: bottom plates first
# (met3, 2.0 pitch), then top plates (met4, 3.0 pitch) 8 um past the last bottom-plate bus.
foreach side {A B} {
    set i 0
    foreach n $BOTBUS($side) {
        if {$side eq "A"} { set by [expr {-4.0 - 2.0*$i}] } else { set by [expr {$ARRH + 4.0 + 2.0*$i}] }
        set BUSY($n) $by
        set BUSL($n) m3
        incr i
    }
    set base [expr {4.0 + 2.0*[llength $BOTBUS($side)] + 8.0}]
    set i 0
    foreach n $TOPBUS($side) {
        set off [expr {3.0*$i + ($i >= 2 ? 5.0 : 0.0)}]
        if {$side eq "A"} { set by [expr {-$base - $off}] } else { set by [expr {$ARRH + $base + $off}] }
        set BUSY($n) $by
        set BUSL($n) m4
        incr i
    }
}
# each bus spans its lines
foreach l $LINES {
    lassign $l cell net x y layer
    lappend XS($net) $x
}
foreach l $LINES {
    lassign $l cell net x y layer
    set by $BUSY($net)
    # bottom plate: met4 line onto its met3 bus; top plate: met5 track onto its met4 bus
    set h [expr {$layer eq "m4" ? 0.4 : 0.8}]
    set e [expr {$layer eq "m4" ? 0.5 : 0.8}]
    rect $layer [expr {$x-$h}] [expr {min($by-$e, $y)}] [expr {$x+$h}] [expr {max($by+$e, $y)}]
    if {$layer eq "m4"} { v3 $x $by } else { v4 $x $by }
}
# switch strap lines up to their buses (met2; via2 onto a met3 bus, via2 and via3 onto a met4 bus)
proc bustap {net x y} {
    global BUSY BUSL XS
    set by $BUSY($net)
    drop m2 $x $y $by
    if {$BUSL($net) eq "m4"} { v3 $x $by }
    lappend XS($net) $x
}
foreach net [array names TAPS] {
    foreach t $TAPS($net) { bustap $net {*}$t }
}
# nets on a bus and a rail: a met2 line in the band left of the rows
foreach side {A B} {
    set xl $XLB($side)
    foreach net [concat $BOTBUS($side) $TOPBUS($side)] {
        if {[info exists RAILY($side,$net)] && [lsearch -exact $BUSRAIL($side) $net] < 0} {
            error "resonator1: $net is on a bus and a rail of row $side but not in BUSRAIL($side)"
        }
    }
    foreach net $BUSRAIL($side) {
        bustap $net $xl $RAILY($side,$net)
        v2 $xl $RAILY($side,$net)
        lappend RAILX($side,$net) $xl
        set xl [expr {$xl - 1.5}]
    }
}
# rails common to both rows: met2 lines up the array's left side
set xl $XLC
foreach net $RAILS(A) {
    if {![info exists RAILY(B,$net)]} continue
    set y1 $RAILY(A,$net)
    set y2 $RAILY(B,$net)
    v2 $xl $y1
    drop m2 $xl $y1 $y2
    lappend RAILX(A,$net) $xl
    lappend RAILX(B,$net) $xl
    if {$net eq "VSS"} {
        # the dummy ring: met3 out of its lower left unit, down to the VSS line
        rect m3 $xl 4.0 2.0 6.0
        v2 $xl 5.0
    }
    set xl [expr {$xl - 1.5}]
}
# rails: met3, 0.8 wide, over every line that lands on them; ports labelled at the left end
foreach key [array names RAILX] { set RAILL($key) [rail $RAILY($key) $RAILX($key)] }
foreach net [array names XS] {
    set xs [lsort -real $XS($net)]
    set x1 [expr {[lindex $xs 0] - 1.0}]
    set x2 [expr {[lindex $xs end] + 1.0}]
    set by $BUSY($net)
    set BUSX1($net) $x1
    if {$BUSL($net) eq "m3"} {
        rect m3 $x1 [expr {$by-0.5}] $x2 [expr {$by+0.5}]
    } else {
        rect m4 $x1 [expr {$by-0.8}] $x2 [expr {$by+0.8}]
    }
}

# ---------------------------------------------------------------- ports
set i 1
foreach port $PORTS {
    set net $port
    if {[info exists PORTNET($port)]} { set net $PORTNET($port) }
    if {[info exists RAILL(A,$net)]} {
        set x $RAILL(A,$net); set y $RAILY(A,$net); set layer m3
    } elseif {[set key [lindex [lmap s {A B} {expr {[info exists OCH($s,$net)] ? "$s,$OCH($s,$net),$net" : [continue]}}] 0]] ne ""} {
        set x $ORL($key); set y $ORY($key); set layer m3
    } elseif {[info exists RAILL(B,$net)]} {
        set x $RAILL(B,$net); set y $RAILY(B,$net); set layer m3
    } elseif {[info exists BUSY($net)]} {
        set x [expr {$BUSX1($net) + 0.5}]; set y $BUSY($net); set layer $BUSL($net)
    } else {
        puts "resonator1: port $port not drawn yet"
        incr i
        continue
    }
    box [expr {$x-0.3}]um [expr {$y-0.3}]um [expr {$x+0.3}]um [expr {$y+0.3}]um
    label $port c $layer
    port make $i
    incr i
}

# ---------------------------------------------------------------- write
select top cell
cd $OUT
writeall force
gds write resonator1.gds
puts "resonator1: [box values]"
quit -noprompt
