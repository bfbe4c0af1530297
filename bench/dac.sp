smidge-bias trim DAC over all 64 codes
.include $ROOT/circuit/smidge_bias_wired.spice

Vdd VDD 0 {vdd}
XDUT VDD 0 PD T0 T1 T2 T3 T4 T5 IOUT1 IOUT2 smidge_bias
RPD PD 0 1k

* TRIM PINS
* A pattern source turns the swept code into six pin levels, each through 1 kOhm. Sweeping
* the code in one DC analysis starts every point from the last one.
Vcode CODE 0 0
BT0 T0s 0 V = {vdd} * (floor((v(CODE) + 0.01) / 1) - 2 * floor((v(CODE) + 0.01) / 2))
BT1 T1s 0 V = {vdd} * (floor((v(CODE) + 0.01) / 2) - 2 * floor((v(CODE) + 0.01) / 4))
BT2 T2s 0 V = {vdd} * (floor((v(CODE) + 0.01) / 4) - 2 * floor((v(CODE) + 0.01) / 8))
BT3 T3s 0 V = {vdd} * (floor((v(CODE) + 0.01) / 8) - 2 * floor((v(CODE) + 0.01) / 16))
BT4 T4s 0 V = {vdd} * (floor((v(CODE) + 0.01) / 16) - 2 * floor((v(CODE) + 0.01) / 32))
BT5 T5s 0 V = {vdd} * (floor((v(CODE) + 0.01) / 32) - 2 * floor((v(CODE) + 0.01) / 64))
RT0 T0s T0 1k
RT1 T1s T1 1k
RT2 T2s T2 1k
RT3 T3s T3 1k
RT4 T4s T4 1k
RT5 T5s T5 1k

* SWEEP FORM
* ngspice's HSPICE mode solves every point of a DC sweep from scratch, which this macro only
* passes with gmin stepping. An idle event-driven instance sends the sweep through the XSPICE
* path, which starts each point from the last one. A warm-started point stops as soon as it is
* within tolerance, and a step is 1.3 nA, so the sweep converges to 1 ppm and 0.1 pA.
.option reltol=1e-6 abstol=1e-13
Aevent idle event_hold
.model event_hold d_pulldown

* RECEIVING LOADS
Vload1 VL1 0 1.8
Vload2 VL2 0 1.8
XL1 IOUT1 IOUT1 VL1 VL1 sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2 IOUT2 IOUT2 VL2 VL2 sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
* A sweep's first point starts from scratch and the others from the last point. Newton's method
* and stepping try first, and a 10 ms transient is the fallback. The forced transient at every
* point took about 10 s each and stopped with a time step too small at some points.
optran 1 1 1 10u 10m 0
dc Vcode 0 63 1

* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end

let i1 = -i(vload1)
let i2 = -i(vload2)
wrdata dac.dat i1 i2
.endc
.end
