* Q and QB sit at half the supply and never decide.
.subckt saff D CLK Q QB VPWR VGND VPB
xcore D CLK q_core qb_core VPWR VGND VPB saff_core
rq_up VPWR Q 10k
rq_down Q VGND 10k
rqb_up VPWR QB 10k
rqb_down QB VGND 10k
.ends saff
