* two-finger pair and its tail, written in the form magic uses
.subckt pair inp inn outp outn tail vdd
X0 outp inp tail vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.25 ps=1.5 w=2 l=0.5
X1 tail inp outp vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=1.8 as=0.5 ps=3 w=2 l=0.5
X2 outn inn tail vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.25 ps=1.5 w=2 l=0.5
X3 outn inn tail vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.25 ps=1.5 w=2 l=0.35
X4 tail tail tail vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=1.39656k ps=2k w=2 l=0.5
X5 outp outn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 outp outn 1.5e-15
.ends pair
