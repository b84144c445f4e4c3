* vdcell td by hand: node capacitance and element currents at code 8

* SUPPLIES
vdd vdd 0 {vdd}

* TRIM
* Code 8 on the nfet bank, as in the spread bench.
vtn0 trim0 0 0
vtn1 trim1 0 0
vtn2 trim2 0 0
vtn3 trim3 0 {vdd}
vtp0 trimb0 0 {vdd}
vtp1 trimb1 0 {vdd}
vtp2 trimb2 0 {vdd}
vtp3 trimb3 0 0

* CURRENTS
* Inputs high and both outputs held at half the supply: the falling edge's
* current of each element at its 50 % point.
vin_i in_i 0 {vdd}
vs_i s_i 0 {vdd/2}
vp_i p_i 0 {vdd/2}
xi in_i in_i s_i p_i sd_i pd_i trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd 0 vdd vdcell

* CAPACITANCE
* The START output of a cell is ramped up by one source and down by another
* through 0.9 V, with the cell's input low, the next cell and a flip-flop as
* load. The element's own current is the same in both at 0.9 V, so half the
* difference of the two source currents over dV/dt is the node capacitance.
vin_c in_c 0 0
vup s_u 0 pwl(0 0.5 1n 0.5 2n 1.3)
vdown s_d 0 pwl(0 1.3 1n 1.3 2n 0.5)
xu in_c in_c s_u p_u sd_u pd_u trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd 0 vdd vdcell
xnu s_u p_u s_nu p_nu sd_nu pd_nu trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd 0 vdd vdcell_odd
xqu sd_u pd_u q_u qb_u vdd 0 vdd saff
xd in_c in_c s_d p_d sd_d pd_d trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd 0 vdd vdcell
xnd s_d p_d s_nd p_nd sd_nd pd_nd trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd 0 vdd vdcell_odd
xqd sd_d pd_d q_d qb_d vdd 0 vdd saff

.control
set num_threads=1
op
let i_start_ua = 1e6 * abs(i(vs_i))
let i_stop_ua = 1e6 * abs(i(vp_i))
tran 5p 2n 0 5p
meas tran i_up find i(vup) at=1.5n
meas tran i_down find i(vdown) at=1.5n
let c_node_ff = 1e15 * abs(i_up - i_down) / (2 * 0.8e9)
setplot const
let i_start = op1.i_start_ua
let i_stop = op1.i_stop_ua
let c_node = tran1.c_node_ff
let half = 0.9
let td_hand_ps = 1e12 * 1e-15 * c_node * half * (1 / (1e-6 * i_start) - 1 / (1e-6 * i_stop))
let t_start_hand_ps = 1e12 * 1e-15 * c_node * half / (1e-6 * i_start)
print i_start i_stop c_node td_hand_ps t_start_hand_ps
.endc
.end
