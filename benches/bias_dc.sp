bias_dc: branch currents of the mirror tree into op-amp loads

vvdd vdd 0 {vdd}
vvss vss 0 0

* iref stands for the bandgap block's pmos output, whose 1 mohm to vdd adds about 1 ua that moves
* with the supply
iiref vdd iref 20u
riref vdd iref 1meg

* op-amp bias diodes at their own level
xdut iref ib1 ib2 ib3 ib4 ib5 cmc1 cmc2 cmc3 cmc4 cmc5 pd vdd vss boclin_bias

* cmfb lines at an op-amp's level, power-down low
vcmc cmc1 0 1.1
rcmc2 cmc2 cmc1 1
rcmc3 cmc3 cmc1 1
rcmc4 cmc4 cmc1 1
rcmc5 cmc5 cmc1 1
vpd pdsource 0 0
xbufpd pdsource 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
vload1 vdd load1 0
vload2 vdd load2 0
vload3 vdd load3 0
vload4 vdd load4 0
vload5 vdd load5 0
xdiode1 ib1 ib1 load1 load1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdiode2 ib2 ib2 load2 load2 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdiode3 ib3 ib3 load3 load3 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdiode4 ib4 ib4 load4 load4 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdiode5 ib5 ib5 load5 load5 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.include cells/boclin_bias.spice

.control
set num_threads=1
op
let ib1_ua = 1e6*i(vload1)
echo "ib1_ua = $&ib1_ua"
let ib2_ua = 1e6*i(vload2)
echo "ib2_ua = $&ib2_ua"
let ib3_ua = 1e6*i(vload3)
echo "ib3_ua = $&ib3_ua"
let ib4_ua = 1e6*i(vload4)
echo "ib4_ua = $&ib4_ua"
let ib5_ua = 1e6*i(vload5)
echo "ib5_ua = $&ib5_ua"
let vref = v(iref)
echo "vref_v = $&vref"
.endc

.end
