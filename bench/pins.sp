smidge-bias trim pin levels: supply current and output against the level on the pins
.include $ROOT/circuit/smidge_bias_wired.spice

Vdd VDD 0 {vdd}
XDUT VDD 0 PD T0 T1 T2 T3 T4 T5 IOUT1 IOUT2 smidge_bias
RPD PD 0 1k

* TRIM PINS
* Each pin's level is a share of the supply, the sum of a share common to all six pins (ALL)
* and the pin's own (P0 to P5), so one DC source sweeps all six pins or a single one. The
* pin's own shares set mid code.
VALL ALL 0 0
VP0 P0 0 0
VP1 P1 0 0
VP2 P2 0 0
VP3 P3 0 0
VP4 P4 0 0
VP5 P5 0 1
BT0 T0s 0 V = v(VDD) * (v(ALL) + v(P0))
BT1 T1s 0 V = v(VDD) * (v(ALL) + v(P1))
BT2 T2s 0 V = v(VDD) * (v(ALL) + v(P2))
BT3 T3s 0 V = v(VDD) * (v(ALL) + v(P3))
BT4 T4s 0 V = v(VDD) * (v(ALL) + v(P4))
BT5 T5s 0 V = v(VDD) * (v(ALL) + v(P5))
RT0 T0s T0 1k
RT1 T1s T1 1k
RT2 T2s T2 1k
RT3 T3s T3 1k
RT4 T4s T4 1k
RT5 T5s T5 1k

* SWEEP FORM
* an idle event-driven instance warm-starts each point of the sweep (see bench/line.sp)
.option reltol=1e-6 abstol=1e-13
Aevent idle event_hold
.model event_hold d_pulldown

* RECEIVING LOADS
* Fed from their own supplies, so i(Vdd) holds no output current
Vload1 VL1 0 1.8
Vload2 VL2 0 1.8
XL1 IOUT1 IOUT1 VL1 VL1 sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2 IOUT2 IOUT2 VL2 VL2 sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
* ALL PINS TOGETHER
alter vp5 dc=0
* A sweep's first point starts from scratch and the others from the last point. Newton's method
* and stepping try first, and a 10 ms transient is the fallback. The forced transient at every
* point took about 10 s each and stopped with a time step too small at some points.
optran 1 1 1 10u 10m 0
dc vall 0 1 0.0005
* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end
let level = v(t5s)
let idd = -i(vdd)
let i1 = -i(vload1)
let i2 = -i(vload2)
wrdata pins_all.dat level idd i1 i2
alter vp5 dc=1

* ONE PIN AT A TIME, THE OTHERS AT MID CODE
dc vp0 0 1 0.0005
* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end
let level = v(t0s)
let i1 = -i(vload1)
let i2 = -i(vload2)
wrdata pins_0.dat level i1 i2
dc vp1 0 1 0.0005
* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end
let level = v(t1s)
let i1 = -i(vload1)
let i2 = -i(vload2)
wrdata pins_1.dat level i1 i2
dc vp2 0 1 0.0005
* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end
let level = v(t2s)
let i1 = -i(vload1)
let i2 = -i(vload2)
wrdata pins_2.dat level i1 i2
dc vp3 0 1 0.0005
* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end
let level = v(t3s)
let i1 = -i(vload1)
let i2 = -i(vload2)
wrdata pins_3.dat level i1 i2
dc vp4 0 1 0.0005
* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end
let level = v(t4s)
let i1 = -i(vload1)
let i2 = -i(vload2)
wrdata pins_4.dat level i1 i2
dc vp5 0 1 0.0005
* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end
let level = v(t5s)
let i1 = -i(vload1)
let i2 = -i(vload2)
wrdata pins_5.dat level i1 i2
.endc
.end
