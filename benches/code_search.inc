* code search, the cutoff nearest 10 mhz
* every vector is made before the first analysis, so it lives in the const plot and
* keeps its value across the search's own analyses
let search_lo = 0
let search_hi = 31
let search_code = 0
let search_keep = 0
let search_db = 0
let search_ref = 0
let search_n = 0
let search_fa = 0
let search_fb = 0
let search_ga = 0
let search_gb = 0
let search_fc = 0
let set_code = 0
let set_bit = 0
let set_rest = 0
let set_level = 0

* bisection, cutoff falls as the code rises
while search_lo < search_hi
  let search_code = floor((search_lo + search_hi)/2)
  let set_code = search_code
  .include benches/set_code.inc
  .include benches/cutoff.inc
  if search_fc > 1e7
    let search_lo = search_code + 1
  else
    let search_hi = search_code
  end
end

* nearer of the two codes around 10 mhz
let search_code = search_lo
let set_code = search_code
.include benches/set_code.inc
.include benches/cutoff.inc
if search_code > 0
  let search_keep = search_fc
  let search_code = search_lo - 1
  let set_code = search_code
  .include benches/set_code.inc
  .include benches/cutoff.inc
  if abs(ln(search_keep/1e7)) < abs(ln(search_fc/1e7))
    let search_code = search_lo
  end
end
let set_code = search_code
.include benches/set_code.inc
