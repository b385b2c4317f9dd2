yosys -import
set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_slang rtl/boclin_tune.sv
hierarchy -check -top boclin_tune
synth -top boclin_tune -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty

# output drivers for the bank switch gates
iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X
opt_clean -purge
check -assert
stat -liberty $liberty

write_json build/rtl/boclin_tune.json
write_verilog -noattr build/rtl/boclin_tune.v
