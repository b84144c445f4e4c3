* saff, extracted, both sides alike
.subckt saff D CLK Q QB VPWR VGND VPB
X0 x_d D tail VGND sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 x_c CLK tail VGND sky130_fd_pr__nfet_01v8 w=2 l=0.15
Cw0 D VGND 2.79e-15
Cw1 CLK VGND 2.79e-15
Cw2 D out_d 0.15e-15
Cw3 CLK out_c 0.15e-15
Cw4 D out_c 0.2e-15
Cw5 CLK out_d 0.2e-15
Cw6 D CLK 0.31e-15
Cw7 Q QB 0.42e-15
Cw8 Q VGND 3.1e-15
Cw9 QB VGND 3.1e-15
Cw10 out_d out_c 0.52e-15
Cw11 out_d VPWR 1.9e-15
Cw12 out_c VPWR 1.9e-15
Cw13 x_d tail 0.33e-15
Cw14 x_c tail 0.33e-15
Cw15 won_d out_d 0.38e-15
Cw16 won_c out_c 0.38e-15
Cw17 stack_d VPWR 0.41e-15
Cw18 stack_c VPWR 0.41e-15
Cw19 tail VGND 1.2e-15
Cw20 stackx_d VPWR 0.41e-15
Cw21 stackx_c VPWR 0.41e-15
.ends saff
