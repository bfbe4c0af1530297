smidge-bias trim-code changes while running
.include $ROOT/circuit/smidge_bias_wired.spice

Vdd VDD 0 {vdd}
XDUT VDD 0 PD T0 T1 T2 T3 T4 T5 IOUT1 IOUT2 smidge_bias
RPD PD 0 1k

* TRIM PINS
* Codes 63, 0, 63, 32 and 31, each held 500 us, with 10 ns edges through 1 kOhm. The
* transient starts from the operating point at code 63; the DC values serve the operating
* points at the other codes.
VP0 P0 0 DC 0 PWL(0 {vdd} 50u {vdd} 50.01u 0 550u 0 550.01u {vdd} 1050u {vdd} 1050.01u 0 1550u 0 1550.01u {vdd})
VP1 P1 0 DC 0 PWL(0 {vdd} 50u {vdd} 50.01u 0 550u 0 550.01u {vdd} 1050u {vdd} 1050.01u 0 1550u 0 1550.01u {vdd})
VP2 P2 0 DC 0 PWL(0 {vdd} 50u {vdd} 50.01u 0 550u 0 550.01u {vdd} 1050u {vdd} 1050.01u 0 1550u 0 1550.01u {vdd})
VP3 P3 0 DC 0 PWL(0 {vdd} 50u {vdd} 50.01u 0 550u 0 550.01u {vdd} 1050u {vdd} 1050.01u 0 1550u 0 1550.01u {vdd})
VP4 P4 0 DC 0 PWL(0 {vdd} 50u {vdd} 50.01u 0 550u 0 550.01u {vdd} 1050u {vdd} 1050.01u 0 1550u 0 1550.01u {vdd})
VP5 P5 0 DC 0 PWL(0 {vdd} 50u {vdd} 50.01u 0 550u 0 550.01u {vdd} 1050u {vdd} 1050.01u {vdd} 1550u {vdd} 1550.01u 0)
RT0 P0 T0 1k
RT1 P1 T1 1k
RT2 P2 T2 1k
RT3 P3 T3 1k
RT4 P4 T4 1k
RT5 P5 T5 1k

* RECEIVING LOADS
Vload1 VL1 0 1.8
Vload2 VL2 0 1.8
XL1 IOUT1 IOUT1 VL1 VL1 sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2 IOUT2 IOUT2 VL2 VL2 sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(vload1) i(vload2) v(t5) v(t0) v(vdd) v(xdut.xstartup.sn)

* ngspice's transient operating point takes each source's value at time 0, not its DC value, so
* this deck keeps Newton's method, and a result off the running state voids the run.

* OPERATING POINTS AT THE CODES THAT FOLLOW A CHANGE
* every pin's DC value is 0 here, so the first is code 0
op

* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end

let full = v(vdd)
set full = "$&full"
let i1 = -i(vload1)
let i2 = -i(vload2)
wrdata op00.dat i1 i2
alter VP5 dc = $full
op

* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end

let i1 = -i(vload1)
let i2 = -i(vload2)
wrdata op32.dat i1 i2
alter VP0 dc = $full
alter VP1 dc = $full
alter VP2 dc = $full
alter VP3 dc = $full
alter VP4 dc = $full
op

* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end

let i1 = -i(vload1)
let i2 = -i(vload2)
wrdata op63.dat i1 i2
alter VP5 dc = 0
op

* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end

let i1 = -i(vload1)
let i2 = -i(vload2)
wrdata op31.dat i1 i2

tran 0.1u 2.05m 0 1u
let i1 = -i(vload1)
let i2 = -i(vload2)
let t5 = v(t5)
let t0 = v(t0)
wrdata code_step.dat i1 i2 t5 t0
.endc
.end
