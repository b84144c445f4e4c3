.subckt saff D CLK Q QB VPWR VGND VPB
xcore D CLK Q QB VPWR VGND VPB saff_core
.ends saff
