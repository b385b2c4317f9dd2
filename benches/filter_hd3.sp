filter_hd3: in-band harmonics of a 1 mhz tone at 0.5 v peak differential output

.param code=12
.param peak=0.5
.param tone=0.5

* mixer with one tone, 200 ohm per side
vmixcm mixcm 0 {vcmv}
vtonep sp mixcm dc 0 ac 0.5 sin(0 {tone/2} 1meg)
vtonen sn mixcm dc 0 ac 0.5 180 sin(0 {-tone/2} 1meg)
rmixp sp inp 200
rmixn sn inn 200

.include benches/filter_drive.inc

xdut inp inn outp outn vcm iref code0 code1 code2 code3 code4 pd vdd 0 boclin_filter
.include cells/boclin_filter.spice

.csparam peak_value={peak}

.control
set num_threads=1
save outp outn sp sn
let level = 0
let half = 0
let minus_half = 0
.include benches/code_search.inc
echo "code = $&search_code"

* tone level from the gain at 1 mhz
ac lin 1 1e6 1e6
let level = peak_value/mag(v(outp) - v(outn))
echo "tone_v = $&level"
let half = level/2
let minus_half = -level/2
alter @vtonep[sin] = [ 0 $&half 1meg ]
alter @vtonen[sin] = [ 0 $&minus_half 1meg ]

* 2 us to settle, then two whole periods of the tone
tran 0.5n 4u 0 0.5n
set wr_singlescale
set wr_vecnames
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
wrdata hd3.txt vin vout
.endc

.end
