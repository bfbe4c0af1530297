.subckt smidge_sink VDD VSS PG PC IDAC IOUT1 IOUT2 EN ENB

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

* INPUT DIODE
* The input diode and both outputs are four fingers each, the kit device with m = mult = 4, so
* that their fingers interleave in the layout and each device keeps its own mismatch draw.
* W=5 lies on the lower edge of the kit's 5 to 7 um bin, where the combined models are continuous.
XMinc IDAC NC nin VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=10 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4   ; gm/ID 27, Vdsat 40 mV, long L for low DIBL
XMin nin IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4   ; gm/ID 23, 400 um2 for 0.5% sigma of IOUT1/IOUT2

* OUTPUTS
XMc1 IOUT1 NC n1 VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=10 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4   ; matched to XMinc
XM1 n1 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4   ; matched to XMin
XMc2 IOUT2 NC n2 VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=10 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=4 mult=4   ; matched to XMinc
XM2 n2 IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4   ; matched to XMin

* POWER-DOWN SWITCHES
* IDAC and NC go to VSS. The outputs' cascode sources go to VDD, so each cascode is off at
* once and NC's fall cannot kick them below VSS and hold the outputs on.
XMZI IDAC ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMZC NC ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU1 n1 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU2 n2 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
