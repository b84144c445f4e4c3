* A pfet mirror whose reference is two stacked pfet diodes, the reference of
* the refused pfet form with cascode self, under the name of mirror_pfet.
.subckt mirror_pfet IREF IOUT EN VPWR VGND VPB
Xref gate gate VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.5
Xcref cgate cgate gate VPB sky130_fd_pr__pfet_01v8 w=1 l=0.5
Xout1 tail gate VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.5
Xcout1 IOUT cgate tail VPB sky130_fd_pr__pfet_01v8 w=1 l=0.5
Xpass IREF EN cgate VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends mirror_pfet
