* a top level of two blocks, for tests/test_wiring.py
.subckt pair VDD VSS IN OUT
Xa VDD VSS IN MID block_a
Xb VDD VSS MID OUT block_b
.ends
