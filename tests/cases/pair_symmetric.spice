* vtc_pair, extracted, both halves alike
.subckt vtc_pair VINP VINN VBIAS CLK EN START STOP VPWR VGND VPB
X0 VGND mid_n STOP VGND sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 tail_p VINP VGND VGND sky130_fd_pr__nfet_01v8 ad=2.204 pd=15.78 as=2.204 ps=15.78 w=7.6 l=1.5
X2 VGND VINN tail_n VGND sky130_fd_pr__nfet_01v8 ad=2.204 pd=15.78 as=2.204 ps=15.78 w=7.6 l=1.5
Cw0 CLK VGND 4.1e-15
Cw1 EN VBIAS 2.884e-15
Cw2 EN VGND 4.459e-15
Cw3 START STOP 0.096e-15
Cw4 START VGND 0.328e-15
Cw5 START VPB 0.375e-15
Cw6 START VPWR 0.664e-15
Cw7 STOP VGND 0.328e-15
Cw8 STOP VPB 0.375e-15
Cw9 STOP VPWR 0.664e-15
Cw10 VBIAS VGND 3.86e-15
Cw11 VGND VPB 42.97e-15
Cw12 VGND VPWR 1.708e-15
Cw13 VINN VGND 2.43e-15
Cw14 VINN VINP 1.16e-15
Cw15 VINP VGND 2.43e-15
Cw16 VPB VPWR 6.674e-15
Cw17 foot_n EN 0.023e-15
Cw18 foot_n VBIAS 0.068e-15
Cw19 foot_n VGND 0.27e-15
Cw20 foot_p EN 0.023e-15
Cw21 foot_p VBIAS 0.068e-15
Cw22 foot_p VGND 0.27e-15
Cw23 mid_n STOP 0.352e-15
Cw24 mid_n VGND 0.879e-15
Cw25 mid_n VPB 0.361e-15
Cw26 mid_n VPWR 1.153e-15
Cw27 mid_p START 0.352e-15
Cw28 mid_p VGND 0.879e-15
Cw29 mid_p VPB 0.361e-15
Cw30 mid_p VPWR 1.153e-15
Cw31 ramp_n CLK 0.468e-15
Cw32 ramp_n VGND 2.526e-15
Cw33 ramp_n VPB 0.516e-15
Cw34 ramp_n VPWR 1.032e-15
Cw35 ramp_n sharp_n 0.725e-15
Cw36 ramp_p CLK 0.468e-15
Cw37 ramp_p VGND 2.526e-15
Cw38 ramp_p VPB 0.516e-15
Cw39 ramp_p VPWR 1.032e-15
Cw40 ramp_p sharp_p 0.725e-15
Cw41 sharp_n VGND 0.403e-15
Cw42 sharp_n VPB 0.737e-15
Cw43 sharp_n VPWR 1.585e-15
Cw44 sharp_n mid_n 0.392e-15
Cw45 sharp_p VGND 0.403e-15
Cw46 sharp_p VPB 0.737e-15
Cw47 sharp_p VPWR 1.585e-15
Cw48 sharp_p mid_p 0.392e-15
Cw49 tail_n CLK 0.243e-15
Cw50 tail_n EN 0.38e-15
Cw51 tail_n VBIAS 0.516e-15
Cw52 tail_n VGND 4.75e-15
Cw53 tail_n VINN 1.04e-15
Cw54 tail_n VINP 0.05e-15
Cw55 tail_n foot_n 0.023e-15
Cw56 tail_n ramp_n 2.638e-15
Cw57 tail_n tail_p 0.81e-15
Cw58 tail_p CLK 0.243e-15
Cw59 tail_p EN 0.38e-15
Cw60 tail_p VBIAS 0.516e-15
Cw61 tail_p VGND 4.75e-15
Cw62 tail_p VINN 0.05e-15
Cw63 tail_p VINP 1.04e-15
Cw64 tail_p foot_p 0.023e-15
Cw65 tail_p ramp_p 2.638e-15
.ends vtc_pair
