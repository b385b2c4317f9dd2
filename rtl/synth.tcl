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
# the code lines reach twenty banks, 0.42 pF on bit 0 to 2.46 pF on bit 4, and are sized for an edge under 5 ns
# at the slow corner; the flow places this netlist as it is, so these are the cells it times
iopadmap -bits -outpad code_driver A:X -nameparam port w:code
foreach {bit cell} {0 buf_8 1 buf_8 2 buf_8 3 buf_12 4 buf_16} {
  chtype -set sky130_fd_sc_hd__$cell r:port=code?$bit?
}
setparam -unset port t:sky130_fd_sc_hd__buf_*
iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X o:* w:code %d
opt_clean -purge
check -assert
stat -liberty $liberty

write_json build/rtl/boclin_tune.json
write_verilog -noattr build/rtl/boclin_tune.v
