* -3 db frequency of the present code into search_fc
ac dec 40 1e4 1e8
let search_db = db(v(outp) - v(outn))
let search_ref = search_db[0] - 3
let search_n = mean(search_db gt search_ref)*length(search_db)
let search_fa = real(frequency[search_n - 1])
let search_fb = real(frequency[search_n])
let search_ga = search_db[search_n - 1]
let search_gb = search_db[search_n]
let search_fc = search_fa*(search_fb/search_fa)^((search_ga - search_ref)/(search_ga - search_gb))
