smidge-bias sink copy ratio at 0.4 V and at the supply

Vdd VDD 0 {vdd}
XDUT VDD 0 PG PC IDAC IOUT1 IOUT2 VDD 0 smidge_sink

* DAC CURRENT
* the untrimmed mid-code current
Idac VDD IDAC 110n

* PG AND PC
* A diode-connected copy of one core branch (40 units in four series sections and a cascode)
* sets PG from 55 nA, and a two-section diode fed with a quarter branch sets PC, as in the core.
Iref PG 0 55n
XB1 b1 PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XB2 b2 PG b1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XB3 b3 PG b2 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XB4 b4 PG b3 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XBC PG PC b4 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
Ipc PC 0 13.75n
XPDa VDD PC pd1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPDb pd1 PC PC VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18

* OUTPUT SOURCES
VO1 IOUT1 0 0.4
VO2 IOUT2 0 0.4

.option reltol=1e-6 abstol=1e-13

.control
save v(VDD) i(VO1) i(VO2)

* Newton's method and gmin stepping can settle in the zero-current state, and ngspice's own
* fallback leaves the loop half started, so every operating point comes from a 10 ms transient
* at full supply from 0 V.
optran 0 0 0 10u 10m 0

let idac = 110e-9

* OUTPUTS AT 0.4 V
op
let low1 = -i(VO1) / idac - 1
let low2 = -i(VO2) / idac - 1
let vsupply = v(VDD)

* OUTPUTS AT THE SUPPLY
alter VO1 dc = $&vsupply
alter VO2 dc = $&vsupply
op
let high1 = -i(VO1) / idac - 1
let high2 = -i(VO2) / idac - 1

* FIGURES
let errors = vector(4)
let errors[0] = op1.low1
let errors[1] = op1.low2
let errors[2] = high1
let errors[3] = high2
let error_pct = vecmax(abs(errors)) * 100
let worst = errors[0]
let index = 1
while index < 4
  if abs(errors[index]) > abs(worst)
    let worst = errors[index]
  end
  let index = index + 1
end
let error_signed_pct = worst * 100
let low1_pct = errors[0] * 100
let low2_pct = errors[1] * 100
let high1_pct = errors[2] * 100
let high2_pct = errors[3] * 100
echo "low1_pct = $&low1_pct"
echo "low2_pct = $&low2_pct"
echo "high1_pct = $&high1_pct"
echo "high2_pct = $&high2_pct"
echo "error_pct = $&error_pct"
echo "error_signed_pct = $&error_signed_pct"
.endc
.end
