smidge-bias DAC alone, steps over all 64 codes

Vdd VDD 0 {vdd}
XDUT VDD 0 PG PC T0 T1 T2 T3 T4 T5 IDAC smidge_dac

* GATE LINES
* One core branch, diode-connected through its cascode, sets PG from an ideal 55 nA. PC comes
* from a copy of the core's PC diode fed with the bias branch's quarter current.
Iref PG 0 55n
XP1 p1 PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XP2 p2 PG p1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XP3 p3 PG p2 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XP4 p4 PG p3 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XPC PG PC p4 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
Ibias PC 0 13.75n
XPDa VDD PC pd1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPDb pd1 PC PC VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18

* OUTPUT
* the sink's input sits at 0.45 to 0.53 V over the three corners
Vidac IDAC 0 0.5

* TRIM PINS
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
* An idle event-driven instance sends the DC sweep through the XSPICE path, which starts each
* point from the last one, as in the whole-macro DAC bench.
.option reltol=1e-6 abstol=1e-13
Aevent idle event_hold
.model event_hold d_pulldown

.control
dc Vcode 0 63 1
let idac = i(vidac)
let mid = idac[32]
let step = idac[1,63] - idac[0,62]
let step_max_pct = 100 * vecmax(step) / mid
let step_min_pct = 100 * vecmin(step) / mid
let idac_mid_na = 1e9 * mid
print step_max_pct step_min_pct idac_mid_na
wrdata dac_alone.dat idac
.endc
.end
