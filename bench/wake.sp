smidge-bias wake-up from power-down, one PD sequence a run
.include $ROOT/circuit/smidge_bias_wired.spice

* PD SEQUENCES
* pd_case selects the sequence, and every sequence ends with a 1.5 ms wake-up window.
*   1  PD held high through the 100 us supply ramp, falls at 0.5 ms
*   2  1 us pulse from the running state
*   3  5 us pulse from the running state
*   4  500 us of power-down from the running state
*   5  burst of five 2 us pulses, 20 us apart, from the running state
*   6  PD falls from the power-down operating point, supply steady
.param ramp = {pd_case == 1 ? 1 : 0}
.param level0 = {(pd_case == 1 || pd_case == 6) ? vdd : 0}
.param fall0 = {pd_case == 1 ? 500u : 20u}
.param width = {pd_case == 2 ? 1u : pd_case == 3 ? 5u : pd_case == 4 ? 500u : 2u}
.param count = {pd_case == 5 ? 5 : (pd_case >= 2 && pd_case <= 4) ? 1 : 0}
.param period = {width + 18u}
.param first = {fall0 + 10u}
.param h1 = {count >= 1 ? vdd : 0}
.param h2 = {count >= 2 ? vdd : 0}
.param h3 = {count >= 3 ? vdd : 0}
.param h4 = {count >= 4 ? vdd : 0}
.param h5 = {count >= 5 ? vdd : 0}
.param lastfall = {count > 0 ? first + (count - 1) * period + width : fall0}
.csparam tstop = {lastfall + 1.5m}

* SUPPLY AND POWER-DOWN PIN
* Edges are 10 ns through 1 kOhm, and PD held high through the supply ramp rises with it. The DC
* values, full supply and PD low, serve the operating point.
Vdd VDD 0 DC {vdd} PWL(0 {vdd * (1 - ramp)} 100u {vdd})
Vpd PDS 0 DC 0 PWL(0 {level0 * (1 - ramp)} {fall0 / 5} {level0} {fall0} {level0} {fall0 + 10n} 0
+ {first} 0 {first + 10n} {h1} {first + width} {h1} {first + width + 10n} 0
+ {first + period} 0 {first + period + 10n} {h2} {first + period + width} {h2} {first + period + width + 10n} 0
+ {first + 2 * period} 0 {first + 2 * period + 10n} {h3} {first + 2 * period + width} {h3} {first + 2 * period + width + 10n} 0
+ {first + 3 * period} 0 {first + 3 * period + 10n} {h4} {first + 3 * period + width} {h4} {first + 3 * period + width + 10n} 0
+ {first + 4 * period} 0 {first + 4 * period + 10n} {h5} {first + 4 * period + width} {h5} {first + 4 * period + width + 10n} 0)
RPD PDS PD 1k
XDUT VDD 0 PD T0 T1 T2 T3 T4 T5 IOUT1 IOUT2 smidge_bias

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

* INJECTION SENSE
* The injection sits inside the drawn start-up, where no device probe reaches, so the bench
* reads it as the current that PG and PC lose to copies of the injection devices on copies of
* SN, PG and PC.
ESN SNC 0 xdut.xstartup.sn 0 1
EPG PGC 0 xdut.pg 0 1
EPC PCC 0 xdut.pc 0 1
VRIG PGC RG 0
VRIC PCC RC 0
XRIG RG SNC injection_chain
XRIC RC SNC injection_chain
.subckt injection_chain D G
X1 D G s1 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
X2 s1 G s2 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
X3 s2 G s3 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
X4 s3 G s4 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
X5 s4 G s5 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
X6 s5 G s6 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
X7 s6 G s7 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
X8 s7 G 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

.control
save i(vload1) i(vload2) v(xdut.xstartup.sn) i(vrig) i(vric) v(pd) v(vdd)

* OPERATING POINT WITH PD LOW AT FULL SUPPLY
* Newton's method and gmin stepping can settle in the zero-current state, and ngspice's own
* fallback leaves the loop half started, so the operating point comes from a 10 ms transient at
* full supply from 0 V. That transient takes each source's value at time 0, not its DC value, so
* both waveforms are held at their DC values for it and put back for the sequence.
let supply_level = @vdd[dc]
let supply_wave = @vdd[pwl]
let pd_wave = @vpd[pwl]
set supply_points = ( $&supply_wave )
set pd_points = ( $&pd_wave )
alter @vdd[pwl] = [ 0 $&supply_level 1 $&supply_level ]
alter @vpd[pwl] = [ 0 0 1 0 ]
optran 0 0 0 10u 10m 0
op

* RUNNING STATE
if vecmax(v(xdut.xstartup.sn)) gt 0.1 or vecmin(-i(vload1)) lt 30n or vecmin(-i(vload2)) lt 30n or vecmax(-i(vload1)) gt 300n or vecmax(-i(vload2)) gt 300n
  echo "Error: not the running state, which holds SN under 0.1 V and both outputs within 30 to 300 nA"
end

let i1 = -i(vload1)
let i2 = -i(vload2)
* Iref from the mirror ratios: 40 units in a core branch, 80 in the DAC at mid code
let iref = (i1 + i2) / 4
wrdata op.dat i1 i2 iref

* WAVEFORMS BACK
* The points pass through six-digit text, so a waveform that does not come back exactly voids the run.
alter @vdd[pwl] = [ $supply_points ]
alter @vpd[pwl] = [ $pd_points ]
let supply_back = @vdd[pwl]
let pd_back = @vpd[pwl]
if length(supply_back) ne length(supply_wave) or length(pd_back) ne length(pd_wave)
  echo "Error: the supply or PD waveform lost points when put back"
else
  if vecmax(abs(supply_back - supply_wave)) gt 1p or vecmax(abs(pd_back - pd_wave)) gt 1p
    echo "Error: the supply or PD waveform changed when put back"
  end
end

* INITIAL POINT OF THE SEQUENCE
* A sequence from the running state starts from the same transient. One that starts at 0 V or in
* power-down has no zero-current state to fall into, and keeps Newton's method.
if abs(supply_wave[1] - supply_level) gt 1u or abs(pd_wave[1]) gt 1u
  optran 1 1 1 10u 10m 0
end

tran 2u $&tstop
let i1 = -i(vload1)
let i2 = -i(vload2)
let sn = v(xdut.xstartup.sn)
let iinj = i(vrig) + i(vric)
let pd = v(pd)
let supply = v(vdd)
wrdata wake.dat i1 i2 sn iinj pd supply
.endc
.end
