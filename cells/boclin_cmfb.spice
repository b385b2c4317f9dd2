.subckt boclin_cmfb outp outn vcm cmc_out ib vdd vss

* sense
* The 1 pf capacitor and the shunt capacitors make a lag-lead, pole near 9 mhz and zero near 45 mhz,
* that lowers the loop gain fivefold before the output pole while keeping its full value at dc.
xrsp outp sense vss sky130_fd_pr__res_high_po w=0.69 l=60  ; about 28 kohm, 5% load on the outputs
xrsn outn sense vss sky130_fd_pr__res_high_po w=0.69 l=60
xcsp outp sense sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76  ; 125 ff
xcsn outn sense sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsg sense vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; 1 pf

* error pair against vcm
xmet se ib vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74  ; 1 x bias, 50 ua
xmes na sense se se sky130_fd_pr__pfet_01v8 w=25 l=0.18 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74  ; 1 ua/um
xmer nb vcm se se sky130_fd_pr__pfet_01v8 w=25 l=0.18 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74

* loads, cross pair doubles the error gain at low impedance
xmna na na vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  ; 3 ua/um
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmxa na nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; a third of the diode
xmxb nb na vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output, sense high lowers the current into the pmos diode and raises cmc_out
xmnc cmc_out na vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22  ; 8 x the diode, 150 ua
xmpd cmc_out cmc_out vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  ; 1/25 of the feedforward tail

* wire loads
cw_sense sense vss 3f  ; wire, sense node
cw_na na vss 2f
cw_nb nb vss 2f
cw_cmc cmc_out vss 3f
.ends
