* saff state after the falling edges, when one input falls before the other

* SUPPLIES
vdd vdd 0 {vdd}
vpwr pwr 0 {vdd}
vpb pb 0 {vdd}

* EDGES
* D rises 20 ps before CLK, so Q goes high. At the end of the conversion D
* falls tlead before CLK, as at a tap where the START line resets first.
.param tlead=60p
vd d_src 0 pwl(0 0 0.3n 0 0.34n {vdd} {1.3n-tlead} {vdd} {1.34n-tlead} 0)
vc clk_src 0 pwl(0 0 0.32n 0 0.36n {vdd} 1.3n {vdd} 1.34n 0)

* TAP BUFFERS
xd1n d_b d_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xd1p d_b d_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xd2n d d_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xd2p d d_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xc1n clk_b clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xc1p clk_b clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xc2n clk clk_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xc2p clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15

* DEVICE UNDER TEST
xdut d clk q qb pwr 0 pb saff
xqn q_load q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xqp q_load q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xqbn qb_load qb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xqbp qb_load qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15

.control
* One simulator thread a run; ngspice starts two by default.
set num_threads=1
tran 1p 2n 0 2p
meas tran q_decided find v(q) at=1.2n
meas tran q_after find v(q) at=1.95n
meas tran qb_after find v(qb) at=1.95n
meas tran charge integ i(vpwr) from=1.2n to=1.95n
meas tran charge_pb integ i(vpb) from=1.2n to=1.95n
let q_decided_v = q_decided
let q_after_v = q_after
let qb_after_v = qb_after
let e_reset_fj = -1e15 * (charge + charge_pb) * v(vdd)[0]
print q_decided_v q_after_v qb_after_v e_reset_fj
.endc
.end
