yosys -import
set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_slang rtl/boclin_tune.sv
hierarchy -check -top boclin_tune
synth -top boclin_tune -flatten
dfflibmap -liberty $liberty
# the low-power cells are for power domains and isolation, which this logic has none of
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*

# a driver of its own on every output bit, so that code and code_out share their flops but not their lines
iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X
opt_clean -purge
check -assert
stat -liberty $liberty

write_json build/rtl/boclin_tune.json
write_verilog -noattr build/rtl/boclin_tune.v
