filter_noise: input-referred noise, 10 khz to 10 mhz, mixer resistance noiseless

.param code=12

* supply and references
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vvcm vcmsource 0 0.6
rvcm vcmsource vcm 500
iiref vdd iref 20u
riref vdd iref 1meg

* one differential source, so .noise can refer to it
vin drive 0 dc 0 ac 1
vmixcm mixcm 0 0.6
emixp sp mixcm drive 0 0.5
emixn sn mixcm drive 0 -0.5
rmixp sp inp 200 noisy=0
rmixn sn inn 200 noisy=0
cadcp outp 0 1p
cadcn outn 0 1p

* code drivers stand for the register's outputs
vcode0 codesource0 0 {vdd*(code-2*floor(code/2))}
vcode1 codesource1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 codesource2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 codesource3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 codesource4 0 {vdd*(floor(code/16)-2*floor(code/32))}
xbuf0 codesource0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf1 codesource1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf2 codesource2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf3 codesource3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf4 codesource4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2

xdut inp inn outp outn vcm iref code0 code1 code2 code3 code4 vdd 0 boclin_filter
.include cells/boclin_filter.spice

.control
set num_threads=1
save outp outn
.include benches/code_search.inc
echo "code = $&search_code"

* integrated over the band by .noise itself
noise v(outp,outn) vin dec 40 1e4 1e7
let noise_uvrms = 1e6*inoise_total
echo "noise_uvrms = $&noise_uvrms"

.endc

.end
