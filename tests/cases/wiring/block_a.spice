* block_a, extracted by Magic (a made-up case)
.subckt block_a VDD VSS A Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 A VSS 1e-15
Cw1 Y VSS 2e-15
Cw2 n1 VSS 3e-15
.ends
