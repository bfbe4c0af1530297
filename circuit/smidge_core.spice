.subckt smidge_core VDD VSS PG PC SU G4 DA EN ENB

* PMOS MIRROR
* Each branch is 40 DAC units (four series W=0.8 L=20 sections) and one cascode on PC. The
* units are the kit device with m and mult, so the bin and the corner shift are exactly the
* DAC unit's and the mismatch draw is that of the 40-unit sum. The DAC keeps separate units
* because its units are compared one by one. W=0.8 keeps clear of the W=1 bin edge, where
* the kit's ss model has a negative pclm.
XMP1a P1s1 PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40   ; L=80 per unit, branch sigma 0.2%
XMP1b P1s2 PG P1s1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP1c P1s3 PG P1s2 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP1d p1 PG P1s3 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMPC1 DA PC p1 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6   ; Vsg 0.87 V at 55 nA

XMP2a P2s1 PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP2b P2s2 PG P2s1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP2c P2s3 PG P2s2 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP2d p2 PG P2s3 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMPC2 PG PC p2 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

XMP3a P3s1 PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP3b P3s2 PG P3s1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP3c P3s3 PG P3s2 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP3d p3 PG P3s3 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMPC3 SU PC p3 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

XMP4a P4s1 PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP4b P4s2 PG P4s1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP4c P4s3 PG P4s2 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP4d p4 PG P4s3 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMPC4 G2 PC p4 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

XMP5a P5s1 PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP5b P5s2 PG P5s1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP5c P5s3 PG P5s2 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP5d p5 PG P5s3 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMPC5 G4 PC p5 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

XMP6a P6s1 PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP6b P6s2 PG P6s1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP6c P6s3 PG P6s2 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP6d p6 PG P6s3 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMPC6 G5 PC p6 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* PAIR AND CASCODES
* Mna and Mnb are one W=4 L=4 unit, 2 and 8 of them, so Sa:Sb = 1:4 in weak inversion
* (6.9 and 1.7 nA/um, gm/ID 24 and 25 in the nfet_01v8 L=4 table at tt)
XMCa DA G4 SA VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; regular Vt leaves MCa 0.19 V and Mna 0.26 V
XMna1 SA DA X VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; 32 um2, sigma(Vth) 0.6 mV per side
XMna2 SA DA X VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCb1 PG G4 SB VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; four copies of MCa for Mnb's four times the width
XMCb2 PG G4 SB VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCb3 PG G4 SB VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCb4 PG G4 SB VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
XMnx1a X G4 x1 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; four in series, two in parallel
XMnx1b X G4 x1 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnx2a x1 G4 x2 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnx2b x1 G4 x2 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnx3a x2 G4 x3 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnx3b x2 G4 x3 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnx4a x3 G4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnx4b x3 G4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SUB-CIRCUIT A
* Mn2 over Mn3 lifts Mn1's source by 0.27 V, rising 0.6 mV/C, so Vgsy = Vgs1 + Vds3
XMn1a SU SU n1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; narrow and long, moderate inversion
XMn1b n1 SU M3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn2 G2 G2 M3 VSS sky130_fd_pr__nfet_01v8 W=128 L=4 ad=37.1 as=37.1 pd=257 ps=257        ; deep weak inversion, sets Vds3
XMn3 M3 G2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SUB-CIRCUIT B
* Mn4 is 16 copies of Mn1's W=0.5 L=20 unit, so G4 sits 0.25 V under SU. Mnx's smaller
* overdrive makes Rx/Ry fall with temperature, and Ry - Rx then cancels the PTAT residue of
* sub-circuit A. The copy count sets the first-order slope.
XMn4_1 G4 G4 M6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4_2 G4 G4 M6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4_3 G4 G4 M6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4_4 G4 G4 M6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4_5 G4 G4 M6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4_6 G4 G4 M6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4_7 G4 G4 M6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4_8 G4 G4 M6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4_9 G4 G4 M6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4_10 G4 G4 M6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4_11 G4 G4 M6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4_12 G4 G4 M6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4_13 G4 G4 M6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4_14 G4 G4 M6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4_15 G4 G4 M6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4_16 G4 G4 M6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn5 G5 G5 M6 VSS sky130_fd_pr__nfet_01v8 W=128 L=4 ad=37.1 as=37.1 pd=257 ps=257        ; copy of Mn2
XMn6 M6 G5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; copy of Mn3

* CASCODE BIAS
* A quarter-branch (10 units) feeds an nMOS diode, whose copy draws the PC diode's current
XMP7a P7s1 PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=10 mult=10
XMP7b P7s2 PG P7s1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=10 mult=10
XMP7c P7s3 PG P7s2 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=10 mult=10
XMP7d p7 PG P7s3 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=10 mult=10
XMPC7 NG PC p7 VDD sky130_fd_pr__pfet_01v8 W=1.25 L=1 ad=0.363 as=0.363 pd=3.08 ps=3.08
XMnD NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnE PC NG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDa VDD PC pd1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18          ; Vsg 1.1 V, unit Vsd 0.16 V
XMPDb pd1 PC PC VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18

* POWER-DOWN SWITCHES
* EN is low and ENB high in power-down. PG goes to VDD, so every pMOS mirror is off, and the
* nMOS gate lines go to VSS, so that a wake-up always starts from the same dead loop. The nMOS
* switches are L=1, whose leakage in operation is picoamps. PG's pull-up must lift tens of pF as
* fast as they empty their lines, or a short PD pulse leaves PG part way and the injection lets
* go early, so it is wide. Its leakage moves the outputs by 0.02% (tt and fast_hot).
* PC is left to its diode. Pulled to VDD, it lifted the cascodes' sources 0.25 V over VDD, and
* their charge ran into DA and SU on wake-up and gave a 1.2 times peak.
XMUG PG EN VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6 m=4 mult=4   ; lifts PG in about 0.3 us, like the gate lines' resets
XMZA DA ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMZS SU ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMZ4 G4 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMZ2 G2 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMZ5 G5 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMZN NG ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
