opamp_block: op-amp as the worst-loaded integrator, loop gains by double injection

.param vcmv=0.6

* the worst-loaded integrator, loops opened at the op-amp's outputs and cmfb wire
.include benches/integrator.inc

* the same integrator around an ideal amplifier, no lead resistor, as the phase reference
rrsp sp arp 200
rrsn sn arn 200
xrrinp arp vrp vss sky130_fd_pr__res_high_po w=1.41 l=8.78
xrrinn arn vrn vss sky130_fd_pr__res_high_po w=1.41 l=8.78
xrrdp orn vrp vss sky130_fd_pr__res_high_po w=1.41 l=12.56
xrrdn orp vrn vss sky130_fd_pr__res_high_po w=1.41 l=12.56
xcrp0 vrp orn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcrp1 vrp orn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcrp2 vrp orn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcrp3 vrp orn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcrp4 vrp orn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcrn0 vrn orp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcrn1 vrn orp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcrn2 vrn orp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcrn3 vrn orp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcrn4 vrn orp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
erp orp vl vrp vrn 5e5
ern orn vl vrn vrp 5e5

* noise copy, open loop with the same resistive load, own supply
vvdd2 vdd2 0 {vdd}
iib2 ib2 0 50u
vnp np 0 dc {vcmv} ac 0
xop2 np nn2 o2p o2n vcm cm2 cm2 ib2 vdd2 vss boclin_opamp
vnn nn2 0 dc {vcmv}
xrl2p o2p vl vss sky130_fd_pr__res_high_po w=1.41 l=8.23
xrl2n o2n vl vss sky130_fd_pr__res_high_po w=1.41 l=8.23
xrd2p o2p vl vss sky130_fd_pr__res_high_po w=1.41 l=12.56
xrd2n o2n vl vss sky130_fd_pr__res_high_po w=1.41 l=12.56

.include cells/boclin_opamp.spice
.include cells/boclin_cmfb.spice

.save sp sn orp orn vgp vgn oap oan outp outn cmo cmi vdd xop.s1 xop.sf vvdd#branch vbp#branch vbn#branch vbc#branch o2p o2n

.control
set num_threads=1

* operating point
op
let idd_ma = -i(vvdd)*1000
let vocm_mv = (v(oap)+v(oan))/2*1000
echo "idd_ma = $&idd_ma"
echo "vocm_mv = $&vocm_mv"
let tail_vsd = v(vdd) - v(xop.s1)
let ff_tail_vsd = v(vdd) - v(xop.sf)
echo "tail_vsd = $&tail_vsd"
echo "ff_tail_vsd = $&ff_tail_vsd"

* closed-loop response, differential drive
ac dec 10 1e3 1e3
let again = (v(outp)-v(outn))/(v(vgp)-v(vgn))
let dc_gain_db = db(again)
let gain_real = real(again)
let gain_sign = gain_real/abs(gain_real)
echo "dc_gain_db = $&dc_gain_db"
echo "gain_sign = $&gain_sign"

* integrator phase against the ideal one at the band edge, lead positive
ac lin 1 9.4e6 9.4e6
let int_lead_deg = 180/pi*cph((v(outp)-v(outn))/(v(orp)-v(orn)))
echo "int_lead_deg = $&int_lead_deg"

* differential loop, voltage injection
alter vsigp acmag=0
alter vsign acmag=0
alter vbp acmag=1
alter vbn acmag=-1
ac dec 40 1e5 1e10
let tv = -(v(oap)-v(oan))/(v(outp)-v(outn))

* differential loop, current injection
alter vbp acmag=0
alter vbn acmag=0
alter iip acmag=1
alter iin acmag=-1
ac dec 40 1e5 1e10
let ir = i(vbp)-i(vbn)
let tv = ac3.tv
let ti = ir/(2-ir)
let tloop = (tv*ti-1)/(tv+ti+2)
let tmag = db(tloop)
let tph = 180/pi*cph(tloop)
let ugf_hz = 0
let opamp_pm_deg = 0
meas ac ugf_hz when tmag=0 fall=last
if ugf_hz > 0
  let ugf_mhz = ugf_hz/1e6
  echo "ugf_mhz = $&ugf_mhz"
  let phase_at_ugf = -180
  meas ac phase_at_ugf find tph at=$&ugf_hz
  let opamp_pm_deg = 180+phase_at_ugf
  echo "opamp_pm_deg = $&opamp_pm_deg"
end
let tmin = minimum(tph)
let tlow = tmag[0]
echo "loop phase minimum $&tmin deg, low-frequency gain $&tlow db"

* cmfb loop, voltage injection
alter iip acmag=0
alter iin acmag=0
alter vbc acmag=1
ac dec 40 1e4 1e10
let tvc = -v(cmo)/v(cmi)

* cmfb loop, current injection
alter vbc acmag=0
alter ibc acmag=1
ac dec 40 1e4 1e10
let irc = i(vbc)
let tvc = ac5.tvc
let tic = irc/(1-irc)
let tcm = (tvc*tic-1)/(tvc+tic+2)
let tcmag = db(tcm)
let tcph = 180/pi*cph(tcm)
let cm_ugf_hz = 0
meas ac cm_ugf_hz when tcmag=0 fall=last
if cm_ugf_hz > 0
  let cm_phase = -180
  meas ac cm_phase find tcph at=$&cm_ugf_hz
  let cmfb_pm_deg = 180+cm_phase
  echo "cmfb_pm_deg = $&cmfb_pm_deg"
  let tclow = tcmag[0]
  echo "cmfb loop: unity at $&cm_ugf_hz hz, low-frequency gain $&tclow db"
end

* input noise of the open-loop copy
save all
noise v(o2p,o2n) vnp lin 1 1e6 1e6
let noise_nv = inoise_spectrum*1e9
echo "noise_nv = $&noise_nv"
.endc

.end
