* caps: capacitor ratios of the first resonator's cells under mismatch (figures for the model)
.param wu=27.24
* each term of A1 and B1 (P side) from unit instances, 27.24 um square, one a unit, as in the delay cells;
* 1 V at 1 MHz on each: its current gives the capacitance
VDR dr 0 dc 0 ac 1
* A1: Cx, Cd one unit each; Cy, C3, C2 two units each
VAX dr ax 0
XAX ax 0 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
VAD dr ad 0
XAD ad 0 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
VAY dr ay 0
XAY1 ay 0 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XAY2 ay 0 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
VA3 dr a3 0
XA31 a3 0 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XA32 a3 0 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
VA2 dr a2 0
XA21 a2 0 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XA22 a2 0 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
* B1: Cin, C3, C2 two units each (2Cu1, design review Y2), as delay_b with nu = 2
VBI dr bi 0
XBI1 bi 0 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XBI2 bi 0 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
VB3 dr b3 0
XB31 b3 0 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XB32 b3 0 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
VB2 dr b2 0
XB21 b2 0 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
XB22 b2 0 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} MF=1 m=1
.control
set num_threads=1
ac lin 1 1e6 1e6
let w = 2*pi*1e6
let cax = mag(i(vax))/w
let cad = mag(i(vad))/w
let cay = mag(i(vay))/w
let ca3 = mag(i(va3))/w
let ca2 = mag(i(va2))/w
let cbi = mag(i(vbi))/w
let cb3 = mag(i(vb3))/w
let cb2 = mag(i(vb2))/w
let ex = (cax/ca2/0.5 - 1)*100
let ed = (cad/ca2/0.5 - 1)*100
let ey = (cay/ca2 - 1)*100
let e3 = (ca3/ca2 - 1)*100
let ebi = (cbi/cb2 - 1)*100
let eb3 = (cb3/cb2 - 1)*100
let emax = abs(ex)
if abs(ed) > emax
  let emax = abs(ed)
end
if abs(ey) > emax
  let emax = abs(ey)
end
if abs(e3) > emax
  let emax = abs(e3)
end
if abs(ebi) > emax
  let emax = abs(ebi)
end
if abs(eb3) > emax
  let emax = abs(eb3)
end
let cu = cax*1e12
* each in % of its ideal ratio (architecture section 2): Cx/C2, Cd/C2 against 0.5, the others against 1
echo "a1_cx_pct = $&ex"
echo "a1_cd_pct = $&ed"
echo "a1_cy_pct = $&ey"
echo "a1_c3_pct = $&e3"
echo "b1_cin_pct = $&ebi"
echo "b1_c3_pct = $&eb3"
echo "ratio_err_pct = $&emax"
echo "cu1_pf = $&cu"
.endc
.end
