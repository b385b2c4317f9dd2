* code search, the cutoff nearest 10 mhz
* every vector is made before the first analysis, so it lives in the const plot and
* keeps its value across the search's own analyses
let search_lo = 0
let search_code = 0
let search_keep = 0
let search_above = 0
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

* first guess from the cutoff at code 16, which scales as 1/(c0 + code cu) with c0 = 28.2 cu in
* every bank
let set_code = 16
.include benches/set_code.inc
.include benches/cutoff.inc
let search_code = ceil(44.2*search_fc/1e7 - 28.2)
if search_code < 0
  let search_code = 0
end
if search_code > 31
  let search_code = 31
end
let set_code = search_code
.include benches/set_code.inc
.include benches/cutoff.inc

* up to the lowest code whose cutoff is 10 mhz or less, the cutoff falls as the code rises
while search_fc > 1e7
  if search_code > 30
    break
  end
  let search_above = search_fc
  let search_code = search_code + 1
  let set_code = search_code
  .include benches/set_code.inc
  .include benches/cutoff.inc
end
let search_lo = search_code
let search_keep = search_fc

* down while the code below is also at 10 mhz or less
while search_lo > 0
  if search_above > 0
    break
  end
  let search_code = search_lo - 1
  let set_code = search_code
  .include benches/set_code.inc
  .include benches/cutoff.inc
  if search_fc > 1e7
    let search_above = search_fc
  else
    let search_lo = search_code
    let search_keep = search_fc
  end
end

* nearer of the two codes around 10 mhz, leaving the cutoff of the code below in search_fc
let search_code = search_lo
if search_lo > 0
  let search_fc = search_above
  if abs(ln(search_above/1e7)) < abs(ln(search_keep/1e7))
    let search_code = search_lo - 1
  end
end
let set_code = search_code
.include benches/set_code.inc
