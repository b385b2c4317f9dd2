filter_psrr: supply rejection at 1 mhz, differential and common mode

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
save outp outn vdd
let signal_gain = 0
let ripple = 0
.include benches/code_search.inc
echo "code = $&search_code"

* signal gain, 1 v of mixer open-circuit voltage
ac lin 1 1e6 1e6
let signal_gain = mag(v(outp) - v(outn))
let signal_db = db(signal_gain)
echo "gain_1m_db = $&signal_db"

* ripple on the bench's supply source with the mixer quiet
* the ripple is taken at the filter's vdd pin, after the 1 ohm
alter vinp acmag=0
alter vinn acmag=0
alter vsup acmag=1
ac lin 1 1e6 1e6
let ripple = mag(v(vdd))
let psrr = db(signal_gain*ripple/mag(v(outp) - v(outn)))
let psrr_cm = db(signal_gain*ripple/mag((v(outp) + v(outn))/2))
echo "psrr_db = $&psrr"
echo "psrr_cm_db = $&psrr_cm"
.endc

.end
