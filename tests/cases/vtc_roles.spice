* one half of a VTC pair, as an extracted netlist names it
.subckt vtc_pair VINP VINN VBIAS CLK EN START STOP VPWR VGND VPB
X0 a_ramp# CLK VPWR VPB sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X1 a_ramp# CLK a_tail# VGND sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X2 VGND VINP a_tail# VGND sky130_fd_pr__nfet_01v8 ad=1.595 pd=11.58 as=1.595 ps=11.58 w=5.5 l=1.5
X3 a_tail# VBIAS a_foot# VGND sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=2
X4 VGND EN a_foot# VGND sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 VPWR a_ramp# a_sharp# VPB sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X6 a_sharp# a_ramp# VGND VGND sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X7 a_mid# a_sharp# VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X8 VGND a_sharp# a_mid# VGND sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X9 START a_mid# VPWR VPB sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X10 VGND a_mid# START VGND sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X11 VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=0.15
C0 a_ramp# VGND 1.9f
C1 a_tail# a_ramp# 1.32f
.ends
