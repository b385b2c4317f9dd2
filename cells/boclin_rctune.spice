.subckt boclin_rctune iref trial0 trial1 trial2 trial3 trial4 reset sample decision pd vdd vss
* replica sizes from the synthesis
.include cells/boclin_filter_values.spice

* enable
xenp en pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn en pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias lines from 2/1 fingers of the reference diode, 10 ua each
xcopyb cb iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswb pb en cb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; opens the copy in power-down
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xupb pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xnbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdnb nb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopyf cf iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswf pf en cf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpf pf pf vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
xupf pf en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* string current, set by a pmos degenerated like the string's own top
xcopys cs iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsws gi en cs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupi gi en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgid gi gi ti vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  ; lvt leaves the copy 0.3 v at ss_cold
xt1 t1 vdd vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt2 t2 t1 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt3 t3 t2 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt4 t4 t3 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt5 t5 t4 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt6 t6 t5 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt7 t7 t6 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt8 t8 t7 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt9 t9 t8 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt10 t10 t9 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt11 t11 t10 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt12 t12 t11 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt13 t13 t12 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt14 t14 t13 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt15 t15 t14 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt16 t16 t15 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt17 t17 t16 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt18 t18 t17 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt19 t19 t18 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt20 t20 t19 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt21 t21 t20 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt22 t22 t21 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt23 t23 t22 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xt24 ti t23 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}

* one string of the filter's segments: vr across the 24 from vdd, k vr across the 36 to vss
xu1 u1 vdd vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu2 u2 u1 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu3 u3 u2 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu4 u4 u3 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu5 u5 u4 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu6 u6 u5 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu7 u7 u6 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu8 u8 u7 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu9 u9 u8 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu10 u10 u9 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu11 u11 u10 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu12 u12 u11 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu13 u13 u12 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu14 u14 u13 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu15 u15 u14 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu16 u16 u15 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu17 u17 u16 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu18 u18 u17 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu19 u19 u18 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu20 u20 u19 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu21 u21 u20 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu22 u22 u21 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu23 u23 u22 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xu24 va u23 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xis kvr gi va vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xk36 kvr k35 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk35 k35 k34 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk34 k34 k33 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk33 k33 k32 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk32 k32 k31 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk31 k31 k30 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk30 k30 k29 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk29 k29 k28 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk28 k28 k27 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk27 k27 k26 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk26 k26 k25 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk25 k25 k24 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk24 k24 k23 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk23 k23 k22 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk22 k22 k21 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk21 k21 k20 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk20 k20 k19 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk19 k19 k18 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk18 k18 k17 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk17 k17 k16 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk16 k16 k15 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk15 k15 k14 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk14 k14 k13 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk13 k13 k12 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk12 k12 k11 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk11 k11 k10 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk10 k10 k9 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk9 k9 k8 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk8 k8 k7 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk7 k7 k6 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk6 k6 k5 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk5 k5 k4 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk4 k4 k3 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk3 k3 k2 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk2 k2 k1 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xk1 k1 vss vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
* k vr held against the charge that its follower couples back, settling in 250 ns
xdec1 kvr vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xdec2 kvr vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xdec3 kvr vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* replica resistor, six segments as two of r55, in the source of the ramp's current source, so
* the bank takes vr / rr itself
xrr1 rr1 vdd vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xrr2 rr2 rr1 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xrr3 rr3 rr2 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xrr4 rr4 rr3 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xrr5 rr5 rr4 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xrr6 vs rr5 vss sky130_fd_pr__res_high_po w={rw} l={seg_l}
xvi ramp g vs vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  ; small, its drain is on the ramp; saturated to 1 v of ramp
xupg g en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
rw_sense vs fb 20  ; wire, sense line to the amplifier

* amplifier holding vs at va, first stage
xtail ta nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xin1 d1 fb ta vss sky130_fd_pr__nfet_01v8 w=40 l=4.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  ; 0.35 mv of offset
xin2 o1 va ta vss sky130_fd_pr__nfet_01v8 w=40 l=4.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xld1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16  ; strong inversion, 0.24 mv
xld2 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* second stage and its miller compensation
xst g o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsk g nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xcc o1 cz sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrz cz g vss sky130_fd_pr__res_high_po w={load_w} l={3*load_l}  ; 15 kohm, 61 to 70 degrees of margin

* replica bank, a copy of bank 3 with its lead
xbank ramp lead trial0 trial1 trial2 trial3 trial4 vss boclin_capbank c0w={cr_c0} c0l={cr_c0} cuw={cr_cu} cul={cr_cu} swu={cr_swu}
xlead lead vss sky130_fd_pr__res_generic_po w={rzw} l={cr_rz_l}
cw_ramp ramp vss 30f  ; wire

* reset; the charge it leaves at release takes 0.4% off k vr, within 0.05% at every corner
xrb1p rstb reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb1n rstb reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb2p rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrb2n rst rstb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrst ramp rst vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  ; 20 pf from 1 v to 0.1 mv in one period
xdis ramp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level shift of ramp and k vr, each follower on its own well and at a fixed current, so that
* neither input draws charge as the ramp rises
xfr vss ramp sr sr sky130_fd_pr__pfet_01v8_lvt w=440 l=1.5 nf=40 ad=63.8 as=66.99 pd=451.6 ps=474.2  ; 0.6 mv of offset, weak inversion for a short lag
xfk vss kvr sk sk sky130_fd_pr__pfet_01v8_lvt w=440 l=1.5 nf=40 ad=63.8 as=66.99 pd=451.6 ps=474.2
cw_sr sr vss 120f  ; follower well to substrate, 0.12 ff/um2
cw_sk sk vss 120f
xsr sr pf vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=6 nf=16 ad=20.88 as=23.49 pd=148.6 ps=167.2  ; 80 ua, matched to 0.2%
xsk sk pf vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=6 nf=16 ad=20.88 as=23.49 pd=148.6 ps=167.2

* preamplifier, cascoded so that neither its outputs nor the latch's kick reach the followers
xpt tp nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  ; 80 ua, the outputs settle in 0.4 ns
xpa1 ca1 sr tp vss sky130_fd_pr__nfet_01v8 w=140 l=0.5 nf=14 ad=20.3 as=23.2 pd=144.1 ps=164.6  ; 0.6 mv of offset, short against its own charge
xpa2 ca2 sk tp vss sky130_fd_pr__nfet_01v8 w=140 l=0.5 nf=14 ad=20.3 as=23.2 pd=144.1 ps=164.6
xpc1 pa1 vdd ca1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpc2 pa2 vdd ca2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1 pa1 vdd vss sky130_fd_pr__res_high_po w={load_w} l={load_l}  ; narrow, a wide load slows the outputs
xpl2 pa2 vdd vss sky130_fd_pr__res_high_po w={load_w} l={load_l}

* sample clock
xck1p clkb sample vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck1n clkb sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck2p clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck2n clk clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* strong-arm latch, q1 falls when the ramp is above k vr
xtl cl clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; slow enough for the pair to set the latch
xi1 di1 pa2 cl vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  ; 1.2 mv, a fifth of it at the input
xi2 di2 pa1 cl vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xn1 q1 q2 di1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 q2 q1 di2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 q1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 q2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre1 q1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre2 q2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre3 di1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre4 di2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffers give both latch outputs the same load whatever the last decision
xo1p set q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1n set q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2p clr q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2n clr q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch of nor gates, cleared in power-down
xh1 h1 clr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xh2 h2 hb h1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xh3 h pd h2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xh4 h clr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xh5 h hb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xh6 h pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhb1 hb1 set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhb2 hb h hb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhb3 hb set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhb4 hb h vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output to the logic's flop
xd1p hn h vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n hn h vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2p decision hn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2n decision hn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends boclin_rctune
