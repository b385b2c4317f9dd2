* code sources vcode0 to vcode4 set to set_code, with no reload of the circuit
* alterparam needs a reset, which parses the whole netlist again, so the search alters the
* sources instead
let set_rest = set_code
let set_bit = set_rest - 2*floor(set_rest/2)
let set_rest = floor(set_rest/2)
let set_level = code_high*set_bit
alter vcode0 dc = $&set_level
let set_bit = set_rest - 2*floor(set_rest/2)
let set_rest = floor(set_rest/2)
let set_level = code_high*set_bit
alter vcode1 dc = $&set_level
let set_bit = set_rest - 2*floor(set_rest/2)
let set_rest = floor(set_rest/2)
let set_level = code_high*set_bit
alter vcode2 dc = $&set_level
let set_bit = set_rest - 2*floor(set_rest/2)
let set_rest = floor(set_rest/2)
let set_level = code_high*set_bit
alter vcode3 dc = $&set_level
let set_bit = set_rest - 2*floor(set_rest/2)
let set_level = code_high*set_bit
alter vcode4 dc = $&set_level
