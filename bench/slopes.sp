smidge-bias first-order thermal analysis of the core
.include $ROOT/circuit/smidge_bias_wired.spice

* ANALYSIS LOOPS
* Reduced copies of the core for the first-order analysis only: the plain loop of the
* reference's Fig. 2 and the loop with sub-circuit A. Zero-volt sources tie Mna's source
* to VSS and the cascode gates to SU.

.subckt rbm_plain VDD VSS PG PC SU G4 DA
* Mna on VSS, Mn1 on VSS, cascode gates on SU
XMP1a p1a PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP1b p1b PG p1a VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP1c p1c PG p1b VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP1d p1 PG p1c VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMPC1 DA PC p1 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMP2a p2a PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP2b p2b PG p2a VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP2c p2c PG p2b VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP2d p2 PG p2c VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMPC2 PG PC p2 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMP3a p3a PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP3b p3b PG p3a VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP3c p3c PG p3b VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP3d p3 PG p3c VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMPC3 SU PC p3 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMCa DA G4 SA VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMna1 SA DA X VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMna2 SA DA X VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCb1 PG G4 SB VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
XMny1 Y SU y1 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny2 y1 SU y2 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny3 y2 SU y3 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny4 y3 SU y4 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny5 y4 SU y5 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny6 y5 SU y6 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny7 y6 SU y7 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny8 y7 SU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7a p7a PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=10 mult=10
XMP7b p7b PG p7a VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=10 mult=10
XMP7c p7c PG p7b VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=10 mult=10
XMP7d p7 PG p7c VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=10 mult=10
XMPC7 NG PC p7 VDD sky130_fd_pr__pfet_01v8 W=1.25 L=1 ad=0.363 as=0.363 pd=3.08 ps=3.08
XMnD NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnE PC NG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDa VDD PC pd1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMPDb pd1 PC PC VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMn1a SU SU n1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn1b n1 SU VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vx X VSS 0
Vg4 G4 SU 0
.ends

.subckt rbm_a VDD VSS PG PC SU G4 DA
* Mna on VSS, Mn1 on sub-circuit A
XMP1a p1a PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP1b p1b PG p1a VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP1c p1c PG p1b VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP1d p1 PG p1c VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMPC1 DA PC p1 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMP2a p2a PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP2b p2b PG p2a VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP2c p2c PG p2b VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP2d p2 PG p2c VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMPC2 PG PC p2 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMP3a p3a PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP3b p3b PG p3a VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP3c p3c PG p3b VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP3d p3 PG p3c VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMPC3 SU PC p3 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMP4a p4a PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP4b p4b PG p4a VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP4c p4c PG p4b VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMP4d p4 PG p4c VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=40 mult=40
XMPC4 G2 PC p4 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMCa DA G4 SA VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMna1 SA DA X VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMna2 SA DA X VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCb1 PG G4 SB VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
XMny1 Y SU y1 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny2 y1 SU y2 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny3 y2 SU y3 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny4 y3 SU y4 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny5 y4 SU y5 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny6 y5 SU y6 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny7 y6 SU y7 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMny8 y7 SU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7a p7a PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=10 mult=10
XMP7b p7b PG p7a VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=10 mult=10
XMP7c p7c PG p7b VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=10 mult=10
XMP7d p7 PG p7c VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=10 mult=10
XMPC7 NG PC p7 VDD sky130_fd_pr__pfet_01v8 W=1.25 L=1 ad=0.363 as=0.363 pd=3.08 ps=3.08
XMnD NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnE PC NG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDa VDD PC pd1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMPDb pd1 PC PC VDD sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMn1a SU SU n1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn1b n1 SU M3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn2 G2 G2 M3 VSS sky130_fd_pr__nfet_01v8 W=128 L=4 ad=37.1 as=37.1 pd=257 ps=257
XMn3 M3 G2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vx X VSS 0
Vg4 G4 SU 0
.ends

Vdd VDD 0 {vdd}
XP VDD 0 PGp PCp SUp G4p DAp rbm_plain
XSp VDD 0 PGp PCp G4p DAp 0 ENp ENBp smidge_startup
XA VDD 0 PGa PCa SUa G4a DAa rbm_a
XSa VDD 0 PGa PCa G4a DAa 0 ENa ENBa smidge_startup
XC VDD 0 PGc PCc SUc G4c DAc ENc ENBc smidge_core
XSc VDD 0 PGc PCc G4c DAc 0 ENc ENBc smidge_startup

.control
save all @m.xp.xmny8.msky130_fd_pr__nfet_01v8[vgs] @m.xp.xmny8.msky130_fd_pr__nfet_01v8[vth] @m.xp.xmny8.msky130_fd_pr__nfet_01v8[id] @m.xa.xmny8.msky130_fd_pr__nfet_01v8[vgs] @m.xa.xmny8.msky130_fd_pr__nfet_01v8[vth] @m.xa.xmny8.msky130_fd_pr__nfet_01v8[id] @m.xc.xmny8.msky130_fd_pr__nfet_01v8[vgs] @m.xc.xmny8.msky130_fd_pr__nfet_01v8[vth] @m.xc.xmny8.msky130_fd_pr__nfet_01v8[id]
* A sweep's first point starts from scratch and the others from the last point. Newton's method
* and stepping try first, and a 10 ms transient is the fallback. The forced transient at every
* point took about 10 s each and stopped with a time step too small at some points.
optran 1 1 1 10u 10m 0
dc temp 0 70 70

* RUNNING STATE
* The plain loop's current falls to tens of pA at 0 C, so only each start-up's SN is judged.
if vecmax(v(xsp.sn)) gt 0.1 or vecmax(v(xsa.sn)) gt 0.1 or vecmax(v(xsc.sn)) gt 0.1
  echo "Error: not the running state, which holds every SN under 0.1 V"
end

let vgsy = @m.xp.xmny8.msky130_fd_pr__nfet_01v8[vgs]
let vthn = @m.xp.xmny8.msky130_fd_pr__nfet_01v8[vth]
let vdsy = v(xp.y)
let iref = @m.xp.xmny8.msky130_fd_pr__nfet_01v8[id]
let s_vgsy = (vgsy[1] - vgsy[0]) / 70 * 1000
let s_vthn = (vthn[1] - vthn[0]) / 70 * 1000
let s_vov = s_vgsy - s_vthn
let s_vdsy = (vdsy[1] - vdsy[0]) / 70 * 1000
let s_iref = (ln(iref[1]) - ln(iref[0])) / 70 * 1e6
let i27 = iref[0]*1e9
echo "plain_vgsy_mv_per_c = $&s_vgsy"
echo "plain_vthn_mv_per_c = $&s_vthn"
echo "plain_vov_mv_per_c = $&s_vov"
echo "plain_vdsy_mv_per_c = $&s_vdsy"
echo "plain_dlniref_ppm_per_c = $&s_iref"
echo "plain_iref_0c_na = $&i27"
let vgsy = @m.xa.xmny8.msky130_fd_pr__nfet_01v8[vgs]
let vthn = @m.xa.xmny8.msky130_fd_pr__nfet_01v8[vth]
let vdsy = v(xa.y)
let iref = @m.xa.xmny8.msky130_fd_pr__nfet_01v8[id]
let s_vgsy = (vgsy[1] - vgsy[0]) / 70 * 1000
let s_vthn = (vthn[1] - vthn[0]) / 70 * 1000
let s_vov = s_vgsy - s_vthn
let s_vdsy = (vdsy[1] - vdsy[0]) / 70 * 1000
let s_iref = (ln(iref[1]) - ln(iref[0])) / 70 * 1e6
let i27 = iref[0]*1e9
echo "suba_vgsy_mv_per_c = $&s_vgsy"
echo "suba_vthn_mv_per_c = $&s_vthn"
echo "suba_vov_mv_per_c = $&s_vov"
echo "suba_vdsy_mv_per_c = $&s_vdsy"
echo "suba_dlniref_ppm_per_c = $&s_iref"
echo "suba_iref_0c_na = $&i27"
let vgsy = @m.xc.xmny8.msky130_fd_pr__nfet_01v8[vgs]
let vthn = @m.xc.xmny8.msky130_fd_pr__nfet_01v8[vth]
let vdsy = v(xc.y)
let iref = @m.xc.xmny8.msky130_fd_pr__nfet_01v8[id]
let s_vgsy = (vgsy[1] - vgsy[0]) / 70 * 1000
let s_vthn = (vthn[1] - vthn[0]) / 70 * 1000
let s_vov = s_vgsy - s_vthn
let s_vdsy = (vdsy[1] - vdsy[0]) / 70 * 1000
let s_iref = (ln(iref[1]) - ln(iref[0])) / 70 * 1e6
let i27 = iref[0]*1e9
echo "core_vgsy_mv_per_c = $&s_vgsy"
echo "core_vthn_mv_per_c = $&s_vthn"
echo "core_vov_mv_per_c = $&s_vov"
echo "core_vdsy_mv_per_c = $&s_vdsy"
echo "core_dlniref_ppm_per_c = $&s_iref"
echo "core_iref_0c_na = $&i27"
let vx = v(xc.x)
let s_vx = (vx[1] - vx[0]) / 70 * 1000
echo "core_vx_mv_per_c = $&s_vx"
.endc
.end
