refcheck_dc: the reference detector against iref, on and off

* iref stands for the bandgap block's pmos output, whose 1 mohm to vdd adds about 1 ua
vsup vdd 0 {vdd}
iiref vdd source 20u
riref vdd source 1meg

* the bias block holds the reference diode, whose current vdiode reads, and the detector has a
* supply of its own
vdiode source iref 0
vbiaspd biaspd 0 0
xbias iref ib1 ib2 ib3 ib4 ib5 cmc1 cmc2 cmc3 cmc4 cmc5 biaspd vdd 0 boclin_bias
vdet vdd vdet 0
vpd pd 0 0
xdut iref pd ok vdet 0 boclin_refcheck
cok ok 0 20f

.csparam vdd_value={vdd}

.control
set num_threads=1
let vhalf = vdd_value/2

* reference current at which ok rises, and ok with the bandgap's resistance alone
dc iiref 0 20u 0.05u
meas dc threshold find i(vdiode) when v(ok)=$&vhalf rise=1
meas dc missing_ok find v(ok) at=0
meas dc on_current find i(vdet) at=20u
let refcheck_threshold_ua = threshold*1e6
let refcheck_missing_ok_v = missing_ok
let refcheck_current_ua = on_current*1e6
echo "refcheck_threshold_ua = $&refcheck_threshold_ua"
echo "refcheck_missing_ok_v = $&refcheck_missing_ok_v"
echo "refcheck_current_ua = $&refcheck_current_ua"

* off, with the reference on
alter vpd dc = $&vdd_value
op
let refcheck_off_ok_v = v(ok)
let refcheck_off_na = i(vdet)*1e9
echo "refcheck_off_ok_v = $&refcheck_off_ok_v"
echo "refcheck_off_na = $&refcheck_off_na"
.endc
.end
