filter_ac: cutoff, ripple and rejection at the code nearest 10 mhz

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

* output offset with both inputs at the mixer's common mode
op
let offset = 1e3*(v(outp) - v(outn))
echo "offset_mv = $&offset"

* response at the chosen code
ac dec 100 1e4 1e8
let gain = db(v(outp) - v(outn))
meas ac dc_db find gain at=1e4
let level = dc_db - 3
meas ac f3db when gain=$&level fall=1
let f3db_mhz = f3db/1e6
let top = 0.8*f3db
meas ac pass_max max gain from=1e5 to=$&top
meas ac pass_min min gain from=1e5 to=$&top
meas ac at20 find gain at=20e6
meas ac at40 find gain at=40e6
let ripple = pass_max - pass_min
let rej20 = dc_db - at20
let rej40 = dc_db - at40
echo "f3db_mhz = $&f3db_mhz"
echo "ripple_db = $&ripple"
echo "rej20_db = $&rej20"
echo "rej40_db = $&rej40"
echo "dc_gain_db = $&dc_db"

* response for the datasheet plot
set wr_singlescale
set wr_vecnames
let response_db = gain
wrdata response.txt response_db
.endc

.end
