* block_b, extracted by Magic (a made-up case)
.subckt block_b VDD VSS A Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 A VSS 4e-15
Cw1 Y VDD 5e-15
.ends
