.subckt smidge_startup VDD VSS PG PC SU

* LEAKER
* Gate on SU, which is 0 V while the loop is dead and over 1 V once it runs, so the leaker
* is fully on only when it is needed.
XMLKa VDD SU lk1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMLKb lk1 SU SN VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18

* SENSE
XMSE SN SU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58              ; strong inversion once SU > 1 V

* INJECTION
* SN pulls PC as well as PG, because a mirror held off by its cascodes never starts. L=4
* limits the kick to a few uA: at L=1 the loop overshot to 4 uA from a dead state and had
* not settled 3 ms later at slow_cold, and at L=8 it started too late.
XMIG PG SN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIC PC SN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
