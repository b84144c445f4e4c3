* The core sees CLK raised by 100 mV and the other input as it is, so the
* raised input wins earlier by the same time whichever of the two it is.
.subckt saff D CLK Q QB VPWR VGND VPB
eraise clk_core raised CLK VGND 1
vraise raised VGND 0.1
ecopy d_core VGND D VGND 1
xcore d_core clk_core Q QB VPWR VGND VPB saff_core
.ends saff
