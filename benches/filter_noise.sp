filter_noise: input-referred noise, 10 khz to 10 mhz, mixer resistance noiseless

.param code=12

* one differential source, so .noise can refer to it
vin drive 0 dc 0 ac 1
vmixcm mixcm 0 {vcmv}
emixp sp mixcm drive 0 0.5
emixn sn mixcm drive 0 -0.5
rmixp sp inp 200 noisy=0
rmixn sn inn 200 noisy=0

.include benches/filter_drive.inc

xdut inp inn outp outn vcm iref code0 code1 code2 code3 code4 pd vdd 0 boclin_filter
.include cells/boclin_filter.spice

.control
set num_threads=1
save outp outn
.include benches/code_search.inc
echo "code = $&search_code"

* integrated over the band by .noise itself, with every vector, since the search saved only two
save all
noise v(outp,outn) vin dec 40 1e4 1e7
let noise_uvrms = 1e6*inoise_total
echo "noise_uvrms = $&noise_uvrms"

.endc

.end
