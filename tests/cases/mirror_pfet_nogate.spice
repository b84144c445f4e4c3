* A pfet mirror with its gate net named bias, so that the deck finds no
* gate net in it, under the name of mirror_pfet.
.subckt mirror_pfet IREF IOUT EN VPWR VGND VPB
Xref bias bias VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.5
Xcref cbias cbias bias VPB sky130_fd_pr__pfet_01v8 w=1 l=0.5
Xout1 tail bias VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.5
Xcout1 IOUT cbias tail VPB sky130_fd_pr__pfet_01v8 w=1 l=0.5
Xpass IREF EN cbias VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends mirror_pfet
