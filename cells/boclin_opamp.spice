.subckt boclin_opamp inp inn outp outn vcm cmc_out cmc_in ib vdd vss

* bias diode, 50 ua from the bias block
xmbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48  ; 1 ua/um, long for the mirrors, wide for tail headroom

* first stage, pmos pair on its own well
xmt1 s1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8  ; 8 x bias, 400 ua, 1 ua/um so it leaves triode sooner at ss_cold
xm1p d1p inp s1 s1 sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78  ; 0.5 ua/um in weak inversion, lvt leaves the tail 0.34 v at ss_cold with vcm 0.65 v
xm1n d1n inn s1 s1 sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78

* first-stage loads, diodes hold the common mode, the cross pair cancels most of their conductance
* with the input pair's output conductance the net load per side is 38 us at ss_cold (3.3% of the diode's gm)
* to 97 us at ff_hot. a wider cross pair gives more gain but brings the first stage nearer to latching, and
* at 1.18 x the net load was negative at four of the five corners.
xmdp d1p d1p vss vss sky130_fd_pr__nfet_01v8_lvt w=43 l=1.5 nf=12 ad=6.235 as=7.274 pd=46.48 ps=54.23  ; 2 ua/um, lvt keeps the pair 0.3 v out of triode at ff_hot, 1.5 um against flicker noise
xmdn d1n d1n vss vss sky130_fd_pr__nfet_01v8_lvt w=43 l=1.5 nf=12 ad=6.235 as=7.274 pd=46.48 ps=54.23
xmcp d1p d1n vss vss sky130_fd_pr__nfet_01v8_lvt w=46.9 l=1.5 nf=12 ad=6.8005 as=7.9339 pd=50.38 ps=58.7767  ; cross pair, 1.091 x the diode
xmcn d1n d1p vss vss sky130_fd_pr__nfet_01v8_lvt w=46.9 l=1.5 nf=12 ad=6.8005 as=7.9339 pd=50.38 ps=58.7767

* second stage, mirrors the loads five to one
xm2p outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt w=447 l=1.5 nf=84 ad=64.81 as=66.36 pd=471.4 ps=482.6  ; 1 ma, five times diode and cross, same device as the loads
xm2n outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt w=447 l=1.5 nf=84 ad=64.81 as=66.36 pd=471.4 ps=482.6

* feedforward pair, drains are the outputs. gates and drains share the common mode, so the pair keeps only
* its source-gate voltage; its well on vdd raises that by the body effect, above the output swing at ff_hot.
* the output branch current flows through this pair and the second stage in series, so the
* feedforward path costs no current, and its left-half-plane zero takes back the phase of the second
* pole without a miller capacitor.
xmtf sf cmc_in vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.25 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98  ; 2 ma set by the cmfb, 0.25 um because at 0.15 um dibl in weak inversion doubled its ratio to the cmfb diode at ff_hot
xmffp outp inn sf vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=0.35 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58  ; 2 ua/um, lvt at its shortest length for the zero's frequency, well on vdd for headroom at ff_hot
xmffn outn inp sf vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=0.35 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58

* common-mode control
xcmfb outp outn vcm cmc_out ib vdd vss boclin_cmfb

.ends
