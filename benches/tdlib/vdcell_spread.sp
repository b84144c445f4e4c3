* vdcell delay and tap buffer skew at one trim code, for the spread under mismatch

* SUPPLIES
vdd vdd 0 {vdd}

* TRIM
* Code 8 on both banks, where td lies near the targets of the corners.
vtn0 trim0 0 0
vtn1 trim1 0 0
vtn2 trim2 0 0
vtn3 trim3 0 {vdd}
vtp0 trimb0 0 {vdd}
vtp1 trimb1 0 {vdd}
vtp2 trimb2 0 {vdd}
vtp3 trimb3 0 0

* EDGES
* One ideal 500 MHz source drives START and STOP at once, each through two
* inverters that give the edge the slope of the VTC's output buffer.
vedge edge 0 pulse(0 {vdd} 200p 30p 30p 970p 2n)
xsdrv1n sb edge 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xsdrv1p sb edge vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xsdrv2n s0 sb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xsdrv2p s0 sb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xpdrv1n pb edge 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpdrv1p pb edge vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xpdrv2n p0 pb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xpdrv2p p0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15

* UNIT CELL IN A LINE
* The cell under test sits between two cells of the other tap polarity and is
* followed by one more, and every tap drives a flip-flop, as in the line.
xa s0 p0 s1 p1 sa pa trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd 0 vdd vdcell_odd
xdut s1 p1 s2 p2 sd pd trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd 0 vdd vdcell
xb s2 p2 s3 p3 sb3 pb3 trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd 0 vdd vdcell_odd
xc s3 p3 s4 p4 sc pc trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd 0 vdd vdcell
xqa sa pa qa qba vdd 0 vdd saff
xqd sd pd qd qbd vdd 0 vdd saff
xqb sb3 pb3 qb qbb vdd 0 vdd saff
xqc sc pc qc qbc vdd 0 vdd saff

.control
* One simulator thread a run; ngspice starts two by default.
set num_threads=1
tran 1p 1.6n 0 5p
let half = v(vdd)[0] / 2
meas tran in_r trig v(s1) val=$&half fall=1 targ v(p1) val=$&half fall=1
meas tran out_r trig v(s2) val=$&half rise=1 targ v(p2) val=$&half rise=1
meas tran in_f trig v(s1) val=$&half rise=1 targ v(p1) val=$&half rise=1
meas tran out_f trig v(s2) val=$&half fall=1 targ v(p2) val=$&half fall=1
meas tran tap_r trig v(sd) val=$&half rise=1 targ v(pd) val=$&half rise=1
let td_rise_ps = 1e12 * (in_r - out_r)
let td_fall_ps = 1e12 * (in_f - out_f)
let td_ps = 0.5 * (td_rise_ps + td_fall_ps)
let buf_skew_ps = 1e12 * (tap_r - out_r)
print td_ps td_rise_ps td_fall_ps buf_skew_ps
.endc
.end
