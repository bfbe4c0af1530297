smidge-bias start-up comparator against loop current, PG swept open-loop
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

* OUTPUTS
Vload1 IOUT1 0 1.0
Vload2 IOUT2 0 1.0

* OPEN LOOP
* PG is forced, so every branch carries the current of one PG level and the loop's own
* equilibrium is where the source on PG carries nothing. D is held at mid supply, where the
* pull-up and the test devices are both saturated, and its source carries their difference.
* SN is held at VSS, so the injection stays off. PG stays under 1.62 V, the lowest supply.
Vpg xdut.pg 0 1.6
Vd xdut.xstartup.d 0 0.8
Vsn xdut.xstartup.sn 0 0

* PULL-UP COPY
* a copy of XMCB with its drain at D's level, which reads the pull-up alone
XCOPY COPY xdut.pg VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
Vcopy COPY 0 0.8

* SWEEP FORM
* an idle event-driven instance warm-starts each point of the sweep (see bench/line.sp)
.option reltol=1e-6 abstol=1e-13
Aevent idle event_hold
.model event_hold d_pulldown

.control
dc Vpg 0.3 1.6 0.005
let iout = -i(vload1)
let ipg = i(vpg)
let net = i(vd)
let pullup = i(vcopy)
wrdata trip.dat iout ipg net pullup
.endc
.end
