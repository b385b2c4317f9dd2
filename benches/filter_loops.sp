filter_loops: phase margin of every op-amp loop and every cmfb loop, tian's injection

* mixer, 200 ohm per side
vinp sp 0 {vcmv}
vinn sn 0 {vcmv}
rmixp sp inp 200
rmixn sn inn 200

* code is set by the run, 0 and 31
.include benches/filter_drive.inc

xdut inp inn outp outn vcm iref code0 code1 code2 code3 code4 pd vdd 0
+ a1p a1n cmo1 cmi1 o1p o1n a2p a2n cmo2 cmi2 o2p o2n a3p a3n cmo3 cmi3 o3p o3n
+ a4p a4n cmo4 cmi4 o4p o4n a5p a5n cmo5 cmi5 boclin_filter_probed
.include build/benches/boclin_filter_probed.spice

* injection at each op-amp's outputs, a is the op-amp's side, 1 v differential
vdp1 o1p a1p dc 0 ac 0
vdn1 o1n a1n dc 0 ac 0 180
idp1 0 a1p dc 0 ac 0
idn1 0 a1n dc 0 ac 0 180
vdp2 o2p a2p dc 0 ac 0
vdn2 o2n a2n dc 0 ac 0 180
idp2 0 a2p dc 0 ac 0
idn2 0 a2n dc 0 ac 0 180
vdp3 o3p a3p dc 0 ac 0
vdn3 o3n a3n dc 0 ac 0 180
idp3 0 a3p dc 0 ac 0
idn3 0 a3n dc 0 ac 0 180
vdp4 o4p a4p dc 0 ac 0
vdn4 o4n a4n dc 0 ac 0 180
idp4 0 a4p dc 0 ac 0
idn4 0 a4n dc 0 ac 0 180
vdp5 outp a5p dc 0 ac 0
vdn5 outn a5n dc 0 ac 0 180
idp5 0 a5p dc 0 ac 0
idn5 0 a5n dc 0 ac 0 180

* injection on each cmfb wire, cmo is the amplifier's side
vcm1 cmi1 cmo1 dc 0 ac 0
icm1 0 cmo1 dc 0 ac 0
vcm2 cmi2 cmo2 dc 0 ac 0
icm2 0 cmo2 dc 0 ac 0
vcm3 cmi3 cmo3 dc 0 ac 0
icm3 0 cmo3 dc 0 ac 0
vcm4 cmi4 cmo4 dc 0 ac 0
icm4 0 cmo4 dc 0 ac 0
vcm5 cmi5 cmo5 dc 0 ac 0
icm5 0 cmo5 dc 0 ac 0

.control
set num_threads=1
let tv = 0
let k = 1
while k <= 5
  set k = "$&k"

  * differential loop, voltage then current injection
  alter vdp{$k} acmag = 0.5
  alter vdn{$k} acmag = 0.5
  ac dec 20 1e5 1e10
  let tv = -(v(a{$k}p) - v(a{$k}n))/(v(a{$k}p) - v(a{$k}n) + 1)
  alter vdp{$k} acmag = 0
  alter vdn{$k} acmag = 0
  alter idp{$k} acmag = 0.5
  alter idn{$k} acmag = 0.5
  ac dec 20 1e5 1e10
  let ib = -(i(vdp{$k}) - i(vdn{$k}))
  let ti = (1 - ib)/ib
  alter idp{$k} acmag = 0
  alter idn{$k} acmag = 0
  .include benches/margin.inc
  echo "opamp_pm_deg = $&margin"
  echo "opamp_ugf_mhz = $&crossing_mhz"

  * common-mode loop on the cmfb wire
  alter vcm{$k} acmag = 1
  ac dec 20 1e5 1e10
  let tv = -v(cmo{$k})/(v(cmo{$k}) + 1)
  alter vcm{$k} acmag = 0
  alter icm{$k} acmag = 1
  ac dec 20 1e5 1e10
  let ib = -i(vcm{$k})
  let ti = (1 - ib)/ib
  alter icm{$k} acmag = 0
  .include benches/margin.inc
  echo "cmfb_pm_deg = $&margin"
  echo "cmfb_ugf_mhz = $&crossing_mhz"

  let k = k + 1
end
.endc

.end
