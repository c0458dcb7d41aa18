* sndr_caps: capacitor ratios and feedback factors of the four delay cells, from the netlist simulated
* clocks frozen, every plate held by a source (ports at VCM, top plates and summing nodes at VICM); 1 V AC
* at 1 MHz on one pair at a time, P and N in antiphase (finding Y3): the differential current into a held
* pair, (i_P - i_N)/2 = j w C, counts every P-to-N coupling with its true sign. A capacitor wired
* straight reads positive and a crossed one negative (the polarity table of architecture section 1);
* each is printed as its magnitude with that sign checked (characterise.py)
.include @HEADER@
.include @NETLIST@
@LEVELS@

.param vcm=0.95 vicmh=0.80
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
* IREF: 10 uA from a bench mirror, as the block benches
IB vdda nbr 10u
MB1 nbr nbr 0 0 nbench W=10u L=2u
MB2 iref nbr 0 0 nbench W=10u L=2u
.model nbench nmos level=1 vto=0.5 kp=100u
XBIAS vdda 0 iref 0 nt1 nt2 nt3 nt4 ncas pcas vicm vicmb bias
XCV vicm 0 sky130_fd_pr__cap_mim_m3_1 W=70.5 L=70.5 MF=1 m=1

* frozen clocks (altered between the p1 and p2 states)
VP1 p1 0 {vddd}
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 {vddd}
VP1T p1t 0 0
VP2T p2t 0 0
VRES res 0 0
VRESB resb 0 {vddd}
VVCM vcmn 0 {vcm}

* held ports of both resonators (AC magnitudes altered run by run)
VX1P x1p 0 {vcm}
VX1N x1n 0 {vcm}
VD1P d1p 0 {vcm}
VD1N d1n 0 {vcm}
VY1P y1p 0 {vcm}
VY1N y1n 0 {vcm}
VA1P a1p 0 {vcm}
VA1N a1n 0 {vcm}
VX2P x2p 0 {vcm}
VX2N x2n 0 {vcm}
VD2P d2p 0 {vcm}
VD2N d2n 0 {vcm}
VY2P y2p 0 {vcm}
VY2N y2n 0 {vcm}
VA2P a2p 0 {vcm}
VA2N a2n 0 {vcm}
* summing nodes and top plates held at VICM's level (the top plates through RT*, let go in p2)
VSA1P r1a1sp 0 {vicmh}
VSA1N r1a1sn 0 {vicmh}
VSB1P r1b1sp 0 {vicmh}
VSB1N r1b1sn 0 {vicmh}
VTA1P hta1p 0 {vicmh}
VTA1N hta1n 0 {vicmh}
VTB1P htb1p 0 {vicmh}
VTB1N htb1n 0 {vicmh}
RTA1P hta1p r1a1tp 1m
RTA1N hta1n r1a1tn 1m
RTB1P htb1p r1b1tp 1m
RTB1N htb1n r1b1tn 1m
VSA2P x2.a2sp 0 {vicmh}
VSA2N x2.a2sn 0 {vicmh}
VSB2P x2.b2sp 0 {vicmh}
VSB2N x2.b2sn 0 {vicmh}
VTA2P hta2p 0 {vicmh}
VTA2N hta2n 0 {vicmh}
VTB2P htb2p 0 {vicmh}
VTB2N htb2n 0 {vicmh}
RTA2P hta2p x2.a2tp 1m
RTA2N hta2n x2.a2tn 1m
RTB2P htb2p x2.b2tp 1m
RTB2N htb2n x2.b2tn 1m

X1 x1p x1n d1p d1n y1p y1n a1p a1n vcmn vicm p1 p1b p2 p2b p1t p2t res resb
+ nt1 nt2 ncas pcas 0 vdda vddd 0
+ r1a1sp r1a1sn r1a1tp r1a1tn r1a1bxp r1a1bxn r1a1byp r1a1byn
+ r1b1sp r1b1sn r1b1tp r1b1tn r1b1bip r1b1bin resonator1
X2 x2p x2n d2p d2n y2p y2n a2p a2n vcmn vicm p1 p1b p2 p2b p1t p2t res resb
+ nt3 nt4 ncas pcas 0 vdda vddd 0 resonator2

.control
set num_threads=1
* each figure: sign * (i_P - i_N) / (2 j w), pF; sign -1 where the capacitor is crossed, so that a
* wrongly wired one reads negative, and for the summing nodes' own sources (their current flows out)
* run x: XP, XN (frozen as in p1, top-plate switches open): Cx of A, straight
alter @vx1p[acmag] = 1
alter @vx1n[acmag] = 1
alter @vx1n[acphase] = 180
alter @vx2p[acmag] = 1
alter @vx2n[acmag] = 1
alter @vx2n[acphase] = 180
ac lin 1 1e6 1e6
let c = 1e12*imag(i(vta1p) - i(vta1n))/(4*pi*1e6)
echo "cap a1_cx $&c"
let c = 1e12*imag(i(vta2p) - i(vta2n))/(4*pi*1e6)
echo "cap a2_cx $&c"
alter @vx1p[acmag] = 0
alter @vx1n[acmag] = 0
alter @vx1n[acphase] = 0
alter @vx2p[acmag] = 0
alter @vx2n[acmag] = 0
alter @vx2n[acphase] = 0
* run d: DP, DN: Cd of A, straight
alter @vd1p[acmag] = 1
alter @vd1n[acmag] = 1
alter @vd1n[acphase] = 180
alter @vd2p[acmag] = 1
alter @vd2n[acmag] = 1
alter @vd2n[acphase] = 180
ac lin 1 1e6 1e6
let c = 1e12*imag(i(vta1p) - i(vta1n))/(4*pi*1e6)
echo "cap a1_cd $&c"
let c = 1e12*imag(i(vta2p) - i(vta2n))/(4*pi*1e6)
echo "cap a2_cd $&c"
alter @vd1p[acmag] = 0
alter @vd1n[acmag] = 0
alter @vd1n[acphase] = 0
alter @vd2p[acmag] = 0
alter @vd2n[acmag] = 0
alter @vd2n[acphase] = 0
* run y: YP, YN: Cy of A, straight; C3 of B, crossed; C2 of B, straight (into its summing nodes)
alter @vy1p[acmag] = 1
alter @vy1n[acmag] = 1
alter @vy1n[acphase] = 180
alter @vy2p[acmag] = 1
alter @vy2n[acmag] = 1
alter @vy2n[acphase] = 180
ac lin 1 1e6 1e6
let c = 1e12*imag(i(vta1p) - i(vta1n))/(4*pi*1e6)
echo "cap a1_cy $&c"
let c = 1e12*imag(i(vta2p) - i(vta2n))/(4*pi*1e6)
echo "cap a2_cy $&c"
let c = -1e12*imag(i(vtb1p) - i(vtb1n))/(4*pi*1e6)
echo "cap b1_c3 $&c"
let c = -1e12*imag(i(vtb2p) - i(vtb2n))/(4*pi*1e6)
echo "cap b2_c3 $&c"
let c = 1e12*imag(i(vsb1p) - i(vsb1n))/(4*pi*1e6)
echo "cap b1_c2 $&c"
let c = 1e12*imag(i(vsb2p) - i(vsb2n))/(4*pi*1e6)
echo "cap b2_c2 $&c"
alter @vy1p[acmag] = 0
alter @vy1n[acmag] = 0
alter @vy1n[acphase] = 0
alter @vy2p[acmag] = 0
alter @vy2n[acmag] = 0
alter @vy2n[acphase] = 0
* run a: AP, AN: C3 of A, crossed; Cin of B, crossed; C2 of A, straight
alter @va1p[acmag] = 1
alter @va1n[acmag] = 1
alter @va1n[acphase] = 180
alter @va2p[acmag] = 1
alter @va2n[acmag] = 1
alter @va2n[acphase] = 180
ac lin 1 1e6 1e6
let c = -1e12*imag(i(vta1p) - i(vta1n))/(4*pi*1e6)
echo "cap a1_c3 $&c"
let c = -1e12*imag(i(vta2p) - i(vta2n))/(4*pi*1e6)
echo "cap a2_c3 $&c"
let c = -1e12*imag(i(vtb1p) - i(vtb1n))/(4*pi*1e6)
echo "cap b1_cin $&c"
let c = -1e12*imag(i(vtb2p) - i(vtb2n))/(4*pi*1e6)
echo "cap b2_cin $&c"
let c = 1e12*imag(i(vsa1p) - i(vsa1n))/(4*pi*1e6)
echo "cap a1_c2 $&c"
let c = 1e12*imag(i(vsa2p) - i(vsa2n))/(4*pi*1e6)
echo "cap a2_c2 $&c"
alter @va1p[acmag] = 0
alter @va1n[acmag] = 0
alter @va1n[acphase] = 0
alter @va2p[acmag] = 0
alter @va2n[acmag] = 0
alter @va2n[acphase] = 0
* run s1: the summing nodes in p1: all on them (C2, wiring, OTA input): beta_p1 = C2 / that
alter @vsa1p[acmag] = 1
alter @vsa1n[acmag] = 1
alter @vsa1n[acphase] = 180
alter @vsb1p[acmag] = 1
alter @vsb1n[acmag] = 1
alter @vsb1n[acphase] = 180
alter @vsa2p[acmag] = 1
alter @vsa2n[acmag] = 1
alter @vsa2n[acphase] = 180
alter @vsb2p[acmag] = 1
alter @vsb2n[acmag] = 1
alter @vsb2n[acphase] = 180
ac lin 1 1e6 1e6
let c = -1e12*imag(i(vsa1p) - i(vsa1n))/(4*pi*1e6)
echo "cap a1_sp1 $&c"
let c = -1e12*imag(i(vsb1p) - i(vsb1n))/(4*pi*1e6)
echo "cap b1_sp1 $&c"
let c = -1e12*imag(i(vsa2p) - i(vsa2n))/(4*pi*1e6)
echo "cap a2_sp1 $&c"
let c = -1e12*imag(i(vsb2p) - i(vsb2n))/(4*pi*1e6)
echo "cap b2_sp1 $&c"

* run s2: frozen as in p2, top plates let go: C2 plus the input side: beta_p2 = C2 / that
alter @vp1[dc] = 0
alter @vp1b[dc] = @VDDD@
alter @vp2[dc] = @VDDD@
alter @vp2b[dc] = 0
alter @vp2t[dc] = @VBOOST@
alter @rta1p[resistance] = 1e15
alter @rta1n[resistance] = 1e15
alter @rtb1p[resistance] = 1e15
alter @rtb1n[resistance] = 1e15
alter @rta2p[resistance] = 1e15
alter @rta2n[resistance] = 1e15
alter @rtb2p[resistance] = 1e15
alter @rtb2n[resistance] = 1e15
ac lin 1 1e6 1e6
let c = -1e12*imag(i(vsa1p) - i(vsa1n))/(4*pi*1e6)
echo "cap a1_sp2 $&c"
let c = -1e12*imag(i(vsb1p) - i(vsb1n))/(4*pi*1e6)
echo "cap b1_sp2 $&c"
let c = -1e12*imag(i(vsa2p) - i(vsa2n))/(4*pi*1e6)
echo "cap a2_sp2 $&c"
let c = -1e12*imag(i(vsb2p) - i(vsb2n))/(4*pi*1e6)
echo "cap b2_sp2 $&c"
* the bias levels the OTA deck starts from (sndr_ota.sp)
op
let v = v(vicm)
echo "cap vicm_v $&v"
echo "sndr_caps: done"
.endc
.end
