* a flat netlist in the form that Magic's ext2spice writes, with parallel units
.subckt smidge_cell VDD VSS PG OUT
X0 n1 PG VDD VDD sky130_fd_pr__pfet_01v8 ad=0.232 pd=2.18 as=0.232 ps=2.18 w=0.8 l=20
X1 VDD PG n1 VDD sky130_fd_pr__pfet_01v8 ad=0.232 pd=2.18 as=0.232 ps=2.18 w=0.8 l=20
X2 n1 PG VDD VDD sky130_fd_pr__pfet_01v8 ad=0.232 pd=2.18 as=0.232 ps=2.18 w=0.8
+ l=20
X3 OUT PG n1 VDD sky130_fd_pr__pfet_01v8 ad=0.232 pd=2.18 as=0.232 ps=2.18 w=0.8 l=20
X4 OUT PG n1 VDD sky130_fd_pr__pfet_01v8 ad=0.232 pd=2.18 as=0.232 ps=2.18 w=0.8 l=10
X5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.232 pd=2.18 as=0.232 ps=2.18 w=0.8 l=20
C0 PG VSS 12.5f
C1 n1 VDD 0.31f
.ends
