.subckt boclin_bias iref ib1 ib2 ib3 ib4 ib5 cmc1 cmc2 cmc3 cmc4 cmc5 pd vdd vss
* reference diode, two 2/1 fingers at 10 ua each
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  ; 0.19 v overdrive, long for ro and matching

* one sink per op-amp, 2.5 times iref
xm1 ib1 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32  ; five reference fingers, 50 ua
xm2 ib2 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32
xm3 ib3 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32
xm4 ib4 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32
xm5 ib5 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32

* power-down, the reference is shunted to vss and every op-amp's bias and cmfb line pulled to vdd, which
* turns off the mirrors here, the op-amps' tails and their cmfb. a cmfb line left to itself climbs
* through subthreshold current for tens of microseconds, and the feedforward tails under it drew 6 ua
* a microsecond after pd rose.
xmoff iref pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 20 ua in under 10 mv at ss_cold
xmup1 ib1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; the diode above draws nothing once off
xmup2 ib2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmup3 ib3 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmup4 ib4 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmup5 ib5 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcm1 cmc1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcm2 cmc2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcm3 cmc3 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcm4 cmc4 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcm5 cmc5 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads, the gate line runs past all five
cw_iref iref vss 40f  ; wire, gate line
cw_ib1 ib1 vss 30f  ; wire, route to the op-amp
cw_ib2 ib2 vss 30f
cw_ib3 ib3 vss 30f
cw_ib4 ib4 vss 30f
cw_ib5 ib5 vss 30f
.ends boclin_bias
