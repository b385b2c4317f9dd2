filter_delay: group delay over the passband at the code nearest 10 mhz

.param code=12

* mixer, 200 ohm per side
vinp sp 0 dc {vcmv} ac 0.5
vinn sn 0 dc {vcmv} ac 0.5 180
rmixp sp inp 200
rmixn sn inn 200

.include benches/filter_drive.inc

xdut inp inn outp outn vcm iref code0 code1 code2 code3 code4 pd vdd 0 boclin_filter
.include cells/boclin_filter.spice

.control
set num_threads=1
save outp outn
.include benches/code_search.inc
echo "code = $&search_code"

* group delay from the unwrapped phase
ac lin 2000 1e4 20e6
let gain = db(v(outp) - v(outn))
let delay_ns = -deriv(cph(v(outp) - v(outn)))/(2*pi)*1e9
meas ac dc_db find gain at=1e5
let level = dc_db - 3
meas ac f3db when gain=$&level fall=1
let f3db_mhz = f3db/1e6
let top = 0.8*f3db
meas ac delay_1m find delay_ns at=1e6
meas ac ripple_max max delay_ns from=1e5 to=$&top
meas ac ripple_min min delay_ns from=1e5 to=$&top
meas ac band_max max delay_ns from=1e5 to=$&f3db
meas ac band_min min delay_ns from=1e5 to=$&f3db
let delay_ripple = ripple_max - ripple_min
let delay_band = band_max - band_min
echo "f3db_mhz = $&f3db_mhz"
echo "delay_1m_ns = $&delay_1m"
echo "delay_peak_ns = $&band_max"
echo "delay_variation_ns = $&delay_band"
echo "delay_ripple_band_ns = $&delay_ripple"

* record for the plot
set wr_singlescale
set wr_vecnames
wrdata delay.txt gain delay_ns
.endc

.end
