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
* Gmin and source stepping fail on this loop at some corners, and ngspice's default fallback,
* a 10 us transient, then leaves it half started. A 4 ms transient lands the running state.
optran 1 1 1 2u 4m 0
op
let loop_na = (-i(vload1) - i(vload2)) / 4 * 1e9
echo "loop_na = $&loop_na"

ac dec 20 0.01 1e6
let zc = v(xdut.pg)

alterparam freeze = 1
reset
op
let loop_frozen_na = (-i(vload1) - i(vload2)) / 4 * 1e9
echo "loop_frozen_na = $&loop_frozen_na"
ac dec 20 0.01 1e6
let z0 = v(xdut.pg)
let t = 1 - z0 / ac1.zc
let one_minus_t = z0 / ac1.zc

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
let zmag = abs(ac1.zc)
let zdc = zmag[0]
meas ac pole_open_hz when tmag = $&tdc/sqrt(2) fall=1
meas ac pole_closed_hz when zmag = $&zdc/sqrt(2) fall=1
let tau_pred = 1e6 / (2 * pi * pole_open_hz * margin)
let tau_closed = 1e6 / (2 * pi * pole_closed_hz)
echo "tail_predicted_us = $&tau_pred"
echo "tail_closed_us = $&tau_closed"
wrdata loop_gain.dat real(t) imag(t) abs(ac1.zc) abs(z0)
.endc
.end
