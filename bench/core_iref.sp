smidge-bias core branch current without the start-up

* SUPPLY AND DUT
Vdd VDD 0 {vdd} PWL(0 0 100u {vdd})
XDUT VDD 0 PG PC SU G4 DA VDD 0 smidge_core

* BRANCH COPY
XC1 c1 PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XC2 c2 PG c1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XC3 c3 PG c2 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XC4 c4 PG c3 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XCC OUT PC c4 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* KICK
* The core alone rests with no current, so an nMOS like the start-up's injection devices pulls
* PG and PC low during the supply ramp and is off from 120 us.
Vkick KG 0 PWL(0 0 20u 1.8 100u 1.8 120u 0)
XKG PG KG 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKC PC KG 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* RECEIVING LOAD
* a pfet diode into its own 0 V supply, which reads the current
Vrx RX 0 0
XRX RX RX OUT OUT sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
* At 2 ms the tail of the start is still about 0.5% above the operating point.
tran 2u 2m
let iref = i(vrx)*1e9
meas tran iref_na find iref at=2m
.endc
.end
