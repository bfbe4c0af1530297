.subckt smidge_startup VDD VSS PG PC G4 DA PD EN ENB

* POWER-DOWN INPUT
* PD's inverter is sized like the trim inputs', so it trips at about a third of VDD and draws
* little while the pin sits near it. EN is high in operation, ENB high in power-down.
XMB1p EN PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18   ; weak pull-up, as the trim inputs
XMB1n EN PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2p ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB2n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* LIVE DETECT
* Eight core units copy the loop current into three Mn1-sized diodes. Any loop current lifts
* N1 and turns the leaker off, so the leaker only acts on a dead loop.
XMCA N1 PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 mult=2   ; two L=20 sections, eight core units
XMDa N1 N1 N2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; Mn1 unit
XMDb N2 N2 N3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDc N3 N3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The stack keeps its charge for milliseconds without loop current, and a charged N1 holds
* the leaker off after a short power-down, so the stack is reset.
XMZ1 N1 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMZ2 N2 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMZ3 N3 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLK D N1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; charges D within microseconds when N1 is low

* REPLICA
* A weak-inversion diode over a copy of Mnx on G4, so X sits where the core's X does at every
* corner and the test devices see the pair's own current law. The replica's nodes are small and
* follow PG within microseconds, where DA and SU lag by hundreds.
XMCC R PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 mult=2   ; eight core units, a fifth of a branch
XMR R R X VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 16 um2 for a trip spread of a few percent
XMX1 X G4 x1 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; Mnx unit, ten in series for a fifth of the branch current
XMX2 x1 G4 x2 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX3 x2 G4 x3 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX4 x3 G4 x4 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX5 x4 G4 x5 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX6 x5 G4 x6 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX7 x6 G4 x7 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX8 x7 G4 x8 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX9 x8 G4 x9 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX10 x9 G4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R and X float while G4 is held low, and G4's fall at PD's rise pumps them 0.2 to 0.3 V under
* VSS, so the test devices start weak and the injection lets go late. They are reset with the rest.
XMZR R ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMZX X ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* COMPARATOR
* Four core units pull D up against the test devices, which sink the replica's current
* times about exp(V(X)/Vt). With PG swept open-loop at the 16 crossings (bench/trip.sp),
* they sink 1.51 to 1.73 times the pull-up at the operating point and lose below 25 to 33%
* of it.
* XMTD, on the core's own DA, keeps D high until the pair conducts, which holds the
* injection through the core's lag after a dead start.
XMCB D PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18   ; four core units
XMTa D R t1 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matched to XMR
XMTb t1 R t2 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTc t2 R t3 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTD t3 DA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; pair unit on DA

* RELEASE
* While the injection runs (E low) two more core units pull D up, so the injection lets go
* only when the test devices sink 1.5 times the pull-up, and falls back in at the pull-up.
XMHS dh E VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHa dh1 PG dh VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18   ; two core units
XMHb D PG dh1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18

* INVERTER AND GATE
* In power-down the leaker holds D at VDD, so SN is gated in series by a NOR with ENB; a
* device that overpowered the inverter instead would draw its full current.
XMI1p E D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1n E D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2q sg ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2p SN E sg VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2n SN E VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2m SN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INJECTION
* Eight L=20 sections in series hold the two pulls to 1.6 uA together, so PG falls
* by a few mV per us and the loop's own lag of about 10 us adds little overshoot.
XMIG1 PG SN ig1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; W/L 1/320
XMIG2 ig1 SN ig2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIG3 ig2 SN ig3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIG4 ig3 SN ig4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIG5 ig4 SN ig5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIG6 ig5 SN ig6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIG7 ig6 SN ig7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIG8 ig7 SN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIC1 PC SN ic1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIC2 ic1 SN ic2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIC3 ic2 SN ic3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIC4 ic3 SN ic4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIC5 ic4 SN ic5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIC6 ic5 SN ic6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIC7 ic6 SN ic7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIC8 ic7 SN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WAKE-UP KICK
* DA and G4 charge from single branches, so after a wake-up they lag PG, and XMCb then closes the
* loop late and hard: the outputs overshot to 1.16 after a burst of short PD pulses at fast_hot.
* EN's rise at PD's fall kicks each line up through a MOS capacitor, about 0.1 V at tt and 0.2 V
* at fast_hot. At slow_cold EN rises while ENB still holds the lines, so the kick is lost there,
* where the release is not late. The kick on DA is the smaller, because DA also drives XMTD and
* a larger one lets the injection go early.
XMKD DA EN DA VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 32 um2, about 0.27 pF
XMKG G4 EN G4 VSS sky130_fd_pr__nfet_01v8 W=6 L=8 ad=1.74 as=1.74 pd=12.6 ps=12.6   ; 48 um2, about 0.4 pF on G4's 4 pF
.ends
