.subckt pair inp outp tail vdd
X0 outp inp tail vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.25 ps=1.5 w=two l=0.5
.ends pair
