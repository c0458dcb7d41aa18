* kagres: fourth-order SC bandpass delta-sigma modulator, top cell (architecture sections 1 and 4)
* power-up: hold PD high until VDDA and VDDD are valid (the sequencer has no other reset)
.subckt kagres VDDA VDDD VSS INP INN VREFP VREFN VCM IREF CLK PD DOUT VALID

XBIAS VDDA VSS IREF PD NT1 NT2 NT3 NT4 NCAS PCAS VICM VICMB bias
* VICM holds the top plates in p1: their common-mode charge moves it each period, so decouple it
* (10 pF against 2 x 6 x 1.5 pF of top plates whose common-mode error is a few mV).
XCVICM VICM VSS sky130_fd_pr__cap_mim_m3_1 W=70.5 L=70.5 MF=1 m=1
* VICMB, VICM's buffered copy, recharges the boosters' capacitors (about 1.3 pC a phase): 5 pF holds it
* through each pulse (the bias block's follower refills it between pulses)
XCVICMB VICMB VSS sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=1 m=1

XCLK VDDD VSS CLK VICMB P1 P1B P1E P2 P2B P2E P1T P2T STROBE clkgen

XR1 INP INN D1P D1N Y1P Y1N A1P A1N VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NT1 NT2 NCAS PCAS PD VDDA VDDD VSS
+ A1SP A1SN A1TP A1TN A1BXP A1BXN A1BYP A1BYN
+ B1SP B1SN B1TP B1TN B1BIP B1BIN resonator1
XR2 Y1P Y1N D2P D2N Y2P Y2N A2P A2N VCM VICM P1 P1B P2 P2B P1T P2T RES RESB
+ NT3 NT4 NCAS PCAS PD VDDA VDDD VSS resonator2

* comparator on y2 = B2's output, INP on B2's OUTP: D = 1 when y2 > 0; D is the macro's DOUT
XCMP VDDA VDDD VSS Y2P Y2N STROBE DOUT DB comparator
XDAC1 VDDD VSS DOUT P1 VREFP VREFN D1P D1N dac
XDAC2 VDDD VSS DOUT P1 VREFP VREFN D2P D2N dac

* estimated wire loads (CW*, one per line; 0.1 fF/um to substrate for M2/M3 runs): the trunks between the
* pins, clkgen, the two resonators, the comparator and the DACs (each resonator carries its own segments)
* phase lines, clkgen to both resonators: 300 um
CWP1 P1 VSS 30f
CWP1B P1B VSS 30f
CWP2 P2 VSS 30f
CWP2B P2B VSS 30f
CWP1T P1T VSS 30f
CWP2T P2T VSS 30f
* VICM, bias block to both resonators: 300 um; VCM, pin to both resonators: 300 um
CWVICM VICM VSS 30f
CWVCM VCM VSS 30f
* references, pins to the two DACs: 400 um
CWVRP VREFP VSS 40f
CWVRN VREFN VSS 40f
* input, pins to resonator 1: 200 um; y1 to resonator 2: 250 um; y2 to the comparator: 100 um
CWINP INP VSS 20f
CWINN INN VSS 20f
CWY1P Y1P VSS 25f
CWY1N Y1N VSS 25f
CWY2P Y2P VSS 10f
CWY2N Y2N VSS 10f
* D to both DACs and the pin: 400 um; CLK pin to clkgen: 100 um
CWD DOUT VSS 40f
CWCLK CLK VSS 10f

* wake-up sequencer (rtl/sequencer.sv) through d_cosim (model card seq_cosim from the bench), clocked by
* P1, not CLK: RES falls just after P1 rises, inside p1, so every cell starts from zero (design review W4)
.model seq_in  adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vddd} t_rise=200p t_fall=200p)
ASEQIN [P1 PD] [SEQ_CLK SEQ_PD] seq_in
ASEQ [SEQ_CLK SEQ_PD] [SEQ_RES SEQ_RESB SEQ_VALID] seq_cosim
ASEQOUT [SEQ_RES SEQ_RESB SEQ_VALID] [RES RESB VALID] seq_out
.ends kagres
