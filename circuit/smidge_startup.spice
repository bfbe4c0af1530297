.subckt smidge_startup VDD VSS PG PC SU

* LOOP CURRENT COPY
* One core unit on PG, so N1 follows the loop current and not a loop voltage. SU is left
* unused: a dead loop holds it near 0.58 V, which no SU-gated device tells from a running one.
XMCPa cp1 PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18     ; core unit, Iref/40
XMCPb cp2 PG cp1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMCPc cp3 PG cp2 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMCPd N1 PG cp3 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18

* DIODE STACK
* Three Mn1 units in series lift N1 to 1.5 V or more at 1.4 nA, so the leaker is off while
* the loop runs. At 1.8 V and below the stack meets VDD and the copy runs in triode (0.17 nA
* at slow_cold), which still leaves the sense far above the leaker.
XMDa N1 N1 N2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58          ; Mn1 unit, weak inversion at 1.4 nA
XMDb N2 N2 N3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDc N3 N3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LEAKER
* Gate on N1, which only the loop current lifts, so it is low in every dead state. The small
* gate lets the stack pull N1 down within 2 ms of the loop stopping.
XMLK SN N1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; 1 um2 gate, off at Vsg 0.47 V

* SENSE
XMSE SN N3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; twice XMDc, sinks 2 Icopy

* INJECTION
* SN pulls PC as well as PG, because a mirror held off by its cascodes never starts. L=4
* limits the kick to a few uA: at L=1 the loop overshot to 4 uA from a dead state and had
* not settled 3 ms later at slow_cold, and at L=8 it started too late.
XMIG PG SN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIC PC SN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
