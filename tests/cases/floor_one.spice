* one kit device, for the device floor tool
.subckt floor_one a b VGND
Xonly a b VGND VGND sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends floor_one
