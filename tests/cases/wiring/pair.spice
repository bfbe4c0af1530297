* pair, extracted by Magic (a made-up case): block_a's A-VSS grows by 0.5 fF, MID gains
* 10 fF to VSS over its two blocks' 6 fF and a 0.02 fF coupling to OUT, block_a's inner
* node n1 gains 1 fF to MID and loses 0.5 fF to VSS
.subckt pair VDD VSS IN OUT
X0 xa_y IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X1 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
C0 IN VSS 1.5e-15
C1 MID VSS 16e-15
C2 xa_n1 VSS 2.5e-15
C3 xa_n1 MID 1e-15
C4 OUT VDD 5e-15
C5 MID OUT 0.02e-15
.ends
