* a device line without its sizes, for the device floor tool
.subckt floor_garbled a b VGND
Xonly a b VGND VGND sky130_fd_pr__nfet_01v8 w=2
.ends floor_garbled
