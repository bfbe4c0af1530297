.subckt smidge_core VDD VSS PG PC SU

* PMOS MIRROR
* Each branch is 40 DAC units in parallel (four series sections of W=40 nf=40 L=20) with one
* cascode on PC. The units set the DAC and sink copies, so keep them identical to smidge_dac's.
XMP1a VDD PG p1a VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9 ; L=80 per unit, mirror sigma 0.2%
XMP1b p1a PG p1b VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMP1c p1b PG p1c VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMP1d p1c PG p1 VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMPC1 DA PC p1 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6      ; Vsg 0.87 V at 55 nA

XMP2a VDD PG p2a VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMP2b p2a PG p2b VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMP2c p2b PG p2c VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMP2d p2c PG p2 VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMPC2 PG PC p2 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

XMP3a VDD PG p3a VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMP3b p3a PG p3b VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMP3c p3b PG p3c VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMP3d p3c PG p3 VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMPC3 SU PC p3 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

XMP4a VDD PG p4a VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMP4b p4a PG p4b VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMP4c p4b PG p4c VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMP4d p4c PG p4 VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMPC4 G2 PC p4 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

XMP5a VDD PG p5a VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMP5b p5a PG p5b VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMP5c p5b PG p5c VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMP5d p5c PG p5 VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMPC5 G4 PC p5 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

XMP6a VDD PG p6a VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMP6b p6a PG p6b VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMP6c p6b PG p6c VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMP6d p6c PG p6 VDD sky130_fd_pr__pfet_01v8 W=40 L=20 nf=40 ad=5.94 as=5.94 pd=52.9 ps=52.9
XMPC6 G5 PC p6 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* PAIR AND CASCODES
* Mna and Mnb are one W=4 L=4 unit, 2 and 8 of them, so Sa:Sb = 1:4 in weak inversion (IC 0.05)
XMCa DA G4 SA VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; lvt keeps Mna's Vds near 0.37 V
XMna1 SA DA X VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; 32 um2, sigma(Vth) 0.6 mV per side
XMna2 SA DA X VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCb PG G4 SB VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=4 ad=2.9 as=2.9 pd=24.5 ps=24.5  ; 4x MCa, holds Mnb's drain off PG
XMnb1 SB DA Y VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb2 SB DA Y VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb3 SB DA Y VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb4 SB DA Y VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb5 SB DA Y VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb6 SB DA Y VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb7 SB DA Y VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb8 SB DA Y VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIODE DEVICES
* Mny, Mnx, Mn3 and Mn6 are one W=1 L=20 unit. Series sections of a triode device sit within
* 0.1 V of VSS, so the stack adds no body effect.
XMny1 Y SU y1 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; eight in series, Ry sets Iref
XMny2 y1 SU y2 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny3 y2 SU y3 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny4 y3 SU y4 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny5 y4 SU y5 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny6 y5 SU y6 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny7 y6 SU y7 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny8 y7 SU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnx1 X G4 x1 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87  ; four in series, two wide
XMnx2 x1 G4 x2 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87
XMnx3 x2 G4 x3 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87
XMnx4 x3 G4 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87

* SUB-CIRCUIT A
* Mn2 over Mn3 lifts Mn1's source by a PTAT 0.27 V, so Vgsy = Vgs1 + Vds3
XMn1a SU SU n1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; narrow and long, moderate inversion
XMn1b n1 SU M3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn2 G2 G2 M3 VSS sky130_fd_pr__nfet_01v8 W=128 L=4 nf=16 ad=19.7 as=19.7 pd=141 ps=141        ; deep weak inversion, sets Vds3
XMn3 M3 G2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SUB-CIRCUIT B
* Mn4 is 28 fingers of Mn1's W=0.5 L=20, so G4 sits 0.25 V under SU. That makes Rx/Ry fall
* with temperature and cancels the mobility term of Ry.
XMn4 G4 G4 M6 VSS sky130_fd_pr__nfet_01v8 W=14 L=20 nf=28 ad=2.1 as=2.1 pd=21.7 ps=21.7
XMn5 G5 G5 M6 VSS sky130_fd_pr__nfet_01v8 W=128 L=4 nf=16 ad=19.7 as=19.7 pd=141 ps=141        ; copy of Mn2
XMn6 M6 G5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; copy of Mn3

* CASCODE BIAS
* A quarter-branch (10 units) feeds an nMOS diode, whose copy draws the PC diode's current
XMP7a VDD PG p7a VDD sky130_fd_pr__pfet_01v8 W=10 L=20 nf=10 ad=1.6 as=1.6 pd=14.2 ps=14.2
XMP7b p7a PG p7b VDD sky130_fd_pr__pfet_01v8 W=10 L=20 nf=10 ad=1.6 as=1.6 pd=14.2 ps=14.2
XMP7c p7b PG p7c VDD sky130_fd_pr__pfet_01v8 W=10 L=20 nf=10 ad=1.6 as=1.6 pd=14.2 ps=14.2
XMP7d p7c PG p7 VDD sky130_fd_pr__pfet_01v8 W=10 L=20 nf=10 ad=1.6 as=1.6 pd=14.2 ps=14.2
XMPC7 NG PC p7 VDD sky130_fd_pr__pfet_01v8 W=1.25 L=1 ad=0.363 as=0.363 pd=3.08 ps=3.08
XMnD NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnE PC NG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDa VDD PC pd1 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; Vsg 1.1 V, unit Vsd 0.16 V
XMPDb pd1 PC PC VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
Cw_pg PG VSS 10f
Cw_pc PC VSS 10f
Cw_su SU VSS 2f
Cw_da DA VSS 2f
Cw_g4 G4 VSS 2f
.ends
