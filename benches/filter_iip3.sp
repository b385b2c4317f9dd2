filter_iip3: out-of-band two-tone, 20 and 41 mhz at -10 dbv each

.param code=12
.param tone=0.4472

* mixer with both tones, 200 ohm per side
vmixcm mixcm 0 {vcmv}
vtone1p tone1p mixcm dc 0 ac 0.5 sin(0 {tone/2} 20meg)
vtone2p sp tone1p dc 0 sin(0 {tone/2} 41meg)
vtone1n tone1n mixcm dc 0 ac 0.5 180 sin(0 {-tone/2} 20meg)
vtone2n sn tone1n dc 0 sin(0 {-tone/2} 41meg)
rmixp sp inp 200
rmixn sn inn 200

.include benches/filter_drive.inc

xdut inp inn outp outn vcm iref code0 code1 code2 code3 code4 pd vdd 0 boclin_filter
.include cells/boclin_filter.spice

.control
set num_threads=1
save outp outn sp sn
.include benches/code_search.inc
echo "code = $&search_code"

* wanted-band gain, which refers the product to the input
ac lin 1 1e6 1e6
let gain_1m = db(v(outp) - v(outn))
echo "gain_1m_db = $&gain_1m"
echo "$&gain_1m" > gain.txt

* 2 us to settle, then one whole 1 us period of both tones
tran 0.4n 3u 0 0.4n
set wr_singlescale
set wr_vecnames
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
wrdata iip3.txt vin vout
.endc

.end
