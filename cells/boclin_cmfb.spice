.subckt boclin_cmfb outp outn vcm cmc_out ib vdd vss

* sense
* the shunt and ground capacitors make a lag-lead, pole near 5 mhz and zero near 15 mhz, that lowers the
* loop gain threefold before the output pole and keeps the phase lead at the crossing of every corner.
xrsp outp sense vss sky130_fd_pr__res_high_po_0p69 l=60  ; about 28 kohm, 5% load on the outputs
xrsn outn sense vss sky130_fd_pr__res_high_po_0p69 l=60
xcsp outp sense sky130_fd_pr__cap_mim_m3_1 w=14 l=14  ; 390 ff
xcsn outn sense sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcsg sense vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28  ; 1.6 pf

* error pair against vcm
xmet se ib vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48  ; 1 x bias, 50 ua, 1 ua/um for headroom
xmes na sense se se sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=5 ad=2.9 as=4.35 pd=21.16 ps=31.74  ; 1 ua/um, lvt for the tail's headroom at vcm 0.65 v
xmer nb vcm se se sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=5 ad=2.9 as=4.35 pd=21.16 ps=31.74

* loads, a weak cross pair raises the error gain at low impedance
xmna na na vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  ; 3 ua/um
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmxa na nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 2 um long so it cancels less of the diodes, at 0.3 um the cmfb margin was 8 degrees lower and the output common mode 10 mV lower
xmxb nb na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output, sense high lowers the current into the pmos diode and raises cmc_out
* the diode is a copy of the tail under a copy of the feedforward pair with its gate at vcm, so it sees the
* tail's drain voltage. at the fast corners the lvt copy drops into triode and the pair acts as a plain diode.
xmnc cmc_out na vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.3 nf=16 ad=6.38 as=7.177 pd=48.64 ps=54.72  ; 7.3 x the diode, 150 ua at balance
xmpd rt cmc_out vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32  ; 1/12.5 of the feedforward tail, narrower moves the output common mode up and costs margin
xmpr cmc_out vcm rt vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22  ; same density, device and well as both feedforward halves

.ends
