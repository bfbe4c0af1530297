smidge-bias output against supply at mid code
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

* SWEEP FORM
* ngspice's HSPICE mode solves every point of a DC sweep from scratch, which this macro only
* passes with gmin stepping. An idle event-driven instance sends the sweep through the XSPICE
* path, which starts each point from the last one. A warm-started point stops as soon as it is
* within tolerance, so the sweep converges to 1 ppm and 0.1 pA.
.option reltol=1e-6 abstol=1e-13
Aevent idle event_hold
.model event_hold d_pulldown

.control
* A sweep's first point starts from scratch and the others from the last point. Newton's method
* and stepping try first, and a 10 ms transient is the fallback. The forced transient at every
* point took about 10 s each and stopped with a time step too small at some points.
optran 1 1 1 10u 10m 0
dc Vdd 1.62 1.98 0.02

* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end

let i1 = -i(vload1)
let i2 = -i(vload2)
wrdata line.dat i1 i2
.endc
.end
