filter_tones: boclin_filter with a wanted tone and a blocker, at the code of filter_ac's search

* the code, which benches/filter_tran.py sets to that of filter_ac's search
.param code=12
.param tone=0.2

* the tones start with the transient and settle for 0.8 us before their one whole period
.param tstop=1.8u

* steps set by truncation error alone, which keeps them near 1.5 ns on the tones
.option trtol=0.1

* mixer, wanted tone and blocker, 200 ohm per side
vmixcm mixcm 0 {vcmv}
vwantp wantp mixcm sin(0 {tone/2} 1meg)
vblockp sp wantp sin(0 {tone/2} 20meg)
vwantn wantn mixcm sin(0 {-tone/2} 1meg)
vblockn sn wantn sin(0 {-tone/2} 20meg)
rmixp sp inp 200
rmixn sn inn 200

.include benches/filter_drive.inc

xdut inp inn outp outn vcm iref code0 code1 code2 code3 code4 pd vdd 0 boclin_filter
.include cells/boclin_filter.spice

.csparam tstop={tstop}

.control
set num_threads=1
save v(outp) v(outn) v(sp) v(sn)
tran 0.5n $&tstop 0 50n

set wr_singlescale
set wr_vecnames
let vin = v(sp)-v(sn)
let vout = v(outp)-v(outn)
wrdata tones.txt vin vout
.endc
.end
