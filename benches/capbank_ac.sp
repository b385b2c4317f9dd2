capbank_ac: bank capacitance and phase lead at 9.4 MHz, int3 sizes

.param code=0
.param vcmv=0.6

* bank at int3 sizes, 13.3 pF nominal
.include cells/boclin_filter_values.spice
xbank a b d0 d1 d2 d3 d4 vss boclin_capbank c0w={c3_c0} c0l={c3_c0} cuw={c3_cu} cul={c3_cu} swu={c3_swu}
vmeas a acm 0
vacm acm 0 {vcmv}
vdrive b 0 dc {vcmv} ac 1

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* code drivers
vcode0 in0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 in1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 in2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 in3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 in4 0 {vdd*(floor(code/16)-2*floor(code/32))}
xdrive0 in0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xdrive1 in1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xdrive2 in2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xdrive3 in3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xdrive4 in4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2

.include cells/boclin_capbank.spice

.control
set num_threads=1
let w = 2*pi*9.4e6

* code 0
alterparam code=0
reset
ac lin 1 9.4e6 9.4e6
let c0_pf = imag(i(vmeas))/w*1e12
echo "c0_pf = $&c0_pf"

* code 12
alterparam code=12
reset
ac lin 1 9.4e6 9.4e6
let c12_pf = imag(i(vmeas))/w*1e12
echo "c12_pf = $&c12_pf"

* code 31, with the lead of the admittance against an ideal capacitor
alterparam code=31
reset
ac lin 1 9.4e6 9.4e6
let c31_pf = imag(i(vmeas))/w*1e12
let lead31_deg = 180/pi*atan(real(i(vmeas))/imag(i(vmeas)))
echo "c31_pf = $&c31_pf"
echo "lead31_deg = $&lead31_deg"
.endc

.end
