* records for the model fit, the worst-loaded integrator on transistors
.param vcmv=0.6
.include benches/integrator.inc
.save outp outn pgp pgn oap oan vsgp#branch vsgn#branch vbp#branch vbn#branch vvdd#branch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the dc steps live in the const plot, made before the first analysis
let drive = vector(41)/20*1.6 - 1.6
let step = 0
let half = 0
let top = 0
let bottom = 0
let common = 0
let vid_dc = 0
let vod_dc = 0

* supply current and output common mode
op
let idd_ma = -i(vvdd)*1000
let vocm_mv = (v(oap)+v(oan))/2*1000
echo "block_idd_ma = $&idd_ma"
echo "block_vocm_mv = $&vocm_mv"

* in-place response to the mixer, then to a current driven into the outputs
ac dec 20 1e3 3e9
alter vsigp acmag=0
alter vsign acmag=0
alter iip acmag=1
alter iin acmag=-1
ac dec 20 1e3 3e9
alter iip acmag=0
alter iin acmag=0

* the op-amp's pins in both runs, output current out of the op-amp
let vid_re = real(ac1.v(pgp) - ac1.v(pgn))
let vid_im = imag(ac1.v(pgp) - ac1.v(pgn))
let vod_re = real(ac1.v(outp) - ac1.v(outn))
let vod_im = imag(ac1.v(outp) - ac1.v(outn))
let iod_re = real(ac1.i(vbn) - ac1.i(vbp))
let iod_im = imag(ac1.i(vbn) - ac1.i(vbp))
let iin_re = real(ac1.i(vsgp) - ac1.i(vsgn))
let iin_im = imag(ac1.i(vsgp) - ac1.i(vsgn))
wrdata signal.txt vid_re vid_im vod_re vod_im iod_re iod_im iin_re iin_im
let vid_re = real(v(pgp) - v(pgn))
let vid_im = imag(v(pgp) - v(pgn))
let vod_re = real(v(outp) - v(outn))
let vod_im = imag(v(outp) - v(outn))
let iod_re = real(i(vbn) - i(vbp))
let iod_im = imag(i(vbn) - i(vbp))
let iin_re = real(i(vsgp) - i(vsgn))
let iin_im = imag(i(vsgp) - i(vsgn))
wrdata injected.txt vid_re vid_im vod_re vod_im iod_re iod_im iin_re iin_im

* dc transfer, differential drive stepped about vcm
let common = @vvcm[dc]
echo "half vid vod" > transfer.txt
while step < 41
  let half = drive[step]/2
  let top = common + half
  let bottom = common - half
  alter vsigp dc = $&top
  alter vsign dc = $&bottom
  op
  let vid_dc = v(pgp) - v(pgn)
  let vod_dc = v(outp) - v(outn)
  echo "$&half $&vid_dc $&vod_dc" >> transfer.txt
  let step = step + 1
end
.endc
.end
