.subckt smidge_sink VDD VSS PG PC IDAC IOUT1 IOUT2

* CASCODE BIAS
* NC carries about 8 pF of cascode gates. At 25 nA it arrived 150 us after the input diode,
* which had taken the DAC current meanwhile, and the outputs peaked at 2.7 times their final
* value at start-up. At 50 nA they approach it from below.
XMpb1 pb1 PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=36 mult=36   ; 36 units in four series sections, 50 nA
XMpb2 pb2 PG pb1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=36 mult=36
XMpb3 pb3 PG pb2 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=36 mult=36
XMpb4 pb4 PG pb3 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=36 mult=36
XMpbc NC PC pb4 VDD sky130_fd_pr__pfet_01v8 W=4.5 L=1 ad=1.305 as=1.305 pd=9.58 ps=9.58   ; 5 um per 40 units
XMnb NC NC VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 mult=2   ; gm/ID 18, sets 0.19 to 0.24 V across the lower devices
C_NC NC VSS 2f   ; wire load

* INPUT DIODE
XMinc IDAC NC nin VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=10 ad=8.7 as=8.7 pd=60.58 ps=60.58   ; gm/ID 27, Vdsat 40 mV, long L for low DIBL
XMin nin IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; gm/ID 23, 400 um2 for 0.5% sigma of IOUT1/IOUT2
C_IDAC IDAC VSS 2f   ; wire load

* OUTPUTS
XMc1 IOUT1 NC n1 VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=10 ad=8.7 as=8.7 pd=60.58 ps=60.58   ; matched to XMinc
XM1 n1 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; matched to XMin
XMc2 IOUT2 NC n2 VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=10 ad=8.7 as=8.7 pd=60.58 ps=60.58   ; matched to XMinc
XM2 n2 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; matched to XMin
.ends
