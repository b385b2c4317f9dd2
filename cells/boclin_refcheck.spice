.subckt boclin_refcheck iref pd ok vdd vss

* enable
xenp en pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; long, off in power-down, where 50 na leaked at ff_hot with l = 0.15
xenn en pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* one finger of the reference diode, 10 ua at 20 ua of iref, against a pull-up that passes about
* 3 ua at the inverter's threshold
xcopy cd iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; the diode's own finger, so the copy tracks it
xsw sense en cd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; opens the copy when off
xpullsw top pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; opens the pull-up when off
xpull sense top vss sky130_fd_pr__res_high_po w=0.35 l=350  ; 330 kohm at the narrowest width
xup sense en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; holds sense high when off, so ok reads no reference

* output, high while the copy pulls sense down
xokp ok sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; long for the same reason, and its weaker pull sets the threshold with the resistor
xokn ok sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends boclin_refcheck
