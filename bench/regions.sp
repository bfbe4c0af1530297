smidge-bias device regions at mid code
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

* HEADROOM NODES
let node = v(xdut.pg)
echo "node PG $&node V"
let node = v(xdut.pc)
echo "node PC $&node V"
let node = v(xdut.su)
echo "node SU $&node V"
let node = v(xdut.g4)
echo "node G4 $&node V"
let node = v(xdut.xcore.sb) - v(xdut.xcore.y)
echo "node Mnb_vds $&node V"
let node = v(xdut.xcore.y)
echo "node Vdsy $&node V"
let node = v(xdut.xcore.x)
echo "node Vx $&node V"

* START-UP
* The comparator node D sits a few tens of mV above VSS while the test devices hold it, and
* the replica's X follows the core's X.
let node = v(xdut.xstartup.n1)
echo "node N1 $&node V"
let node = v(xdut.xstartup.d)
echo "node D $&node V"
let node = v(xdut.xstartup.r)
echo "node R $&node V"
let node = v(xdut.xstartup.x)
echo "node X_replica $&node V"

* SATURATED DEVICES, VDS ABOVE VDSAT
* Series stacks are judged at their drain-side section, because the other sections sit in
* triode by construction.
let satmin = 10
let margin = abs(@m.xdut.xcore.xmna1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmna1.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xcore.xmna1 saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xcore.xmnb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmnb1.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xcore.xmnb1 saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xcore.xmca.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmca.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xcore.xmca saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xcore.xmcb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmcb1.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xcore.xmcb1 saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xcore.xmn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmn1a.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xcore.xmn1a saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xcore.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xcore.xmn2 saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xcore.xmn4_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmn4_1.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xcore.xmn4_1 saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xcore.xmn5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmn5.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xcore.xmn5 saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xcore.xmnd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmnd.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xcore.xmnd saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xcore.xmne.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmne.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xcore.xmne saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xsink.xmin.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsink.xmin.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xsink.xmin saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xsink.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsink.xm1.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xsink.xm1 saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xsink.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsink.xm2.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xsink.xm2 saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xsink.xmnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsink.xmnb.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xsink.xmnb saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xsink.xminc.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xsink.xminc.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "region xsink.xminc saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xsink.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xsink.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "region xsink.xmc1 saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xsink.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xsink.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "region xsink.xmc2 saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xcore.xmp1d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmp1d.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xcore.xmp1d saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xcore.xmp2d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmp2d.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xcore.xmp2d saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xcore.xmp7d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmp7d.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xcore.xmp7d saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xcore.xmpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmpc1.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xcore.xmpc1 saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xcore.xmpc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmpc2.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xcore.xmpc2 saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xcore.xmpc3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmpc3.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xcore.xmpc3 saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xcore.xmpc7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmpc7.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xcore.xmpc7 saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xsink.xmpbc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsink.xmpbc.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xsink.xmpbc saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xsink.xmpb4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsink.xmpb4.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xsink.xmpb4 saturation margin $&margin V"
let satmin = min(satmin, margin)

let margin = abs(@m.xdut.xstartup.xmcc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xstartup.xmcc.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xstartup.xmcc saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xstartup.xmcb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xstartup.xmcb.msky130_fd_pr__pfet_01v8[vdsat])
echo "region xstartup.xmcb saturation margin $&margin V"
let satmin = min(satmin, margin)
let margin = abs(@m.xdut.xstartup.xmr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xstartup.xmr.msky130_fd_pr__nfet_01v8[vdsat])
echo "region xstartup.xmr saturation margin $&margin V"
let satmin = min(satmin, margin)

* TRIODE DEVICES, OVERDRIVE ABOVE VDS
let trimin = 10
let margin = @m.xdut.xcore.xmny1.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xmny1.msky130_fd_pr__nfet_01v8[vth] - @m.xdut.xcore.xmny1.msky130_fd_pr__nfet_01v8[vds]
echo "region xcore.xmny1 triode margin $&margin V"
let trimin = min(trimin, margin)
let margin = @m.xdut.xcore.xmny8.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xmny8.msky130_fd_pr__nfet_01v8[vth] - @m.xdut.xcore.xmny8.msky130_fd_pr__nfet_01v8[vds]
echo "region xcore.xmny8 triode margin $&margin V"
let trimin = min(trimin, margin)
let margin = @m.xdut.xcore.xmnx1a.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xmnx1a.msky130_fd_pr__nfet_01v8[vth] - @m.xdut.xcore.xmnx1a.msky130_fd_pr__nfet_01v8[vds]
echo "region xcore.xmnx1a triode margin $&margin V"
let trimin = min(trimin, margin)
let margin = @m.xdut.xcore.xmnx4a.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xmnx4a.msky130_fd_pr__nfet_01v8[vth] - @m.xdut.xcore.xmnx4a.msky130_fd_pr__nfet_01v8[vds]
echo "region xcore.xmnx4a triode margin $&margin V"
let trimin = min(trimin, margin)

let margin = @m.xdut.xstartup.xmx1.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xstartup.xmx1.msky130_fd_pr__nfet_01v8[vth] - @m.xdut.xstartup.xmx1.msky130_fd_pr__nfet_01v8[vds]
echo "region xstartup.xmx1 triode margin $&margin V"
let trimin = min(trimin, margin)
let margin = @m.xdut.xstartup.xmx10.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xstartup.xmx10.msky130_fd_pr__nfet_01v8[vth] - @m.xdut.xstartup.xmx10.msky130_fd_pr__nfet_01v8[vds]
echo "region xstartup.xmx10 triode margin $&margin V"
let trimin = min(trimin, margin)

* COMPOSITE CASCODE LOWER DEVICES, REPORTED ONLY
let vov = @m.xdut.xcore.xmn3.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xmn3.msky130_fd_pr__nfet_01v8[vth]
let vds = @m.xdut.xcore.xmn3.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xmn3.msky130_fd_pr__nfet_01v8[vdsat]
echo "region xcore.xmn3 overdrive $&vov V, vds $&vds V, vdsat $&vdsat V"
let vov = @m.xdut.xcore.xmn6.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xmn6.msky130_fd_pr__nfet_01v8[vth]
let vds = @m.xdut.xcore.xmn6.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xmn6.msky130_fd_pr__nfet_01v8[vdsat]
echo "region xcore.xmn6 overdrive $&vov V, vds $&vds V, vdsat $&vdsat V"

let sat_margin_mv = satmin*1000
let triode_margin_mv = trimin*1000
echo "sat_margin_mv = $&sat_margin_mv"
echo "triode_margin_mv = $&triode_margin_mv"
.endc
.end
