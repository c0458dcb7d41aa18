* dac bench: switch on-resistance and settling of OUTP-OUTN into 1.5 pF a side, D and phases as in the macro
.param vcm = 0.95 vrp = 1.20 vrn = 0.70 cl = 1.5p
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VDDX vddx 0 {vddd}
VRP vrefp 0 {vrp}
VRN vrefn 0 {vrn}
VCM vcm 0 {vcm}
VICM vicm 0 0.80
* phases from the real clock generator; D from the real comparator, strobed in the gap after p2, toggling
* every period: each p1 is a full-scale step (1 V differential) with D as late as in the macro
VCLK clk 0 PULSE(0 {vddd} 0 0.1n 0.1n 24.9n 50n)
XCK vddd 0 clk vicm p1 p1b p1e p2 p2b p2e p1t p2t strobe clkgen
* the macro's loads on the clock lines
C1 p1 0 1p
C2 p1b 0 1p
C3 p2 0 1p
C4 p2b 0 1p
C5 p1e 0 0.2p
C6 p2e 0 0.2p
* P1T, P2T: the gates of every top-plate switch of the macro (2 x (18 + 6 + 6 + 2) = 64 units, channels
* on VICM) and the phase line's estimated wire load (1500 um at 0.1 fF/um)
XL1 vicm vicm p1t 0 topsw units=64
XL2 vicm vicm p2t 0 topsw units=64
CW7 p1t 0 150f
CW8 p2t 0 150f
* comparator input: +20 mV differential in even periods, -20 mV in odd ones, changing at 12.5 ns into the period
VIN vin 0 PULSE(20m -20m 12.5n 0.2n 0.2n 49.8n 100n)
EP inp 0 vol = '{vcm} + 0.5*v(vin)'
EN inn 0 vol = '{vcm} - 0.5*v(vin)'
XC vdda vddd 0 inp inn strobe d db comparator
CDB db 0 30f
X1 vddx 0 d p1 vrefp vrefn outp outn dac
CP outp 0 {cl}
CN outn 0 {cl}
SP outp vcm p2 0 swvcm
SN outn vcm p2 0 swvcm
.model swvcm sw vt=0.9 vh=0.1 ron=10 roff=1e12
* on-resistance copies
VHI hi 0 {vddd}
X2 vddd 0 hi hi vrefp vrefn o2p o2n dac
X3 vddd 0 0 hi vrefp vrefn o3p o3n dac
V2P o2p 0 {vrn + 1m}
V2N o2n 0 {vrp - 1m}
V3P o3p 0 {vrp - 1m}
V3N o3n 0 {vrn + 1m}
.control
set num_threads=1
option klu
op
let r1 = 1m/abs(i(V2P))
let r2 = 1m/abs(i(V2N))
let r3 = 1m/abs(i(V3P))
let r4 = 1m/abs(i(V3N))
let rmax = max(max(r1, r2), max(r3, r4))
let tau = 1e9*rmax*1.5p
echo "ron_vrefn_ohm = $&r1"
echo "ron_vrefp_ohm = $&r2"
echo "ron_max_ohm = $&rmax"
echo "tau_ns = $&tau"
save v(outp) v(outn) v(p1) v(d) v(vddd) v(vrefp) v(vrefn) i(VDDX)
tran 10p 300n
let half = v(vddd)[0]/2
let fs = v(vrefp) - v(vrefn)
let vo = v(outp) - v(outn)
let tp1max = 0
let tdmax = 0
let nfail = 0
let k = 1
while k < 6
  * P1 of period k: rise and fall at VDDD/2; D in mid p1 and its last edge before that
  let tk = (k*50 - 5)*1n
  * a failed measure keeps its old value: clear each one first, then check it
  let p1r = -1
  let p1f = -1
  let tdk = -1
  let sk = -1
  meas tran p1r when v(p1)=half rise=1 td=$&tk
  meas tran p1f when v(p1)=half fall=1 td=$&tk
  let tm = p1r + 10n
  let te = p1f - 0.3n
  meas tran dk find v(d) at=$&tm
  meas tran tdk when v(d)=half cross=1 td=$&tk
  let sgn = 2*(dk gt half) - 1
  * error to the ideal level, kept inside this p1 window only
  let ek = abs(vo + sgn*fs)*(time gt p1r)*(time lt te)
  meas tran sk when ek=0.25m fall=last
  if (p1r < 0) | (p1f < 0) | (tdk < 0) | (sk < 0)
    let nfail = nfail + 1
  end
  if (sk - p1r) > tp1max
    let tp1max = sk - p1r
  end
  if (sk - tdk) > tdmax
    let tdmax = sk - tdk
  end
  let k = k + 1
end
let tp1 = 1e9*tp1max
let td = 1e9*tdmax
let tall = tp1
if nfail = 0
  * settle_p1_ns: slowest from P1 rising to within 0.25 mV (0.05 % of 0.5 V), periods 1 to 5 (the row);
  * settle_d_ns: the same from the D edge
  echo "settle_p1_ns = $&tp1"
  echo "settle_d_ns = $&td"
  echo "settle_ns = $&tall"
else
  echo "settling measures failed in $&nfail periods: no settling figures"
end
meas tran iavg avg i(VDDX) from=50n to=300n
let idd = -1e6*iavg
echo "idd_vddd_ua = $&idd"
.endc
.end
