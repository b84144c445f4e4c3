* CLK carries 2 fF more than D, so its pin charge reads about 2 fF above the
* schematic's and that of D does not move.
.subckt saff D CLK Q QB VPWR VGND VPB
xcore D CLK Q QB VPWR VGND VPB saff_core
cextra CLK VGND 2f
.ends saff
