.subckt boclin_capbank a b d0 d1 d2 d3 d4 vss c0w=27.755 c0l=27.755 cuw=12.725 cul=12.725 swu=6.63
* c0 is six parallel plates, because one plate is 30 um at most. swu is 20 um of switch
* per pF of unit, so ron*cu and the phase lead it gives are alike in every bank and bit.

* fixed part, bottom plate on the output
xc0_0 a b sky130_fd_pr__cap_mim_m3_1 w={c0w} l={c0l}
xc0_1 a b sky130_fd_pr__cap_mim_m3_1 w={c0w} l={c0l}
xc0_2 a b sky130_fd_pr__cap_mim_m3_1 w={c0w} l={c0l}
xc0_3 a b sky130_fd_pr__cap_mim_m3_1 w={c0w} l={c0l}
xc0_4 a b sky130_fd_pr__cap_mim_m3_1 w={c0w} l={c0l}
xc0_5 a b sky130_fd_pr__cap_mim_m3_1 w={c0w} l={c0l}

* bit 0, 1 unit
xs0 x0 d0 a vss sky130_fd_pr__nfet_01v8 w={1*swu} l=0.15 nf=2 ad={1*0.145*swu} as={2*0.145*swu} pd={2*(swu/2+0.29)} ps={4*(swu/2+0.29)}  ; fingers of swu/2, drain strips shared by two
xu0_0 x0 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
cw_x0 x0 vss 1f  ; wire, top-plate strap

* bit 1, 2 units
xs1 x1 d1 a vss sky130_fd_pr__nfet_01v8 w={2*swu} l=0.15 nf=4 ad={2*0.145*swu} as={3*0.145*swu} pd={4*(swu/2+0.29)} ps={6*(swu/2+0.29)}
xu1_0 x1 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu1_1 x1 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
cw_x1 x1 vss 2f  ; wire, top-plate strap

* bit 2, 4 units
xs2 x2 d2 a vss sky130_fd_pr__nfet_01v8 w={4*swu} l=0.15 nf=8 ad={4*0.145*swu} as={5*0.145*swu} pd={8*(swu/2+0.29)} ps={10*(swu/2+0.29)}
xu2_0 x2 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu2_1 x2 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu2_2 x2 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu2_3 x2 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
cw_x2 x2 vss 4f  ; wire, top-plate strap

* bit 3, 8 units
xs3 x3 d3 a vss sky130_fd_pr__nfet_01v8 w={8*swu} l=0.15 nf=16 ad={8*0.145*swu} as={9*0.145*swu} pd={16*(swu/2+0.29)} ps={18*(swu/2+0.29)}
xu3_0 x3 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu3_1 x3 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu3_2 x3 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu3_3 x3 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu3_4 x3 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu3_5 x3 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu3_6 x3 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu3_7 x3 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
cw_x3 x3 vss 8f  ; wire, top-plate strap

* bit 4, 16 units
xs4 x4 d4 a vss sky130_fd_pr__nfet_01v8 w={16*swu} l=0.15 nf=32 ad={16*0.145*swu} as={17*0.145*swu} pd={32*(swu/2+0.29)} ps={34*(swu/2+0.29)}
xu4_0 x4 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu4_1 x4 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu4_2 x4 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu4_3 x4 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu4_4 x4 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu4_5 x4 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu4_6 x4 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu4_7 x4 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu4_8 x4 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu4_9 x4 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu4_10 x4 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu4_11 x4 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu4_12 x4 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu4_13 x4 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu4_14 x4 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
xu4_15 x4 b sky130_fd_pr__cap_mim_m3_1 w={cuw} l={cul}
cw_x4 x4 vss 16f  ; wire, top-plate strap

* wire loads
cw_a a vss 20f  ; wire, virtual-ground route to the switch sources
* bottom plates (metal3) to substrate, 12.4 aF/um2 and 41 aF/um of edge, plus 20 fF of route
cw_b b vss {12.4e-18*(6*(c0w+0.28)*(c0l+0.28)+31*(cuw+0.28)*(cul+0.28))+41e-18*(12*(c0w+c0l+0.56)+62*(cuw+cul+0.56))+20e-15}
.ends boclin_capbank
