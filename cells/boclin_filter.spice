.subckt boclin_filter inp inn outp outn vcm iref code0 code1 code2 code3 code4 pd vdd vss
* sizes from the synthesis
.include cells/boclin_filter_values.spice

* bias
xbias iref ib1 ib2 ib3 ib4 ib5 cmc1 cmc2 cmc3 cmc4 cmc5 pd vdd vss boclin_bias

* integrators, cmfb wire cmcN closes each common-mode loop
xint1 vg1p vg1n o1p o1n vcm cmc1 cmc1 ib1 vdd vss boclin_opamp
xint2 vg2p vg2n o2p o2n vcm cmc2 cmc2 ib2 vdd vss boclin_opamp
xint3 vg3p vg3n o3p o3n vcm cmc3 cmc3 ib3 vdd vss boclin_opamp
xint4 vg4p vg4n o4p o4n vcm cmc4 cmc4 ib4 vdd vss boclin_opamp
xint5 vg5p vg5n outp outn vcm cmc5 cmc5 ib5 vdd vss boclin_opamp

* code lines, each runs past all ten banks
rw_code0 code0 line0 60  ; wire, 600 um of metal2
rw_code1 code1 line1 60
rw_code2 code2 line2 60
rw_code3 code3 line3 60
rw_code4 code4 line4 60
cw_line0 line0 vss 80f  ; wire
cw_line1 line1 vss 80f
cw_line2 line2 vss 80f
cw_line3 line3 vss 80f
cw_line4 line4 vss 80f

* integrating banks, a on the virtual ground and b on the opposite output
* each bank is fed through a small poly resistor, whose zero at 1/(rz c) cancels the op-amps'
* excess phase and holds the ripple near the ideal 0.5 db
xbank1p vg1p lead1p line0 line1 line2 line3 line4 vss boclin_capbank c0w={c1_c0} c0l={c1_c0} cuw={c1_cu} cul={c1_cu} swu={c1_swu}
xrz1p o1n lead1p sky130_fd_pr__res_generic_po w={rzw} l={c1_rz_l}
xbank1n vg1n lead1n line0 line1 line2 line3 line4 vss boclin_capbank c0w={c1_c0} c0l={c1_c0} cuw={c1_cu} cul={c1_cu} swu={c1_swu}
xrz1n o1p lead1n sky130_fd_pr__res_generic_po w={rzw} l={c1_rz_l}
xbank2p vg2p lead2p line0 line1 line2 line3 line4 vss boclin_capbank c0w={c2_c0} c0l={c2_c0} cuw={c2_cu} cul={c2_cu} swu={c2_swu}
xrz2p o2n lead2p sky130_fd_pr__res_generic_po w={rzw} l={c2_rz_l}
xbank2n vg2n lead2n line0 line1 line2 line3 line4 vss boclin_capbank c0w={c2_c0} c0l={c2_c0} cuw={c2_cu} cul={c2_cu} swu={c2_swu}
xrz2n o2p lead2n sky130_fd_pr__res_generic_po w={rzw} l={c2_rz_l}
xbank3p vg3p lead3p line0 line1 line2 line3 line4 vss boclin_capbank c0w={c3_c0} c0l={c3_c0} cuw={c3_cu} cul={c3_cu} swu={c3_swu}
xrz3p o3n lead3p sky130_fd_pr__res_generic_po w={rzw} l={c3_rz_l}
xbank3n vg3n lead3n line0 line1 line2 line3 line4 vss boclin_capbank c0w={c3_c0} c0l={c3_c0} cuw={c3_cu} cul={c3_cu} swu={c3_swu}
xrz3n o3p lead3n sky130_fd_pr__res_generic_po w={rzw} l={c3_rz_l}
xbank4p vg4p lead4p line0 line1 line2 line3 line4 vss boclin_capbank c0w={c4_c0} c0l={c4_c0} cuw={c4_cu} cul={c4_cu} swu={c4_swu}
xrz4p o4n lead4p sky130_fd_pr__res_generic_po w={rzw} l={c4_rz_l}
xbank4n vg4n lead4n line0 line1 line2 line3 line4 vss boclin_capbank c0w={c4_c0} c0l={c4_c0} cuw={c4_cu} cul={c4_cu} swu={c4_swu}
xrz4n o4p lead4n sky130_fd_pr__res_generic_po w={rzw} l={c4_rz_l}
xbank5p vg5p lead5p line0 line1 line2 line3 line4 vss boclin_capbank c0w={c5_c0} c0l={c5_c0} cuw={c5_cu} cul={c5_cu} swu={c5_swu}
xrz5p outn lead5p sky130_fd_pr__res_generic_po w={rzw} l={c5_rz_l}
xbank5n vg5n lead5n line0 line1 line2 line3 line4 vss boclin_capbank c0w={c5_c0} c0l={c5_c0} cuw={c5_cu} cul={c5_cu} swu={c5_swu}
xrz5n outp lead5n sky130_fd_pr__res_generic_po w={rzw} l={c5_rz_l}

* input and first integrator, negative signs by crossed wires
xrinp inp vg1p vss sky130_fd_pr__res_high_po w={rw} l={rin_l}
xrinn inn vg1n vss sky130_fd_pr__res_high_po w={rw} l={rin_l}
xr11p o1n vg1p vss sky130_fd_pr__res_high_po w={rw} l={r11_l}
xr11n o1p vg1n vss sky130_fd_pr__res_high_po w={rw} l={r11_l}
xr12p o2n vg1p vss sky130_fd_pr__res_high_po w={rw} l={r12_l}
xr12n o2p vg1n vss sky130_fd_pr__res_high_po w={rw} l={r12_l}

* second integrator
xr21p o1p vg2p vss sky130_fd_pr__res_high_po w={rw} l={r21_l}
xr21n o1n vg2n vss sky130_fd_pr__res_high_po w={rw} l={r21_l}
xr23p o3n vg2p vss sky130_fd_pr__res_high_po w={rw} l={r23_l}
xr23n o3p vg2n vss sky130_fd_pr__res_high_po w={rw} l={r23_l}

* third integrator
xr32p o2p vg3p vss sky130_fd_pr__res_high_po w={rw} l={r32_l}
xr32n o2n vg3n vss sky130_fd_pr__res_high_po w={rw} l={r32_l}
xr34p o4n vg3p vss sky130_fd_pr__res_high_po w={rw} l={r34_l}
xr34n o4p vg3n vss sky130_fd_pr__res_high_po w={rw} l={r34_l}

* fourth integrator
xr43p o3p vg4p vss sky130_fd_pr__res_high_po w={rw} l={r43_l}
xr43n o3n vg4n vss sky130_fd_pr__res_high_po w={rw} l={r43_l}
xr45p outn vg4p vss sky130_fd_pr__res_high_po w={rw} l={r45_l}
xr45n outp vg4n vss sky130_fd_pr__res_high_po w={rw} l={r45_l}

* output integrator
xr54p o4p vg5p vss sky130_fd_pr__res_high_po w={rw} l={r54_l}
xr54n o4n vg5n vss sky130_fd_pr__res_high_po w={rw} l={r54_l}
xr55p outn vg5p vss sky130_fd_pr__res_high_po w={rw} l={r55_l}
xr55n outp vg5n vss sky130_fd_pr__res_high_po w={rw} l={r55_l}

* wire loads, outputs to two to four resistors and two banks
cw_o1p o1p vss 30f  ; wire, output route
cw_o1n o1n vss 30f  ; wire
cw_o2p o2p vss 30f  ; wire, output route
cw_o2n o2n vss 30f  ; wire
cw_o3p o3p vss 30f  ; wire, output route
cw_o3n o3n vss 30f  ; wire
cw_o4p o4p vss 30f  ; wire, output route
cw_o4n o4n vss 30f  ; wire
cw_outp outp vss 30f  ; wire, output route
cw_outn outn vss 30f  ; wire
cw_vg1p vg1p vss 10f  ; wire, virtual-ground route
cw_vg1n vg1n vss 10f  ; wire
cw_vg2p vg2p vss 10f  ; wire, virtual-ground route
cw_vg2n vg2n vss 10f  ; wire
cw_vg3p vg3p vss 10f  ; wire, virtual-ground route
cw_vg3n vg3n vss 10f  ; wire
cw_vg4p vg4p vss 10f  ; wire, virtual-ground route
cw_vg4n vg4n vss 10f  ; wire
cw_vg5p vg5p vss 10f  ; wire, virtual-ground route
cw_vg5n vg5n vss 10f  ; wire
.ends boclin_filter
