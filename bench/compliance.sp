compliance of the two sink outputs from 0.4 V to 1.98 V at mid code
.include $ROOT/circuit/smidge_bias_wired.spice

Vdd VDD 0 {vdd}
XDUT VDD 0 PD T0 T1 T2 T3 T4 T5 IOUT1 IOUT2 smidge_bias
RPD PD 0 1k

* TRIM PINS AT MID CODE
VT0 t0_drive 0 0
VT1 t1_drive 0 0
VT2 t2_drive 0 0
VT3 t3_drive 0 0
VT4 t4_drive 0 0
VT5 t5_drive 0 {vdd}
RT0 t0_drive T0 1k
RT1 t1_drive T1 1k
RT2 t2_drive T2 1k
RT3 t3_drive T3 1k
RT4 t4_drive T4 1k
RT5 t5_drive T5 1k

* OUTPUT SOURCES
* VO2 ties IOUT2 to the swept IOUT1. Its current is IOUT2, and VO1 carries both outputs.
VO1 IOUT1 0 1.0
VO2 IOUT1 IOUT2 0

* SWEEP FORM
* ngspice's HSPICE mode solves every point of a DC sweep from scratch, which this macro only
* passes with gmin stepping. An idle event-driven instance sends the sweep through the XSPICE
* path, which starts each point from the last one. A warm-started point stops as soon as it is
* within tolerance, so the sweep converges to 1 ppm and 0.1 pA.
.option reltol=1e-6 abstol=1e-13
Aevent idle event_hold
.model event_hold d_pulldown

.control
* Newton's method and gmin stepping can settle in the zero-current state, and ngspice's own
* fallback leaves the loop half started, so every operating point comes from a 10 ms transient
* at full supply from 0 V.
optran 0 0 0 10u 10m 0

set num_threads=1
save v(IOUT1) i(VO1) i(VO2) v(xdut.xstartup.sn)

* OPERATING POINT
op
let iout1_op = -i(VO1) - i(VO2)
let iout2_op = i(VO2)
if iout1_op < 10e-9 or iout2_op < 10e-9
  echo "error: an output is below 10 nA at the operating point, the core is off"
  let stop = core_off_at_operating_point
  quit 1
end

* SWEEP
* A sweep's first point starts from scratch and the others from the last point. Newton's method
* and stepping try first, and a 10 ms transient is the fallback. The forced transient at every
* point took about 10 s each and stopped with a time step too small at some points.
optran 1 1 1 10u 10m 0
dc VO1 0.4 1.98 0.02
let iout1 = -i(VO1) - i(VO2)
let iout2 = i(VO2)
wrdata compliance.dat iout1 iout2
if vecmin(iout1) < 10e-9 or vecmin(iout2) < 10e-9
  echo "error: an output falls below 10 nA during the sweep, the core is off"
  let stop = core_off_during_sweep
  quit 1
end
meas dc iout1_low find iout1 at=0.4
meas dc iout1_mid find iout1 at=1.0
meas dc iout1_high find iout1 at=1.98
meas dc iout2_low find iout2 at=0.4
meas dc iout2_mid find iout2 at=1.0
meas dc iout2_high find iout2 at=1.98

* FIGURES
let change1_pct = (vecmax(iout1) - vecmin(iout1)) / iout1_mid * 100
let change2_pct = (vecmax(iout2) - vecmin(iout2)) / iout2_mid * 100
if change1_pct >= change2_pct
  let change_pct = change1_pct
  let change_signed_pct = (iout1_high - iout1_low) / iout1_mid * 100
else
  let change_pct = change2_pct
  let change_signed_pct = (iout2_high - iout2_low) / iout2_mid * 100
end
print change1_pct
print change2_pct
print change_pct
print change_signed_pct
.endc

.end
