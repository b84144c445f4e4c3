* Q leaves through two inverters whose second one rises and falls at unequal
* speed, and qb_core carries 20 fF, so one order is slower and one decision
* costs more than the other.
.subckt saff D CLK Q QB VPWR VGND VPB
xcore D CLK q_core qb_core VPWR VGND VPB saff_core
cextra qb_core VGND 20f
xq1n q_mid q_core VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
xq1p q_mid q_core VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
xq2n Q q_mid VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=2
xq2p Q q_mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
xb1n qb_mid qb_core VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
xb1p qb_mid qb_core VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
xb2n QB qb_mid VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
xb2p QB qb_mid VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends saff
