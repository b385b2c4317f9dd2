* supplies and references
vvdd vddsrc 0 {vdd}
rvdd vddsrc vdd 1
vvss vss 0 0
vvcm vcmsrc 0 {vcmv}
rvcm vcmsrc vcm 500
vload vl 0 {vcmv}
iib ib 0 50u

* mixer source, 200 ohm per side
vsigp sp 0 dc {vcmv} ac 0.5
vsign sn 0 dc {vcmv} ac -0.5
rsp sp ap 200
rsn sn an 200

* op-amp, loops opened at its outputs and at the cmfb wire, input currents sensed
xop pgp pgn oap oan vcm cmo cmi ib vdd vss boclin_opamp
vsgp vgp pgp 0
vsgn vgn pgn 0
vbp outp oap dc 0 ac 0
vbn outn oan dc 0 ac 0
iip 0 outp dc 0 ac 0
iin 0 outn dc 0 ac 0
vbc cmi cmo dc 0 ac 0
ibc 0 cmi dc 0 ac 0

* input resistors, 2.3 kohm
xrinp ap vgp vss sky130_fd_pr__res_high_po w=1.41 l=8.78
xrinn an vgn vss sky130_fd_pr__res_high_po w=1.41 l=8.78

* damping, 3.17 kohm from each output to the opposite virtual ground
xrdp outn vgp vss sky130_fd_pr__res_high_po w=1.41 l=12.56
xrdn outp vgn vss sky130_fd_pr__res_high_po w=1.41 l=12.56

* integrating capacitors, 9.1 pf per side as five plates, through the bank's lead resistor of 38.6 ohm
xrzp outn leadp sky130_fd_pr__res_generic_po w=4 l=3.16
xrzn outp leadn sky130_fd_pr__res_generic_po w=4 l=3.16
xcip0 vgp leadp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip1 vgp leadp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip2 vgp leadp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip3 vgp leadp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcip4 vgp leadp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin0 vgn leadn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin1 vgn leadn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin2 vgn leadn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin3 vgn leadn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin4 vgn leadn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* load, 2.17 kohm to the other virtual grounds and 0.3 pf
xrlp outp vl vss sky130_fd_pr__res_high_po w=1.41 l=8.23
xrln outn vl vss sky130_fd_pr__res_high_po w=1.41 l=8.23
xclp outp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcln outn vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
