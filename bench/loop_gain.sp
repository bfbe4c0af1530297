smidge-bias return ratio of the core's loop at PG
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

* TEST CURRENT AND FROZEN LOOP
* PG's diode branch and the nMOS cascode that closes the loop both sit inside the core, so the
* loop cannot be split at PG from here. We read the return ratio from Blackman's relation at PG
* instead: Zc is PG's impedance with the loop closed, Z0 the same with the nodes that set the
* closing current (DA, G4 and SU) held at AC ground, and T = 1 - Z0/Zc. The hold is a
* conductance of 1 S per Hz of the AC frequency, which is zero in the operating point, so both
* runs linearise the same state. A large capacitor would hold these nodes at 0 V through the
* transient that finds the operating point.
.param freeze = 0
Itest 0 xdut.pg DC 0 AC 1
Bfreeze_da xdut.da 0 I = {freeze} * hertz * v(xdut.da)
Bfreeze_g4 xdut.g4 0 I = {freeze} * hertz * v(xdut.g4)
Bfreeze_su xdut.su 0 I = {freeze} * hertz * v(xdut.su)

.control
* Newton's method and gmin stepping can settle in the zero-current state, and ngspice's own
* fallback leaves the loop half started, so every operating point comes from a 10 ms transient
* at full supply from 0 V.
optran 0 0 0 10u 10m 0
op

* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end

let loop_na = (-i(vload1) - i(vload2)) / 4 * 1e9
echo "loop_na = $&loop_na"
* ngspice numbers its plots in no fixed order, so the runs are named by their plots
set running_plot = $curplot

* NEWTON'S OPERATING POINT
* The hold depends on hertz, so the AC analysis solves the operating point again at every
* frequency, where a forced transient fails with too small a time step. The AC analysis takes
* Newton's method instead, and an operating point by the same method must land within 1% of the
* state above. The start-up's floating nodes move the state by up to 0.06% with the path.
optran 1 1 1 10u 10m 0
op
let newton_na = (-i(vload1) - i(vload2)) / 4 * 1e9
let running_na = {$running_plot}.loop_na
if abs(newton_na - running_na) gt 0.01 * running_na
  echo "Error: Newton's operating point is not the running state"
end

ac dec 20 0.01 1e6
let zc = v(xdut.pg)
set closed_plot = $curplot

* FROZEN RUN
* The reset drops the optran setting, and Newton's method must land the same state again.
alterparam freeze = 1
reset
optran 1 1 1 10u 10m 0
op
let loop_frozen_na = (-i(vload1) - i(vload2)) / 4 * 1e9
echo "loop_frozen_na = $&loop_frozen_na"
let running_na = {$running_plot}.loop_na
if abs(loop_frozen_na - running_na) gt 0.01 * running_na
  echo "Error: the frozen run's operating point is not the closed loop's running state"
end
ac dec 20 0.01 1e6
let z0 = v(xdut.pg)
let t = 1 - z0 / {$closed_plot}.zc
let one_minus_t = z0 / {$closed_plot}.zc

* DC FIGURES
let t_dc = real(t[0])
echo "return_ratio = $&t_dc"
let margin = real(one_minus_t[0])
echo "one_minus_t = $&margin"

* POLES
* The open loop's dominant pole is where |T| falls 3 dB, and the closed loop's is where |Zc|
* falls 3 dB. A dominant-pole loop settles with tau = 1 / (2 pi f_open (1 - T)).
let tmag = abs(t)
let tdc = tmag[0]
let zmag = abs({$closed_plot}.zc)
let zdc = zmag[0]
meas ac pole_open_hz when tmag = $&tdc/sqrt(2) fall=1
meas ac pole_closed_hz when zmag = $&zdc/sqrt(2) fall=1
let tau_pred = 1e6 / (2 * pi * pole_open_hz * margin)
let tau_closed = 1e6 / (2 * pi * pole_closed_hz)
echo "tail_predicted_us = $&tau_pred"
echo "tail_closed_us = $&tau_closed"
wrdata loop_gain.dat real(t) imag(t) abs({$closed_plot}.zc) abs(z0)
.endc
.end
