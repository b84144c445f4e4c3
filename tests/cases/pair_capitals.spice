* vtc_pair, both halves alike, net names in capitals as some extractors write them
.subckt vtc_pair VINP VINN VBIAS CLK EN START STOP VPWR VGND VPB
X0 VGND MID_N STOP VGND sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 TAIL_P VINP VGND VGND sky130_fd_pr__nfet_01v8 ad=2.204 pd=15.78 as=2.204 ps=15.78 w=7.6 l=1.5
X2 VGND VINN TAIL_N VGND sky130_fd_pr__nfet_01v8 ad=2.204 pd=15.78 as=2.204 ps=15.78 w=7.6 l=1.5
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
Cw17 FOOT_N EN 0.023e-15
Cw18 FOOT_N VBIAS 0.068e-15
Cw19 FOOT_N VGND 0.27e-15
Cw20 FOOT_P EN 0.023e-15
Cw21 FOOT_P VBIAS 0.068e-15
Cw22 FOOT_P VGND 0.27e-15
Cw23 MID_N STOP 0.352e-15
Cw24 MID_N VGND 0.879e-15
Cw25 MID_N VPB 0.361e-15
Cw26 MID_N VPWR 1.153e-15
Cw27 MID_P START 0.352e-15
Cw28 MID_P VGND 0.879e-15
Cw29 MID_P VPB 0.361e-15
Cw30 MID_P VPWR 1.153e-15
Cw31 RAMP_N CLK 0.468e-15
Cw32 RAMP_N VGND 2.526e-15
Cw33 RAMP_N VPB 0.516e-15
Cw34 RAMP_N VPWR 1.032e-15
Cw35 RAMP_N SHARP_N 0.725e-15
Cw36 RAMP_P CLK 0.468e-15
Cw37 RAMP_P VGND 2.526e-15
Cw38 RAMP_P VPB 0.516e-15
Cw39 RAMP_P VPWR 1.032e-15
Cw40 RAMP_P SHARP_P 0.725e-15
Cw41 SHARP_N VGND 0.403e-15
Cw42 SHARP_N VPB 0.737e-15
Cw43 SHARP_N VPWR 1.585e-15
Cw44 SHARP_N MID_N 0.392e-15
Cw45 SHARP_P VGND 0.403e-15
Cw46 SHARP_P VPB 0.737e-15
Cw47 SHARP_P VPWR 1.585e-15
Cw48 SHARP_P MID_P 0.392e-15
Cw49 TAIL_N CLK 0.243e-15
Cw50 TAIL_N EN 0.38e-15
Cw51 TAIL_N VBIAS 0.516e-15
Cw52 TAIL_N VGND 4.75e-15
Cw53 TAIL_N VINN 1.04e-15
Cw54 TAIL_N VINP 0.05e-15
Cw55 TAIL_N FOOT_N 0.023e-15
Cw56 TAIL_N RAMP_N 2.638e-15
Cw57 TAIL_N TAIL_P 0.81e-15
Cw58 TAIL_P CLK 0.243e-15
Cw59 TAIL_P EN 0.38e-15
Cw60 TAIL_P VBIAS 0.516e-15
Cw61 TAIL_P VGND 4.75e-15
Cw62 TAIL_P VINN 0.05e-15
Cw63 TAIL_P VINP 1.04e-15
Cw64 TAIL_P FOOT_P 0.023e-15
Cw65 TAIL_P RAMP_P 2.638e-15
.ends vtc_pair

