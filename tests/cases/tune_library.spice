.subckt lib__dff CLK D VGND VNB VPB VPWR Q
.ends
.subckt lib__buf A VGND VNB VPB VPWR X
.ends
