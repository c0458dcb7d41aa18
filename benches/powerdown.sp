* powerdown: the whole macro in power-down, PD high, CLK stopped, IREF sink on (row powerdown_current; R8)
.include $ROOT/spice/delay_a.spice
.include $ROOT/spice/delay_b.spice
.include $ROOT/spice/resonator1.spice
.include $ROOT/spice/resonator2.spice
.include $ROOT/spice/kagres.spice
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

X1 vdda vddd 0 inp inn vrefp vrefn vcm iref clk pd dout valid kagres
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
* pins driven as in use (design review W3): a driver of 50 ohm and 1.5 pF of pad, ESD and bond
* capacitance on INP, INN, VCM, VREFP, VREFN and CLK
.param rsrc=50 cpin=1.5p
VCMS vcms 0 0.95
RCM vcms vcm {rsrc}
CPCM vcm 0 {cpin}
VRP vrps 0 1.2
RRP vrps vrefp {rsrc}
CPRP vrefp 0 {cpin}
VRN vrns 0 0.7
RRN vrns vrefn {rsrc}
CPRN vrefn 0 {cpin}
RIP vcms inp {rsrc}
CPIP inp 0 {cpin}
RIN vcms inn {rsrc}
CPIN inn 0 {cpin}
* IREF: a bench mirror sinks 10 uA from the pin (real compliance: no current once the pin is at VSS);
* its own reference current comes from a separate bench supply, not from VDDA
VBR vbr 0 {vdd}
IB vbr nbr 10u
MB1 nbr nbr 0 0 nbench W=10u L=2u
MB2 iref nbr 0 0 nbench W=10u L=2u
.model nbench nmos level=1 vto=0.5 kp=100u
VCLK clks 0 0
RCLK clks clk {rsrc}
CPCLK clk 0 {cpin}
VPD pd 0 {vddd}
CDOUT dout 0 20f
CVALID valid 0 20f

.control
set num_threads=1
tran 1n 2u
meas tran ia avg i(vdda) from=1u to=2u
meas tran id avg i(vddd) from=1u to=2u
let idda = -ia*1e6
let iddd = -id*1e6
* averaged over the second microsecond of a transient: an operating point could leave a latch metastable
echo "idda_ua = $&idda"
echo "iddd_ua = $&iddd"
.endc
.end
