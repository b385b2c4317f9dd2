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
* excess phase and the resistors' lag, and holds the ripple near the ideal 0.5 db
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

* each resistor is three equal 5.73 um segments for match, and the kit lumps a segment's
* capacitance at its ends, so only the inner taps give the branch its distributed lag

* input and first integrator, negative signs by crossed wires
xrinp1 inp rinp_1 vss sky130_fd_pr__res_high_po w={rw} l={rin_l}
xrinp2 rinp_1 rinp_2 vss sky130_fd_pr__res_high_po w={rw} l={rin_l}
xrinp3 rinp_2 vg1p vss sky130_fd_pr__res_high_po w={rw} l={rin_l}
xrinn1 inn rinn_1 vss sky130_fd_pr__res_high_po w={rw} l={rin_l}
xrinn2 rinn_1 rinn_2 vss sky130_fd_pr__res_high_po w={rw} l={rin_l}
xrinn3 rinn_2 vg1n vss sky130_fd_pr__res_high_po w={rw} l={rin_l}
xr11p1 o1n r11p_1 vss sky130_fd_pr__res_high_po w={rw} l={r11_l}
xr11p2 r11p_1 r11p_2 vss sky130_fd_pr__res_high_po w={rw} l={r11_l}
xr11p3 r11p_2 vg1p vss sky130_fd_pr__res_high_po w={rw} l={r11_l}
xr11n1 o1p r11n_1 vss sky130_fd_pr__res_high_po w={rw} l={r11_l}
xr11n2 r11n_1 r11n_2 vss sky130_fd_pr__res_high_po w={rw} l={r11_l}
xr11n3 r11n_2 vg1n vss sky130_fd_pr__res_high_po w={rw} l={r11_l}
xr12p1 o2n r12p_1 vss sky130_fd_pr__res_high_po w={rw} l={r12_l}
xr12p2 r12p_1 r12p_2 vss sky130_fd_pr__res_high_po w={rw} l={r12_l}
xr12p3 r12p_2 vg1p vss sky130_fd_pr__res_high_po w={rw} l={r12_l}
xr12n1 o2p r12n_1 vss sky130_fd_pr__res_high_po w={rw} l={r12_l}
xr12n2 r12n_1 r12n_2 vss sky130_fd_pr__res_high_po w={rw} l={r12_l}
xr12n3 r12n_2 vg1n vss sky130_fd_pr__res_high_po w={rw} l={r12_l}

* second integrator
xr21p1 o1p r21p_1 vss sky130_fd_pr__res_high_po w={rw} l={r21_l}
xr21p2 r21p_1 r21p_2 vss sky130_fd_pr__res_high_po w={rw} l={r21_l}
xr21p3 r21p_2 vg2p vss sky130_fd_pr__res_high_po w={rw} l={r21_l}
xr21n1 o1n r21n_1 vss sky130_fd_pr__res_high_po w={rw} l={r21_l}
xr21n2 r21n_1 r21n_2 vss sky130_fd_pr__res_high_po w={rw} l={r21_l}
xr21n3 r21n_2 vg2n vss sky130_fd_pr__res_high_po w={rw} l={r21_l}
xr23p1 o3n r23p_1 vss sky130_fd_pr__res_high_po w={rw} l={r23_l}
xr23p2 r23p_1 r23p_2 vss sky130_fd_pr__res_high_po w={rw} l={r23_l}
xr23p3 r23p_2 vg2p vss sky130_fd_pr__res_high_po w={rw} l={r23_l}
xr23n1 o3p r23n_1 vss sky130_fd_pr__res_high_po w={rw} l={r23_l}
xr23n2 r23n_1 r23n_2 vss sky130_fd_pr__res_high_po w={rw} l={r23_l}
xr23n3 r23n_2 vg2n vss sky130_fd_pr__res_high_po w={rw} l={r23_l}

* third integrator
xr32p1 o2p r32p_1 vss sky130_fd_pr__res_high_po w={rw} l={r32_l}
xr32p2 r32p_1 r32p_2 vss sky130_fd_pr__res_high_po w={rw} l={r32_l}
xr32p3 r32p_2 vg3p vss sky130_fd_pr__res_high_po w={rw} l={r32_l}
xr32n1 o2n r32n_1 vss sky130_fd_pr__res_high_po w={rw} l={r32_l}
xr32n2 r32n_1 r32n_2 vss sky130_fd_pr__res_high_po w={rw} l={r32_l}
xr32n3 r32n_2 vg3n vss sky130_fd_pr__res_high_po w={rw} l={r32_l}
xr34p1 o4n r34p_1 vss sky130_fd_pr__res_high_po w={rw} l={r34_l}
xr34p2 r34p_1 r34p_2 vss sky130_fd_pr__res_high_po w={rw} l={r34_l}
xr34p3 r34p_2 vg3p vss sky130_fd_pr__res_high_po w={rw} l={r34_l}
xr34n1 o4p r34n_1 vss sky130_fd_pr__res_high_po w={rw} l={r34_l}
xr34n2 r34n_1 r34n_2 vss sky130_fd_pr__res_high_po w={rw} l={r34_l}
xr34n3 r34n_2 vg3n vss sky130_fd_pr__res_high_po w={rw} l={r34_l}

* fourth integrator
xr43p1 o3p r43p_1 vss sky130_fd_pr__res_high_po w={rw} l={r43_l}
xr43p2 r43p_1 r43p_2 vss sky130_fd_pr__res_high_po w={rw} l={r43_l}
xr43p3 r43p_2 vg4p vss sky130_fd_pr__res_high_po w={rw} l={r43_l}
xr43n1 o3n r43n_1 vss sky130_fd_pr__res_high_po w={rw} l={r43_l}
xr43n2 r43n_1 r43n_2 vss sky130_fd_pr__res_high_po w={rw} l={r43_l}
xr43n3 r43n_2 vg4n vss sky130_fd_pr__res_high_po w={rw} l={r43_l}
xr45p1 outn r45p_1 vss sky130_fd_pr__res_high_po w={rw} l={r45_l}
xr45p2 r45p_1 r45p_2 vss sky130_fd_pr__res_high_po w={rw} l={r45_l}
xr45p3 r45p_2 vg4p vss sky130_fd_pr__res_high_po w={rw} l={r45_l}
xr45n1 outp r45n_1 vss sky130_fd_pr__res_high_po w={rw} l={r45_l}
xr45n2 r45n_1 r45n_2 vss sky130_fd_pr__res_high_po w={rw} l={r45_l}
xr45n3 r45n_2 vg4n vss sky130_fd_pr__res_high_po w={rw} l={r45_l}

* output integrator
xr54p1 o4p r54p_1 vss sky130_fd_pr__res_high_po w={rw} l={r54_l}
xr54p2 r54p_1 r54p_2 vss sky130_fd_pr__res_high_po w={rw} l={r54_l}
xr54p3 r54p_2 vg5p vss sky130_fd_pr__res_high_po w={rw} l={r54_l}
xr54n1 o4n r54n_1 vss sky130_fd_pr__res_high_po w={rw} l={r54_l}
xr54n2 r54n_1 r54n_2 vss sky130_fd_pr__res_high_po w={rw} l={r54_l}
xr54n3 r54n_2 vg5n vss sky130_fd_pr__res_high_po w={rw} l={r54_l}
xr55p1 outn r55p_1 vss sky130_fd_pr__res_high_po w={rw} l={r55_l}
xr55p2 r55p_1 r55p_2 vss sky130_fd_pr__res_high_po w={rw} l={r55_l}
xr55p3 r55p_2 vg5p vss sky130_fd_pr__res_high_po w={rw} l={r55_l}
xr55n1 outp r55n_1 vss sky130_fd_pr__res_high_po w={rw} l={r55_l}
xr55n2 r55n_1 r55n_2 vss sky130_fd_pr__res_high_po w={rw} l={r55_l}
xr55n3 r55n_2 vg5n vss sky130_fd_pr__res_high_po w={rw} l={r55_l}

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
