filter_sweep: cutoff at each of the 32 codes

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

* the sweep's counter goes in the const plot, which outlives the analyses
setplot const
let sweep_code = 0
let sweep_mhz = 0
while sweep_code < 32
  let set_code = sweep_code
  .include benches/set_code.inc
  .include benches/cutoff.inc
  let sweep_mhz = search_fc/1e6
  echo "cutoff_mhz_$&sweep_code = $&sweep_mhz"
  let sweep_code = sweep_code + 1
end
.endc

.end
