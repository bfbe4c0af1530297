smidge-bias trim-code changes while running
.include $ROOT/circuit/smidge_bias_wired.spice

Vdd VDD 0 {vdd}
XDUT VDD 0 PD T0 T1 T2 T3 T4 T5 IOUT1 IOUT2 smidge_bias
RPD PD 0 1k

* TRIM PINS
* Codes 63, 0, 63, 32 and 31, each held 500 us, with 10 ns edges through 1 kOhm
VP0 P0 0 PWL(0 {vdd} 50u {vdd} 50.01u 0 550u 0 550.01u {vdd} 1050u {vdd} 1050.01u 0 1550u 0 1550.01u {vdd})
VP1 P1 0 PWL(0 {vdd} 50u {vdd} 50.01u 0 550u 0 550.01u {vdd} 1050u {vdd} 1050.01u 0 1550u 0 1550.01u {vdd})
VP2 P2 0 PWL(0 {vdd} 50u {vdd} 50.01u 0 550u 0 550.01u {vdd} 1050u {vdd} 1050.01u 0 1550u 0 1550.01u {vdd})
VP3 P3 0 PWL(0 {vdd} 50u {vdd} 50.01u 0 550u 0 550.01u {vdd} 1050u {vdd} 1050.01u 0 1550u 0 1550.01u {vdd})
VP4 P4 0 PWL(0 {vdd} 50u {vdd} 50.01u 0 550u 0 550.01u {vdd} 1050u {vdd} 1050.01u 0 1550u 0 1550.01u {vdd})
VP5 P5 0 PWL(0 {vdd} 50u {vdd} 50.01u 0 550u 0 550.01u {vdd} 1050u {vdd} 1050.01u {vdd} 1550u {vdd} 1550.01u 0)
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

* Newton's method and gmin stepping can settle in the zero-current state, and ngspice's own
* fallback leaves the loop half started, so every operating point comes from a 10 ms transient
* at full supply from 0 V. That transient takes each source's value at time 0, not its DC value.
optran 0 0 0 10u 10m 0

* CODE CHANGES FROM 63
tran 0.1u 2.05m 0 1u
let i1 = -i(vload1)
let i2 = -i(vload2)
let t5 = v(t5)
let t0 = v(t0)
wrdata code_step.dat i1 i2 t5 t0

* OPERATING POINTS AT THE CODES THAT FOLLOW A CHANGE
* each pin's waveform is held at the code's level
let full = vecmax(v(vdd))
set full = "$&full"
alter @vp0[pwl] = [ 0 0 1 0 ]
alter @vp1[pwl] = [ 0 0 1 0 ]
alter @vp2[pwl] = [ 0 0 1 0 ]
alter @vp3[pwl] = [ 0 0 1 0 ]
alter @vp4[pwl] = [ 0 0 1 0 ]
alter @vp5[pwl] = [ 0 0 1 0 ]
op

* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end

let i1 = -i(vload1)
let i2 = -i(vload2)
wrdata op00.dat i1 i2

alter @vp5[pwl] = [ 0 $full 1 $full ]
op

* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end

let i1 = -i(vload1)
let i2 = -i(vload2)
wrdata op32.dat i1 i2

alter @vp0[pwl] = [ 0 $full 1 $full ]
alter @vp1[pwl] = [ 0 $full 1 $full ]
alter @vp2[pwl] = [ 0 $full 1 $full ]
alter @vp3[pwl] = [ 0 $full 1 $full ]
alter @vp4[pwl] = [ 0 $full 1 $full ]
op

* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end

let i1 = -i(vload1)
let i2 = -i(vload2)
wrdata op63.dat i1 i2

alter @vp5[pwl] = [ 0 0 1 0 ]
op

* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end

let i1 = -i(vload1)
let i2 = -i(vload2)
wrdata op31.dat i1 i2
.endc
.end
