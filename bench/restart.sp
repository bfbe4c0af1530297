smidge-bias start-up from a dead state at a steady supply
.include $ROOT/circuit/smidge_bias_wired.spice

Vdd VDD 0 {vdd}
XDUT VDD 0 PD T0 T1 T2 T3 T4 T5 IOUT1 IOUT2 smidge_bias
RPD PD 0 1k

* TRIM PINS, MID CODE
RT0 T0 0 1k
RT1 T1 0 1k
RT2 T2 0 1k
RT3 T3 0 1k
RT4 T4 0 1k
RT5 T5 VDD 1k

* RECEIVING LOADS
Vload1 VL1 0 1.8
Vload2 VL2 0 1.8
XL1 IOUT1 IOUT1 VL1 VL1 sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2 IOUT2 IOUT2 VL2 VL2 sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INJECTION REPLICA
* The injection chains sit inside the drawn start-up, where no device probe reaches, so
* copies of them with gates and drains on copies of SN, PG and PC carry the injection current.
ESN SNC 0 xdut.xstartup.sn 0 1
EPG PGC 0 xdut.pg 0 1
EPC PCC 0 xdut.pc 0 1
VRIG PGC RG 0
VRIC PCC RC 0
XRIG RG SNC injection_chain
XRIC RC SNC injection_chain
.subckt injection_chain D G
X1 D G s1 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
X2 s1 G s2 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
X3 s2 G s3 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
X4 s3 G s4 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
X5 s4 G s5 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
X6 s5 G s6 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
X7 s6 G s7 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
X8 s7 G 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

* DEAD STATE
* After a slow battery ramp the PC diode can hold PC at VDD with PG, so every cascode is off.
* The start-up must leave this state on its own. Under uic every node without an initial
* condition starts at 0 V, so every nMOS node of the core and SN start at 0 V.
* The outputs start at the load supply, where a load carrying no current sits, so the
* loads do not discharge them at t = 0.
.ic v(xdut.pg)={vdd} v(xdut.pc)={vdd} v(xdut.su)=0 v(iout1)=1.8 v(iout2)=1.8

.control
save i(vload1) i(vload2) v(xdut.xstartup.sn) i(vrig) i(vric)

* Newton's method and gmin stepping can settle in the zero-current state, and ngspice's own
* fallback leaves the loop half started, so every operating point comes from a 10 ms transient
* at full supply from 0 V.
optran 0 0 0 10u 10m 0

* operating point, for the end-state check
op

* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end

let i1 = -i(vload1)
let i2 = -i(vload2)
* Iref from the mirror ratios: 40 units in a core branch, 80 in the DAC at mid code
let iref = (i1 + i2) / 4
wrdata op.dat i1 i2 iref

* The forced transient of the operating point also changes how ngspice starts a uic transient
* (the restart then began from a part-charged loop and peaked at 3.0 instead of 1.16 at tt), so
* the default comes back before the restart.
optran 1 1 1 100n 10u 0
tran 10u 3m uic
let i1 = -i(vload1)
let i2 = -i(vload2)
let sn = v(xdut.xstartup.sn)
let iinj = i(vrig) + i(vric)
wrdata restart.dat i1 i2 sn iinj
.endc
.end
