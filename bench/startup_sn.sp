smidge-bias start-up sense node with the loop running

* SUPPLY AND DUT
Vdd VDD 0 {vdd}
XDUT VDD 0 PG PC SU smidge_startup

* SU AT ITS RUNNING VOLTAGE
Vsu SUS 0 1.07
Rsu SUS SU 100k

* MIRROR LOADS
* PG sees a core branch in diode connection and PC the cascode bias diode
XLPG PG PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XLPCa VDD PC pc1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLPCb pc1 PC PC VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18

.control
op
let sn = v(xdut.sn)*1e3
echo "sn_mv = $&sn"
.endc
.end
