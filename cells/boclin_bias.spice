.subckt boclin_bias iref ib1 ib2 ib3 ib4 ib5 vdd vss
* reference diode, two 2/1 fingers at 10 ua each
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  ; 0.19 v overdrive, long for ro and matching

* one sink per op-amp, 2.5 times iref
xm1 ib1 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32  ; five reference fingers, 50 ua
xm2 ib2 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32
xm3 ib3 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32
xm4 ib4 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32
xm5 ib5 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32

* wire loads, the gate line runs past all five
cw_iref iref vss 40f  ; wire, gate line
cw_ib1 ib1 vss 30f  ; wire, route to the op-amp
cw_ib2 ib2 vss 30f
cw_ib3 ib3 vss 30f
cw_ib4 ib4 vss 30f
cw_ib5 ib5 vss 30f
.ends boclin_bias
