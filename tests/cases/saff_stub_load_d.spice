* D carries 2 fF more than CLK, so its pin charge reads about 2 fF above the
* schematic's and that of CLK does not move.
.subckt saff D CLK Q QB VPWR VGND VPB
xcore D CLK Q QB VPWR VGND VPB saff_core
cextra D VGND 2f
.ends saff
