smidge-bias DAC summing and dump nodes at codes 0, 32 and 63
.include $ROOT/circuit/smidge_bias.spice

Vdd VDD 0 {vdd}
XDUT VDD 0 T0 T1 T2 T3 T4 T5 IOUT1 IOUT2 smidge_bias

* TRIM PINS
* every pin at 0 V for the first operating point, code 0
VP0 T0 0 0
VP1 T1 0 0
VP2 T2 0 0
VP3 T3 0 0
VP4 T4 0 0
VP5 T5 0 0

* RECEIVING LOADS
Vload1 VL1 0 1.8
Vload2 VL2 0 1.8
XL1 IOUT1 IOUT1 VL1 VL1 sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2 IOUT2 IOUT2 VL2 VL2 sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
let full = v(vdd)
set full = "$&full"
let s0 = v(xdut.xdac.sum)
let d0 = v(xdut.xdac.dump)
let pg0 = v(xdut.pg)
alter VP5 dc = $full
op
let s32 = v(xdut.xdac.sum)
let d32 = v(xdut.xdac.dump)
let pg32 = v(xdut.pg)
alter VP0 dc = $full
alter VP1 dc = $full
alter VP2 dc = $full
alter VP3 dc = $full
alter VP4 dc = $full
op
let s63 = v(xdut.xdac.sum)
let d63 = v(xdut.xdac.dump)
let pg63 = v(xdut.pg)
echo "sum0 = $&op1.s0"
echo "dump0 = $&op1.d0"
echo "pg0 = $&op1.pg0"
echo "sum32 = $&op2.s32"
echo "dump32 = $&op2.d32"
echo "pg32 = $&op2.pg32"
echo "sum63 = $&s63"
echo "dump63 = $&d63"
echo "pg63 = $&pg63"
.endc
.end
