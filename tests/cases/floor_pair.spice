* two kit devices sharing net a, for the device floor tool
.subckt floor_pair a b c VGND
Xfirst a b VGND VGND sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xsecond c a VGND VGND sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xdummy VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends floor_pair
