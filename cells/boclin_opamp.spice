.subckt boclin_opamp inp inn outp outn vcm cmc_out cmc_in ib vdd vss

* bias diode, 50 ua from the bias block
xmbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48  ; 1 ua/um, long for the mirrors, wide for tail headroom

* first stage, pmos pair on its own well
xmt1 s1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8  ; 8 x bias, 400 ua, 1 ua/um so it leaves triode sooner at ss_cold
xm1p d1p inp s1 s1 sky130_fd_pr__pfet_01v8 w=300 l=0.18 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328  ; 0.6 ua/um, weak inversion for headroom and noise, 0.18 um for output resistance
xm1n d1n inn s1 s1 sky130_fd_pr__pfet_01v8 w=300 l=0.18 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328

* first-stage loads, diodes hold the common mode, the cross pair cancels most of their conductance
* the cross pair is 10% wider than the diode, which leaves 13 us (ss_cold) to 50 us (ff_cold) per side with the
* input pair's output conductance. wider still gives more gain but brings the first stage nearer to latching.
xmdp d1p d1p vss vss sky130_fd_pr__nfet_01v8 w=43 l=1.5 nf=12 ad=6.235 as=7.274 pd=46.48 ps=54.23  ; 2 ua/um, 1.5 um long against flicker noise
xmdn d1n d1n vss vss sky130_fd_pr__nfet_01v8 w=43 l=1.5 nf=12 ad=6.235 as=7.274 pd=46.48 ps=54.23
xmcp d1p d1n vss vss sky130_fd_pr__nfet_01v8 w=47.3 l=1.5 nf=12 ad=6.858 as=8.002 pd=50.78 ps=59.24  ; cross pair
xmcn d1n d1p vss vss sky130_fd_pr__nfet_01v8 w=47.3 l=1.5 nf=12 ad=6.858 as=8.002 pd=50.78 ps=59.24

* second stage, mirrors the loads five to one
xm2p outp d1p vss vss sky130_fd_pr__nfet_01v8 w=447 l=1.5 nf=84 ad=64.81 as=66.36 pd=471.4 ps=482.6  ; 1 ma, five times diode and cross, same length as the loads
xm2n outn d1n vss vss sky130_fd_pr__nfet_01v8 w=447 l=1.5 nf=84 ad=64.81 as=66.36 pd=471.4 ps=482.6

* feedforward pair on its own well, drains are the outputs
* the output branch current flows through this pair and the second stage in series, so the
* feedforward path costs no current, and its left-half-plane zero takes back the phase of the second
* pole without a miller capacitor.
xmtf sf cmc_in vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8  ; 2 ma set by the cmfb, 0.15 um for headroom
xmffp outp inn sf sf sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=96 ad=72.5 as=74.01 pd=527.8 ps=538.8  ; 2 ua/um, 0.15 um because its source sits 0.9 v above vcm
xmffn outn inp sf sf sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=96 ad=72.5 as=74.01 pd=527.8 ps=538.8

* common-mode control
xcmfb outp outn vcm cmc_out ib vdd vss boclin_cmfb

* wire loads
cw_d1p d1p vss 5f  ; wire, first-stage output
cw_d1n d1n vss 5f
cw_s1 s1 vss 4f  ; wire, tail
cw_sf sf vss 8f  ; wire, wide tail strap
cw_outp outp vss 10f  ; wire, output strap
cw_outn outn vss 10f
cw_cmc cmc_in vss 5f  ; wire, tail gate
.ends
