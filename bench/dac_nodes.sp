smidge-bias DAC summing and dump nodes at codes 0, 32 and 63
* with the smallest saturation margin (VDS above the model's VDSAT) of the units' drain-side
* sections, and the margins of the output and dump cascodes, at each code
.include $ROOT/circuit/smidge_bias_wired.spice

Vdd VDD 0 {vdd}
XDUT VDD 0 PD T0 T1 T2 T3 T4 T5 IOUT1 IOUT2 smidge_bias
RPD PD 0 1k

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
* Newton's method and gmin stepping can settle in the zero-current state, and ngspice's own
* fallback leaves the loop half started, so every operating point comes from a 10 ms transient
* at full supply from 0 V.
optran 0 0 0 10u 10m 0

op

* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end

let full = v(vdd)
set full = "$&full"
let s0 = v(xdut.xdac.sum)
let d0 = v(xdut.xdac.dump)
let pg0 = v(xdut.pg)
* drain-side section of each group of units, and the two cascodes, at code 0
let u0 = abs(@m.xdut.xdac.xmfd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmfd.msky130_fd_pr__pfet_01v8[vdsat])
let u0 = min(u0, abs(@m.xdut.xdac.xmb0d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmb0d.msky130_fd_pr__pfet_01v8[vdsat]))
let u0 = min(u0, abs(@m.xdut.xdac.xmb1d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmb1d.msky130_fd_pr__pfet_01v8[vdsat]))
let u0 = min(u0, abs(@m.xdut.xdac.xmb2d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmb2d.msky130_fd_pr__pfet_01v8[vdsat]))
let u0 = min(u0, abs(@m.xdut.xdac.xmb3d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmb3d.msky130_fd_pr__pfet_01v8[vdsat]))
let u0 = min(u0, abs(@m.xdut.xdac.xmb4d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmb4d.msky130_fd_pr__pfet_01v8[vdsat]))
let u0 = min(u0, abs(@m.xdut.xdac.xmb5d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmb5d.msky130_fd_pr__pfet_01v8[vdsat]))
let c0 = abs(@m.xdut.xdac.xmcas1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmcas1.msky130_fd_pr__pfet_01v8[vdsat])
let k0 = abs(@m.xdut.xdac.xmdump1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmdump1.msky130_fd_pr__pfet_01v8[vdsat])
alter VP5 dc = $full
op

* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end

let s32 = v(xdut.xdac.sum)
let d32 = v(xdut.xdac.dump)
let pg32 = v(xdut.pg)
* drain-side section of each group of units, and the two cascodes, at code 32
let u32 = abs(@m.xdut.xdac.xmfd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmfd.msky130_fd_pr__pfet_01v8[vdsat])
let u32 = min(u32, abs(@m.xdut.xdac.xmb0d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmb0d.msky130_fd_pr__pfet_01v8[vdsat]))
let u32 = min(u32, abs(@m.xdut.xdac.xmb1d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmb1d.msky130_fd_pr__pfet_01v8[vdsat]))
let u32 = min(u32, abs(@m.xdut.xdac.xmb2d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmb2d.msky130_fd_pr__pfet_01v8[vdsat]))
let u32 = min(u32, abs(@m.xdut.xdac.xmb3d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmb3d.msky130_fd_pr__pfet_01v8[vdsat]))
let u32 = min(u32, abs(@m.xdut.xdac.xmb4d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmb4d.msky130_fd_pr__pfet_01v8[vdsat]))
let u32 = min(u32, abs(@m.xdut.xdac.xmb5d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmb5d.msky130_fd_pr__pfet_01v8[vdsat]))
let c32 = abs(@m.xdut.xdac.xmcas1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmcas1.msky130_fd_pr__pfet_01v8[vdsat])
let k32 = abs(@m.xdut.xdac.xmdump1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmdump1.msky130_fd_pr__pfet_01v8[vdsat])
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

let s63 = v(xdut.xdac.sum)
let d63 = v(xdut.xdac.dump)
let pg63 = v(xdut.pg)
* drain-side section of each group of units, and the two cascodes, at code 63
let u63 = abs(@m.xdut.xdac.xmfd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmfd.msky130_fd_pr__pfet_01v8[vdsat])
let u63 = min(u63, abs(@m.xdut.xdac.xmb0d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmb0d.msky130_fd_pr__pfet_01v8[vdsat]))
let u63 = min(u63, abs(@m.xdut.xdac.xmb1d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmb1d.msky130_fd_pr__pfet_01v8[vdsat]))
let u63 = min(u63, abs(@m.xdut.xdac.xmb2d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmb2d.msky130_fd_pr__pfet_01v8[vdsat]))
let u63 = min(u63, abs(@m.xdut.xdac.xmb3d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmb3d.msky130_fd_pr__pfet_01v8[vdsat]))
let u63 = min(u63, abs(@m.xdut.xdac.xmb4d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmb4d.msky130_fd_pr__pfet_01v8[vdsat]))
let u63 = min(u63, abs(@m.xdut.xdac.xmb5d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmb5d.msky130_fd_pr__pfet_01v8[vdsat]))
let c63 = abs(@m.xdut.xdac.xmcas1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmcas1.msky130_fd_pr__pfet_01v8[vdsat])
let k63 = abs(@m.xdut.xdac.xmdump1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdac.xmdump1.msky130_fd_pr__pfet_01v8[vdsat])
echo "sum0 = $&op1.s0"
echo "dump0 = $&op1.d0"
echo "pg0 = $&op1.pg0"
echo "sum32 = $&op2.s32"
echo "dump32 = $&op2.d32"
echo "pg32 = $&op2.pg32"
echo "sum63 = $&s63"
echo "dump63 = $&d63"
echo "pg63 = $&pg63"
echo "unit_margin0 = $&op1.u0"
echo "cascode_margin0 = $&op1.c0"
echo "dump_margin0 = $&op1.k0"
echo "unit_margin32 = $&op2.u32"
echo "cascode_margin32 = $&op2.c32"
echo "dump_margin32 = $&op2.k32"
echo "unit_margin63 = $&u63"
echo "cascode_margin63 = $&c63"
echo "dump_margin63 = $&k63"
.endc
.end
