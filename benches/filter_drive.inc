* supply and references
.param vcmv=0.6
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vvcm vcmsource 0 {vcmv}
rvcm vcmsource vcm 500
* iref stands for the bandgap block's pmos output, whose 1 mohm to vdd adds about 1 ua that moves
* with the supply
iiref vdd iref 20u
riref vdd iref 1meg

* adc, 1 pf per side
cadcp outp 0 1p
cadcn outn 0 1p

* the register's own code drivers, whose sources the code search alters
.csparam code_high={vdd}
vcode0 codesource0 0 {vdd*(code-2*floor(code/2))}
vcode1 codesource1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 codesource2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 codesource3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 codesource4 0 {vdd*(floor(code/16)-2*floor(code/32))}
xbuf0 codesource0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_8
xbuf1 codesource1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_8
xbuf2 codesource2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_8
xbuf3 codesource3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_12
xbuf4 codesource4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_16

* power-down held low by the same kind of driver
vpd pdsource 0 0
xbufpd pdsource 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
